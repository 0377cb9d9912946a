# Rows for the crossing tests: a stretch row, a statistic row and a sampled row
include = "tests/cases/crossings_limits_included.toml"

[[spec]]
name = "settle"
figure = "load_step.settle_ns"
max = 200
unit = "ns"

[[spec]]
name = "undershoot_typical"
figure = "load_step.undershoot_mv"
max = 100
unit = "mV"
stretch = true

[[spec]]
name = "undershoot_spread"
figure = "load_step.undershoot_mv"
max = 20
unit = "mV"
samples = 10
statistic = "sigma"

[[spec]]
name = "peak_samples"
figure = "load_step.peak_v"
max = 1.908
unit = "V"
samples = 10
corners = ["tt"]
reason = "only typical"

[[spec]]
name = "settle_hot"
figure = "load_step.settle_ns"
max = 200
unit = "ns"
at = {temp = 100}
corners = ["tt"]
reason = "a crossing kept as a row"

[[spec]]
name = "peak_hot"
figure = "load_step.peak_v"
max = 1.9
unit = "V"
samples = 10
at = {temp = 100}
corners = ["tt"]
reason = "a sampled crossing kept as a row"
