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

* A 5 ns step ceiling moves the leakage averages by about 1% from a 1 ns one (tt, 100 C) in a third of the time.
.tran 5n 30u
.save v(vout) i(vin) i(vset) i(vccd)

.control
set num_threads=1
run

* check the output came up and went down
meas tran vout_on_v find v(vout) at=2.9u
meas tran vout_off_v find v(vout) at=30u

* read every supply 15 us and 25 us after the disable
* Floating nodes settle through their own leakage after a disable, so the later reading is taken as
* the shutdown current only if the earlier one agrees with it.
meas tran vin_early avg i(vin) from=17u to=19u
meas tran vset_early avg i(vset) from=17u to=19u
meas tran vin_late avg i(vin) from=27u to=29u
meas tran vset_late avg i(vset) from=27u to=29u
meas tran vccd_late avg i(vccd) from=27u to=29u
let ivin_na = -vin_late*1e9
let iset_na = -vset_late*1e9
let iccd_na = -vccd_late*1e9
let iin_na = ivin_na + iset_na
let iin_early_na = -(vin_early + vset_early)*1e9
let tail_ratio = iin_early_na / iin_na
let iall_na = iin_na + iccd_na
print ivin_na iset_na iccd_na iin_early_na iin_na tail_ratio iall_na
.endc

.end
