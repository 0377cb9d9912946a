* Test sequencer around the regulator model
.include include/test_sequencer.spice
.include include/tile_load.spice

* scenario defaults: one start, no reset in the run, output not held
.param start1=1u start2=10u start3=11u reset_at=12u reset_for=100n
.param hold_v=1.8 hold_r=1e12

* supplies
vin vin 0 {vdd}
vccd vccd 0 {vlogic}
vset vset_source 0 1.8
rset vset_source vset 1k

* enable, clock, reset and start through 50 ohm with 200 ps edges
ven en_source 0 pwl(0 0 0.2n {vlogic})
ren en_source en 50
vclk clk_source 0 pulse(0 {vlogic} 10n 200p 200p 9.8n 20n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 100n 0 100.2n {vlogic} {reset_at} {vlogic} {reset_at+0.2n} 0 {reset_at+reset_for} 0 {reset_at+reset_for+0.2n} {vlogic})
rrst rst_source rst_n 50
vstart start_source 0 pwl(0 0 {start1} 0 {start1+0.2n} {vlogic} {start1+100n} {vlogic} {start1+100.2n} 0
+ {start2} 0 {start2+0.2n} {vlogic} {start2+100n} {vlogic} {start2+100.2n} 0
+ {start3} 0 {start3+0.2n} {vlogic} {start3+100n} {vlogic} {start3+100.2n} 0)
rstart start_source start 50

* regulator model with the tile
Nreg vin vccd 0 vout vset en tload uv ov regulator
.model regulator wake_ldo_model
cl vout 0 100p
vlevel level 0 0.1
xtile vout 0 level tile_load

* output held by a stiff source, open unless a scenario sets hold_r
vhold hold_source 0 {hold_v}
rhold hold_source vout {hold_r}

* sequencer
xsequencer vccd 0 clk rst_n start uv ov tload busy done pass test_sequencer

.tran 0.1n 3.6u 0 0.5n

.control
set num_threads=1
save v(clk) v(start) v(rst_n) v(busy) v(done) v(pass) v(tload) v(uv) v(ov) v(vout) v(vccd)
run
wrdata sequencer.dat v(clk) v(start) v(rst_n) v(busy) v(done) v(pass) v(tload) v(uv) v(ov) v(vout) v(vccd)
echo "sequencer_complete = 1"
.endc
.end
