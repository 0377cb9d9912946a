* Load step of the wake regulator

.include ../cells/wake_ldo.spice

.param ton=1.5u toff=2.1u tend=2.6u tedge=10n

* supplies and set voltage
vin vin 0 {vdd}
vccd vccd 0 {vlogic}
vref vref 0 1.8
rset vref vset 1k

* enable early with the test load off
ven en 0 pwl(0 0 50n 0 52n {vlogic})
vtload tload 0 0

xdut vin vccd 0 vout vset en tload uv ov wake_ldo

* tile load
* The tile current starts once the output is up, because a current source would pull a dead output below ground.
cl vout 0 100p
iload vout 0 pwl(0 0 0.45u 0 0.55u 0.5m {ton} 0.5m {ton+tedge} 5m {toff} 5m {toff+tedge} 0.5m)

.tran 0.2n {tend}

.control
set num_threads=1
save v(vout)
run

* edge times for the settling measurement
let step_on_s = 1.5e-6
let step_off_s = 2.1e-6
let step_end_s = 2.6e-6
let step_on_ns = step_on_s*1e9
let step_off_ns = step_off_s*1e9
print step_on_s step_off_s step_end_s step_on_ns step_off_ns
wrdata load_step.dat v(vout)
.endc
.end
