* Quiescent current
.include ../cells/wake_ldo.spice
.include include/tile_load.spice

* Supplies, with ammeters on every supply pin and the tile
vin vin_source 0 {vdd}
vin_meter vin_source vin 0
vccd vccd_source 0 {vlogic}
vccd_meter vccd_source vccd 0
vset vset_source 0 1.8
rset vset_source vset_fed 1k
vset_meter vset_fed vset 0

* Enable and test load
ven en_source 0 pwl(0 0 50n 0 51n {vlogic})
ren en_source en 50
rtload tload 0 10k

* Regulator and tile
xdut vin vccd 0 vout vset en tload uv ov wake_ldo
cload vout 0 100p
vlevel level 0 pwl(0 0.1 2u 0.1 2.01u 5)
vtile_meter vout tile 0
xtile tile 0 level tile_load

* Copy of the release shunt, driven with its gate and drain voltages, to read its idle current
* The extracted core renames its devices, so the shunt's own current cannot be saved. The copy
* takes its own mismatch draw, which is small beside that of the gate level that it follows.
eshunt_gate shunt_gate 0 xdut.xcore.s 0 1
eshunt_drain shunt_drain 0 vout 0 1
vshunt_meter shunt_drain shunt_in 0
xshunt_copy shunt_in shunt_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* A 2 ns step ceiling moves the settled currents by less than 0.01% from a 0.5 ns one (tt) in a third of the time.
.tran 2n 3u
.control
set num_threads=1
save i(vin_meter) i(vccd_meter) i(vset_meter) i(vtile_meter) i(vshunt_meter)
run

* Take every supply less the load at each load
meas tran input_light avg i(vin_meter) from=1.6u to=2u
meas tran logic_light avg i(vccd_meter) from=1.6u to=2u
meas tran set_light avg i(vset_meter) from=1.6u to=2u
meas tran tile_light avg i(vtile_meter) from=1.6u to=2u
meas tran input_heavy avg i(vin_meter) from=2.6u to=3u
meas tran logic_heavy avg i(vccd_meter) from=2.6u to=3u
meas tran set_heavy avg i(vset_meter) from=2.6u to=3u
meas tran tile_heavy avg i(vtile_meter) from=2.6u to=3u
let iq_ua_p1 = (input_light + logic_light + set_light - tile_light)*1e6
let iq_ua_p2 = (input_heavy + logic_heavy + set_heavy - tile_heavy)*1e6
let vin_ua_p1 = (input_light - tile_light)*1e6
let vin_ua_p2 = (input_heavy - tile_heavy)*1e6
let vccd_ua_p1 = logic_light*1e6
let vccd_ua_p2 = logic_heavy*1e6
let vset_ua_p1 = set_light*1e6
let vset_ua_p2 = set_heavy*1e6
meas tran shunt_light avg i(vshunt_meter) from=1.6u to=2u
meas tran shunt_heavy avg i(vshunt_meter) from=2.6u to=3u
let shunt_idle_ua_p1 = shunt_light*1e6
let shunt_idle_ua_p2 = shunt_heavy*1e6
print shunt_idle_ua_p1 shunt_idle_ua_p2
print iq_ua_p1 iq_ua_p2 vin_ua_p1 vin_ua_p2 vccd_ua_p1 vccd_ua_p2 vset_ua_p1 vset_ua_p2
.endc
.end
