* Slew of node a with the loop opened at the sense pin
.include wake_ldo_sense.spice
.include ../benches/include/tile_load.spice

.param small_at=20n large_at=60n edge=0.5n
.csparam small_step_s={small_at+edge}
.csparam large_step_s={large_at+edge}

* supplies, set voltage and enable
vin vin 0 {vdd}
vccd vccd 0 {vlogic}
vref vref 0 1.8
rset vref vset 1k
ven en_source 0 {vlogic}
ren en_source en 50
vtload tload 0 0

* regulator and tile, with the sense pin on its own net
xdut vin vccd 0 vout vset en tload uv ov vsense wake_ldo_sense
cl vout 0 100p
vlevel level 0 0.5
xtile vout 0 level tile_load

* close the loop at DC only, through a buffer of the output held for 1 ms, and step the sense pin
* down by 10 mV, then by 200 mV more
rhold vout held 1meg
chold held 0 1n
esense vsense kick held 0 1
vkick kick 0 pwl(0 0 {small_at} 0 {small_at+edge} -10m {large_at} -10m {large_at+edge} -210m)

* start the operating point from the enabled state, which the solver can otherwise miss
.nodeset v(xdut.en_v)={vdd} v(xdut.en_vb)=0 v(xdut.ready)={vdd} v(xdut.xbias.s)=0

.tran 0.1n 140n

.control
set num_threads=1
save v(vsense) v(xdut.xcore.a) v(xdut.vctrl)
run
print small_step_s large_step_s
wrdata slew.dat v(vsense) v(xdut.xcore.a) v(xdut.vctrl)
.endc
.end
