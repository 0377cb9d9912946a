* Window comparator thresholds and delays for the model fit
.include wake_ldo_window.spice
.include ../benches/include/tile_load.spice

.param ramp=0.5u
.csparam ramp_v_per_s={0.1/ramp}

* supplies, set voltage and enable
vin vin 0 {vdd}
vccd vccd 0 {vlogic}
vset vset 0 1.8
ven en_source 0 pwl(0 0 20n 0 21n {vlogic} 3.4u {vlogic} 3.401u 0 3.6u 0 3.601u {vlogic})
ren en_source en 50
vtload tload 0 0

* regulator with the comparator's output sense on its own net, and its tile
xdut vin vccd 0 vout vset en tload uv ov vwindow wake_ldo_window
cl vout 0 100p
vlevel level 0 0.5
xtile vout 0 level tile_load
cuv uv 0 5f
cov ov 0 5f

* window input: ramps through both thresholds, steps of 150 mV, then a wake ramp from zero
vwindow vwindow 0 pwl(0 1.8 0.4u 1.8 0.401u 1.75 {0.401u+ramp} 1.65 {0.401u+2*ramp} 1.75
+ 1.45u 1.85 {1.45u+ramp} 1.95 {1.45u+2*ramp} 1.85 2.5u 1.8
+ 2.6u 1.8 2.601u 1.65 2.9u 1.65 2.901u 1.8 3u 1.8 3.001u 1.95 3.3u 1.95 3.301u 1.8
+ 3.4u 1.8 3.45u 0 3.9u 0 4.2u 1.8)

.tran 0.5n 4.3u

.control
set num_threads=1
save v(vwindow) v(uv) v(ov) v(xdut.wake) v(vccd) v(vin)
run
let half_logic = v(vccd)[0]/2
let half_supply = v(vin)[0]/2

* thresholds on the ramps
meas tran uv_rise_s when v(uv)=half_logic rise=1 from=0.4u to=0.95u
meas tran uv_fall_s when v(uv)=half_logic fall=1 from=0.95u to=1.45u
meas tran ov_rise_s when v(ov)=half_logic rise=1 from=1.45u to=2u
meas tran ov_fall_s when v(ov)=half_logic fall=1 from=2u to=2.5u
meas tran uv_rise_v find v(vwindow) at=uv_rise_s
meas tran uv_fall_v find v(vwindow) at=uv_fall_s
meas tran ov_rise_v find v(vwindow) at=ov_rise_s
meas tran ov_fall_v find v(vwindow) at=ov_fall_s

* delays after the steps
meas tran uv_step_s when v(uv)=half_logic rise=1 from=2.6u to=2.9u
meas tran ov_step_s when v(ov)=half_logic rise=1 from=3u to=3.3u
let uv_delay_s = uv_step_s - 2.601u
let ov_delay_s = ov_step_s - 3.001u

* wake release on a 6 V/us ramp, from the ramp's crossing of the rising threshold
meas tran wake_fall_s when v(xdut.wake)=half_supply fall=1 from=3.9u to=4.3u
meas tran ramp_cross_s when v(vwindow)=uv_fall_v rise=1 from=3.9u to=4.3u
let wake_delay_s = wake_fall_s - ramp_cross_s
let set_v = 1.8
print ramp_v_per_s uv_rise_v uv_fall_v ov_rise_v ov_fall_v uv_delay_s ov_delay_s wake_delay_s set_v
.endc
.end
