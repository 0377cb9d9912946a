# Enable, bias and test-load cells

## Enable translator

The `enable_translator` cell turns the vccd-level `en` into `en_v` and `en_vb` on `vin`. A kit inverter (sky130_fd_sc_hd__inv_2) on `vccd` makes the complement of `en`, and two 1 um NMOS pull-downs drive a cross-coupled pair of 0.42/1 um PMOS on `vin`. A g5v0d10v5 inverter buffers each side of the latch. The cell draws no static current in either state.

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

## Bias reference

The `bias_reference` cell is a beta multiplier. A unit NMOS diode (`XN1`) and four unit NMOS with a 76 kohm res_high_po resistor in their source (`XN2a` to `XN2d`) set 0.96 uA per branch at tt, and a unit PMOS mirror on `pbias` closes the loop. The pair runs near weak inversion (73 mV across the resistor at tt), so the current follows the resistor and rises with temperature. Unit PMOS copies of `pbias` source the block currents.

| Port | Direction | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| `ib_core` | sources into the core diode | 4.02 uA | 3.09 uA | 6.04 uA |
| `ib_shift` | sources into the shifter diode | 1.01 uA | 0.78 uA | 1.52 uA |
| `ib_comp` | sources into the comparator diode | 1.01 uA | 0.78 uA | 1.52 uA |
| `vin` | total, outputs included | 8.0 uA | 6.2 uA | 12.0 uA |

While `en_v` is low, `XP6` pulls `pbias` to `vin` and `XN6` pulls `nbias` to ground, so every mirror is off and no path from `vin` to ground is left. `XN15` and `XN16` pull `ib_core` and `ib_shift` to ground, because the receiving diodes alone would let both lines float near a threshold and the mirrors behind them would keep conducting. The start-up sense node `s` is parked high, the ready delay is cleared and `ready` is driven low.

### Start-up and ready

When `en_v` rises, `s` is still high, so the weak `XN8` pulls current from `pbias` into `nbias` and the loop regenerates. `XN7`, a two-unit copy of `nbias`, then pulls `s` low against a pull-up of 1 nA at tt and 34 nA at fast_hot, which turns the kick off. The pull-up is a long PMOS behind two PMOS diodes, so it costs no large gate. The same branch holds the cell in its running state in a DC operating point with `en_v` high, so an AC analysis from the operating point sees the running reference.

Once `s` is low, a unit copy of the bias charges a 60 fF MIM capacitor, and `ready` rises when that node crosses the inverter threshold. Because the charge time scales with the bias current, `ready` moves with the start-up over corners. A NOR with `en_vb` keeps `ready` low whenever the cell is disabled.

The kick can pull `pbias` faster than the loop follows, so the current overshoots at fast corners, to 8.6 uA against a final 6.0 uA at fast_hot. At tt it peaks 9% above its final value, and at slow_cold it rises without overshoot. The start-up time is mostly this decay or, at slow_cold, the slower rise.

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

These come from `signoff sim signoff/ldo.toml shutdown` on the schematic. At slow_cold the current still falls by 15% over the 10 us between the readings.
