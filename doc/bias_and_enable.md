# Enable, bias and test-load cells

## Enable translator

The `enable_translator` cell turns the vccd-level `en` into `en_v` and `en_vb` on `vin`. A kit inverter (sky130_fd_sc_hd__inv_2) on `vccd` makes the complement of `en`, and two 1 um NMOS pull-downs drive a cross-coupled pair of 0.42/1 um PMOS on `vin`. A g5v0d10v5 inverter buffers each side of the latch. An NMOS keeper `XMkeep` holds `xb` low while `x` is high, so the disabled latch never rests with `xb` floating. With `vccd` up the cell draws only the current of its supply detector, at most 20 nA.

The hard case is ss at 0 C with `vccd` at 1.6 V and `vin` at 3.6 V, where the pull-downs have about 0.7 V of overdrive and the latch PMOS have 3.6 V. At that point the 1 um pull-downs still flip a latch with 1.0 um PMOS within 10 ns and fail with 1.2 um PMOS, so they give about 2.4 times the pull-down that the 0.42 um latch needs. The sf crossing is easier than ss for these devices.

### Glitch filter

`en` is asynchronous and can glitch, so the disable path is filtered and the enable path is not. While `en` is low, its inverse discharges a 200 fF MIM capacitor (`XCf`) through 57 kohm of res_high_po (`XRf`). The NOR `Xslow` turns on the latch pull-down `XM2` only once that node has fallen below its threshold. A rising `en` recharges the capacitor through `XMfp` and also forces the NOR low directly, so the enable edge reaches `en_v` in under 1 ns as before.

A pulse that only just passes the filter must still reset every block as a full disable would. Once `x` rises, the NAND output `armed` holds the enable pull-down `XM1` off until a 450 fF capacitor (`XCh`) has charged through 104 kohm (`XRh`), so every disable lasts at least 20 ns inside the macro. `en_vb` is the inverse of `en_v` and not of `xb`, so a dip of `xb` that does not flip the latch moves neither line.

The table gives the response to a single low pulse on `en`, driven through 50 ohm with 0.2 ns edges, from a development testbench of the translator alone with 60 fF on each output. The pulse width is taken between the half-supply points.

| Corner | Longest pulse ignored | Shortest pulse that disables | Shortest disable at `en_v` |
|---|---|---|---|
| tt | 17 ns | 18 ns | 27 ns |
| slow_cold | 30 ns | 32 ns | 35 ns |
| fast_hot | 12 ns | 13 ns | 22 ns |
| ss, res low, 0 C, `vin` 3.6 V, `vccd` 1.6 V | 19 ns | 20 ns | 20 ns |
| ff, res high, 100 C, `vin` 3.0 V, `vccd` 1.95 V | 20 ns | 22 ns | 38 ns |

A low pulse of 10 ns or shorter is therefore ignored, and one of 35 ns or longer disables the regulator. Between the two, the result depends on the corner, but it is always either no change or a full restart. On the whole macro at 5 mA, pulses in steps of 0.2 to 0.5 ns across the threshold left the output untouched or brought it back within 2% 513 ns (tt) or 342 ns (fast_hot) after the pulse began.

### Supply detector

The latch lives on `vin`, and `en` and the glitch filter live on `vccd`. While `vccd` is absent neither pull-down of the latch can act, so a detector on `vin` holds the regulator disabled and armed instead. A weak pull-up (`XMsd`, a 0.42/4 um PMOS diode, in series with `XMsp`, 0.42/20 um) against a long NMOS `XMsn` (0.42/4 um) makes `absent`, and both gates of that pair are on `vccd`. With `vccd` at zero the NMOS is off and `absent` sits at `vin`. With `vccd` up the NMOS pulls `absent` to ground, and the PMOS gate at `vccd` leaves the pull-up nearly off, because the diode puts its source a threshold below `vin`. The detector therefore draws only leakage in one state and a few nanoamperes in the other. A skewed inverter (`XMip`, `XMin`) gives `present`, and a second one gives `lost`.

While `lost` is high, `XMlost` pulls `xb` low, so `x` rises and the regulator is disabled. `XMap3` breaks the pull-up of the arming NAND and `XMan3` holds `armed` low, so `XM1` cannot enable the latch even if `en` is high with `vccd` absent. When `vccd` returns, `lost` falls and the latch is left disabled with the hold capacitor charged, so `armed` rises and an `en` that is already high, or tied to `vccd`, enables the regulator at once. When `vccd` falls while the regulator is enabled, the detector disables it as `vccd` passes the threshold, whatever `en` does on the way down.

The table gives the `vccd` level at which `present` crosses half of `vin`, the whole cell's current from `vin` with `en` tied to `vccd`, and the current that the pull-up delivers into a node held at half of `vin` with `vccd` at zero. It comes from a development testbench of the translator alone, a DC sweep of `vccd` from 0 to 1.95 V with `signoff sim --schematic --at vdd=3.0,3.6` at each corner, on the cell of commit e573186 for the threshold and the cell's current and on that of a152934 for the pull-up current. With `vccd` up, nearly all of the current is the weak sink of the low-vin detector (next section), which rises with `vccd`. On a152934, before that detector, the cell drew 0.06 to 20 nA there.

| Corner | Threshold, `vin` 3.0 / 3.6 V | `vin` current, `vccd` at 0 | `vccd` at 1.6 V | `vccd` at 1.95 V | Pull-up current, `vin` 3.0 / 3.6 V |
|---|---|---|---|---|---|
| tt | 0.75 / 0.88 V | 3.7 nA | 261 nA | 409 nA | 104 / 260 nA |
| slow_cold | 0.76 / 0.90 V | 15.8 nA | 271 nA | 414 nA | 70 / 208 nA |
| fast_hot | 0.72 / 0.82 V | 1.6 nA | 238 nA | 358 nA | 162 / 325 nA |
| sf_cold | 0.65 / 0.79 V | 5.0 nA | 301 nA | 477 nA | 63 / 203 nA |
| fs_hot | 0.83 / 0.93 V | 0.7 nA | 211 nA | 306 nA | 167 / 323 nA |

The currents are those at `vin` 3.6 V, the larger of the two supplies at every corner. The threshold stays between 0.64 and 0.94 V, at least 0.66 V under the lowest `vccd` of 1.6 V and well above the level where the `vccd` logic stops switching. It rises with `vin`, because the pull-up then has more gate drive, and at tt and 3.3 V it is 0.82 V, the value that the model takes (`vccd_threshold`). Both devices of the pair are long, so their mismatch moves the threshold by millivolts against those margins.

### Low-vin detector

The `vccd` detector alone lets the latch enable as soon as the `vin` logic can switch, which at slow_cold is near 1.5 V. The window comparator and the bias are not yet working there, and the latch can settle enabled without passing through the disabled state, so the wake latch `woken` is never cleared and the wake boost does not act. A second detector therefore holds the latch disabled and armed until `vin` is high enough. Its output `low` is the second input of the NOR (`XMip`, `XMip2`, `XMin`, `XMin2`) that makes `present`, so `lost` holds `xb` low and `armed` low while either detector is active.

A stack of a PMOS and an NMOS diode (`XMvd1`, `XMvd2`, both 3/0.5 um) feeds `level`. `XMvd2` sits in its own p-well on deep n-well with its body on its source, because the body effect at 0 C otherwise lifted the threshold to 2.77 V at slow_cold. Two sinks pull `level` down. `XMvs1` and `XMvs2` (0.42/20 um each, in series) are gated by `low`. Four 0.42/20 um NMOS in series (`XMvw1` to `XMvw4`) are gated by `vccd` and act as a weak sink. A wide NMOS (`XMvn`, 3/0.5 um) against two 0.42/20 um PMOS (`XMvp1`, `XMvp2`), all gated by `level`, make `low`. While `vin` is below the sum of the stack's thresholds, the sinks hold `level` at ground and `low` follows `vin`. Above it, the stack lifts `level` past the threshold of `XMvn`, `low` falls and turns `XMvs1` off, and the detector snaps over. Only the weak sink then draws current through the stack, and the reading PMOS carry a smaller current because `level` sits two thresholds below `vin`. The weak sink keeps `level` low while `vin` is low, so the detector cannot start in the wrong state. A 32 fF MIM capacitor (`XCl`) from `low` to `vin` lifts `low` during a fast `vin` ramp, which the long pull-up cannot follow, so at slow_cold `lost` is high from `vin` 1.1 V on in the 2 us ramp of the `power_up` testbench.

The weak sink is gated by `vccd`, so with `vccd` absent the detector draws only leakage, and the `vccd` detector holds the latch then anyway. With `vccd` up the detector draws the weak sink's current whether the regulator is enabled or not, and that current counts against the 1 uA shutdown budget.

The table gives the `vin` level at which `present` crosses half of `vin` as `vin` rises, with `vccd` at the corner's level and `en` tied to it, and the whole cell's current from `vin` at 3.0 and 3.6 V in that state, once the detector has snapped over. It comes from a development testbench of the translator alone, a DC sweep of `vin` from 0 to 3.6 V with `signoff sim --schematic` at each corner, on the cell of commit 443d6e8.

| Corner | `vccd` | Threshold | `vin` current, `vin` 3.0 / 3.6 V |
|---|---|---|---|
| tt | 1.8 V | 2.18 V | 265 / 266 nA |
| slow_cold | 1.6 V | 2.53 V | 188 / 189 nA |
| fast_hot | 1.95 V | 1.51 V | 297 / 301 nA |
| sf_cold | 1.6 V | 2.23 V | 223 / 224 nA |
| fs_hot | 1.6 V | 1.85 V | 130 / 149 nA |

The threshold follows the sum of a PMOS and two NMOS thresholds, so it is lowest at fast_hot and highest at slow_cold. It stays at least 0.47 V under the 3.0 V supply minimum. At fast_hot, where it is lowest, the cases of the `power_up` testbench in which `vin` rises last wake in 182.8 ns, against 383.5 ns with `en` raised last, so the wake latch was cleared and the boost acted. The threshold is taken from a DC sweep. In a 2 us ramp the coupling through `XCl` delays the release, and at slow_cold the latch is released at `vin` 2.74 V. The model takes the tt value, 2.18 V (`vin_threshold`).

## Bias reference

The `bias_reference` cell is a beta multiplier. A unit NMOS diode (`XN1`) and eight unit NMOS with a 140 kohm res_high_po resistor in their source (`XN2a` to `XN2h`) set 0.95 uA per branch at tt, and a unit PMOS mirror on `pbias` closes the loop. The current follows the resistor and rises with temperature. Unit PMOS copies of `pbias` source the block currents.

| Port | Direction | tt | slow_cold | fast_hot | sf_cold |
|---|---|---|---|---|---|
| `ib_core` | sources into the core diode | 3.81 uA | 2.90 uA | 6.02 uA | 2.79 uA |
| `ib_comp` | sources into the comparator diode | 0.94 uA | 0.72 uA | 1.50 uA | 0.70 uA |

The figures come from `signoff sim signoff/ldo.toml bias_startup` at each corner (schematic).

### Matching

Every current in the macro scales with `ib_core`, so its spread over mismatch sets the spread of the quiescent current and of every loop figure. The kit's thick-oxide devices mismatch mostly through their subthreshold parameters (voff and nfactor), whose effect falls as the overdrive rises, so unit area alone does little and length does most. The table gives the spread of the current ratio of two devices in the kit's mismatch model, one standard deviation over 200 pairs at the current named, from a development testbench that places the pairs as separate instances, with the same model files and mismatch switch as the sign-off runs.

| Pair | Current | Sigma of the ratio |
|---|---|---|
| NMOS 1/1 um (first unit) | 1 uA | 15.4% |
| NMOS 2/6 um (unit now) | 1 uA | 2.6% |
| PMOS 1/2 um (first unit) | 1 uA | 7.8% |
| PMOS 1/6 um (unit now) | 1 uA | 2.4% |
| NMOS 4/2 um, one unit to four (core bank) | 4 uA | 3.3% |
| NMOS 4/4 um, one unit to four | 4 uA | 1.7% |

The pair's offset enters the current through the voltage across the resistor, so the ratio of 8, which raises that voltage, reduces its effect. One hundred instances of the cell at tt in one run give `ib_core` a mean of 3.83 uA and a standard deviation of 4.2% of the mean, against 12.6% for the first cell with 1 um2 units.

Longer units were tried. 4/8 um NMOS and 2/8 um PMOS units gave 2.7%, but the larger gates slowed the start-up to 600 ns at tt and moved `ready` 100 ns later, and the wake at 5 mA then missed its 1 us row at sf_cold. 2/6 um and 1/6 um units are the compromise, and the spread stays above the 3% that the plan asked for.

The replica's sink `XMrs` sits in the core's bank beside the control sink `XMsa`, so the set-voltage current and the output follow one bank. At sf, 3.0 V and 100 C with low passives and `vccd` at 1.6 V, where one of 30 samples of the schematic once gave 1.7443 V and 5.54 uA (design review, case 23), 30 mismatch samples of the `regulation` testbench on the extracted core now give a lowest output of 1.757 V (sample 4, 1.777 V nominal) and a set-voltage current of 4.14 to 4.60 uA (4.37 uA nominal), against 1.746 V and 5 uA. The run is `signoff sim CONFIG regulation --corner sf_3v0_100c_low_1v6 --samples 30 -j 2` on commit 3f89836, where CONFIG includes `signoff/ldo.toml` and a limits file outside the project that adds the crossing as a corner and holds rows with the `vout_low` and `vset_current` limits at 30 samples.

While `en_v` is low, `XP6` pulls `pbias` to `vin` and `XN6` pulls `nbias` to ground, so every mirror is off and no path from `vin` to ground is left. `XN15` pulls `ib_core` to ground, because the receiving diode alone would let the line float near a threshold and the mirrors behind it would keep conducting. The start-up sense node `s` is parked high, the ready delay is cleared and `ready` is driven low.

### Start-up and ready

When `en_v` rises, `s` is still high, so the weak `XN8` pulls current from `pbias` into `nbias` and the loop regenerates. `XN7`, a unit copy of `nbias`, then pulls `s` low against a pull-up of a few tens of nA, which turns the kick off. The pull-up is a 4 um PMOS behind two PMOS diodes. It also raises `s` within a few hundred nanoseconds when `en_v` is high while the loop is off, as in a DC operating point or a supply that comes up with `en` already high, so the cell always leaves its zero state. With a 20 um pull-up the DC operating point of the whole regulator settled in the zero state in some mismatch samples at slow_cold.

Once `s` is low, a unit copy of the bias charges a 40 fF MIM capacitor, and `ready` rises when that node crosses the inverter threshold. Because the charge time scales with the bias current, `ready` moves with the start-up over corners. A NOR with `en_vb` keeps `ready` low whenever the cell is disabled.

| Figure | tt | slow_cold | fast_hot | sf_cold |
|---|---|---|---|---|
| `ready` after `en` | 81 ns | 137 ns | 53 ns | 114 ns |
| `ib_core` within 5% (row `bias_startup`, at most 400 ns) | 189 ns | 121 ns | 205 ns | 195 ns |

`ready` comes before the bias has settled within 5%, because the kick overshoots and the decay of that overshoot sets the start-up time. The core runs with up to about 30% more current for the first 100 ns after `ready`, which speeds the wake ramp.

## Test load

The `test_load` cell is four 1.7 kohm res_high_po strips (w=5.73, l=29) in parallel, in series with a 200 um g5v0d10v5 NMOS switch to ground. The switch adds 20 ohm at tt and 25 ohm at ss with 1.6 V on its gate, so the resistor sets the current. `tload` must come from a kit standard cell on `vccd`. With `tload` low the cell draws only junction leakage (13 nA at fast_hot with 1.8 V on `vout`).

| Case, 1.8 V on `vout` | 0 C | 100 C |
|---|---|---|
| tt | 4.07 mA | 3.81 mA |
| ss, res high, `vccd` 1.6 V | 3.55 mA | 3.32 mA |
| ff, res low, `vccd` 1.95 V | 4.77 mA | 4.46 mA |
| ss, res low, `vccd` 1.6 V | 4.65 mA | 4.33 mA |
| ff, res high, `vccd` 1.95 V | 3.61 mA | 3.39 mA |

At 27 C and tt the load is 4.01 mA.

## Testbenches

`benches/bias_startup.sp` drives `en` from `vlogic` through 1 kohm with a 1 ns edge and loads each output with a diode-connected g5v0d10v5 NMOS (w=4, l=2) behind an ammeter. `start_ns` is the time from the `en` edge to the last entry of the `ib_core` current into a band of 5% around its settled value (the mean over the last fifth of the run after the edge), measured by `measure/settling.py` from the current that the bench writes. `ready_ns` and `xlate_ns` are the times to `ready` and `en_v` crossing half of `vin`.

| Corner | `start_ns` | `ready_ns` | `xlate_ns` |
|---|---|---|---|
| tt | 18 | 114 | 0.84 |
| slow_cold | 60 | 167 | 1.16 |
| fast_hot | 45 | 65 | 0.74 |
| slow_cold with `vin` at 3.6 V | 34 | 160 | 1.37 |
| fast_hot with `vin` at 3.0 V | 34 | 71 | 0.71 |

These figures come from `signoff sim signoff/ldo.toml bias_startup` on the schematic, the last two rows with `--at vdd=3.6` and `--at vdd=3.0`.

`benches/en_glitch.sp` enables the whole macro with a 5 mA tile and then pulls `en` low for 10 ns at 1.2 us and for 35 ns at 2.2 us. `short_disabled` is 1 if the short pulse moved `en_v` or `en_vb` past half of `vin`, `long_disabled` is 1 if the long pulse took `en_v` below it, and `short_vout_min_v` is the lowest output in the microsecond after the short pulse. The rows `glitch_ignored`, `glitch_output` and `glitch_disables` hold them to 0, at least 1.746 V and 1. In `signoff sim` runs on the schematic, `short_vout_min_v` was 1.792 V at tt, 1.793 V at slow_cold and 1.788 V at fast_hot, the settled output at each corner. The planted fault `tests/faults/short_glitch_filter.patch` draws `XRf` at a tenth of its length, so a 10 ns pulse disables the regulator, and `signoff run signoff/ldo.toml --only faults` showed `glitch_ignored` failing with it at all three corners.

`benches/shutdown.sp` enables the whole macro for 3 us, disables it and lets the 0.1 mA tile discharge the 100 pF output. The tile current is modelled as a source that collapses below about 0.1 V, because an ideal 0.1 mA source would drive the discharged output far below ground. Each supply pin has its own source, so the bench reads `vin`, `vset` and `vccd` separately. Floating nodes settle through their own leakage for several microseconds after a disable, so the currents are averaged over 2 us twice, about 15 us and 25 us after the disable. `iin_na` is the later reading of `vin` and `vset` together, `tail_ratio` is the earlier reading over the later one, and `iall_na` adds `vccd`. The rows set the temperature to 100 C, so the deck sets none.

| Figure at 100 C | tt | slow_cold | fast_hot | Row |
|---|---|---|---|---|
| `ivin_na` | 3.10 nA | 1.58 nA | 7.38 nA | |
| `iset_na` | 0.14 nA | 0.06 nA | 0.32 nA | `shutdown_vset`, -10 to 10 nA |
| `iccd_na` | 0.35 nA | 0.14 nA | 1.41 nA | |
| `iin_na` | 3.24 nA | 1.64 nA | 7.70 nA | `shutdown`, at most 1000 nA |
| `iall_na` | 3.60 nA | 1.78 nA | 9.12 nA | `shutdown_all`, at most 1000 nA |
| `tail_ratio` | 1.07 | 1.15 | 1.01 | `shutdown_settled`, 0.8 to 1.25 |

These come from `signoff sim signoff/ldo.toml shutdown` on the schematic. At slow_cold the current still falls by 15% over the 10 us between the readings. The supply detector adds its own current to these, most at fs_hot, where `vccd` sits at 1.6 V under a `vin` of 3.6 V. On commit a152934 `iin_na` reads 4.1, 2.0, 10.7, 14.6 and 22.4 nA at tt, slow_cold, fast_hot, sf_cold and fs_hot. The weak sink of the low-vin detector stays on while `vccd` is up, and on commit 443d6e8 `iin_na` reads 209, 127, 307, 173 and 152 nA at the same corners (`iall_na` 127 to 308 nA), with `tail_ratio` at 1.00 everywhere because that current does not decay.

`benches/power_up.sp` holds nine copies of the whole macro, each with the 100 pF output and the 0.1 mA tile, and ramps their supplies from zero: `vin` first (over 2 us) and then `vccd` (over 0.5 us), `vccd` first and then `vin`, or both together over 2 us. In each order `en` is raised last, driven high from the start, or tied to `vccd` through 50 ohm. Every case has its last edge at or just before 5 us, and `vccd` then falls to zero over 0.5 us, `en` with it, while the regulator is enabled. The bench prints four figures, each the worst of its cases.

| Figure | Cases | Meaning | Row |
|---|---|---|---|
| `wake_ns` | all nine | Time from the last of `vin` above 3.0 V, `vccd` above 1.6 V and `en` high to the output entering 2% of its settled value for good, read in the deck from the simulated points with linear interpolation. A case whose settled output lies outside 3% of `vset` reads its whole 1.5 us window | `power_up_wake`, at most 1000 ns |
| `absent_na` | `vin` first | `vin` current averaged 1.5 to 1.9 us after `vin` is up, before `vccd` rises | `power_up_absent`, at most 1000 nA |
| `removed_na` | all nine | `vin` current averaged 2.5 to 3 us after `vccd` has gone, once the output has discharged into the tile | `power_up_removed`, at most 1000 nA |
| `off_vout_mv` | `en` raised last | Highest output while `en` is still low, through every ramp | `power_up_off`, at most 20 mV |

While the output is still discharging after a disable, `vin` draws a few hundred nanoamperes more. That current is displacement current through the capacitance between the output and `vin`, and no block draws it in steady state. On a development testbench of the disabled macro at tt (extracted core, other blocks as schematics on commit e573186), with each block on its own `vin` source and the output held by a source, the core draws 0.14 to 0.18 nA and the window comparator 0.12 nA from `vin` at any output from 0 to 1.8 V. With the output falling at 1 V/us, the rate at which the 0.1 mA tile discharges the 100 pF, the core draws 296 to 299 nA and the window comparator 46 nA, at 0.9 V and at 0.45 V alike, which is about 0.3 pF from the output to `vin` in the core (mostly the pass device's drain junction to its well) and 0.05 pF in the window comparator's ladder. Once the tile's current fades below about 0.3 V the output stops falling and the current goes with it. No row needs it, because the shutdown and `power_up_removed` readings are taken after the output has settled, and the charge drawn (about 0.35 pF times the 1.5 V fall, 0.5 pC) is stored in that capacitance until the next wake.

The limit of `power_up_off` follows from the shutdown row. A disabled regulator that draws its full 1 uA into the output would lift the 100 pF by 20 mV over a 2 us ramp if the tile drew nothing, while a regulator that had started would lift it by hundreds of millivolts. The two current rows take the shutdown row's 1000 nA.

| Figure | tt | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `wake_ns` | 513.1 (`en` raised last) | 735.7 (`en` raised last) | 383.6 (`vin` first, `en` raised last) | 781.5 (together, `en` high) | 390.4 (`en` raised last) |
| `cf_high_ns`, `vin` last, `en` high | 304.8 | 594.5 | 182.8 | 458.8 | 227.9 |
| `cf_tied_ns`, `vin` last, `en` tied | 304.8 | 594.5 | 182.8 | 458.8 | 227.9 |
| `absent_na` | 6.9 | 6.0 | 17.7 | 5.8 | 12.1 |
| `removed_na` | 11.2 | 23.7 | 14.4 | 12.8 | 10.6 |
| `off_vout_mv` | 0.9 | 0.8 | 0.9 | 0.9 | 0.9 |

These come from `signoff sim signoff/ldo.toml power_up` at the five corners on commit 443d6e8, with the extracted core and the other blocks as schematics, in about 1.8 CPU minutes a corner. The two copies in which `vin` rises last, one with `en` high and one with `en` tied to `vccd`, now agree to 0.1 ns at every corner, because the low-vin detector holds both disabled until `vin` has passed its threshold. On a three-copy cut of the bench with only the `vccd`-first cases at slow_cold, those two copies read 589.3 ns with 5 ns steps and 568.1 ns with 2 ns steps, and the case with `en` raised last 733.0 and 734.2 ns.

