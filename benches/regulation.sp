* Regulation over load and supply
.include ../cells/wake_ldo.spice
.include include/tile_load.spice

* Supplies. vin starts at the corner's own supply, then visits both ends of the range.
vin vin 0 pwl(0 {vdd} 2u {vdd} 2.1u 3.0 3.2u 3.0 3.3u 3.6)
vccd vccd 0 {vlogic}
vset vset_source 0 1.8
vset_meter vset_source vset_ammeter 0
rset vset_ammeter vset 1k

* Enable and test load
ren en_source en 50
ven en_source 0 pwl(0 0 50n 0 51n {vlogic})
rtload tload 0 10k

* Regulator and tile
xdut vin vccd 0 vout vset en tload uv ov wake_ldo
cload vout 0 100p
vlevel level 0 pwl(0 0.1 2.6u 0.1 2.61u 5 3.8u 5 3.81u 0.1)
xtile vout 0 level tile_load

* A 2 ns step ceiling moves the settled averages by less than 0.02 mV from a 0.5 ns one (tt) in a third of the time.
.tran 2n 4.8u
.control
set num_threads=1
save v(vout) i(vset_meter)
run

* Measure the settled points
* The last window opens 790 ns after the release to 0.1 mA, which takes up to about 450 ns to settle.
meas tran vout_p1 avg v(vout) from=1.8u to=2u
meas tran vout_p2 avg v(vout) from=2.4u to=2.6u
meas tran vout_p3 avg v(vout) from=3.0u to=3.2u
meas tran vout_p4 avg v(vout) from=3.6u to=3.8u
meas tran vout_p5 avg v(vout) from=4.6u to=4.8u
meas tran iset_p1 avg i(vset_meter) from=1.8u to=2u
meas tran iset_p2 avg i(vset_meter) from=2.4u to=2.6u
meas tran iset_p3 avg i(vset_meter) from=3.0u to=3.2u
meas tran iset_p4 avg i(vset_meter) from=3.6u to=3.8u
meas tran iset_p5 avg i(vset_meter) from=4.6u to=4.8u

* Report the set-voltage current in microamperes
let iset_ua_p1 = iset_p1*1e6
let iset_ua_p2 = iset_p2*1e6
let iset_ua_p3 = iset_p3*1e6
let iset_ua_p4 = iset_p4*1e6
let iset_ua_p5 = iset_p5*1e6
print iset_ua_p1 iset_ua_p2 iset_ua_p3 iset_ua_p4 iset_ua_p5
.endc
.end
