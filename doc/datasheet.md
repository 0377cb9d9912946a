# Wake regulator datasheet

The wake regulator is a capless low-dropout regulator for SKY130. It brings a power-gated accelerator tile up from a 3.0 to 3.6 V supply to 1.8 V within 1 us of enable and holds it at 0.1 to 5 mA, with no capacitor beyond the tile's own 100 pF. The loop is a flipped voltage follower whose gain is raised by a non-inverting stage, with a Miller capacitor from the output to that stage's input. A production-test sequencer steps a built-in test load and reads a window comparator as a pass or fail bit.

Every figure in this datasheet names the run that made it. Unless a row says otherwise, it comes from the sign-off run `signoff run signoff/ldo.toml` of a clean clone (the run of `.ci/run`), in which every bench that holds the loop core simulates its extracted layout and the other blocks their schematics, with the kit's transistor models. Figures marked "model" come from the Verilog-A model fitted in the same run.

## Block diagram

```
 en ──> enable_translator ──> en_v, en_vb ─────────────────────────────┐
        bias_reference ──> ib_core, ib_comp, ready                     │
 vset ─> level_shifter ──> vctrl ──> fvf_core ──> vout ──┬──> tile, 100 pF, 0.1 to 5 mA
                                     (pass, control,     │
                                      gain stage, driver,│
                                      Cm, release shunt) │
 tload ──────────────────────────────> test_load <───────┤
 uv, ov <───────────────────────────── window_comparator <┘
 clk, rst_n, start ──> test_sequencer ──> tload, busy, done, pass
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| `vin` | supply | 3.0 to 3.6 V | Analog supply |
| `vccd` | supply | 1.60 to 1.95 V | Always-on logic supply for `en`, `tload`, `uv` and `ov` |
| `vss` | ground | 0 V | Ground |
| `vset` | input | 1.8 V | Set voltage from the chip's reference |
| `vout` | output | 1.8 V | Regulated output to the tile |
| `en` | input | `vccd` | Enable, active high |
| `tload` | input | `vccd` | Switches the 4 mA test load on, active high |
| `uv` | output | `vccd` | High while the output is below 0.94 times `vset`, and while disabled |
| `ov` | output | `vccd` | High while the output is above 1.06 times `vset` |

The sequencer (`rtl/test_sequencer.sv`) is delivered as RTL for the chip's logic, with the pins `clk`, `rst_n`, `start`, `uv`, `ov`, `tload`, `busy`, `done` and `pass`.

## Operating conditions

| Condition | Minimum | Maximum |
|---|---|---|
| `vin` | 3.0 V | 3.6 V |
| `vccd` | 1.60 V | 1.95 V |
| `vset` | 1.8 V, driven through at most 1 kohm | |
| Load current | 0.1 mA | 5 mA |
| Output capacitance | 100 pF (the tile's own) | |
| Temperature | 0 C | 100 C |

The sign-off corners are tt (3.3 V, 27 C, `vccd` 1.8 V), slow_cold (ss, 3.0 V, 0 C, resistors and capacitors high, `vccd` 1.6 V), fast_hot (ff, 3.6 V, 100 C, low, `vccd` 1.95 V), sf_cold (sf, 3.0 V, 0 C, high, `vccd` 1.6 V) and fs_hot (fs, 3.6 V, 100 C, low, `vccd` 1.6 V). The last two are crossings that the project added, where the 5 mA and the 0.1 mA margins were lowest. The corner crossings outside CI (Corner crossings and mismatch) cover every process at both supply and temperature ends.

## Electrical characteristics

The table gives the lowest and highest figure over the five corners, and over the mismatch samples where the row has them, and the typical figure at tt with nominal devices. All come from the sign-off run of commit 6498ead on a clean clone (`.ci/run`), except where a row names another run. The loop core is simulated from its extracted layout in every row but the bias start-up, which holds only the enable translator and the bias reference.

| Parameter | Conditions | Minimum | Typical | Maximum | Limit |
|---|---|---|---|---|---|
| Output voltage | 0.1 to 5 mA, 3.0 to 3.6 V, 20 mismatch samples at tt, slow_cold and fast_hot | 1.780 V | | 1.824 V | 1.746 to 1.854 V |
| Output voltage | the same at sf, 3.0 V, 0 and 100 C | 1.770 V | | 1.814 V | 1.746 to 1.854 V |
| `vset` current, enabled | over load and supply, 20 mismatch samples | 2.21 uA | 3.05 uA | 4.49 uA | 5 uA |
| `vset` current, highest in a wake | cold wake and both re-enables | 19.1 uA | 25.1 uA | 27.3 uA | 60 uA (stated) |
| Undershoot, 0.5 to 5 mA in 10 ns | 100 pF, 15 mismatch samples | 180.6 mV | 186.7 mV | 221.3 mV | 300 mV |
| Settling to 1%, worse edge | the same step and release | 119 ns | 125 ns | 185 ns | 200 ns |
| Release peak, 5 to 0.5 mA in 10 ns | 15 mismatch samples | 1.944 V | 1.957 V | 1.991 V | 1.908 V, open |
| Release overshoot above the settled output | the same | 155 mV | 155 mV | 175 mV | 54 mV, out of reach |
| Release shunt's charge in the step recovery | 15 mismatch samples | 0.01 pC | 0.05 pC | 0.47 pC | 1 pC |
| Lowest output, 0.1 to 5 mA in 10 ns | 100 pF | 1.531 V | 1.561 V | 1.561 V | 1.5 V |
| Undershoot, 0.1 to 5 mA in 10 ns | 100 pF | 241.0 mV | 241.0 mV | 269.4 mV | 300 mV |
| Release peak, 5 to 0.1 mA in 10 ns | 100 pF | 1.967 V | 1.972 V | 2.003 V | 1.908 V, open |
| Lowest output after that release | | 1.718 V | 1.718 V | 1.773 V | 1.5 V |
| Settling to 1%, 0.1 and 5 mA, worse edge | the release | 218 ns | 353 ns | 371 ns | 200 ns, out of reach |
| Phase margin at 0.1 mA | 100 pF, 15 mismatch samples | 56.5 deg | 58.2 deg | 73.6 deg | 45 deg |
| Phase margin at 5 mA | 100 pF, 15 mismatch samples at tt, slow_cold and fast_hot | 46.9 deg | 58.2 deg | 71.3 deg | 45 deg |
| Driver loop margin at 0.1 mA | 15 mismatch samples | 105.3 deg | 133.8 deg | | 45 deg |
| Driver loop margin at 5 mA | 15 mismatch samples at tt, slow_cold and fast_hot | 45.6 deg | 52.9 deg | | 45 deg |
| Driver sink drain at 0.1 mA | fs_hot at 3.0 V included | 0.59 V | 1.35 V | | 0.3 V |
| Wake, enable to within 2% | 0.1 mA, 10 mismatch samples | 207 ns | 513 ns | 771 ns | 1000 ns |
| Wake, enable to within 2% | 5 mA, 10 mismatch samples | 291 ns | 504 ns | 833 ns | 1000 ns |
| Re-enable after 40 ns off | 0.1 mA, output charged | 243 ns | 353 ns | 574 ns | 1000 ns |
| Re-enable after 300 ns off | 0.1 mA | 177 ns | 483 ns | 719 ns | 1000 ns |
| Highest output in a wake or re-enable | 10 mismatch samples | 1.802 V | 1.826 V | 1.881 V | 1.908 V |
| Power-up, last of `vin`, `vccd` and `en` to within 2% | any order, `en` tied to `vccd` included | 211 ns | 509 ns | 767 ns | 1000 ns |
| `vin` current, `vccd` absent | | 6.3 nA | 7.8 nA | 18.0 nA | 1000 nA |
| `vin` current after `vccd` is removed | output discharged | 11.3 nA | 11.6 nA | 23.8 nA | 1000 nA |
| Bias start-up to within 5% | from the zero state, schematic | 146 ns | 202 ns | 222 ns | 400 ns |
| Quiescent current, all supply pins | tt, worse of 0.1 and 5 mA, 20 mismatch samples | 167.7 uA | 176.6 uA | 181.5 uA | 200 uA |
| Quiescent current at 100 C | fast_hot and fs_hot, schematic, commit d8cf30a | 350 uA | | 440 uA | none at 100 C |
| Disabled current, `vin` and `vset` | 100 C | 127 nA | 209 nA | 307 nA | 1000 nA |
| Disabled current, all supply pins | 100 C | 127 nA | 210 nA | 308 nA | 1000 nA |
| Disabled `vset` current | 100 C | 0.03 nA | 0.14 nA | 0.69 nA | 10 nA |
| Release shunt idle current | 0.1 and 5 mA, 15 mismatch samples at each corner | 0.13 uA | | 0.79 uA (fast_hot) | 10 uA |
| Test-load current | output regulated | 3.55 mA | 3.99 mA | 4.43 mA | 3.0 to 4.9 mA |
| Tile current beside the test load | output at 1.746 V or above, tile ramped at 2 mA/us | 4.20 mA | 9.14 mA | 16.8 mA | 1 mA (stated) |
| Output after a 10 ns low pulse on `en` | 5 mA | 1.787 V | 1.800 V | | 1.746 V |
| Whole circuit, worst output error | wake, load steps and a production test | 0.62% | 1.12% | 1.59% | 3% |
| Supply rejection | 100 kHz, 5 mA, tt | | 36.6 dB | | 30 dB (stretch) |
| Model against transistors, undershoot | each corner, commit fce5aa5 | 2.5% | 2.5% | 6.9% | 20% |

At 5 mA about one die in ten to fifteen at slow_cold falls under 45 deg, and dies at sf_cold fall under it as well. Some dies at sf_cold also fall under 45 deg in the driver loop at 5 mA.

The production-test bit reads 1 on a working regulator and 0 with the output held 10% low at every corner and in every mismatch sample. The sequencer's bench around the model passes all 81 of its checks with no unknown output after reset, and the routed sequencer has 13.9 ns of setup and 0.16 ns of hold slack at its slow and fast corners with a 5% derate, with no routing or rule violation.

## Timing

| Event | Figure |
|---|---|
| Enable to bias within 5% | 146 to 222 ns |
| Enable to output within 2%, 0.1 and 5 mA | 212 to 827 ns at the five corners, 833 ns in the worst mismatch sample |
| Re-enable after 40 ns and 300 ns off, to within 2% | 177 to 719 ns |
| Shortest low pulse on `en` that disables | 35 ns. A pulse of 10 ns or shorter is ignored, and one in between either is ignored or causes a full restart |
| Test sequence | 48 clock cycles after the synchronised `start` edge (about 1 us at 50 MHz), then `done` with `pass` valid |

`en` is asynchronous. A disable lasts at least 20 ns inside the macro, and a re-enable is a full restart: the pass device stays off until the bias is up again, so the output sags at the tile current for a few hundred nanoseconds and then ramps back from below.

## Application

`vin`, `vccd` and `en` may come up in any order, and `en` may be tied to `vccd`. Two detectors on `vin` hold the regulator disabled, whatever `en` does, while `vccd` is below 0.64 to 0.94 V or `vin` is below 1.51 to 2.53 V, depending on the corner. With `vccd` absent `vin` draws 6 to 18 nA. Once `vin` is above 3.0 V, `vccd` above 1.6 V and `en` high, the output is within 2% of its settled value within 782 ns of the last of the three (worst case 384 to 782 ns over the five corners) (`signoff sim signoff/ldo.toml power_up` on commit 443d6e8 with the extracted core, `vin` ramped over 2 us and `vccd` over 0.5 us). Every start passes through the disabled state, so the wake boost acts in every supply order. If `vccd` falls while the regulator is enabled, the regulator is disabled as `vccd` passes its threshold and draws 11 to 24 nA from `vin` once the output has discharged. With `en` low the output stays within 1 mV of ground while `vin` ramps over 2 us, and a faster ramp lifts it further. While `vccd` is up, the enable translator draws 130 to 301 nA from `vin`, most of it in the low-vin detector, whether the regulator is enabled or not, and the disabled current with `vccd` up reads 127 to 308 nA at 100 C (`signoff sim signoff/ldo.toml shutdown` on commit 443d6e8, schematic).

The output carries a load of its own that rises steeply with temperature: two PMOS diodes in series from `vout`, which hold the loop's margin at 0.1 mA when hot. They draw 2.9 uA at tt, about 76 uA at fast_hot and about 146 uA at fs_hot, so the quiescent current, 176.6 uA at tt, reaches 350 uA at fast_hot and 440 uA at fs_hot (`signoff sim signoff/ldo.toml quiescent --schematic --samples 0` at those corners, commit d8cf30a). The specification limits the quiescent current at typical only.

Drive `vset` from a low-impedance reference. It draws up to 5 uA in steady state, and 20 to 30 uA for a few tens of nanoseconds after `ready` in each wake, while the replica's diode closes and the control gate charges. Over the 40 corner crossings of the `wake` testbench (schematic) the peak stays between 17.0 and 33.5 uA, under the 60 uA that this datasheet states.

In test mode the sequencer waits 16 cycles, samples, turns the 4 mA test load on, waits 16 cycles, samples, turns it off, waits 16 cycles and samples again. `pass` is high when all three samples were inside the window. Keep the tile current at 1 mA or less while the test load is on, or the output can leave the window and the bit reads fail on a working part. The `test_headroom` bench turns the test load on and ramps the tile current at 2 mA/us until the output falls below 1.746 V. The five corners allow 4.19 mA (sf_cold) or more with nominal devices, and 3.90 mA in the worst of 10 mismatch samples at sf_cold. The lowest figures come at sf, 3.0 V and 100 C with low passives and `vccd` at 1.6 V, 2.66 mA with nominal devices and 1.91 to 3.23 mA over 10 mismatch samples, because a sample that regulates 20 mV low has that much less to lose. These figures come from `signoff sim` of `test_headroom` on commit 02884fa, at sf_cold and at that crossing through a configuration outside the project that adds it as a corner and gives the row 10 samples. The row `test_load_tile_ma` holds the 1 mA at every corner.

The release peak after a fast load drop is the weak point of the macro. A release from 5 to 0.5 mA in 10 ns lifts the output 155 to 175 mV above its settled value, to 1.95 to 1.99 V, for a few nanoseconds, and a release to 0.1 mA reaches 2.00 V at fs_hot and takes 218 to 371 ns to settle within 1% (`signoff sim signoff/ldo.toml load_step light_step`, extracted core of commit d8cf30a). Tiles whose devices cannot take that should keep their current steps slower.

## Layout

The follower loop core is drawn (`layout/fvf_core.tcl`, 127.3 x 156.8 um, 19,962 um2) and passes DRC with the kit's KLayout deck and Magic's rules, and LVS. Its ports are labelled on metal3 at the top edge. Every path that carries milliamperes is sized to at most half of the kit's current-density rating at 90 C (Follower loop core and level shifter, Current paths). The other blocks are schematics and are not drawn yet.

![Follower loop core layout](fvf_core_layout.png)

## Model

`model/wake_ldo.va` is a Verilog-A model of the whole macro with the same pins, compiled by `make model` with OpenVAF into `build/model/wake_ldo.osdi`. Load it in ngspice with `pre_osdi` inside `.control`, or with `osdi` in `.spiceinit`, and instantiate it as `N1 vin vccd vss vout vset en tload uv ov reg` with `.model reg wake_ldo_model`. Its defaults give a typical part. The `model_match` bench fits its parameters from block simulations of the transistors at each corner (Verilog-A model of the regulator). It matches the extracted core's load-step undershoot within 1.7 to 6.0% and runs duty-cycled wakes and a thousand cycles of a 50 MHz load in seconds. It has no release shunt. Its release peak lies within 11 mV of the transistors' at tt (1.968 against 1.957 V, `model_match` on commit 4a48799).

## Curves

The curves are drawn by `python3 measure/plots.py build/signoff/ldo/spec` from the tables of the sign-off run named above.

![Load and line regulation](regulation.png)

![Load step at tt](load_step_tt.png)

![Wake at tt](wake_tt.png)

![Loop gain at tt](loop_gain_tt.png)

![Supply rejection at tt](supply_rejection_tt.png)
