* Test sequencer co-simulation

.subckt test_sequencer vccd vss clk rst_n start uv ov tload busy done pass

* buffer the inputs
* The clock enters the event domain without a transistor buffer. Such a buffer's fast internal edges
* set about a quarter of the test-mode bench's time steps, and the clock's own load is not under test.
Xin_rst rst_n vss vss vccd vccd rst_n_buf sky130_fd_sc_hd__buf_2
Xin_start start vss vss vccd vccd start_buf sky130_fd_sc_hd__buf_2
Xin_uv uv vss vss vccd vccd uv_buf sky130_fd_sc_hd__buf_2
Xin_ov ov vss vss vccd vccd ov_buf sky130_fd_sc_hd__buf_2

* cross into the event domain
* The threshold sits at half of vccd, and 20 ps stands for the wire to the first flop.
Ain [clk rst_n_buf start_buf uv_buf ov_buf] [clk_d rst_n_d start_d uv_d ov_d] sequencer_in
.model sequencer_in adc_bridge (in_low={0.5*vlogic} in_high={0.5*vlogic} rise_delay=20p fall_delay=20p)

* run the RTL in Icarus
* The 300 ps delay stands for clock to output of a sky130_fd_sc_hd flop at typical.
Aseq [clk_d rst_n_d start_d uv_d ov_d] [tload_d busy_d done_d pass_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" delay=300p sim_args=["$ROOT/build/rtl/test_sequencer.vvp"]

* return to vccd levels
Aout [tload_d busy_d done_d pass_d] [tload_v busy_v done_v pass_v] sequencer_out
.model sequencer_out dac_bridge (out_low=0 out_high={vlogic} out_undef={0.5*vlogic} t_rise=100p t_fall=100p)

* buffer the outputs
Xout_tload tload_v vss vss vccd vccd tload sky130_fd_sc_hd__buf_2
Xout_busy busy_v vss vss vccd vccd busy sky130_fd_sc_hd__buf_2
Xout_done done_v vss vss vccd vccd done sky130_fd_sc_hd__buf_2
Xout_pass pass_v vss vss vccd vccd pass sky130_fd_sc_hd__buf_2

.ends test_sequencer
