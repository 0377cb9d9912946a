* Shutdown current

.include ../cells/wake_ldo.spice
.include include/tile_load.spice

* supplies and set voltage
vin vin 0 {vdd}
vccd vccd 0 {vlogic}
vset vset_source 0 1.8
rset vset_source vset 1k

* enable for 3 us, then off
ven en_source 0 pwl(0 0 100n 0 101n {vlogic} 3u {vlogic} 3.001u 0)
ren en_source en 1k
vtload tload_source 0 0
rtload tload_source tload 1k

* regulator and tile
xdut vin vccd 0 vout vset en tload uv ov wake_ldo
cl vout 0 100p
vlevel level 0 0.1
xtile vout 0 level tile_load

.tran 1n 8u
.save v(vout) i(vin) i(vset)

.control
set num_threads=1
run

* check the output came up, then average over the last microsecond
meas tran vout_on_v find v(vout) at=2.9u
meas tran vin_avg avg i(vin) from=7u to=8u
meas tran vset_avg avg i(vset) from=7u to=8u
meas tran vout_off_v find v(vout) at=8u
let iin_na = -(vin_avg + vset_avg)*1e9
print iin_na
.endc

.end
