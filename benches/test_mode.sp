* Production test of the wake regulator
.include ../cells/wake_ldo.spice
.include include/test_sequencer.spice
.include include/tile_load.spice

* supplies, each regulator on its own ammeter
vin vin 0 {vdd}
vmeter_working vin vin_working 0
vmeter_held vin vin_held 0
vccd vccd 0 {vlogic}

* set voltage, through its own source impedance to each regulator
vset vset_source 0 1.8
rset_working vset_source vset_working 1k
rset_held vset_source vset_held 1k

* enable, reset, clock and start through 50 ohm with 200 ps edges
ven en_source 0 pwl(0 0 0.2n {vlogic})
ren en_source en 50
vrst rst_source 0 pwl(0 0 100n 0 100.2n {vlogic})
rrst rst_source rst_n 50
vclk clk_source 0 pulse(0 {vlogic} 10n 200p 200p 9.8n 20n)
rclk clk_source clk 50
vstart start_source 0 pwl(0 0 1.2u 0 1.2002u {vlogic} 1.3u {vlogic} 1.3002u 0 2.5u 0 2.5002u {vlogic} 2.6u {vlogic} 2.6002u 0)
rstart start_source start 50

* regulator under test: 0 selects the working one, 1 the one held low
vselect select_source 0 pwl(0 0 2.4u 0 2.4002u {vlogic})
rselect select_source select 50

* working regulator with the tile
vlevel level 0 0.1
xworking vin_working vccd 0 vout_working vset_working en tload_working uv_working ov_working wake_ldo
cl_working vout_working 0 100p
xtile_working vout_working 0 level tile_load

* regulator with its output held at 1.62 V
xheld vin_held vccd 0 vout_held vset_held en tload_held uv_held ov_held wake_ldo
cl_held vout_held 0 100p
xtile_held vout_held 0 level tile_load
vhold hold_source 0 1.62
rhold hold_source vout_held 0.1

* route the sequencer to the selected regulator
xmux_uv uv_working uv_held select 0 0 vccd vccd uv sky130_fd_sc_hd__mux2_1
xmux_ov ov_working ov_held select 0 0 vccd vccd ov sky130_fd_sc_hd__mux2_1
xgate_working select tload 0 0 vccd vccd tload_working sky130_fd_sc_hd__and2b_1
xgate_held select tload 0 0 vccd vccd tload_held sky130_fd_sc_hd__and2_1

* sequencer
xsequencer vccd 0 clk rst_n start uv ov tload busy done pass test_sequencer

.tran 1n 3.7u

.control
set num_threads=1
save v(tload_working) v(done) v(pass) i(vmeter_working)
run

* read the bit of each run while done is high
meas tran done_working find v(done) at=2.35u
meas tran pass_working find v(pass) at=2.35u
meas tran done_held find v(done) at=3.65u
meas tran pass_held find v(pass) at=3.65u
let bit_working = -1
if done_working gt 0.8
  let bit_working = pass_working gt 0.8
end
let bit_held_low = -1
if done_held gt 0.8
  let bit_held_low = pass_held gt 0.8
end
echo "bit_working = $&bit_working"
echo "bit_held_low = $&bit_held_low"

* test load as the step in supply current, each side settled for 150 ns
meas tran load_on when v(tload_working)=0.8 rise=1
meas tran load_off when v(tload_working)=0.8 fall=1
let before_from = load_on - 160n
let before_to = load_on - 10n
let during_from = load_off - 160n
let during_to = load_off - 10n
meas tran iin_before avg i(vmeter_working) from=$&before_from to=$&before_to
meas tran iin_during avg i(vmeter_working) from=$&during_from to=$&during_to
let load_ma = (iin_during - iin_before) * 1000
echo "load_ma = $&load_ma"
.endc
.end
