* Wake from enable
.include ../cells/wake_ldo.spice
.include include/tile_load.spice

* Supplies
vin vin 0 {vdd}
vccd vccd 0 {vlogic}
vset vset_source 0 1.8
rset_light vset_source vset_light_fed 1k
vset_light_meter vset_light_fed vset_light 0
rset_heavy vset_source vset_heavy_fed 1k
vset_heavy_meter vset_heavy_fed vset_heavy 0

* Enable the light regulator three times: cold, after 40 ns off, after 300 ns off
ven_light en_light_source 0 pwl(0 0 100n 0 101n {vlogic} 1600n {vlogic} 1601n 0 1640n 0 1641n {vlogic}
+ 3100n {vlogic} 3101n 0 3400n 0 3401n {vlogic})
ren_light en_light_source en_light 50
ven_heavy en_heavy_source 0 pwl(0 0 100n 0 101n {vlogic})
ren_heavy en_heavy_source en_heavy 50
rtload_light tload_light 0 10k

* Take the heavy regulator out of the window twice after its wake
* The tile steps from 0.1 to 5 mA at 2.7 us with the test load on beside it for 200 ns, and the supply sags
* to 2.3 V from 3.25 to 3.55 us, where the regulator drops out. Neither may bring the wake boost back.
* The window comparator flags an excursion only once it has lasted about 40 ns. The tile step alone left the
* window for about 45 ns at 3.6 V and 0 C, and a sag to 2.6 V for 35 to 75 ns at 3.0 V, so both are made larger.
vtload_heavy tload_heavy_source 0 pwl(0 0 2.7u 0 2.701u {vlogic} 2.9u {vlogic} 2.901u 0)
rtload_heavy tload_heavy_source tload_heavy 50
vin_heavy vin_heavy 0 pwl(0 {vdd} 3.2u {vdd} 3.25u 2.3 3.55u 2.3 3.6u {vdd})

* Regulators and tiles
xlight vin vccd 0 vout_light vset_light en_light tload_light uv_light ov_light wake_ldo
cload_light vout_light 0 100p
vlevel_light level_light 0 0.1
xtile_light vout_light 0 level_light tile_load
xheavy vin_heavy vccd 0 vout_heavy vset_heavy en_heavy tload_heavy uv_heavy ov_heavy wake_ldo
cload_heavy vout_heavy 0 100p
vlevel_heavy level_heavy 0 pwl(0 5 2.2u 5 2.21u 0.1 2.7u 0.1 2.71u 5)
xtile_heavy vout_heavy 0 level_heavy tile_load

.tran 0.5n 4.6u

.control
set num_threads=1
save v(vout_light) v(vout_heavy) v(en_light) v(en_heavy) v(vccd) v(uv_heavy) v(xheavy.wake) v(vin)
+ i(vset_light_meter) i(vset_heavy_meter)
run

* Find the enable edges
let half_logic = v(vccd)[0]/2
meas tran light_enable_s when v(en_light)=half_logic rise=1
meas tran reshort_enable_s when v(en_light)=half_logic rise=2
meas tran relong_enable_s when v(en_light)=half_logic rise=3
meas tran heavy_enable_s when v(en_heavy)=half_logic rise=1

* Close each case's window
let light_end_s = 1.6e-6
let reshort_end_s = 3.1e-6
let relong_end_s = 4.6e-6
let heavy_end_s = 1.6e-6
print light_end_s reshort_end_s relong_end_s heavy_end_s

* Count the later undervoltages and check the boost stays off
* Each flag counts only if uv was low as its disturbance began, so that one long excursion cannot count twice.
meas tran step_start_uv_v find v(uv_heavy) at=2.7u
meas tran step_uv_v max v(uv_heavy) from=2.7u to=3.2u
meas tran sag_start_uv_v find v(uv_heavy) at=3.2u
meas tran sag_uv_v max v(uv_heavy) from=3.2u to=3.7u
meas tran later_wake_v max v(xheavy.wake) from=1.7u to=4.6u
meas tran sag_peak_v max v(vout_heavy) from=3.2u to=4.6u
let step_counted = (step_start_uv_v lt half_logic) * (step_uv_v gt half_logic)
let sag_counted = (sag_start_uv_v lt half_logic) * (sag_uv_v gt half_logic)
let later_undervoltages = step_counted + sag_counted
let boost_rearmed = later_wake_v gt v(vin)[0]/2
print later_undervoltages boost_rearmed

* Take the highest set-voltage current over every wake and re-enable
meas tran vset_light_max max i(vset_light_meter) from=0 to=4.6u
meas tran vset_light_min min i(vset_light_meter) from=0 to=4.6u
meas tran vset_heavy_max max i(vset_heavy_meter) from=0 to=2.2u
meas tran vset_heavy_min min i(vset_heavy_meter) from=0 to=2.2u
let vset_light_top = abs(vset_light_max)
let vset_light_bottom = abs(vset_light_min)
let vset_heavy_top = abs(vset_heavy_max)
let vset_heavy_bottom = abs(vset_heavy_min)
compose vset_extremes values vset_light_top vset_light_bottom vset_heavy_top vset_heavy_bottom
let vset_peak_ua = vecmax(vset_extremes)*1e6
print vset_peak_ua

* Write the outputs for the settling measurement
wrdata wake_light.dat v(vout_light)
wrdata wake_heavy.dat v(vout_heavy)
.endc
.end
