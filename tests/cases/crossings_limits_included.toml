[[spec]]
name = "undershoot"
figure = "load_step.undershoot_mv"
max = 300
unit = "mV"

[[spec]]
name = "light"
figure = "wake.light_ns"
max = 1000
unit = "ns"

[[spec]]
name = "undershoot_samples"
figure = "load_step.undershoot_mv"
max = 300
unit = "mV"
samples = 10
