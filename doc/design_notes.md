# Design notes

Each failure met while the blocks were designed is kept here with its cause and its fix. The figures come from schematic simulations at tt unless a row names another corner.

## Enable translator, bias reference and test load

| Failure | Cause | Fix |
|---|---|---|
| Resistors came out at a sixth of their intended value | res_high_po is about 340 ohm per square at tt with its end resistance, not 2 kohm | Resistors sized from simulated values (w=0.69 is about 500 ohm/um, w=5.73 l=4 is 300 ohm) |
| Bias took 174 ns to reach 5% with a long tail | l=4 PMOS mirrors put about 200 fF on `pbias`, which 1 uA charges slowly | Unit devices cut to 1/2 um PMOS and 1/1 um NMOS, start-up near 50 ns |
| `ready` rose 4 ns after enable, during a fivefold current overshoot | A 1/0.5 um kick device, and `ready` taken straight from the sense node | Kick cut to 0.42/2 um and `ready` delayed by a MIM capacitor charged from a bias copy |
| A short disable could leave the sense node low | Only the weak pull-up raised `s`, so a re-enable saw no kick while the ready delay still read charged | `XP15` parks `s` high and `XN14` clears the delay while disabled; a re-enable after 20 ns off starts and raises `ready` as from cold |
| The first glitch filter cut the margin of `ready` over the bias start-up at fast_hot from 15 to 0.7 ns | A rising `en` released `XM2` only after the filter node had recharged, so `en_v` and `en_vb` were both high for a few ns and the kick overshot further | The filter drives `XM2` through a NOR that also takes `en` |
| A low pulse on `en` just long enough to pass the filter restarted the regulator in up to 1.3 us at 5 mA and tt | The disable reached `en_vb` but barely moved `en_v`, or lasted about 1 ns. `ready` fell and the wake latch cleared but set again at once, and `s` was not parked long enough, so the bias restarted without its kick | `en_vb` taken from `en_v`, and every disable held for at least 20 ns by `XCh` and `XRh`. Each pulse near the threshold is now either ignored or a full restart (513 ns at tt) |
| `ready` came 20 ns later after that change | With `en_vb` falling together with `en_v`, the kick no longer overshoots at tt, so `s` falls later | Ready delay capacitor cut from 72 to 60 fF. The wake at 0.1 mA and tt takes 319 ns, against 326 ns before the filter |
| 137 nA from `vin` and `vset` 5 us after a disable at 100 C and tt, falling to 17 nA at 37 us | `ib_core` and `ib_shift` floated, so the core mirrors kept conducting. Once they were parked, the comparator pairs still settled through their own leakage, because the set-voltage ladder holds one input on | `XN15` and `XN16` park both lines, and each comparator's tail and loads are held at `vin`. The bench reads 3.2 nA 25 us after the disable, within 7% of the reading 10 us earlier |
| 11.6 nA from `vccd` while disabled at 100 C | The glitch filter's recharge PMOS was a 0.15 um core device, which leaks at high temperature with its full `vccd` across it | Thick-oxide PMOS, 0.35 nA from `vccd` |
| `meas` in the control block failed on `{vdd}/2` | Parameters are not vectors in the control block | Thresholds taken from `v(vin)[0]` and `v(vccd)[0]` |

The margin of `ready` over `start_ns` is smallest at fast_hot (20 ns), because the overshoot decays no faster there while the larger current charges the delay capacitor sooner.

## Follower loop core and level shifter

| Failure | Cause | Fix |
|---|---|---|
| Pass gate could not reach its light-load level | A native NMOS follower on `gp` loses 0.67 V to its body effect, and `gp` must sit 0.95 V under `vin` at 0.1 mA | PMOS flipped voltage follower, whose pull-up reaches `vin` |
| 6 deg at 0.1 mA | The first shunt threshold sat inside the light-load range, so the shunt regulated at 0.1 mA | Shunt sensed through a high-pass instead of a static threshold |
| 5 mA dropout at slow_cold | The follower cannot take `gp` below about 1.4 V at ss and 0 C, and a 300 um pass device needed 1.38 V | 360 um pass device |
| 31 deg at 5 mA | The wider pass device raised the heavy-load crossing to 70 MHz, where the 0.2 pF at `x` left the driver 33 deg behind | Capacitor at `x` removed, driver current raised to 52 uA, degeneration raised to 26 kohm |
| Output at 1.670 V and 6.5 uA from `vset` at sf, 3.0 V, 100 C and 5 mA | The 14 um follower could not take `gp` low enough, so the output dropped out and the undervoltage raised the wake sink on `vctrl` again | Follower widened to 42 um, output 1.781 V there |
| Driver loop fell through unity with 30 deg at tt and 5 mA, and `gp` rang at 117 MHz after a load step | `XMf1`, `x`, `XMf2` and `gp` form a loop whose gain peaks near 100 MHz, which no bench measured | 12 kohm and 1.5 pF in series from `x` to `vin`, and the loop measured in the `stability` bench; 63 deg at tt and 5 mA |
| Load step settled in 221 ns at ss, 3.0 V, 100 C | The undershoot raised `wake` again, and when the boost let go the output dipped a second time | The first entry into the window is latched until the next disable, so the boost acts once for each enable; 194 ns |
| Load step settled in 214 ns at sf, 3.0 V, 0 C | After the dip, node `a` sat where the 12 uA of `XMsa`, partly in triode, balanced the Miller current, so the output climbed at about 1.3 mV/ns | Control current raised to 16 uA and the replica to 2 uA, so the density still matches; 178 ns there and 163 ns at ss, 3.0 V, 100 C, with 4.5 uA more quiescent current |
| 39 deg at 5 mA at ss, 3.6 V, 0 C | A 480 um pass device, tried first for the slow load step, raised the heavy-load crossing from 56 to 73 MHz | Pass device kept at 360 um |
| With mismatch, 1.666 V at slow_cold and 1.057 V at sf, 3.0 V, 0 C at 5 mA (sample 8) | Once `XMf1` enters triode, `x` follows `gp`, so the gate cannot fall below `vin` less the source-gate voltage that the 2/0.5 um pull-up `XMf2` needs for the 52 uA of `XMsx`. That floor sat about 10 mV under the 5 mA gate level at sf and 0 C, and the threshold mismatch of the small pull-up was enough to cross it | `XMf2` lengthened to 1 um, lowest of 20 samples now 1.760 V at sf and 1.768 V at slow_cold; the driver loop's margin rose, and the 5 mA margin at tt fell from 62 to 60 deg |
| The release shunt idled at 152 uA in one of 20 mismatch samples at tt, and the quiescent current read 322 uA | The shunt gate `s` is parked by `XMcl` only while `XMso` sinks more than `XMp5` sources. The 1/0.5 and 4/0.5 um sense mirror `XMp4`, `XMp5` mismatched enough to reverse that, and the excess flowed into the 1/100 diode of the shunt mirror | Not mended. Three tries each cured the sample and cost the release peak: `XMp5` at 12 uA raised the schematic overshoot at tt from 90 to 115 mV, a 2/1 and 8/1 um mirror gave 1.918 V and a 1.5/0.75 and 6/0.75 um mirror 1.9105 V on the extracted core at slow_cold, over the 1.908 V row. The mirror stays at 1/0.5 and 4/0.5 um |
| 219 uA quiescent at tt | Halving the gain-stage resistors to 15 kohm raised both driver margins but doubled the gain-stage current | Resistors kept at 29 and 22.5 kohm |
| Driver margin fell | A capacitor across the degeneration resistor raised the regulation loop's crossing into the driver loop's band | Capacitor left out |
| 151 uA from `vin` while disabled | The native clamp conducts at zero gate voltage | PMOS switch in its drain |
| 135 nA while disabled | The floating sense mirrors multiplied their leakage by 16 | Mirror gates parked at `vin` |
| Wake stalled for 800 ns | The high-pass saw the wake ramp and the shunt fought it | Shunt held off while waking and 50 ns after |
| Mirrors starved for 100 ns at wake | Switching the boost gate onto `ib_core` shared charge with 0.45 pF of gate | Boost switched in its drain |
| 1.98 V wake peak | `wake` falls 40 ns late and the ramp ran at 12 V/us | Boost reduced to 20 uA |
| 1.99 V re-enable peak | Grounded node `a` left the Miller capacitor charged | Node `a` shorted to `vsense` while not ready |
| 1.735 V with mismatch at fast_hot | The sense park sat too close to the shunt threshold, so the shunt idled at 40 uA and pushed 1.2 uA into node `a` | Narrower clamp `XMcl`, long `XMni`, lowest sample now 1.756 V |
| Release overshoot of 120 mV above the settled output | Node `a` must rise about 0.17 V on a release, and most of that comes from the output through the Miller capacitor | Shunt NMOS from `vout`, fired through a 15 ns high-pass on the output; the overshoot is 78 mV and still above the 54 mV of the `release_overshoot` row |
| `vout_low` missed in the `regulation` testbench: 1.743 V at tt (sample 18 of 20) and 0.20 V at slow_cold (samples 18 and 20), both at 3.0 V and 5 mA | With the mismatch draws that follow the added enable-filter devices, the driver reaches its floor (`e` at 0 V, `gp` near 1.53 V) before the pass device carries 5 mA at 3.0 V, so the output recovers slowly from the step at tt and collapses at slow_cold. The same samples fail with those devices present but disconnected, and 60 samples of the design before them all passed at tt (lowest 1.757 V) | Not fixed. The loop core needs more `gp` headroom at 3.0 V and 5 mA |
| Recovery from that collapse is slower with the wake latch (0.98 V against 1.24 V at 3.6 to 3.8 us, slow_cold sample 18) | The release shunt is held off only while `wake` is high, and `wake` now stays low after the first entry into the window, so the shunt fires on the recovery ramp and fights it | Not fixed. The shunt hold-off in the loop core would have to follow `uv` rather than `wake` |
| Shunt driven from node `a` stayed on for 400 ns | Node `a` climbs against the output while Cm recharges | Shunt sense taken from the output instead |
| Shunt driven from the pass gate oscillated with 10 mA peaks | Four times the signal of the output sense closed a relaxation loop through the driver | Shunt sense taken from the output instead |

## Corner crossings and mismatch

These failures were found on the schematic after the driver was widened and damped, in the crossing run and in mismatch runs at tt (Corner crossings and mismatch). None is fixed yet.

| Failure | Cause | Fix |
|---|---|---|
| Settling after the load step takes 200 to 243 ns at 100 C with high passives at every process, and at ss, ff and sf at 3.0 V and 0 C, worst at sf, 3.0 V, 100 C | High resistors lower every bias current in the loop and high capacitors raise the Miller capacitor, and the same crossings settle in 187 ns at most with low passives | Open |
| Release peak 1.909 to 1.915 V at 3.0 V and 100 C (fs at both ends of the passives, ss with low passives) | The overshoot above the settled output reaches 124 mV there, the highest of all crossings | Open, with the release overshoot |
| Light-load margin 38.4 to 44.0 deg at 100 C with low passives (fs and ss at both supplies, tt at 3.0 V) | Not traced yet. The margin falls by 13 to 15 deg from high to low passives at each of these crossings | Open |
| Release peak 1.921 V in 3 of 15 mismatch samples at tt | The overshoot above the settled output spreads from 74 to 122 mV over the samples, while the settled output spans 1.776 to 1.813 V | Open, with the release overshoot |
| Quiescent current 215.6 uA in 4 of 20 mismatch samples at tt | Not traced yet. Each sample moves the 0.1 mA and the 5 mA figures by the same amount, so the excess is a standing current | Open |

## Follower loop core layout

The figures in this table come from the extracted core, at tt unless a row names another corner. The rows from the release peak of 1.923 V onwards come from `signoff sim signoff/ldo.toml load_step --corner slow_cold` and `signoff sim signoff/ldo.toml stability --corner sf_cold`, the current-path row from the same `load_step` command and `stability` at tt, and the last row from `load_step` at slow_cold and `stability` at fast_hot.

| Failure | Cause | Fix |
|---|---|---|
| Cell outline reached 205 um, far outside the drawing | The kit's guard-ring routine sets a fixed bounding box on the top cell, in the wrong units | The box is cleared after each ring, with the substrate fill that the routine paints inside it |
| Shunt idled on at 5 mA, with `s` at 0.82 V instead of 0.54 V | `XMp5` was drawn as four 1 um fingers and `XMp2` as four 2 um fingers, and the kit's models give narrow fingers more current per width, so both mirrors gained | `XMp2` and `XMp5` drawn as single fingers, as in the schematic |
| 33 deg at 5 mA (41 deg once the mirrors were fixed) | `m1` and `e` ran from spines at the left edge to devices at the far end of their rows, beside `x` and `m1`, with every spine running to the top edge | Gain-stage, driver and shunt devices at the left end of their rows, quiet nets between their tracks and spines, and inner spines stopped at their last tap; 56 deg |
| Release overshoot of 135 mV | About 100 fF of wiring on `s` and 52 fF on `m2` delay the shunt | Shunt sink's drain taken up to the shunt channel and the shunt spines moved next to the devices, 122 mV; still above the schematic's 96 mV |
| Step settling of 207 ns, 243 ns at slow_cold | Wiring on `vctrl` (95 fF) and on `a` slows the recovery after the step, and the schematic already settled in 205 ns at slow_cold | Control current raised to 16 uA in the schematic (see the loop notes above); 123 ns, and 156 ns at slow_cold |
| Release peak 1.923 V at slow_cold and 5 mA margin of 45.3 deg at sf_cold, once `XMsa` was drawn at 16 uA and `XMf2` at 1 um | `e` and `m1` ran out to spines at the left edge and back (24 and 17 fF), which lowers the gain-stage poles | Drain of `XMn1` taken straight up to its mirror's channel and drain of `XMp2` straight up to the follower's channel, with no spine for either net (17 and 9 fF); 1.918 V, 51.5 deg |
| Release peak 1.918 V at slow_cold | `s` and `m2` ran from the shunt row over spines to `XMp4` and `XMp5` in the PMOS row, and the shunt sink's drain sat at the far end of the bias row (61 and 27 fF) | `XMp4`, `XMp5` and `XMoff8` placed in the shunt row between the sense pair and the shunt, `XMso` placed beside `XMsx` (46 and 13 fF); 1.910 V |
| Release peak 1.910 V at slow_cold | The shunt gate was tapped at two points, and `sg` ran to the far end of `XRhp` | One tap on the shunt gate, and `XRhp` turned round (`s` 44 fF); 1.909 V |
| Release peak 1.909 V at slow_cold | The drops of `s` crossed the whole shunt channel under the bottom plate of Cm, which is `vsense` on metal3, so 12 of the 44 fF on `s` went to `vsense` | `s` moved to the top track of the shunt channel, next to its devices, with the shunt sink's drains on a track of their own at the bottom, joined to `s` by one jumper (35 fF); 1.907 V |
| Release peak 1.907 V at slow_cold | The small devices on `s` sat on both sides of the shunt | `XMni`, `XMoff5`, `XMoff6`, `XMcl` and `XMds` gathered between the sense mirror and the shunt, with `XMds` beside `XMsh` (34 fF); 1.9071 V |
| hvntm.2 spacing in DRC | Rings shared between the NMOS of the sense pair leave two hvntm edges 0.7 um apart or less | Sense pair kept in rings of its own with a 0.8 um gap |
| The pass device's whole current, 10 mA with the test load on, reached it from the `vin` spine through one via3 cut rated 0.48 mA at 90 C, and the vin and vout spines (1.6 um, 10.9 mA) ran at 92% of their rating. The shunt's 3 mA peaks ran through 0.8 um metal1 tracks (2.2 mA) and single via1 cuts (0.29 mA) | Every link was drawn with the single-cut via procedures, and a capacitance-only extraction shows no current density | Paths sized to half of the LEF's 90 C ratings (Current paths in the loop description): a 91-cut via3 array at the spine, 3.2 um vin and vout spines, via1 and metal2 along every pass strip, 2.4 um shunt tracks and cut arrays on each shunt strip. Release peak at slow_cold 1.9072 V, and every margin at tt within 1 deg of its value before |
| m2.2 spacing in DRC at the shunt's gate tap | The 0.5 um metal2 drops of the shunt's strips leave 0.29 um gaps, too narrow for a gate drop between them | Shunt gate tapped on metal1 straight down to the `s` track, which lies directly under the row |
| One bias row of 4 um long units would be about 165 um long, 40 um wider than the cell | The bank's units went from 2 to 4 um long, and the 13 fingers of `XMsx` alone take 57 um | Bank drawn in two rows in one orientation, `XMsa`, `XMrs`, `XMnb` and `XMso` side by side in the upper row over `XMsx` |
| `vctrl` wiring rose from 93 to 109 fF, 5.7 fF of it to `sg`, once the replica sink `XMrs` stood in the bias bank | The `vctrl` spine ran down from the gain-stage row to the bank beside the `sg` and `vsense` spines | Drain of `XMrs` taken up on a metal2 riser just left of the rows to the wake sink's `vctrl` track; 104 fF, 3.9 fF of it to `sg` |
| Release peak 1.958 V at slow_cold and light-load margin 44.9 deg at fast_hot on the extracted core, with the 4 um bias bank and the resized shunt sense | The schematic misses both too, 1.939 V and 43.5 deg (`--schematic` runs of the same benches) | Not fixed. The drawing adds 18 mV to the peak, and the schematic must come under about 1.890 V for the drawn core to meet 1.908 V |

## Window comparator and test sequencer

| Failure | Cause | Fix |
|---|---|---|
| Comparators drew no current | The bias diode sat on an internal node, not on the `ib_comp` port | Diode drain and gate on the port |
| Hysteresis varied from 2 to 22 mV over mismatch, and a 45 mV step took 300 to 650 ns | Cross-coupled PMOS loads with a ratio of 1.05 depend on load matching, and the losing side swings to `vin` | Plain diode loads, hysteresis from switched 60 nA sinks |
| Window centre shifted by 0.4% | The hysteresis current was switched in on one side only | A matching sink on the other side, switched by the inverse output |
| `uv` and `wake` fell 1 ns after enable, before the bias was up | The stage output was parked low, read as "not below" and floated there | The uv stage reports "inside" and the ov stage "under", parked low and high |
| 18 uA from `vin` with the output in the window | The ov stage sat with its minus side on, which runs the output mirror at full current | Inputs swapped so both stages sit with the plus side on |
| `wake` released 58 ns after `vout` entered the window, and the output peaked at 2.07 V in a wake | The uv tap lagged the ramp by 21 ns through 112 kohm of ladder into the gate load, and the stage was slow | 450 fF MIM across the top of the ladder, more tail and mirror current |
| Second sequencer failed to start | libvvp can run once per process | One sequencer, and the testbench selects the regulator under test |
| A 0.5 to 5 mA step after the wake raised the wake boost again, and its edge took 163 ns to settle to 1% at tt | `wake` was a copy of `uv`, so every later undervoltage switched the boost and its sink on `vctrl` back on | `wake` taken from a latch that sets on the first entry into the window and clears only while disabled. The step edge settles in 147 ns, and the `wake` testbench shows the boost off through a later step and a supply sag |
| Bits printed as the raw `pass` voltage | In an ngspice control block `>` redirects output | Compare with `gt` |
| The first model co-simulation ran to the end with `busy` never rising | `build/rtl/test_sequencer.vvp` was not built, and ngspice only warned ("Unable to open input file", mismatched port counts) | The `sequencer` bench fails on either message and on a run with no `busy` pulse |
| The flow's final timing session stopped with signal 11 | `sta::max_fanout_violation_count` crashed in a session of its own with no fanout limit set | The fanout count is taken from the flow's own final report (`finish__timing__drv__max_fanout`) |
| A sequencer scenario with `.tran 0.1n 3.6u` took 5 min instead of 20 s | With no maximum step given, ngspice limits the step to the 0.1 ns print step, and wrote 114,000 points | `.tran 0.1n 3.6u 0 0.5n` in `benches/sequencer.sp`, with the same edge times to within 0.5 ns |

## Benches

| Failure | Cause | Fix |
|---|---|---|
| The system bench failed with "This VVP simulation has already run and can not be reused" | With `.meas` lines in the netlist and `run` in the control block, ngspice in batch mode ran the transient twice, and Icarus cannot start a second time in one process | Every measurement sits in the control block after `run` |
| A hand-run load-step deck put the output 54 mV high at sf and 0 C | Plain ngspice bins a multi-finger device by its total width, so the 40 um control device and the 5 um replica, both with 1.25 um fingers, took sf parameters 80 mV of threshold apart. The sign-off runs ngspice in the kit's compatibility mode (hsa), which bins by finger width | Hand-run decks get a `.spiceinit` with `set ngbehavior=hsa`, as in the kit's own start-up file |
| A 0.1 mA tile source drove a cold or disabled output below ground | An ideal current source keeps drawing at 0 V | The tile model `benches/include/tile_load.spice` fades its current below about 0.3 V |

## Verilog-A model

| Failure | Cause | Fix |
|---|---|---|
| The model's load step hung at the step edge | The second pole was written as a capacitance that followed the pass current, and ngspice cut the time step without end | The pole time sets the conductance of the gate node, whose capacitance is fixed |
| The model failed to load with "OSDI setup_model" | A fitted parameter (`quiescent_per_load`, negative at tt) lay outside its declared range | The range allows the quiescent current to fall with load |
| Node `a` slewed at half the sink that the core mirrors, and the fitted gm/I came out near 3 per volt | The control gate follows the sense pin through its 0.36 pF by about 0.77 and relaxes in about 20 ns, so a fast dip hardly turns the control device off at first | The model holds a control node with that coupling and relaxation, both read from the transistors' step, and the control device follows the square law. The fitted sink is 17 to 18 uA at tt |
| A re-enable 40 ns after a disable took 1003 ns in the model at 5 mA | The undervoltage flag fell back with the comparator's delay while disabled, so the latch saw the window at once and the boost never came | While disabled `uv` is forced high within 1 ns, as the transistors gate it |
| The model's cold wake ran 240 ns ahead of the transistors' | The driver needs about 90 ns after ready to pull the pass gate down from `vin`, which the model did not hold | `pass_delay`, read from ready to 20% of the output in the transistors' wake |
| The open-loop slew deck stopped with "Timestep too small" at 1 ps in the comparator's bias at tt, and at slow_cold it started from the zero state, which the fit caught as a 71% misfit | The operating point through the inductor and capacitor of the loop break failed and fell back to a transient one | The sense pin is driven by a buffer of the output low-passed at 1 ms, which closes the loop at DC without either part; the deck also runs in 5 s instead of 17 s |
| The planted fault on the ready-delay capacitor moved `ready` by 35 ns only | With the long bias devices the ready delay follows the bias start-up more than its capacitor | The fault halves the core bias instead, which slows the slew of node `a` and the boost |

## Bias matching, the shunt's idle margin and the light-load margin

The figures come from `signoff sim` runs of single benches, on the extracted core unless a row says schematic, and from development testbenches of device pairs and of the bias cell in the kit's mismatch model.

| Failure | Cause | Fix |
|---|---|---|
| `ib_core` spread by 12.6% (one sigma, 40 instances of the bias cell at tt), and half the quiescent samples exceeded 200 uA | 1/1 um NMOS and 1/2 um PMOS units, whose current ratios spread by 15% and 8% in the kit's mismatch model, which acts through voff and nfactor and fades only with overdrive, so with length | 2/6 um NMOS and 1/6 um PMOS units with a ratio of 8, 4.2% |
| Start-up took 600 ns and the current overshot 2.6 times with 4/8 um NMOS and 2/8 um PMOS units (2.7%) | Five times the gate charge on `nbias` and `pbias` at 1 uA, and a kick that stops before the loop regenerates | Shorter units, the 2/6 and 1/6 um compromise, 120 to 205 ns |
| The `stability` bench found the whole regulator off in its operating point at slow_cold, in the nominal run and in some mismatch samples | gmin and source stepping failed, and the transient operating point started with `en_v` high, so `s` was never parked high and the 20 um pull-up could not raise it | 4 um pull-up on `s`, and `.nodeset` guesses for the enable lines, `ready` and `s` in both loop decks |
| Wake at sf_cold took 976 to 1041 ns with 4/4 um bank units | Twice the gate charge on `ib_core`, so the driver sink could not pull `gp` down until 350 ns after `ready` | Bank kept at 4/2 um units, 740 to 810 ns |
| The shunt's idle margin was about two standard deviations | The 1/0.5 and 4/0.5 um sense mirror spread by 16%, which width does not improve | Mirror at 1/2 and 4/2 um (3.3%), sense pair and bias lengthened, sink at 1.56 times the mirrored current, 5.2 sigma of the chain |
| Release peak rose from 1.907 to about 1.95 V | The longer mirror and the higher threshold delay the shunt | Not fixed, open with its figure |
| Light-load margin at fast_hot fell to 43.5 deg (schematic) | With the higher threshold the shunt no longer idles near conduction, and its idle current had raised the light-load output pole | 14 uA minimum load `XMbl` from the bank, and the gain-stage resistors raised to 26 and 33.5 kohm to pay for it in quiescent current, 47 deg |
| Feeding the native clamp from `vout` instead of `vin` lowered that margin to 42.5 deg (schematic) | Not traced | Clamp kept on `vin` |
| Halving the sense currents to pay for a 20 uA load left 3.5 sigma of idle margin | The sense mirror spreads by 11.7% at 2 uA against 7.2% at 4 uA | Sense currents kept |
| Wake peak 2.0 V at fast_hot with a 26 uA boost | The ramp outran the 40 ns delay of `wake` | Boost kept at 20 uA |
| An extra 2 uA on `ib_core` until `ready`, to charge the bank faster, slowed the bias start-up to 650 to 800 ns | Eight more units on `pbias` | Not used |
| `wake_once_cases` read one later undervoltage at tt | The 0.5 to 5 mA step no longer took the output out of the window for long enough for the comparator | The bench steps from 0.1 to 5 mA |
| `quiescent_mismatch` reached 209 uA at tt with an 18 uA load and 3.8 uA of bias | The load and the gain stage together | 14 uA load and a 4% longer reference resistor |

## Light-load step and test-load headroom

The figures come from `signoff sim signoff/ldo.toml light_step` and `test_headroom` at the four corners with nominal devices, on the extracted core, and from the same benches at crossings through a configuration that adds the crossing as a corner.

| Failure | Cause | Fix |
|---|---|---|
| Release from 5 to 0.1 mA peaked at 1.959 to 1.980 V at the four corners and 2.007 V at fs, 3.0 V, 100 C, low passives | The shunt's delay that holds `release_peak` open, with a step of 4.9 mA instead of 4.5 mA | Not fixed, `light_release_peak` open |
| The same release settled to 1% in 330 to 422 ns, 454 ns at that crossing | After the peak the output falls back at about 1 V/us, the 0.1 mA load on 100 pF, and then dips 50 to 90 mV under its settled value about 260 ns after the edge before the loop catches it | Not fixed, `light_step_settle` open |
| The 0.1 to 5 mA step undershot by 297.5 mV at fs, 3.0 V, 100 C, low passives, 2.5 mV inside the limit | Not traced. The light-load margin is under 45 deg at that crossing too (41.5 deg in the crossing run) | Not fixed; the row is met at the four corners, 288.7 mV at most (fast_hot) |
| The first headroom ramp, to 12 mA, never left the window at tt | tt holds the output to 13.7 mA of tile current and fast_hot to 21.9 mA | Ramp to 28 mA at 2 mA/us |
| Tile current beside the test load only 1.58 mA in one of 10 mismatch samples at sf, 3.0 V, 100 C, low passives (2.92 mA nominal) | That sample regulates at 1.762 V, so it leaves the window after 16 mV of droop, and the low resistors raise the test load | The datasheet allows 1 mA, and `test_load_tile_ma` holds it at every corner |

## Loop margins at the hot corners, the driver's pull-up and the light-load step

The figures come from `signoff sim` runs with `--schematic` on a scratch copy of the tree with the changed core, at the corners named, unless a row says extracted. Each attempt that was not kept has its record in `doc/attempts`.

| Failure | Cause | Fix |
|---|---|---|
| `XMsx` in triode at 0.1 mA, 100 C, low passives, `x` at 0.16 V at fs, 3.0 V against 0.23 V of saturation voltage | The 2/1 um pull-up needed 3.3 V of source-gate voltage for the follower's current | `XMf2` 3/1 um, `x` 0.49 V there. The 5 mA margin at sf, 3.6 V, 0 C rose from 42.8 to 45.3 deg, at sf_cold from 52.4 to 54.3 deg, the worst slow_cold mismatch sample from 46.7 to 49.0 deg, and the 0.1 to 5 mA undershoot at fs_hot fell from 293.6 to 286.3 mV. The tile current beside the test load at sf_cold fell from 4.65 to 4.18 mA, and the lowest of 40 samples at sf, 3.0 V, 0 and 100 C stayed at 1.765 V. A 4/1 um pull-up gained 1 to 2 deg more and cut that tile current to 3.05 mA |
| `pm_light` 39.8 deg at fs, 3.6 V, 100 C, low passives | gm/Cm of the control device against the output pole at 0.1 mA, whose ratio follows `ib_core` up with temperature and low resistors (Follower loop core and level shifter, Light-load margin and settling) | Not fixed. Miller capacitor a third larger: 49.0 deg, but `step_settle` 232 ns at sf_cold. Minimum load 24 uA: 41.8 deg, quiescent 192.3 uA at tt. Gain stage degenerated by native diodes: 79.6 deg, but 40.6 to 62.4 deg over the fast_hot samples and 243 mV of undershoot at fast_hot. The crossing is kept as the corner fs_hot |
| `pm_heavy_mismatch` and `inner_pm_heavy_mismatch` under 45 deg in one slow_cold sample of the extracted core | A sample whose gain stage runs hot at 5 mA | Not fixed beyond the pull-up. 40 kohm in the gain stage's source: 60.7 deg at slow_cold, but `pm_light` 42.9 deg at fast_hot. Gain mirror at twice the area: worst sample 46.5 against 46.7 deg |
| `shunt_idle` 10.4 uA nominal and up to 22 uA with mismatch at fast_hot | The clamp parks `s` where the shunt conducts in weak inversion at 100 C | Not fixed. A clamp at 1/2 um or 1.5/1.5 um cut it to under 1.5 uA, and `pm_light` at fast_hot fell to 39.2 and 40.6 deg. With a 24 uA minimum load beside the first clamp, 41.0 deg |
| `light_step_settle` 296 ns at tt, 386 ns at fast_hot | The pass device is off after a release to 0.1 mA, and the loop crosses near 5 MHz | Not fixed. Half the recharge current `XMpi2`: 299 ns. `XMsa` at 20 uA: 282 ns and a 30 mV higher peak. Miller plates at 26 um: 277 ns and 38.5 deg at fast_hot |

## Level shifter current in a wake and the wake testbench's later cases

The corner figures come from `signoff sim signoff/ldo.toml wake --corner C --samples 0` (extracted core, other blocks from their schematics). The crossing figures come from the same bench with `--schematic` at the 40 crossings of the `wake` grid of `crossings/crossings.py`, run one at a time through limits files written as that script writes them, and the durations out of the window from a development deck that holds the 5 mA regulator of the `wake` testbench alone.

| Failure | Cause | Fix |
|---|---|---|
| `vset` drew 62.0 to 67.2 uA in a wake at 3.6 V and 0 C on the schematic (tt, ff, sf and fs with low passives, fs with high), over the 60 uA of the port table | `ready` closed the replica's diode in under 1 ns while `XMclamp` still held `vctrl` at ground, so the replica gate fell by 1.7 V at once and drew its channel charge from `vset`. Charging `vctrl` itself took under 15 uA | Diode switch driven by `dg`, which a weak pull-up from `ready` raises over about 20 ns. 19.6 to 27.9 uA at the five corners and 17.0 to 33.5 uA at the 40 crossings |
| A 100 kohm resistor in the diode connection, tried first, held `vset` to 11 to 16 uA at the corners, but the light-load margin at fast_hot fell from 47.4 to 46.0 deg (46.7 deg with 50 kohm) | With the 45 fF of replica gate, the resistor puts a pole near 35 MHz into the diode loop, which raises the impedance of `vctrl` near the light-load crossing | Resistor removed. The slow `dg` leaves no resistance in the loop, and `pm_light` reads 48.26 deg at fast_hot with either drive |
| With `dg` taken from an inverter of `readyb` with a 0.42/10 or 0.42/20 um pull-up, a disable drew 58 or 66 uA at fs, 3.6 V, 0 C | The long pull-up's gate slowed `readyb`, so the park, still driven by `ready`, closed while the diode conducted, and `vset` fed the clamp through both switches | Pull-up fed from `ready` with its gate at ground, and the park driven by `dg`, so it closes after the diode has opened |
| A 0.42/20 um pull-up from `ready` delayed the re-enables by up to 31 ns at the crossings | At sf, 3.0 V, 0 C, `dg` took about 25 ns to close the diode after `ready`, so `vctrl` and the loop started later | Pull-up shortened to 10 um. Against the same netlists with the diode driven by `ready`, the re-enables move by -1 to +13 ns at 14 crossings and -1 to +7 ns at the five corners, and the cold wakes by -6 to +2 ns. The exception is `wake_relong` at fs, 3.0 V, 0 C, low passives (273 to 386 ns), where the output dips after the wake to within 1 mV of the edge of the 2% band, so a shift of under a millivolt moves the figure by about 110 ns |
| `wake_once_cases` read 1 at eleven crossings, where the tile step (3.6 V and 0 C) or the sag (3.0 V) raised no undervoltage | The comparator raises `uv` only once the output has been out of the window for about 40 ns. The 0.1 to 5 mA step left the window for 42 to 45 ns at 3.6 V and 0 C, and at 3.0 V the loop still regulates at 2.6 V, so the sag dipped out for 35 to 75 ns | Test load switched on beside the step for 200 ns, and the sag taken to 2.3 V. The output now stays out of the window for at least 69 ns after the step and 187 ns in the sag at those crossings and the corners, and the count is 2 at all 40 crossings |
| During the sag to 2.3 V the output of the 5 mA regulator falls to between 0.003 and 0.12 V at every point of the development deck at 0 C, at tt and at the slow corners, and to 1.17 to 1.48 V at the fast corners and crossings at 100 C | Not traced. `ready` stays at `vin` through the sag (checked at tt and at fs, 3.0 V, 100 C, low passives), so the bias is not lost. The sag is below the specified supply range, and no row judges the output in it | None needed. `wake_once` stays 0 at every corner and crossing |

## Hot load and the quiescent saving

The figures come from `signoff sim signoff/ldo.toml stability` with `--schematic`, on a scratch copy of the tree with the changed core, at the corners named, and from `signoff run signoff/fvf_core.toml --only drawn -j 1` for the drawing.

| Failure | Cause | Fix |
|---|---|---|
| Gain-stage resistors 10% longer (`XRs` 36.9 kohm, `XRe` 28.7 kohm) saved about 6 uA at tt, but `pm_heavy` at sf, 3.6 V, 0 C fell from 45.3 to 42.2 deg | The pole at `e` moves down with the load resistor, and that crossing has the least heavy-load margin | Not used. The saving comes from the minimum load |
| Driver sink at 48 uA (12 fingers) saved 3.6 uA at tt, but `pm_heavy` at sf, 3.6 V, 0 C fell from 45.3 to 44.1 deg | Less driver current raises the output resistance at `gp` | Not used |
| A minimum load from the bank cost 12.8 uA at tt for the light-load margin at 100 C | It rises only as the control current does, 1.7 times from tt to fs_hot | Two PMOS diodes in series across the output (`XMhl1`, `XMhl2`, 420/1 um each), 2.9 uA at tt and 146 uA at fs_hot; quiescent 173.7 uA at tt, 181.4 uA in the worst of 20 samples |
| `XMbl` redrawn at three fingers broke the planted fault `small_wake_boost`, whose patch holds that row entry as context | The patch must apply to the drawing as it stands | `XMbl` stays drawn at five fingers as a dummy tied to `vss`, and the hot load carries the whole light-load share |
| nwell.8 in Magic's DRC, two errors between the hot-load devices | Their wells are on different nets (`vout` and `hl`), extend past their rings, and stood 2.5 um apart ring to ring, against 2.0 um well to well | Rings 3.5 um apart |
| `model_wake` 1319 ns at fs_hot (limit 1000 ns), met at the other four corners (539 to 824 ns), from `signoff sim signoff/ldo.toml model_match` at commit a5718bc | With the hot load the transistors' margin at 0.5 mA reaches 84.1 deg at fs_hot (76.6 deg before), above the 82.7 deg that the model's loop reaches with no second pole. The fit then sets the light-load pole time to zero, the pole exponent runs to its bound of 2, and the model's wake overshoots to 3.5 V and misses the window | The fit now holds the second pole's time constant over load (exponent 0) wherever either margin leaves no pole to fit. `model_match` at fs_hot then reads a 571.6 ns wake and a 6.2% undershoot error |
| In the clean-clone run of commit 6498ead the model's cold wake read 1062 ns at fast_hot (`model_wake`) | The light-load pole was fitted at a fortieth of the heavy-load one, too small for the margin to resolve, and its exponent of 1.6 stretched the pole at the wake's high current | Exponent 0 also below a tenth of the heavy-load pole. `model_match` at the five corners then reads a worst wake of 824 ns (slow_cold) and an undershoot error of at most 6.9% |

## Release paths around the driver

The figures come from development runs of `signoff sim signoff/ldo.toml load_step` and `stability` with `--corner tt --schematic --samples 0` on scratch copies of commit b7294ab, and the charge row from `load_step` at the five corners on the extracted core. Each path has its record in `doc/attempts`.

| Failure | Cause | Fix |
|---|---|---|
| A fast path from `sg` into `m1` at 1 uA took `pm_heavy` at tt from 58.9 to 27.5 deg and the step settling from 117 to 143 ns, for a release peak of 1.903 V instead of 1.935 V | The path is linear, and above the high-pass corner its gain from the output to `e` is close to that of node `a`, so the 5 mA crossing moved from 55 to 90 MHz | Not kept. At 0.25 uA, 51.5 deg and 1.925 V. Behind a 30 MHz low-pass, 43.3 deg and 1.922 V |
| Copying the shunt's threshold current into `m1` lowered the peak by 2 mV and rang the output down to 1.839 V 20 ns after the edge | `s` passes 0.7 V 8.8 ns after the edge, as the output peaks, so the push on `m1` comes after the peak | Not kept. Removing the shunt to lighten `s` gained 1 ns |
| A PMOS charge amplifier of gain four ahead of a replica PMOS into `e` left the peak unchanged | At 2 uA the amplifier's loop closes near 10 MHz, so its input follows the output | Not kept. It needs about ten times the current |
| The shunt took 2.50 pC above its settled idle during the recovery from the 0.5 to 5 mA step at fast_hot, against the 1 pC of `shunt_recovery_charge` | The shunt idles at 10.2 uA there, near conduction, and the 15 ns high-pass turns the recovery's rise into tens of millivolts on `sg` | Not fixed, open with its figure |

## Release shunt's park and sense, second round

The figures come from development runs of `signoff sim signoff/ldo.toml quiescent`, `load_step` and `stability` with `--samples 0`, on the schematic (`--schematic`) unless a row says extracted, on scratch copies of the commits named in each record in `doc/attempts`.

| Failure | Cause | Fix |
|---|---|---|
| The shunt idled at 10.4 uA at fast_hot and 0.07 uA at slow_cold, and took 2.50 pC during the step recovery at fast_hot | The clamp parked `s` near 0.54 V at every corner, from the sense diode, while the shunt's threshold falls by about 0.2 V from cold to hot | The clamp's gate comes from a replica stack of one shunt finger and a copy of the clamp. The shunt idles at 0.37 to 0.87 uA at the five corners and 0.18 to 1.19 uA over 75 samples, extracted |
| The first replica park, at 0.5 uA into the stack, left the shunt at 1.0 to 2.4 uA | The native pair's offset at 14 times in current was smaller than planned | Stack current halved to 0.25 uA |
| With the replica park, `pm_light` is 42.0 deg at fast_hot, extracted (commit 583b0ec, and 41.8 deg at commit 8854a12) | The shunt's bleed of about 10 uA had been holding the light-load output pole up there | Not mended in the shunt. Open with `pm_light` |
| A sink gated from the sense diode gave a ratio of 1.11 at fast_hot against 1.56 at slow_cold, and a 5 ns high-pass raised the release peak by 30 to 41 mV | Drain voltages and the sense mirror still differ between the sink and the sense device, and with a short high-pass the capacitor's current runs on into the diode | Not kept |
| A common-gate input of 16/1 um held `d` at 0.12 V, and the shunt idled at 131 uA at slow_cold | `XMfm` was in triode, so the sense device ran at a higher density than its reference | Native common-gate device, `d` near 0.6 V |
| The current-mode sense let go of the shunt before the loop had caught up, and the output peaked later and higher | The sense reads the slope, which the shunt itself brings to zero | Recharge copy on node `a` widened to 1/8 of the shunt |
| On the extracted core the first drawing of the current-mode sense fired after the peak at slow_cold and took 4.8 pC during the step recovery, with 254 ns of settling | 37 fF on `xf` and 61 fF on `d` slowed the follower threefold, and it overshot as it recovered from the step's fall | Returned to the replica park alone (commit 94b45ce), then redrawn with `XMfb` in the shunt row and `d` on the capacitor's top plate |
| Redrawn with `XMfb` in the shunt row (14 fF on `xf`, 43 fF on `d`), the current-mode sense lowered the extracted peak by 4 to 14 mV but settled in 200 to 341 ns | The recharge copy at an eighth of the shunt pushed node `a` past its setting while the shunt conducted | Recharge copy at a seventeenth of the shunt (commit 8854a12): peak 1.939 to 1.972 V, settling 97 to 175 ns, extracted |
| With the replica park, `pm_heavy_mismatch` read 43.95 deg at slow_cold sample 6, extracted, where it had been met in every sample | The three new devices shift the mismatch draws of the devices after them in the netlist, so each sample is a different die | Not mended with the park alone. With the current-mode sense (commit 8854a12) the row holds in every sample again, worst 45.2 deg at slow_cold sample 4 |
| With the hot load merged, the current-mode sense fired during the step recovery for 16 pC in one of 15 samples at slow_cold, and that sample settled in 222 ns (`step_settle_mismatch`, extracted core of commit 0459c95) | Its threshold slope follows `ib_core` and is 3.9 mV/ns at slow_cold, under the recovery's 5 mV/ns, so a sample with a lower threshold fires on the recovery | Not kept. The high-pass sense with the replica park returned (commit d8cf30a), and a new row `shunt_recovery_charge_mismatch` reads the charge in 45 samples (0.01 to 0.47 pC) |
| The high-pass sense's idle ratio was 1.42 at fast_hot and 1.45 at fs_hot, about four standard deviations of its chain, where the margin had been computed at tt only (1.56) | The sense mirror's two widths differ, so the ratio falls with temperature and with fast PMOS | `XMso` 25/2 um: ratio 1.58 at fast_hot (5.3 sigma) and 1.76 at tt. The release peak rose by 4 to 6 mV |

## Power-up and the supply detector

The figures come from `signoff sim signoff/ldo.toml power_up` (extracted core, other blocks as schematics) and from development testbenches of the translator alone with `--schematic`, at tt unless a row names another corner.

| Failure | Cause | Fix |
|---|---|---|
| With `vccd` and `en` up first and `vin` ramped last, the regulator stayed off, and with `vin` up and `vccd` absent it drew 25 to 104 uA (design review, case 36). With `vccd` removed while enabled it stayed enabled (case 44) | Neither pull-down of the latch can act while `vccd` is absent, so `x` powered up high with `xb` floating, `armed` never rose, and the buffer inverters sat half-biased | Supply detector on `vin` that pulls `xb` low and holds `armed` low while `vccd` is absent, and the keeper `XMkeep` on `xb`. `vin` draws 6 to 18 nA with `vccd` absent at the five corners, and every order wakes |
| The first `power_up` testbench, nine copies at 2 ns steps over 15 us, took 5.5 CPU minutes at tt | Every copy pays for every step | Ramps of 2 us for `vin` and 0.5 us for `vccd`, 10 us in all, 5 ns steps and the KLU solver, about 1.6 CPU minutes |
| A pulse train that forced 2 ns steps only around the wakes, with 50 ns steps elsewhere, saved only 15% | Each breakpoint cuts the next step to a tenth of the gap, so every 2 ns took about four steps | Uniform 5 ns steps |
| With 10 and 20 ns steps the wakes in which `vin` rises last moved by up to 400 ns against 2 ns steps, and two copies in the same state disagreed by 400 ns | The output's overshoot in those wakes sits within a few millivolts of the 2% band, and long steps across another copy's edges changed it. A single copy agreed within 17 ns from 1 to 10 ns steps | 5 ns steps, which agree with 2 ns steps within about 20 ns in every case at tt |
| `removed_na` read 294 nA at tt 1 us after `vccd` had gone | The output was still discharging into the tile, and while it is above about 0.3 V a disabled macro draws about 450 nA from `vin` | Read 2.5 to 3 us after, 7.0 nA |
| `absent_na` read 17 nA at tt 0.5 us after the `vin` ramp, still falling | Floating nodes settling through leakage | Read 1.5 us after the ramp, 7.0 nA |
| The wake time divided by zero in the cases already settled at their last edge | An `if` in the control language does not substitute `{$case}`, so the test for that case read a missing vector | Each case's values copied into plain vectors before the test |
| At slow_cold, with `vccd` and `en` up first and `vin` last, the wake took 977 ns against 336 ns with `en` tied to `vccd`, in the same run | The latch settled enabled at `vin` near 1.5 V without passing through the disabled state, so the window comparator's wake latch was never cleared by `en_vb` and the boost never came on. With `en` tied, `x` rose for about 50 ns first and the boost worked. Which way the latch falls at that supply depends on the copy's time steps | Not fixed. It needs the latch held disabled until `vin` can run the logic, for example a second detector on `vin` against a threshold stack, or a wake latch that is cleared at power-up. The row `power_up_wake` is met with 23 ns to spare at slow_cold |

## Low-vin detector

These come from development testbenches of the translator alone (`--schematic`, DC sweeps of `vin` with `vccd` at the corner's level), from a three-copy cut of the `power_up` testbench with only the cases where `vin` rises last, and from `signoff sim signoff/ldo.toml power_up` (extracted core, other blocks as schematics). Each names its corner.

| Failure | Cause | Fix |
|---|---|---|
| With `vccd` and `en` up first, the latch enabled at `vin` near 1.5 V, the wake latch `woken` was never cleared, and the wake took 977 ns at slow_cold (design review, cases 36 and 44). A first detector that let the latch enable at 1.57 V gave 344 ns with 5 ns steps and 807 ns with 2 ns steps for the same copy | Nothing held the latch disabled once `vccd` was up, so `XM1` pulled `x` low as soon as the `vin` logic could switch | Low-vin detector whose output `low` joins `absent` in the NOR that makes `present`, so `lost` holds the latch disabled and `armed` low until `vin` is above 1.51 to 2.53 V |
| A static detector, a PMOS and an NMOS diode into a mirror against a pull-up of long PMOS with their gates at `vss`, drew 750 to 1400 nA from `vin` at 3.0 and 3.6 V | A 0.42/40 um thick-oxide PMOS with 3.6 V on its gate still carries about 1 uA | Snap-over detector, in which the threshold sink `XMvs1`/`XMvs2` is gated by `low` and turns off once `vin` is up |
| Without a sink that stays on, the snap-over detector came up with `low` at 0.1 V through the whole ramp at slow_cold, so the latch enabled at 1.5 V | With its sink gated only by `low`, the detector is a latch, and `level` followed `vin` through the device capacitances before the reading inverter could switch | Weak sink `XMvw1` to `XMvw4` on `vccd`, which holds `level` down while `vin` is low, whatever state the detector started in |
| With two PMOS diodes in the stack and a skewed reading inverter, the threshold ran from 1.21 V (fs_hot) to 3.20 V (sf_cold) | A stack of one device type against an inverter of the other follows the process skew | One PMOS and one NMOS diode, read by a wide NMOS against long PMOS, 1.64 to 2.77 V |
| With the reading PMOS gated from the node between the diodes, `low` stayed at 0 from the start at fast_hot, and at slow_cold it rose too slowly to hold the latch during a 2 us ramp | That PMOS mirrors the stack, which carries next to nothing below the threshold, and leakage of the reading NMOS at 100 C outweighed it | Reading PMOS `XMvp1`/`XMvp2` gated by `level`, which the weak sink holds at ground while `vin` is low |
| With two 0.42/20 um reading PMOS, the latch at slow_cold enabled from `vin` 1.5 to 2.2 V, was disabled by the detector, and enabled again at 2.8 V | The pull-up delivers a few nanoamperes at 1.5 V and 0 C, too little to lift the gates on `low` at 1.5 V/us | 32 fF MIM `XCl` from `low` to `vin`, so `low` follows a fast ramp. `lost` now rises at `vin` 1.2 V, and the latch stays disabled until 2.95 V (2.74 V once the stack NMOS lost its body effect, below) |
| With 100 fF there, the detector at slow_cold released only after `vin` had stopped at 3.0 V | The coupled current, 150 nA at 1.5 V/us, delayed the reading NMOS | 32 fF, released at 2.95 V in the ramp |
| The threshold reached 2.77 V at slow_cold, 0.23 V under the 3.0 V minimum | The stack NMOS has its source at `level`, about 0.8 V, so the body effect adds to its threshold, most at 0 C | `XMvd2` in an isolated p-well on deep n-well with its body on its source, 1.51 to 2.53 V |
| The disabled current with `vccd` up rose from 1.6 to 22 nA to 168 to 369 nA at 100 C (`shutdown`, 127 to 308 nA on the final cell), and `removed_na` from 7 to 14 nA to 26 to 68 nA (11 to 24 nA once the stack NMOS lost its body effect) | The weak sink draws its current whenever `vccd` is up. After `vccd` has gone, `level` is probably left below `vin` and drifts up only through leakage, so that the reading PMOS still conduct 3 us later (not traced) | None needed. Both stay under the 1000 nA rows at every corner |

With the detector in place, `vin` last with `en` high and with `en` tied to `vccd` give the same wake time in every run at every corner. At slow_cold they read 589.3 ns with 5 ns steps and 568.1 ns with 2 ns steps on the three-copy testbench, where `en` raised last reads 733.0 and 734.2 ns.


## Heavy-load margin over mismatch after the merge

The figures come from `signoff sim signoff/ldo.toml stability --corner slow_cold --samples 40`, on the schematic (`--schematic`) and on the extracted core of commit 0459c95, from those runs' sample decks rerun with one device changed, and from `stability` and `load_step` at the rows' corners on the extracted core of each change. Each change that was not kept has its record in `doc/attempts`.

| Failure | Cause | Fix |
|---|---|---|
| `pm_heavy_mismatch` 40.5 deg and `inner_pm_heavy_mismatch` 41.2 deg at slow_cold sample 14 on the extracted core of commit 0459c95, where the earlier worst samples were 47.1 and 45.2 deg | The gain mirror's ratio. At 5 mA `XMp1` carries about 2.3 uA, `m1` sees its 1/gm of about 39 kohm, and a sample with a high ratio gets both more gain and a lower pole at `m1`. `XMp1` (1 um2) and `XMp2` account for 4.0 and 1.7 deg of the 4.8 deg sigma over 40 schematic samples. The merge only moved the draw of `XMp1`, and the recharge copy and the shunt moved the worst sample's margin by 0.3 deg at most | A mirror at 1/0.5 and 4.3/0.5 um halved the capacitance on `m1` and took `pm_heavy_mismatch` to 50.5 deg worst, but left `inner_pm_heavy_mismatch` at 41.4 deg with five samples under 45 deg. At 4/0.5 um on the kept shunt it failed the driver loop and the recovery charge in a sample. The mirror stays at 2/0.5 and 8/0.5 um, where the rows' samples meet both rows (46.9 and 45.6 deg) without margin (Follower loop core and level shifter, Heavy-load margin over mismatch) |
| A mirror twice as wide (4/0.5 and 16/0.5 um) spread the margin further, 33.5 to 60.4 deg over the same 40 schematic samples, nominal 50.6 deg | The doubled capacitance on `m1` made the margin fall faster with the ratio than the ratio's spread shrank | Not kept |
| The mirror at 1/0.5 and 4/0.5 um met every stability row but raised the release peak by 3 to 7 mV and the settling at sf_cold from 175.4 to 185.4 ns | The 1 um finger carries more current per width than the 4 um one, so the ratio fell from 4.31 to 3.66 and the loop lost gain | `XMp2` widened |
| `XMp2` at 4.7 um lowered the release peak by 6 to 8 mV, but `inner_pm_heavy` fell to 42.1 deg at tt and 37.5 deg in its worst sample | The full ratio with the faster `m1` lifted the 5 mA crossing above its old value, and the driver loop with the output loop closed crossed at 126 MHz | `XMp2` at 4.3 um |
