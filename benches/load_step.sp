* Load step of the wake regulator

.include ../cells/wake_ldo.spice
.include include/tile_load.spice

.param ton=1.5u toff=2.1u tend=2.6u tedge=10n
.csparam step_on_s={ton}
.csparam step_off_s={toff}
.csparam step_end_s={tend}
.csparam recovery_end_s={ton+300n}
.csparam settled_from_s={toff-100n}

* supplies and set voltage
vin vin 0 {vdd}
vccd vccd 0 {vlogic}
vref vref 0 1.8
rset vref vset 1k

* enable early with the test load off
ven en_source 0 pwl(0 0 50n 0 52n {vlogic})
ren en_source en 50
vtload tload 0 0

xdut vin vccd 0 vout vset en tload uv ov wake_ldo

* tile load, stepped between 0.5 and 5 mA
cl vout 0 100p
vlevel level 0 pwl(0 0.5 {ton} 0.5 {ton+tedge} 5 {toff} 5 {toff+tedge} 0.5)
xtile vout 0 level tile_load

* copy of the release shunt, driven with its gate and drain voltages, to read its charge
* The extracted core renames its devices, so the shunt's own current cannot be saved.
eshunt_gate shunt_gate 0 xdut.xcore.s 0 1
eshunt_drain shunt_drain 0 vout 0 1
vshunt_meter shunt_drain shunt_in 0
xshunt_copy shunt_in shunt_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* A 0.5 ns step ceiling reads the peaks within 0.05 mV and the settling within 0.01 ns of a 0.2 ns one (tt, fast_hot).
.tran 0.5n {tend}

.control
set num_threads=1
save v(vout) i(vshunt_meter)
run

* shunt charge above its settled 5 mA idle over 300 ns of recovery from the step
* A window outside the run integrates to zero without an error, so the windows are checked
* first. A failed measurement leaves its figure undefined, which stops the let.
meas tran shunt_total integ i(vshunt_meter) from=$&step_on_s to=$&recovery_end_s
meas tran shunt_settled avg i(vshunt_meter) from=$&settled_from_s to=$&step_off_s
if step_on_s < recovery_end_s & recovery_end_s < settled_from_s & time[length(time) - 1] >= step_off_s
  let shunt_recovery_charge_pc = (shunt_total - shunt_settled*(recovery_end_s - step_on_s))*1e12
  print shunt_recovery_charge_pc
end

* edge times for the settling measurement
print step_on_s
print step_off_s
print step_end_s
wrdata load_step.dat v(vout)
.endc
.end
