* Operating points of the wake regulator for the model fit
.include ../cells/wake_ldo.spice
.include ../benches/include/tile_load.spice

.param level_dc=0.5 supply_shift=0 enable_on=1 test_on=0

* supplies, set voltage and enable
vin vin 0 {vdd+supply_shift}
vccd vccd 0 {vlogic}
vref vref 0 1.8
rset vref vset 1k
ven en_source 0 {enable_on*vlogic}
ren en_source en 50
vtload tload 0 {test_on*vlogic}

* regulator and tile
xdut vin vccd 0 vout vset en tload uv ov wake_ldo
cl vout 0 100p
vlevel level 0 {level_dc}
xtile vout 0 level tile_load

* start the operating point from the enabled state, which the solver can otherwise miss
.nodeset v(xdut.en_v)={vdd} v(xdut.en_vb)=0 v(xdut.ready)={vdd} v(xdut.xbias.s)=0

.control
set num_threads=1

* light load
op
let light_vout_v = v(vout)
let light_a_v = v(xdut.xcore.a)
let light_vin_a = -i(vin)
let light_vset_a = -i(vref)
let light_wake_v = v(xdut.wake)
let light_ready_v = v(xdut.ready)
print light_vout_v light_a_v light_vin_a light_vset_a light_wake_v light_ready_v

* heavy load
alterparam level_dc=5
reset
op
let heavy_vout_v = v(vout)
let heavy_a_v = v(xdut.xcore.a)
let heavy_vin_a = -i(vin)
let heavy_vset_a = -i(vref)
let heavy_vset_v = v(vset)
let heavy_wake_v = v(xdut.wake)
print heavy_vout_v heavy_a_v heavy_vin_a heavy_vset_a heavy_vset_v heavy_wake_v

* heavy load on a lower supply
alterparam supply_shift=-0.3
reset
op
let shifted_vout_v = v(vout)
let shifted_a_v = v(xdut.xcore.a)
print shifted_vout_v shifted_a_v

* test load on at light load
alterparam supply_shift=0
alterparam level_dc=0.5
alterparam test_on=1
reset
op
let test_vout_v = v(vout)
let test_vin_a = -i(vin)
print test_vout_v test_vin_a

* disabled
alterparam test_on=0
alterparam enable_on=0
reset
op
let off_vin_a = -i(vin)
let off_vset_a = -i(vref)
let off_vccd_a = -i(vccd)
print off_vin_a off_vset_a off_vccd_a

* sweep the load to the pass gate's floor
alterparam enable_on=1
reset
dc vlevel 1 41 2
wrdata floor.dat v(vout)

.endc
.end
