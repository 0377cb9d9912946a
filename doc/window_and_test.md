# Window comparator and test sequencer

## Window comparator

The window comparator compares a tap of a res_high_po ladder on `vout` with a tap of a second ladder on `vset`. Both ladders use unit resistors, so the thresholds follow from unit counts alone. The `vout` ladder has 12 units of 50 kohm (3 uA at 1.8 V) with taps at 8 and 9 units from ground. The `vset` ladder has 17 units of 80 kohm (1.36 Mohm, 1.3 uA) with its tap at 12 units. The thresholds are therefore

| Flag | Condition | Ratio | Error of the ratio |
|---|---|---|---|
| `uv` | vout x 9/12 < vset x 12/17 | vout < 0.9412 vset | +0.12% |
| `ov` | vout x 8/12 > vset x 12/17 | vout > 1.0588 vset | -0.12% |

Note that res_high_po is about 325 ohm per square at tt in the PDK's ngspice models (res_xhigh_po is the 2 kohm per square layer), so a 50 kohm unit is 106 um long at w = 0.69.

Each ladder returns to ground through an NMOS switch on `en_v`, so both ladders float to their top node and carry no current while the regulator is disabled. A 450 fF MIM capacitor from `vout` to the uv tap roughly compensates the divider against the gate load below the tap, so the taps follow a wake ramp within a few ns.

Both comparators are the same stage: an NMOS pair in weak inversion with a 2.5 uA tail, diode loads and a mirror to a single-ended output with three times the diode current. Hysteresis comes from two 60 nA sinks from the bias, switched onto the side that is already winning by the output and its inverse. It is about 4 mV at `vout`. The uv stage reports `vout` inside the window and the ov stage reports `vout` under the upper threshold, so both stages sit with the same side on during normal operation and draw little output current. It also means that a parked or still unbiased stage reads as undervoltage and never as overvoltage, which keeps `wake` asserted until the bias is up.

The vin-level flags are gated by `en_v` and then translated to `vccd` by a cross-coupled PMOS latch with NMOS pull-downs driven from `vin`. A sky130_fd_sc_hd__buf_2 on `vccd` drives each output. The translator has no static current and works at `vin` = 3.6 V with `vccd` = 1.6 V.

`wake` comes from a set-reset latch on `vin`. The latch sets when the output first enters the window after an enable, and it is cleared only by a disable (`en_vb` high), so the wake boost acts once for each enable. A later undervoltage, such as a load step or a sag of `vin` into dropout, still raises `uv` but leaves `wake` low. A second boost would sink current from `vctrl`, lower the target and hold the output below the window. The `wake` testbench checks this on its 5 mA regulator with a 0.1 to 5 mA step at 2.7 us, with the 4 mA test load switched on beside it for 200 ns, and a sag of `vin` to 2.3 V from 3.25 to 3.55 us (rows `wake_once` and `wake_once_cases`). Each disturbance counts only if `uv` was low as it began, and both must raise `uv`, because the comparator flags only an excursion that lasts about 40 ns. Note that the sag lies below the specified supply range, and no row judges the output there. At 2.3 V the 5 mA regulator cannot hold its output, which falls close to 0 V at 0 C and to 1.2 to 1.5 V at 100 C before `vin` returns.

### Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `vin` | supply | 3.0 to 3.6 V | Comparators and vin-level logic |
| `vccd` | supply | 1.6 to 1.95 V | Output translators and buffers |
| `vout` | input | 1.8 V | Top of the output ladder |
| `vset` | input | 1.8 V | Top of the set-voltage ladder |
| `ib_comp` | input | | 1 uA into a diode-connected NMOS |
| `en_v`, `en_vb` | input | vin | Enable and its complement |
| `uv`, `ov` | output | vccd | Outside the window, low and high |
| `wake` | output | vin | Wake boost of the core, high from enable until the output first enters the window |

While `en_v` is low, `uv` and `wake` are high, `ov` is low, and neither ladder nor the comparators draw current. Each comparator's tail and diode loads are then held at `vin` (`XMpt`, `XMpd1`, `XMpd2`). The set-voltage ladder floats up to `vset` and turns one input on, so without these switches the pair and its output mirror would settle through their own leakage for tens of microseconds after a disable.

### Results

The figures below come from a development testbench that drives the cell alone with an ideal 1 uA bias current and ideal enables, and ramps `vout` at 0.4 mV/us. `vset` is fed through 1 kohm, so the ladder sees 1.7987 V and the ideal thresholds are 1.6908 V and 1.9066 V.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| `uv` rises, vout falling (V) | 1.6911 | 1.6915 | 1.6911 |
| `uv` falls, vout rising (V) | 1.6944 | 1.6947 | 1.6950 |
| `ov` rises, vout rising (V) | 1.9086 | 1.9084 | 1.9086 |
| `ov` falls, vout falling (V) | 1.9048 | 1.9048 | 1.9043 |
| `vin` current enabled, with the 1 uA bias (uA) | 11.9 | 11.5 | 13.1 |
| `vset` current enabled (uA) | 1.31 | 1.18 | 1.45 |
| `vin` current disabled (nA) | 0.18 | 0.14 | 1.7 |
| `vset` current disabled (nA) | 0.002 | 0.002 | 0.026 |
| `wake` delay on a 6 V/us ramp through the uv threshold (ns) | 40 | 35 | 45 |
| `uv` delay for a step of `vout` from 1.8 to 1.65 V (ns) | 65 | 59 | 79 |

The `vout` ladder adds 3 uA from `vout`. Ten mismatch samples at tt kept every threshold within 1% of `vset`. The uv centre varied by 2.8 mV (one sigma) and the ov centre by 6 mV, mainly from the output mirror and the loads.

Note that the comparator and the ladder together take about 40 ns to release `wake` after `vout` enters the window. A boosted wake ramp of 6 V/us therefore overshoots the 0.94 threshold by about 0.24 V before the boost is removed, so the core must not rely on `wake` alone to end its ramp below 1.908 V.

## Test sequencer

`rtl/test_sequencer.sv` is synthesisable SystemVerilog for sky130_fd_sc_hd at 50 MHz. `uv`, `ov` and `start` pass through two-flop synchronisers, and a rising edge of the synchronised `start` begins a run.

| Step | Cycles | `tload` |
|---|---|---|
| Wait, then sample | 16 | 0 |
| Wait, then sample | 16 | 1 |
| Wait, then sample | 16 | 0 |

`pass` is high when all three samples had `uv` and `ov` low. `busy` is high during the run. `done` rises at the end and stays high, with `pass` valid, until the next `start`. A `start` during a run is ignored. Every output is low after the asynchronous reset (`rst_n` low).

| Port | Direction | Function |
|---|---|---|
| `clk` | input | 50 MHz clock |
| `rst_n` | input | Asynchronous reset, active low |
| `start` | input | A rising edge starts a run |
| `uv`, `ov` | input | Window flags, asynchronous |
| `tload` | output | Test load enable |
| `busy` | output | Run in progress |
| `done` | output | Run finished |
| `pass` | output | Result of the last run |

### Co-simulation

`benches/include/test_sequencer.spice` runs the RTL inside ngspice through the XSPICE `d_cosim` model with Icarus (`simulation="ivlng"`). Each input passes through a sky130_fd_sc_hd__buf_2 on `vccd` and an adc_bridge with its threshold at half of `vccd`. Each output leaves through a dac_bridge with 100 ps edges between 0 and `vccd` and another buf_2. The bridges add 20 ps, and `d_cosim` adds 300 ps as the clock-to-output delay of a flop, so the analog side sees transistor-level gates with realistic edges.

You build the Icarus image with `make rtl`, which runs `iverilog -g2012` into `build/rtl/test_sequencer.vvp`. The subcircuit names the image as `$ROOT/build/rtl/test_sequencer.vvp`. signoff replaces `$ROOT` with the project root, so if you run a deck in plain ngspice you must replace it yourself.

libvvp holds global state, so only one Icarus instance can run in an ngspice process, and it cannot be restarted by `alter` or `reset`. A second `d_cosim` instance fails with "This VVP simulation has already run and can not be reused". Every deck must therefore hold exactly one sequencer.

## Test-mode testbench

`benches/test_mode.sp` holds two complete regulators. The working one carries the tile (100 pF and 0.1 mA, from the tile model in `benches/include/tile_load.spice`). The other has the same tile, and its output is also held at 1.62 V by a source through 0.1 ohm. Each regulator takes `vset` from the 1.8 V source through its own 1 kohm, so the held regulator's set-voltage current does not shift the working one's reference. One sequencer tests both in turn. A `select` input from the testbench routes `uv` and `ov` of the regulator under test to the sequencer through sky130_fd_sc_hd__mux2_1 cells, and gates `tload` to that regulator through and2 cells. `en` rises at t = 0, and the clock, reset, `start` and `select` are driven through 50 ohm with 200 ps edges.

| Time | Event |
|---|---|
| 0 | `en` high, `select` low (working regulator) |
| 100 ns | Reset released |
| 1.5 us | `start`, first run |
| 2.7 us | `bit_working` read from `pass` while `done` is high |
| 2.8 us | `select` high (held regulator) |
| 3.0 us | `start`, second run |
| 4.25 us | `bit_held_low` read from `pass` while `done` is high |

A bit is printed as -1 if `done` is not high when it is read. `load_ma` is the step in the `vin` current of the working regulator, taken through its own 0 V ammeter, between the 150 ns before `tload` rises and the last 150 ns of the loaded wait. It includes any change of the quiescent current with load, which is small against 4 mA.

The figures below come from the sign-off run, with every block at transistor level.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| `bit_working` | 1 | 1 | 1 |
| `bit_held_low` | 0 | 0 | 0 |
| `load_ma` | 3.96 | 3.52 | 4.40 |

The testbench simulates 4.3 us in about 50 s on one core with every block at transistor level.

## Sequencer testbench

`benches/sequencer.py` is the `sequencer` bench of signoff. It runs the RTL through `d_cosim` around the Verilog-A model of the regulator (`wake_ldo_model`, compiled by `make model`), so its figures come from the model and not from transistors. The deck is `benches/sequencer.sp`. It holds one model with the 100 pF tile at 0.1 mA, one sequencer from `benches/include/test_sequencer.spice`, and a source that can hold the output through 0.1 ohm. The clock, reset and `start` are driven through 50 ohm with 200 ps edges, and `en` rises at t = 0. Because libvvp runs only once in a process, each scenario runs in its own ngspice, two at a time.

| Scenario | Stimulus | Expected |
|---|---|---|
| `working` | `start` at 1.0 us | One run, `pass` high |
| `held_low` | Output held at 1.62 V (10% low) | One run, `uv` high at the end, `pass` low |
| `held_high` | Output held at 1.98 V (10% high) | One run, `ov` high at the end, `pass` low |
| `start_while_busy` | `start` at 1.0, 1.5 and 2.3 us | The second `start` is ignored, two complete runs that pass, `done` cleared by the third `start` |
| `reset_in_run` | `rst_n` low from 1.5 to 1.6 us, `start` at 1.0 and 2.0 us | The first run is cut, every output falls before the next clock edge and stays low, the second run passes |

The script writes the outputs with `wrdata`, and `measure/sequencer_checks.py` finds their edges with hysteresis between 30 and 70% of `vccd` and counts clock edges between them. A complete run must give the cycle counts below, and no output may sit between the two thresholds 5 ns before any clock edge after reset.

| Interval | Clock cycles |
|---|---|
| Rising edge of `start` to `busy` high | 3 |
| `busy` high | 48 |
| `busy` rising to `tload` rising | 16 |
| `tload` high | 16 |
| `start` to `done` cleared | 3 |

`done` and `pass` must change at the same clock edge as the fall of `busy`. Each scenario states its expected figures in the script, and `failures` counts the figures that differ. A missing or unreadable table, an ngspice error, a missing Icarus image or a run that stops early makes the script exit non-zero, so the bench then gives no figure.

Note that the Icarus bridge of `d_cosim` hands an unknown output to ngspice as 0, so the co-simulation cannot see a register that is left out of the reset. The reset test covers that case.

## Reset test

`rtl/bench/reset_tb.sv` drives the sequencer in Icarus alone. It asserts `rst_n` while every other input, the clock included, is unknown, then clocks unknown data through the held reset, makes the inputs known, releases reset and runs the sequencer. It resets a run half way with known inputs, and again with every input unknown. After each step it prints the four outputs, and `measure/reset_test.py` counts every output that is not 0 or 1 (`reset_unknowns`). The parser fails on a missing, repeated or extra line, and on totals that disagree with the lines. `make reset-test` builds and runs it, and the `sequencer` bench prints its count.

## Sequencer flow

`flow/sequencer_flow.py` takes `rtl/test_sequencer.sv` through the OpenROAD flow in `$FLOW_HOME` on sky130hd with `flow/config.mk` and `flow/constraint.sdc`. The flow works in `build/flow`, which the script empties first, so the flow's own tree stays clean. `make flow` runs it, and the `sequencer_flow` bench of signoff runs the same script.

| Setting | Value |
|---|---|
| Clock | 20 ns (50 MHz), 0.2 ns setup and 0.05 ns hold uncertainty |
| Derate | 0.95 early and 1.05 late on every cell and net |
| Die and core | 60 x 60 um, core 5 to 55 um, placement density 0.60 |
| Corners | slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) |
| Port budgets | 4 ns in and out, 0 ns minimum, against the mean clock arrival |
| Ports | driven by sky130_fd_sc_hd__buf_2, 5 fF load |

The stock repair after the clock tree is skipped, and `flow/post_cts.tcl` reads the SDC again against the built tree before it repairs setup and hold with a margin of 0.1 ns. After the flow, the script runs the flow's KLayout DRC and then `flow/final_timing.tcl`, which reads the routed database with its extracted parasitics at both corners, sources the same SDC and writes back the constraints that the session holds. `period_ns` and `derate_pct` are read from that written SDC, and the script fails if removing the derate does not raise every slack. `violations` is the sum of the detailed router's violations, the KLayout DRC count, antenna violations, and slew, capacitance and fanout violations. Any missing report makes the script exit non-zero.

## Results of the sequencer's checks

The figures below come from `signoff sim signoff/ldo.toml sequencer --corner tt --out build/seq_run` and `signoff sim signoff/ldo.toml sequencer_flow --corner tt --out build/flow_run`. The first runs the RTL around the regulator model, and the second times the routed layout with parasitics extracted by OpenRCX.

| Figure | Limit | Value |
|---|---|---|
| `sequencer.failures` (81 checks) | at most 0 | 0 |
| `sequencer.reset_unknowns` | at most 0 | 0 |
| `sequencer_flow.period_ns` | at most 20 | 20 |
| `sequencer_flow.derate_pct` | at least 5 | 5 |
| `sequencer_flow.setup_slack_ns`, slow corner | at least 0 | 13.877 |
| `sequencer_flow.hold_slack_ns`, fast corner | at least 0 | 0.159 |
| `sequencer_flow.violations` | at most 0 | 0 |

The worst setup path is the recovery check from `rst_n`, and the worst hold path runs from an input port into a synchroniser through a hold buffer. The setup slack is 15.067 ns at the fast corner and the hold slack 0.632 ns at the slow corner. The flow took 92 s. One co-simulation took 20 s alone, and the whole `sequencer` bench took 6 min while the machine was loaded by other runs.

The planted fault `tests/faults/pass_not_reset.patch` leaves `pass` out of the reset. On a patched copy of the project, the same `signoff sim` command gives `reset_unknowns` = 5 and `failures` = 0, so the `logic_reset` row fails and the co-simulation does not see the fault.
