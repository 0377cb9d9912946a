* Light-load step of the wake regulator

.include ../cells/wake_ldo.spice
.include include/tile_load.spice

.param ton=1.5u toff=2.1u tend=3.1u tedge=10n
.csparam step_on_s={ton}
.csparam step_off_s={toff}
.csparam step_end_s={tend}

* supplies and set voltage
vin vin 0 {vdd}
vccd vccd 0 {vlogic}
vref vref 0 1.8
rset vref vset 1k

* enable early with the test load off
ven en_source 0 pwl(0 0 50n 0 52n {vlogic})
ren en_source en 50
vtload tload 0 0

xdut vin vccd 0 vout vset en tload uv ov wake_ldo

* tile load, stepped between 0.1 and 5 mA
cl vout 0 100p
vlevel level 0 pwl(0 0.1 {ton} 0.1 {ton+tedge} 5 {toff} 5 {toff+tedge} 0.1)
xtile vout 0 level tile_load

* A 0.5 ns step ceiling reads the peaks and lows within 0.1 mV and the settling within 0.01 ns of a 0.2 ns one (tt).
.tran 0.5n {tend}

.control
set num_threads=1
save v(vout)
run

* lowest output after each edge
meas tran rise_min_v min v(vout) from=$&step_on_s to=$&step_off_s
meas tran release_min_v min v(vout) from=$&step_off_s to=$&step_end_s

* edge times for the settling measurement
print step_on_s
print step_off_s
print step_end_s

* name the table as measure/settling.py reads it
wrdata load_step.dat v(vout)
.endc
.end
