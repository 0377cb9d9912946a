# Enable, bias and test-load cells

## Enable translator

The `enable_translator` cell turns the vccd-level `en` into `en_v` and `en_vb` on `vin`. A kit inverter (sky130_fd_sc_hd__inv_2) on `vccd` makes the complement of `en`, and two 1 um NMOS pull-downs drive a cross-coupled pair of 0.42/1 um PMOS on `vin`. A g5v0d10v5 inverter buffers each side of the latch. The cell draws no static current in either state.

The hard case is ss at 0 C with `vccd` at 1.6 V and `vin` at 3.6 V, where the pull-downs have about 0.7 V of overdrive and the latch PMOS have 3.6 V. At that point the 1 um pull-downs still flip a latch with 1.0 um PMOS within 10 ns and fail with 1.2 um PMOS, so they give about 2.4 times the pull-down that the 0.42 um latch needs. The sf crossing is easier than ss for these devices.

## Bias reference

The `bias_reference` cell is a beta multiplier. A unit NMOS diode (`XN1`) and four unit NMOS with an 80 kohm res_high_po resistor in their source (`XN2a` to `XN2d`) set 1.0 uA per branch at tt, and a unit PMOS mirror on `pbias` closes the loop. The pair runs near weak inversion (about 0.1 V across the resistor), so the current follows the resistor and rises with temperature. Unit PMOS copies of `pbias` source the block currents.

| Port | Direction | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| `ib_core` | sources into the core diode | 4.02 uA | 3.09 uA | 6.04 uA |
| `ib_shift` | sources into the shifter diode | 1.01 uA | 0.78 uA | 1.52 uA |
| `ib_comp` | sources into the comparator diode | 1.01 uA | 0.78 uA | 1.52 uA |
| `vin` | total, outputs included | 8.0 uA | 6.2 uA | 12.0 uA |

While `en_v` is low, `XP6` pulls `pbias` to `vin` and `XN6` pulls `nbias` to ground, so every mirror is off and no path from `vin` to ground is left. The start-up sense node `s` is parked high, the ready delay is cleared and `ready` is driven low.

### Start-up and ready

When `en_v` rises, `s` is still high, so the weak `XN8` pulls current from `pbias` into `nbias` and the loop regenerates. `XN7`, a two-unit copy of `nbias`, then pulls `s` low against a pull-up of 1 nA at tt and 34 nA at fast_hot, which turns the kick off. The pull-up is a long PMOS behind two PMOS diodes, so it costs no large gate. The same branch holds the cell in its running state in a DC operating point with `en_v` high, so an AC analysis from the operating point sees the running reference.

Once `s` is low, a unit copy of the bias charges a 72 fF MIM capacitor, and `ready` rises when that node crosses the inverter threshold. Because the charge time scales with the bias current, `ready` moves with the start-up over corners. A NOR with `en_vb` keeps `ready` low whenever the cell is disabled.

The current overshoots to about twice its final value before it settles, because the kick pulls `pbias` faster than the loop can follow. The decay takes most of the start-up time.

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
| tt | 48 | 110 | 0.68 |
| slow_cold | 41 | 166 | 0.88 |
| fast_hot | 48 | 63 | 0.58 |
| slow_cold with `vin` at 3.6 V | 56 | 157 | 0.99 |
| fast_hot with `vin` at 3.0 V | 36 | 68 | 0.56 |

`benches/shutdown.sp` enables the whole macro for 3 us, disables it, lets the 0.1 mA tile current discharge the 100 pF output and prints `iin_na`, the mean current from `vin` and `vset` over the last microsecond. The tile current is modelled as a source that collapses below about 0.1 V, because an ideal 0.1 mA source would drive the discharged output far below ground. The row sets the temperature, so the deck sets none. With the other blocks as ideal stand-ins, these cells leak 0.8 nA at tt, 0.4 nA at slow_cold and 2.0 nA at fast_hot, all at 100 C.
