* A thousand cycles of a 50 MHz clocked load
.include ../cells/wake_ldo.spice
.include ../benches/include/tile_load.spice

.param clock_start=2u period=20n edge=1n cycles=1000
.csparam clock_start_s={clock_start}
.csparam clock_end_s={clock_start+cycles*period}
.csparam period_s={period}

* supplies and set voltage
vin vin 0 {vdd}
vccd vccd 0 {vlogic}
vref vref 0 1.8
rset vref vset 1k
ven en_source 0 pwl(0 0 100n 0 101n {vlogic})
ren en_source en 50
rtload tload 0 10k

* regulator, and a tile that draws 5 mA while its clock is high and 0.5 mA while it is low
xdut vin vccd 0 vout vset en tload uv ov wake_ldo
cl vout 0 100p
vclock clock 0 pulse(0 1 {clock_start} {edge} {edge} {period/2-edge} {period})
bload level 0 v = 0.5 + 4.5*v(clock)*(time < {clock_start+cycles*period})
xtile vout 0 level tile_load

.tran 0.1n {clock_start+cycles*period+1u}

.control
set num_threads=1
save v(vout) v(level)
run
print clock_start_s clock_end_s period_s
wrdata clocked_load.dat v(vout) v(level)
.endc
.end
