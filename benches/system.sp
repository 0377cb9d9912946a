* Whole regulator through a wake, load steps and a test run
.include ../cells/wake_ldo.spice
.include include/tile_load.spice
.include include/test_sequencer.spice

* Supplies
vin vin 0 {vdd}
vccd vccd 0 {vlogic}
vset vset_source 0 1.8
rset vset_source vset 1k

* Enable, clock, reset and start, each through its driver's impedance
ven en_source 0 pwl(0 0 100n 0 101n {vlogic})
ren en_source en 50
vclk clk_source 0 pulse(0 {vlogic} 10n 200p 200p 9.8n 20n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 60n 0 61n {vlogic})
rrst rst_source rst_n 50
vstart start_source 0 pwl(0 0 2.5u 0 2.501u {vlogic} 2.54u {vlogic} 2.541u 0)
rstart start_source start 50

* Regulator, sequencer and tile
xdut vin vccd 0 vout vset en tload uv ov wake_ldo
xsequencer vccd 0 clk rst_n start uv ov tload busy done pass test_sequencer
cload vout 0 100p
vlevel level 0 pwl(0 0.1 1.5u 0.1 1.51u 5 2u 5 2.01u 0.1)
xtile vout 0 level tile_load

* A 2 ns step ceiling moves the sampled outputs by less than 0.02 mV from a 0.5 ns one (tt).
.tran 2n 3.8u

.control
set num_threads=1
save v(vout) v(tload) v(done) v(pass) v(vccd)
run

* Sample the output where it has settled
let half_logic = v(vccd)[0]/2
meas tran point1 avg v(vout) from=1.3u to=1.5u
meas tran point2 avg v(vout) from=1.9u to=2u
meas tran point3 avg v(vout) from=2.4u to=2.5u
meas tran point4 find v(vout) when v(tload)=half_logic rise=1
meas tran point5 find v(vout) when v(tload)=half_logic fall=1
meas tran point6 find v(vout) when v(done)=half_logic rise=1

* Read the test bit once done is high
meas tran done_level find v(done) at=3.75u
meas tran pass_level find v(pass) at=3.75u
let test_bit = -1
if done_level gt half_logic
  let test_bit = pass_level gt half_logic
end
echo "test_bit = $&test_bit"
.endc
.end
