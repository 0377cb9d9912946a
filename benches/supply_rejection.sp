* Supply rejection at 5 mA
.include ../cells/wake_ldo.spice
.include include/tile_load.spice

* Supplies, with the ripple on vin
vin vin 0 dc {vdd} ac 1
vccd vccd 0 {vlogic}
vset vset_source 0 1.8
rset vset_source vset 1k

* Enable and test load
ven en_source 0 {vlogic}
ren en_source en 50
rtload tload 0 10k

* Regulator and tile
xdut vin vccd 0 vout vset en tload uv ov wake_ldo
cload vout 0 100p
vlevel level 0 5
xtile vout 0 level tile_load

* start the operating point from the enabled state
* Without these guesses the solver can settle with the enable translator and the bias both off.
.nodeset v(xdut.en_v)={vdd} v(xdut.en_vb)=0 v(xdut.ready)={vdd} v(xdut.xbias.s)=0

.control
set num_threads=1
save v(vout)
op
print v(vout)
ac dec 20 1k 100meg
meas ac ripple_gain find vdb(vout) at=1e5
let psrr_db = -ripple_gain
print psrr_db
wrdata supply_rejection.dat v(vout)
.endc
.end
