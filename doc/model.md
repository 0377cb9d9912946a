# Verilog-A model of the regulator

`model/wake_ldo.va` describes the regulator by its charge balances. The output node takes the pass current and gives it to the tile and its 100 pF. The pass current is a static function of the pass-gate drive, which follows node `a` through a second pole. Node `a` is the Miller node, where the control current meets its sink and the Miller capacitor couples the output straight into the drive. The integral of that current mismatch is the dominant path of the loop, and the direct coupling gives the zero that sets the phase at the crossing. Around the loop sit the bias start-up, the ready delay, the wake boost with its latch, the window comparator and the supply currents.

You compile it with `make model`, which runs OpenVAF into `build/model/wake_ldo.osdi`. `signoff/ldo.toml` names that file under `[spice]`, so every run loads it, and a deck uses it as

```
nreg vin vccd vss vout vset en tload uv ov reg
.model reg wake_ldo_model
```

Every parameter has a default for tt at 3.3 V, so the `.model` line needs no parameters. The `model_match` bench sets all of them from the transistors at each corner and prints the values it used in its log (`command.log`).

## Ports

| Port | Direction | Function |
|---|---|---|
| `vin` | supply | Pass current, quiescent and shutdown current |
| `vccd` | supply | Logic level of `en`, `tload`, `uv` and `ov` |
| `vss` | supply | Reference of every equation |
| `vout` | output | Regulated output |
| `vset` | input | Set voltage, draws `set_current` while the bias is up |
| `en` | input | Enable, high above half of `vccd`, and read as low while `vccd` is below `vccd_threshold` or `vin` is below `vin_threshold` |
| `tload` | input | Switches `test_load_resistance` onto the output |
| `uv` | output | High while the output is below the lower threshold, and while disabled |
| `ov` | output | High while the output is above the upper threshold |

The flags are driven to 0 V or `vccd` through 100 ohm. Every port and every state node has a leak of `port_leak` (100 pS) to `vss`, because a node that only a disabled model touches leaves the matrix singular. There is no glitch filter on `en`, so any low pulse that crosses half of `vccd` disables the model. The enable is multiplied by a smooth step of `vccd` about `vccd_threshold` (0.82 V, 20 mV wide), the level at which the enable translator's supply detector releases its latch at tt and 3.3 V. The transistors' threshold runs from 0.64 to 0.94 V over the corners and the supply range (Enable, bias and test-load cells, Supply detector). It is also multiplied by a step of `vin` about `vin_threshold` (2.18 V, 20 mV wide), where the translator's low-vin detector releases the latch at tt with `vccd` at 1.8 V. That threshold runs from 1.51 to 2.53 V over the five corners (Enable, bias and test-load cells, Low-vin detector). The `model_match` bench fits neither level, and no record of the model moves `vccd` or takes `vin` below 3.0 V.

## Loop

The control device carries

    I_c = control_sink * bias * ramp(1 + gm * (V(vout) - V(control)) / 2)^2

with `gm = control_gm_per_amp`. It is the square law with unit value and unit slope at zero, and it turns off smoothly once the output is 2/gm below the control node. `control` stands for the control gate, written as the output level that it holds. It follows the output through the gate capacitance by `control_coupling` and relaxes to `V(vset) + output_offset` with `control_time`, which is why a fast dip turns the control device off only as the gate recovers.

Node `a` balances

    miller_cap * d(V(a) - V(vout))/dt + node_a_cap * dV(a)/dt = I_c - (control_sink + boost) * bias - node_a_conductance * (V(a) - node_a_reference)

The leak `node_a_conductance` gives the dominant pole and the fall of the output with load. The gate drive `gate` follows `a` with the second-pole time `second_pole_time * (I / reference_current)^second_pole_exponent`. Where the measured margin at 0.5 or 5 mA is at or above what the model reaches with no second pole (at fs_hot, where the hot load lifts the 0.5 mA margin to 84 deg), there is no pole to fit at that load, and the exponent is 0. It is 0 as well where the light-load pole comes out under a tenth of the heavy-load one, which moves the light-load phase by well under a degree (fast_hot, where an exponent of 1.6 stretched the pole in the wake and the model's cold wake rang out to 1062 ns). The pass current is

    I = reference_current * ramp(1 + (1 - n) * pass_gm * (u - V(gate)) / reference_current)^(1 / (1 - n))

with `n = pass_gm_exponent` and `u = node_a_reference + node_a_supply_shift * (V(vin) - supply_reference)`, so its slope is `pass_gm` at `reference_current` (5 mA) and scales as `I^n`. The floor of the pass gate limits it to `pass_floor_current * tanh((V(vin) - V(vout)) / pass_saturation_voltage)` through a smooth minimum. Node `a` is clamped between `vss` and `vin`, so a held output cannot wind it up.

The small-signal return ratio of these equations with 100 pF is

    T(s) = pass_gm * (gm_c * (1 - k s tau / (1 + s tau)) + s Cm) / ((s (Cm + Ca) + G) (1 + s tau2) s C)

where `gm_c` is `gm * control_sink`, `k` the coupling, `tau` the control time, `Cm` and `Ca` the two capacitances of node `a` and `G` its leak. `measure/model_fit.py` solves it for `pass_gm` and `second_pole_time` at the measured crossing and margin.

## Start-up and wake

| State | Equation |
|---|---|
| Bias | Rises to one as `1 - exp(-t / bias_time)` while enabled, falls in 1 ns when disabled |
| Ready | High once the integral of the bias over `ready_time` reaches one, cleared when disabled |
| Pass gate released | `pass_delay` after ready, the time for the driver to pull the gate down from `vin` |
| Node `a` | Shorted to the output until ready, so the Miller capacitor holds no charge |
| Wake boost | `wake_boost` more sink on node `a` from ready until the latch sets |
| Wake latch | Set once `uv` is low after an enable, cleared only by a disable |

While the boost is on, the control node is lowered by the shift that lets the control device carry the boost as well, so the target does not move. The shift relaxes with `control_time` when the boost ends, and the output dips as the transistors' does. A cold wake therefore ramps at `(control_sink + wake_boost) / miller_cap` once the pass gate is released.

## Window comparator

The lower threshold is `undervoltage_ratio * V(vset)` and the upper one `overvoltage_ratio * V(vset)`, each moved by half of `window_hysteresis` towards the flag's present state. Until the bias is within 5% of its final value the comparator reads undervoltage, as a stage without its tail current does, so a re-enable with a charged output still gets the boost once the output has sagged out of the window. Each flag follows its comparison with a first-order lag of `flag_rise_time` when it rises and `flag_fall_time` when it falls, so a step crosses half-way after 0.69 times the time. While disabled `uv` is forced high and `ov` low within 1 ns.

## Supply currents

`vin` draws `bias * (quiescent_current + quiescent_per_load * I)` besides the pass current, and `shutdown_current` at all times. `vset` draws `bias * set_current`.

## How each parameter is set

The `model_match` bench (`measure/model_match.py`) runs these block simulations of the transistors at the bench's corner, with the core from its extracted layout, and sets the parameters from them. None comes from the load step that the model is judged on.

| Simulation | Deck | Parameters |
|---|---|---|
| Operating points at 0.5 and 5 mA, 5 mA with `vin` 0.3 V lower, test load on, disabled | `model/fit_operating.sp` | `output_offset`, `node_a_reference`, `node_a_supply_shift`, `node_a_conductance`, `quiescent_current`, `quiescent_per_load`, `set_current`, `test_load_resistance`, `shutdown_current` |
| DC sweep of the tile from 1 to 41 mA | `model/fit_operating.sp` | `pass_floor_current`, where the output has fallen by 10% |
| Loop gain at 0.5 and 5 mA by Tian's method | `benches/stability.sp`, light load moved to 0.5 mA | `pass_gm`, `pass_gm_exponent`, `second_pole_time`, `second_pole_exponent` |
| Sense pin stepped down by 10 mV and by 200 mV with the loop open | `model/fit_slew.sp` | `node_a_cap`, `control_coupling`, `control_time`, `control_sink`, `control_gm_per_amp` |
| Bias start-up from the zero state | `benches/bias_startup.sp` | `bias_time` (start-up to 5% over three), `ready_time` |
| Ramps, steps and a wake ramp into the comparator's own input | `model/fit_window.sp` | `undervoltage_ratio`, `overvoltage_ratio`, `window_hysteresis`, `flag_rise_time`, `flag_fall_time` |
| Cold wake at 0.1 mA | `model/wake_cold.sp` | `wake_boost` from the ramp between 60% and 85% of the output, `pass_delay` from ready to 20% of the output |

The slew deck holds the whole regulator with the core's sense pin on its own net, driven by a buffer of the output low-passed at 1 ms, so the loop is closed at DC and open over the 140 ns of the run. The fit integrates the equations of node `a` and the control node over 38 ns after the small step and 75 ns after the large one, and stops if they miss node `a`'s drift by more than 20%. The window deck moves only the comparator's `vout` input, so the comparator runs on the real bias, enables and wiring. Both decks are made from `cells/wake_ldo.spice` at run time, so they follow every change of the top level.

`miller_cap` stays at the drawn 5.1 pF and `pass_saturation_voltage` at 0.3 V. The first only scales the currents of node `a`, which the fit sets, and the second acts only in dropout, which the supply range never reaches.

## Records

After the fit the bench runs, on the model alone:

- `benches/load_step.sp` unchanged, with the model in place of `wake_ldo`, against the same deck on the transistors (`undershoot_error_pct`).
- `model/wake_cold.sp`, the cold wake at 0.1 mA, against the transistors' (`wake_error_pct`). Note that `wake_boost` and `pass_delay` are fitted on this same transistor waveform, so the stretch row `model_wake_match` compares the model with the case that set two of its parameters, and its agreement is not an independent check of the wake. The duty-cycled pattern and the 5 mA wakes are not fitted.
- `model/duty_wake.sp`, twelve enables of 2 us at 0.1 and 5 mA, each after 40 ns, 300 ns or 1 us off. `duty_wake_worst_ns` is the longest time from an enable to the last entry within 2% of the output's settled value in that enable.
- `model/clocked_load.sp`, 1000 cycles of a 50 MHz clock with a tile that draws 5 mA while the clock is high and 0.5 mA while it is low, with 1 ns edges. It prints the lowest and highest output and `clock_ringing_per_edge`.

The ringing figure counts how often the output swings across its running one-period mean from beyond 1% of the output on one side to beyond 1% on the other, less one swing for each clock edge, per edge. A clean ripple swings once after each edge and reads zero, and a ring of two swings per edge reads about one.

## Results

The figures below come from `signoff sim signoff/ldo.toml model_match --corner tt,slow_cold,fast_hot,sf_cold -j 2`, with the core from its extracted layout and the other blocks as schematics, on the netlists of the working tree at the time of the run. The model rows are model figures, and the transistor rows come from the same command's transistor runs.

| Figure | tt | slow_cold | fast_hot | sf_cold |
|---|---|---|---|---|
| Undershoot, transistors (mV) | 185.0 | 192.2 | 220.7 | 196.3 |
| Undershoot, model (mV) | 188.0 | 199.2 | 224.7 | 205.8 |
| Undershoot error (%) | 1.6 | 3.7 | 1.8 | 4.8 |
| Release peak, transistors (V) | 1.940 | 1.953 | 1.948 | 1.933 |
| Release peak, model (V) | 1.965 | 1.973 | 1.997 | 1.963 |
| Cold wake at 0.1 mA, transistors (ns) | 505 | 716 | 381 | 755 |
| Cold wake at 0.1 mA, model (ns) | 357 | 589 | 441 | 607 |
| Worst wake of the duty pattern, model (ns) | 532 | 802 | 509 | 785 |
| Lowest output over 1000 clock cycles, model (V) | 1.609 | 1.598 | 1.574 | 1.579 |
| Highest output over 1000 clock cycles, model (V) | 1.899 | 1.906 | 1.920 | 1.900 |
| Ringing per clock edge, model | 0 | 0 | 0 | 0 |

The undershoot agrees within 5% at every corner. The model has no release shunt, so its release peaks stand 20 to 50 mV above the transistors', and its highest output under the clocked load is pessimistic by about as much. It misses 1.908 V at fast_hot. Its cold wake is 15 to 30% shorter than the transistors' at tt, slow_cold and sf_cold, because the transistors' output turns back after the boost more slowly, and 16% longer at fast_hot.

In the clean-clone sign-off run of commit ba07d6f, after the driver's pull-up was widened and the corner fs_hot added, the undershoot error is 1.7, 4.3, 3.8, 6.0 and 5.6% at tt, slow_cold, fast_hot, sf_cold and fs_hot, the worst duty-cycled wake 536, 820, 512, 809 and 735 ns, and the highest output under the clocked load 1.899 to 1.940 V, over 1.908 V at fast_hot and fs_hot (`model_clock_high`, out of reach with the release peak).

On the netlists of the second round of the loop (hot load, replica park of the release shunt, power-up detectors, commit fce5aa5), `signoff sim signoff/ldo.toml model_match` at the five corners, extracted core, reads:

| Figure | tt | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Undershoot, transistors (mV) | 186.7 | 195.5 | 212.2 | 200.2 | 213.0 |
| Undershoot, model (mV) | 191.4 | 205.1 | 226.7 | 213.8 | 226.4 |
| Undershoot error (%) | 2.5 | 4.9 | 6.9 | 6.8 | 6.3 |
| Release peak, transistors (V) | 1.957 | 1.963 | 1.974 | 1.953 | 1.986 |
| Release peak, model (V) | 1.968 | 1.979 | 2.001 | 1.970 | 2.015 |
| Cold wake at 0.1 mA, transistors (ns) | 510 | 724 | 327 | 771 | 212 |
| Cold wake at 0.1 mA, model (ns) | 357 | 591 | 436 | 617 | 555 |
| Worst wake of the duty pattern, model (ns) | 544 | 824 | 512 | 815 | 555 |
| Lowest output over 1000 clock cycles, model (V) | 1.606 | 1.592 | 1.571 | 1.572 | 1.584 |
| Highest output over 1000 clock cycles, model (V) | 1.900 | 1.909 | 1.923 | 1.903 | 1.934 |
| Ringing per clock edge, model | 0 | 0 | 0 | 0 | 0 |

The hot load makes the transistors' cold wake at the hot corners much shorter (212 ns at fs_hot), and the model, which takes the hot load only as part of its quiescent current, does not follow it, so `model_wake_match` (stretch) reads 33% at fast_hot and 161% at fs_hot. The highest output under the clocked load misses 1.908 V at slow_cold, fast_hot and fs_hot, and `model_clock_high` stays open with the release peak.

A run takes about 1.6 CPU minutes at each corner, most of it in the transistor simulations. The model's own records take about 6 s together.

## Planted fault

`tests/faults/half_core_bias.patch` moves the drains of two of the four core bias units in `cells/bias_reference.spice` to `ib_comp`. The core then runs on half its bias, node `a` slews at half the rate, and the boost is halved. The fit follows the transistors, and the model's worst wake in the duty pattern rises from 802 to 1404 ns at slow_cold and from 785 to 1464 ns at sf_cold, so the `model_wake` row fails there. At tt (876 ns) and fast_hot (440 ns) it stays under 1000 ns. These figures come from the same command on a copy of the tree with the patch applied.
