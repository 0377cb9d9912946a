# Corner crossings and mismatch

The three sign-off corners pair slow transistors with high resistors and capacitors and a low `vccd`, and fast transistors with the opposite. Every other combination inside the ranges of the specification is a crossing. Each block's shortest bench is run at every crossing outside CI, on the schematic netlists. The crossings are each of tt, ss, ff, sf and fs, with `vin` at 3.0 and 3.6 V and the temperature at 0 and 100 C, at both ends of the resistors and capacitors, and with `vccd` at the end that hurts the block.

## Running the crossings

`make crossings` runs every crossing, six at a time, each as one `signoff sim --schematic` call of one bench at one corner with one ngspice thread, so the core is simulated from its schematic even where the sign-off uses its layout. It takes about 140 minutes of simulation, so about 25 minutes on six cores, and then rewrites the Results section of this page. It refuses to start while anything under `cells`, `benches`, `measure`, `rtl`, `signoff` or `crossings` is uncommitted, so that the page names the netlists that were simulated.

| Command | Use |
|---|---|
| `make crossings` | The whole grid, then this page |
| `make crossings CROSSINGS=--resume` | Takes every crossing whose log in `build/crossings/logs` shows the same sources and limits, and runs the rest. Use it after an interruption, or to rewrite the page after a change to `crossings/crossings.py` alone. |
| `python3 crossings/crossings.py --bench wake --process sf` | Part of the grid, printed and not written to this page |

The exit code is 0 when every row is met, 1 when a row is missed and 2 when a crossing gave no verdict.

For each crossing, `crossings/crossings.py` writes a limits file under `build/crossings/limits/` that holds the crossing as a corner, and `crossings/crossings.toml` includes it after `signoff/ldo.toml`. signoff then judges every row of the bench at that corner. Rows with samples run on nominal devices as copies named `ROW_nominal`, unless a plain row already holds the same figure to the same bounds. Stretch rows and statistic rows are left out. A crossing counts as giving no verdict when a row is not printed, when a verdict line cannot be read, or when the exit code disagrees with the rows. A corner is named after its settings, such as `sf_3v0_100c_high_1v6` for sf, 3.0 V, 100 C, high passives and 1.6 V on `vccd`.

## Ends that hurt each block

Both ends of the passives are run at every crossing, because the rows of one bench are hurt by opposite ends. The figures below come from the earlier run `crossings-a549fb6`, before the driver's pull-up was widened and the level shifter's diode gate was slowed. The Results section gives the figures of the present netlists.

| Bench | Blocks | End that hurts | `vccd` | Why |
|---|---|---|---|---|
| `regulation` | `level_shifter`, `fvf_core` | Low | 1.6 V | Low resistors raise every bias current, and with it the current of the replica sink and of the `vset` ladder (4.01 uA at ss and 100 C, against 2.86 uA with high passives). The lowest output, 1.774 V at sf and 100 C, also comes with low passives. The bench visits both supply ends itself, so `vin` moves only its starting point. |
| `load_step` | `fvf_core` | High for settling, low for the release peak | 1.6 V | The bias reference sets its current through a resistor, so high resistors lower every current in the loop, and high capacitors raise the Miller capacitor. Settling then takes up to 243 ns, against 187 ns with low passives. The release peak and the undershoot differ by a few millivolts between the ends and are highest with low passives. |
| `stability` | `fvf_core` | Low for the light-load margins, high for the heavy-load ones | 1.6 V | With low passives at 100 C the light-load margin falls to 38.4 deg and the driver's to 50.5 deg, against 52.0 and 86.5 deg at worst with high passives. High passives lower the driver current, and the heavy-load margins fall to 51.6 and 59.0 deg, against 61.7 and 63.9 deg. |
| `wake` | the whole regulator | High for the wake time, low for the peak | 1.6 V | The output ramps at the sink and boost currents over the Miller capacitor, so high passives slow it (758 ns at sf, 3.0 V, 0 C and 5 mA). Low passives speed the ramp, and the output overshoots further before `wake` falls (1.835 V at fs, 3.6 V, 100 C). |
| `bias_startup` | `enable_translator`, `bias_reference` | High | 1.6 V | Lower currents charge the mirror gates more slowly (60 ns at most, against 50 ns with low passives). The enable translator is weakest with `vccd` at 1.6 V and `vin` at 3.6 V (Enable, bias and test-load cells, Enable translator), and every slowest start is at 3.6 V. |
| `test_mode` | `test_load`, `window_comparator` | High with 1.6 V, and low with 1.95 V | Both | The test load is a resistor, so high passives give the least current (3.26 mA) and low passives the most (4.73 mA). A `vccd` of 1.6 V is the slow end of the enable translator and of the kit cells around the sequencer. At 1.95 V the latch PMOS of the comparator's flag translators are strongest against their pull-downs. |

In every bench but `test_mode`, `vccd` supplies only the enable translator and the comparator's flag translators, so its low end is the one that hurts.

## Cases of the first circuit review

The four failures that the first circuit review found at the landed schematic were run again with typical passives, and are met now, and they are met with the passives at the end that hurts too.

| Case | Row | At the landed schematic | Typical passives | End that hurts |
|---|---|---|---|---|
| sf, 3.0 V, 100 C | `vout_low` | 1.670 V at 5 mA | 1.779 V | 1.775 V (low) |
| ss, 3.6 V, 0 C, `vccd` 1.6 V | `pm_heavy` | 40.9 deg | 56.92 deg | 51.11 deg (high) |
| ss, 3.0 V, 100 C | `step_settle` | 214 ns | 122.4 ns | 156.6 ns (high) |
| sf, 3.0 V, 0 C | `step_settle` | 237 ns | 134.3 ns | 173.2 ns (high) |

The typical-passive figures are schematic figures from the run in the Results section. The output figure is the lowest over 0.1 to 5 mA and both supply ends.

## Rerun on the final netlists

The Results section below comes from run `crossings-ba07d6f`, on the netlists with the 3/1 um driver pull-up and the slowed diode gate of the level shifter. Every crossing was run, and every row that is missed is already open in `signoff/pending`.

| Failure | Crossings | What became of it |
|---|---|---|
| `pm_light` under 45 deg | fs at 100 C with low passives (39.86 deg at 3.6 V, 41.38 deg at 3.0 V) and tt, 3.6 V, 100 C, low passives (44.65 deg) | The worst crossing is the corner fs_hot, where the locked row stands open (core description, Light-load margin and settling) |
| `release_peak`, `release_overshoot` | all 42 | Out of reach, 1.91 to 1.973 V and 116.6 to 164.9 mV |

The earlier run `crossings-a549fb6` also found `pm_heavy` at 42.8 deg at sf, 3.6 V, 0 C with high passives, `vset_wake_peak` at 62 to 67 uA at 3.6 V and 0 C, and `wake_once_cases` reading 1 at eleven crossings. The pull-up, the diode gate and the wake testbench's larger disturbances removed all three, and the row `pm_heavy_sf_high_vin` holds the first on the extracted core. Every other row of `regulation`, `load_step`, `stability`, `wake`, `bias_startup` and `test_mode` is met at every crossing, including the wake within 1 us, the driver sink's headroom and the output within 3%.

<!-- crossings.py writes from here -->

Run `crossings-ba07d6f`, made by `make crossings` with 96 minutes of simulation, 6 runs at a time, one thread each, simulated on the schematic netlists. Each figure is signoff's own value and verdict for one crossing.

### Failures

- `load_step` row `release_peak`, already open in signoff/pending, missed at 42 of 42 crossings, from 1.91 to 1.973 V
- `load_step` row `release_overshoot`, already open in signoff/pending, missed at 42 of 42 crossings, from 116.6 to 164.9 mV
- `stability` row `pm_light`, already open in signoff/pending, missed at 3 of 41 crossings, from 39.86 to 44.65 deg

### regulation

| Row | Passives high | Passives low |
|---|---|---|
| `vset_current` (uA) | 2.408 to 2.952 | 3.487 to 4.382 |
| `vout_low_nominal` (V) | 1.781 to 1.808 | 1.775 to 1.808 |
| `vout_high_nominal` (V) | 1.794 to 1.817 | 1.793 to 1.814 |

| Process | vin (V) | Temp (C) | Passives | vccd (V) | `vset_current` (uA) | `vout_low_nominal` (V) | `vout_high_nominal` (V) | Result |
|---|---|---|---|---|---|---|---|---|
| tt | 3.0 | 0 | high | 1.6 | 2.463 | 1.798 | 1.804 | PASS |
| tt | 3.0 | 0 | low | 1.6 | 3.554 | 1.798 | 1.802 | PASS |
| tt | 3.0 | 100 | high | 1.6 | 2.906 | 1.797 | 1.807 | PASS |
| tt | 3.0 | 100 | low | 1.6 | 4.317 | 1.796 | 1.803 | PASS |
| tt | 3.6 | 0 | high | 1.6 | 2.463 | 1.798 | 1.804 | PASS |
| tt | 3.6 | 0 | low | 1.6 | 3.554 | 1.798 | 1.803 | PASS |
| tt | 3.6 | 100 | high | 1.6 | 2.906 | 1.797 | 1.807 | PASS |
| tt | 3.6 | 100 | low | 1.6 | 4.317 | 1.796 | 1.805 | PASS |
| ss | 3.0 | 0 | high | 1.6 | 2.475 | 1.804 | 1.81 | PASS |
| ss | 3.0 | 0 | low | 1.6 | 3.587 | 1.804 | 1.81 | PASS |
| ss | 3.0 | 100 | high | 1.6 | 2.938 | 1.802 | 1.813 | PASS |
| ss | 3.0 | 100 | low | 1.6 | 4.382 | 1.801 | 1.811 | PASS |
| ss | 3.6 | 0 | high | 1.6 | 2.475 | 1.804 | 1.81 | PASS |
| ss | 3.6 | 0 | low | 1.6 | 3.587 | 1.804 | 1.81 | PASS |
| ss | 3.6 | 100 | high | 1.6 | 2.938 | 1.802 | 1.813 | PASS |
| ss | 3.6 | 100 | low | 1.6 | 4.382 | 1.801 | 1.812 | PASS |
| ff | 3.0 | 0 | high | 1.6 | 2.452 | 1.793 | 1.798 | PASS |
| ff | 3.0 | 0 | low | 1.6 | 3.522 | 1.792 | 1.796 | PASS |
| ff | 3.0 | 100 | high | 1.6 | 2.877 | 1.791 | 1.801 | PASS |
| ff | 3.0 | 100 | low | 1.6 | 4.252 | 1.79 | 1.797 | PASS |
| ff | 3.6 | 0 | high | 1.6 | 2.452 | 1.793 | 1.798 | PASS |
| ff | 3.6 | 0 | low | 1.6 | 3.522 | 1.792 | 1.797 | PASS |
| ff | 3.6 | 100 | high | 1.6 | 2.877 | 1.791 | 1.801 | PASS |
| ff | 3.6 | 100 | low | 1.6 | 4.252 | 1.79 | 1.798 | PASS |
| sf | 3.0 | 0 | high | 1.6 | 2.518 | 1.786 | 1.794 | PASS |
| sf | 3.0 | 0 | low | 1.6 | 3.618 | 1.782 | 1.793 | PASS |
| sf | 3.0 | 100 | high | 1.6 | 2.952 | 1.781 | 1.796 | PASS |
| sf | 3.0 | 100 | low | 1.6 | 4.359 | 1.775 | 1.794 | PASS |
| sf | 3.6 | 0 | high | 1.6 | 2.518 | 1.786 | 1.794 | PASS |
| sf | 3.6 | 0 | low | 1.6 | 3.618 | 1.782 | 1.794 | PASS |
| sf | 3.6 | 100 | high | 1.6 | 2.952 | 1.781 | 1.796 | PASS |
| sf | 3.6 | 100 | low | 1.6 | 4.359 | 1.775 | 1.795 | PASS |
| fs | 3.0 | 0 | high | 1.6 | 2.408 | 1.808 | 1.813 | PASS |
| fs | 3.0 | 0 | low | 1.6 | 3.487 | 1.808 | 1.811 | PASS |
| fs | 3.0 | 100 | high | 1.6 | 2.861 | 1.806 | 1.817 | PASS |
| fs | 3.0 | 100 | low | 1.6 | 4.274 | 1.806 | 1.812 | PASS |
| fs | 3.6 | 0 | high | 1.6 | 2.408 | 1.808 | 1.813 | PASS |
| fs | 3.6 | 0 | low | 1.6 | 3.487 | 1.808 | 1.813 | PASS |
| fs | 3.6 | 100 | high | 1.6 | 2.861 | 1.806 | 1.817 | PASS |
| fs | 3.6 | 100 | low | 1.6 | 4.274 | 1.806 | 1.814 | PASS |
| sf | 3.0 | 100 | typical | 1.6 | 3.501 | 1.779 | 1.796 | PASS |

### load_step

| Row | Passives high | Passives low |
|---|---|---|
| `release_peak` (V) | 1.912 to 1.973 | 1.91 to 1.972 |
| `release_overshoot` (mV) | 119.1 to 164.9 | 116.6 to 161.9 |
| `step_undershoot` (mV) | 166.7 to 219.1 | 163 to 219.2 |
| `step_settle` (ns) | 144.1 to 173.2 | 88.42 to 160.1 |

| Process | vin (V) | Temp (C) | Passives | vccd (V) | `release_peak` (V) | `release_overshoot` (mV) | `step_undershoot` (mV) | `step_settle` (ns) | Result |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.0 | 0 | high | 1.6 | 1.936 (missed) | 135.1 (missed) | 180.3 | 157.4 | FAIL |
| tt | 3.0 | 0 | low | 1.6 | 1.932 (missed) | 131.1 (missed) | 174.6 | 92.79 | FAIL |
| tt | 3.0 | 100 | high | 1.6 | 1.958 (missed) | 158.5 (missed) | 216.8 | 157.6 | FAIL |
| tt | 3.0 | 100 | low | 1.6 | 1.955 (missed) | 154.6 (missed) | 214.6 | 154.8 | FAIL |
| tt | 3.6 | 0 | high | 1.6 | 1.928 (missed) | 125.9 (missed) | 169.7 | 147.3 | FAIL |
| tt | 3.6 | 0 | low | 1.6 | 1.927 (missed) | 123.7 (missed) | 166.8 | 88.42 | FAIL |
| tt | 3.6 | 100 | high | 1.6 | 1.952 (missed) | 149.9 (missed) | 209.1 | 150.3 | FAIL |
| tt | 3.6 | 100 | low | 1.6 | 1.952 (missed) | 147.5 (missed) | 209.9 | 154.5 | FAIL |
| ss | 3.0 | 0 | high | 1.6 | 1.945 (missed) | 138.3 (missed) | 184.9 | 156.8 | FAIL |
| ss | 3.0 | 0 | low | 1.6 | 1.94 (missed) | 132.2 (missed) | 180.5 | 93.45 | FAIL |
| ss | 3.0 | 100 | high | 1.6 | 1.965 (missed) | 159.3 (missed) | 219.1 | 156.6 | FAIL |
| ss | 3.0 | 100 | low | 1.6 | 1.961 (missed) | 152.9 (missed) | 218.5 | 156.1 | FAIL |
| ss | 3.6 | 0 | high | 1.6 | 1.932 (missed) | 123.2 (missed) | 168.6 | 144.4 | FAIL |
| ss | 3.6 | 0 | low | 1.6 | 1.929 (missed) | 118.6 (missed) | 166.6 | 89.05 | FAIL |
| ss | 3.6 | 100 | high | 1.6 | 1.955 (missed) | 146 (missed) | 207.4 | 152.3 | FAIL |
| ss | 3.6 | 100 | low | 1.6 | 1.953 (missed) | 141.2 (missed) | 209.2 | 153.3 | FAIL |
| ff | 3.0 | 0 | high | 1.6 | 1.926 (missed) | 131 (missed) | 178.8 | 160.4 | FAIL |
| ff | 3.0 | 0 | low | 1.6 | 1.922 (missed) | 127.5 (missed) | 172 | 93.59 | FAIL |
| ff | 3.0 | 100 | high | 1.6 | 1.95 (missed) | 155.9 (missed) | 216.6 | 162.2 | FAIL |
| ff | 3.0 | 100 | low | 1.6 | 1.946 (missed) | 152.7 (missed) | 213.1 | 154.1 | FAIL |
| ff | 3.6 | 0 | high | 1.6 | 1.92 (missed) | 124.1 (missed) | 171.9 | 152.6 | FAIL |
| ff | 3.6 | 0 | low | 1.6 | 1.919 (missed) | 122.1 (missed) | 167.9 | 90.34 | FAIL |
| ff | 3.6 | 100 | high | 1.6 | 1.945 (missed) | 149 (missed) | 211.9 | 156.5 | FAIL |
| ff | 3.6 | 100 | low | 1.6 | 1.944 (missed) | 147.4 (missed) | 211.6 | 154.9 | FAIL |
| sf | 3.0 | 0 | high | 1.6 | 1.925 (missed) | 134 (missed) | 187.9 | 173.2 | FAIL |
| sf | 3.0 | 0 | low | 1.6 | 1.918 (missed) | 127.1 (missed) | 182.4 | 101.7 | FAIL |
| sf | 3.0 | 100 | high | 1.6 | 1.942 (missed) | 151.7 (missed) | 217.8 | 171.8 | FAIL |
| sf | 3.0 | 100 | low | 1.6 | 1.933 (missed) | 142.9 (missed) | 215 | 149.2 | FAIL |
| sf | 3.6 | 0 | high | 1.6 | 1.912 (missed) | 119.1 (missed) | 166.7 | 152.1 | FAIL |
| sf | 3.6 | 0 | low | 1.6 | 1.91 (missed) | 116.6 (missed) | 163 | 90.58 | FAIL |
| sf | 3.6 | 100 | high | 1.6 | 1.936 (missed) | 143.3 (missed) | 203.2 | 156.7 | FAIL |
| sf | 3.6 | 100 | low | 1.6 | 1.935 (missed) | 140.4 (missed) | 201.9 | 146.1 | FAIL |
| fs | 3.0 | 0 | high | 1.6 | 1.949 (missed) | 139.6 (missed) | 179.2 | 150.4 | FAIL |
| fs | 3.0 | 0 | low | 1.6 | 1.947 (missed) | 136.6 (missed) | 174.3 | 128 | FAIL |
| fs | 3.0 | 100 | high | 1.6 | 1.973 (missed) | 164.9 (missed) | 219.1 | 151.8 | FAIL |
| fs | 3.0 | 100 | low | 1.6 | 1.972 (missed) | 161.9 (missed) | 218.9 | 158.5 | FAIL |
| fs | 3.6 | 0 | high | 1.6 | 1.945 (missed) | 133.4 (missed) | 173.7 | 144.1 | FAIL |
| fs | 3.6 | 0 | low | 1.6 | 1.943 (missed) | 131.2 (missed) | 171.6 | 126 | FAIL |
| fs | 3.6 | 100 | high | 1.6 | 1.969 (missed) | 158.1 (missed) | 215.8 | 146.7 | FAIL |
| fs | 3.6 | 100 | low | 1.6 | 1.969 (missed) | 156.2 (missed) | 219.2 | 160.1 | FAIL |
| ss | 3.0 | 100 | typical | 1.6 | 1.963 (missed) | 156 (missed) | 217.8 | 122.4 | FAIL |
| sf | 3.0 | 0 | typical | 1.6 | 1.921 (missed) | 130.3 (missed) | 184.5 | 134.3 | FAIL |

### stability

| Row | Passives high | Passives low |
|---|---|---|
| `driver_sink_headroom` (V) | 0.9026 to 1.88 | 0.4372 to 1.656 |
| `pm_light` (deg) | 52.89 to 70.46 | 39.86 to 57.22 |
| `pm_heavy` (deg) | 45.28 to 64.57 | 58.84 to 71.45 |
| `inner_pm_light` (deg) | 99.81 to 131.8 | 114.4 to 134.7 |
| `inner_pm_heavy` (deg) | 50.29 to 62.92 | 61.3 to 76.39 |

| Process | vin (V) | Temp (C) | Passives | vccd (V) | `driver_sink_headroom` (V) | `pm_light` (deg) | `pm_heavy` (deg) | `inner_pm_light` (deg) | `inner_pm_heavy` (deg) | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.0 | 0 | high | 1.6 | 1.213 | 66.22 | 52.97 | 100.6 | 55.85 | PASS |
| tt | 3.0 | 0 | low | 1.6 | 0.9804 | 53.06 | 63.3 | 130.5 | 64.47 | PASS |
| tt | 3.0 | 100 | high | 1.6 | 0.9965 | 59.12 | 62.77 | 131.8 | 61.34 | PASS |
| tt | 3.0 | 100 | low | 1.6 | 0.5378 | 45.62 | 70.14 | 120.4 | 73.76 | PASS |
| tt | 3.6 | 0 | high | 1.6 | 1.8 | 65.31 | 49.8 | 100.5 | 53.72 | PASS |
| tt | 3.6 | 0 | low | 1.6 | 1.565 | 51.85 | 61.87 | 133.3 | 63.05 | PASS |
| tt | 3.6 | 100 | high | 1.6 | 1.571 | 58.39 | 60.95 | 131.1 | 60.07 | PASS |
| tt | 3.6 | 100 | low | 1.6 | 1.077 | 44.65 (missed) | 69.05 | 117.4 | 72.4 | FAIL |
| ss | 3.0 | 0 | high | 1.6 | 1.131 | 67.08 | 57.07 | 100.7 | 57.7 | PASS |
| ss | 3.0 | 0 | low | 1.6 | 0.8908 | 54 | 66.1 | 134 | 66.96 | PASS |
| ss | 3.0 | 100 | high | 1.6 | 0.9026 | 59.15 | 64.57 | 131.6 | 62.48 | PASS |
| ss | 3.0 | 100 | low | 1.6 | 0.4372 | 45.97 | 71.45 | 123.1 | 76.39 | PASS |
| ss | 3.6 | 0 | high | 1.6 | 1.717 | 66.5 | 51.11 | 101.2 | 53.78 | PASS |
| ss | 3.6 | 0 | low | 1.6 | 1.471 | 52.99 | 62.68 | 134.7 | 63.35 | PASS |
| ss | 3.6 | 100 | high | 1.6 | 1.476 | 58.71 | 61.74 | 131.1 | 60.34 | PASS |
| ss | 3.6 | 100 | low | 1.6 | 0.9647 | 45.27 | 69.51 | 117.5 | 72.98 | PASS |
| ff | 3.0 | 0 | high | 1.6 | 1.293 | 65.45 | 49.88 | 99.81 | 54.74 | PASS |
| ff | 3.0 | 0 | low | 1.6 | 1.074 | 52.4 | 61.25 | 127.7 | 63.22 | PASS |
| ff | 3.0 | 100 | high | 1.6 | 1.087 | 61.05 | 61.16 | 131.8 | 60.81 | PASS |
| ff | 3.0 | 100 | low | 1.6 | 0.6388 | 47 | 69.03 | 119.3 | 72.53 | PASS |
| ff | 3.6 | 0 | high | 1.6 | 1.88 | 64.36 | 48.75 | 100.2 | 54.2 | PASS |
| ff | 3.6 | 0 | low | 1.6 | 1.656 | 50.94 | 61.12 | 130.3 | 63.01 | PASS |
| ff | 3.6 | 100 | high | 1.6 | 1.663 | 60.93 | 60.22 | 130.9 | 60.29 | PASS |
| ff | 3.6 | 100 | low | 1.6 | 1.184 | 46.62 | 68.52 | 117.3 | 72.26 | PASS |
| sf | 3.0 | 0 | high | 1.6 | 1.142 | 68.73 | 54.29 | 100.2 | 57.29 | PASS |
| sf | 3.0 | 0 | low | 1.6 | 0.9174 | 56.17 | 64.92 | 124.9 | 66.58 | PASS |
| sf | 3.0 | 100 | high | 1.6 | 0.9484 | 69.17 | 61.54 | 125.6 | 60.47 | PASS |
| sf | 3.0 | 100 | low | 1.6 | 0.5385 | 55.9 | 70.15 | 123 | 72.7 | PASS |
| sf | 3.6 | 0 | high | 1.6 | 1.729 | 68.67 | 45.28 | 99.97 | 50.29 | PASS |
| sf | 3.6 | 0 | low | 1.6 | 1.499 | 55.68 | 58.84 | 124.2 | 61.3 | PASS |
| sf | 3.6 | 100 | high | 1.6 | 1.527 | 70.46 | 57.61 | 128.2 | 58.11 | PASS |
| sf | 3.6 | 100 | low | 1.6 | 1.089 | 57.22 | 66.72 | 121.1 | 69.53 | PASS |
| fs | 3.0 | 0 | high | 1.6 | 1.282 | 64.36 | 54.94 | 101.4 | 56.37 | PASS |
| fs | 3.0 | 0 | low | 1.6 | 1.048 | 50.91 | 64.63 | 134.1 | 65.14 | PASS |
| fs | 3.0 | 100 | high | 1.6 | 1.027 | 54.46 | 64.57 | 126.2 | 62.92 | PASS |
| fs | 3.0 | 100 | low | 1.6 | 0.5042 | 41.38 (missed) | 71.27 | 119.6 | 76.37 | FAIL |
| fs | 3.6 | 0 | high | 1.6 | 1.869 | 63 | 54.04 | 101.7 | 55.45 | PASS |
| fs | 3.6 | 0 | low | 1.6 | 1.628 | 49.31 | 64.61 | 134.4 | 64.82 | PASS |
| fs | 3.6 | 100 | high | 1.6 | 1.595 | 52.89 | 63.76 | 125.3 | 62.4 | PASS |
| fs | 3.6 | 100 | low | 1.6 | 1.025 | 39.86 (missed) | 70.91 | 114.4 | 76.32 | FAIL |
| ss | 3.6 | 0 | typical | 1.6 | 1.619 | 60.46 | 56.92 | 110.4 | 57.77 | PASS |

### wake

| Row | Passives high | Passives low |
|---|---|---|
| `wake_peak` (V) | 1.795 to 1.852 | 1.806 to 1.86 |
| `wake_reshort` (ns) | 325.6 to 586.4 | 228.4 to 482.9 |
| `wake_relong` (ns) | 262.9 to 517.3 | 161.7 to 463.2 |
| `vset_wake_peak` (uA) | 16.98 to 33.34 | 19.68 to 33.45 |
| `wake_once` | 0 to 0 | 0 to 0 |
| `wake_once_cases` | 2 to 2 | 2 to 2 |
| `wake_light` (ns) | 292.3 to 571.1 | 191.7 to 501.6 |
| `wake_heavy` (ns) | 359 to 784.6 | 245 to 515.9 |

| Process | vin (V) | Temp (C) | Passives | vccd (V) | `wake_peak` (V) | `wake_reshort` (ns) | `wake_relong` (ns) | `vset_wake_peak` (uA) | `wake_once` | `wake_once_cases` | `wake_light` (ns) | `wake_heavy` (ns) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.0 | 0 | high | 1.6 | 1.804 | 498.2 | 467.5 | 23.55 | 0 | 2 | 508.3 | 684.1 | PASS |
| tt | 3.0 | 0 | low | 1.6 | 1.82 | 318.8 | 433.3 | 23.08 | 0 | 2 | 465.9 | 456.5 | PASS |
| tt | 3.0 | 100 | high | 1.6 | 1.806 | 404.8 | 359.6 | 18.8 | 0 | 2 | 375.1 | 546.5 | PASS |
| tt | 3.0 | 100 | low | 1.6 | 1.852 | 460.6 | 380.6 | 20.69 | 0 | 2 | 406.1 | 389.8 | PASS |
| tt | 3.6 | 0 | high | 1.6 | 1.806 | 358 | 311.2 | 33.34 | 0 | 2 | 343 | 502.2 | PASS |
| tt | 3.6 | 0 | low | 1.6 | 1.826 | 238.4 | 199.4 | 31.57 | 0 | 2 | 337.1 | 335 | PASS |
| tt | 3.6 | 100 | high | 1.6 | 1.838 | 417.5 | 306.8 | 27.07 | 0 | 2 | 341.5 | 403 | PASS |
| tt | 3.6 | 100 | low | 1.6 | 1.85 | 370.2 | 174.1 | 26.44 | 0 | 2 | 230.2 | 288.2 | PASS |
| ss | 3.0 | 0 | high | 1.6 | 1.81 | 514.1 | 478 | 20.29 | 0 | 2 | 524.2 | 699.5 | PASS |
| ss | 3.0 | 0 | low | 1.6 | 1.83 | 328.4 | 445.8 | 20.99 | 0 | 2 | 481 | 470.6 | PASS |
| ss | 3.0 | 100 | high | 1.6 | 1.812 | 493.1 | 375 | 16.98 | 0 | 2 | 495.9 | 566.1 | PASS |
| ss | 3.0 | 100 | low | 1.6 | 1.847 | 393.7 | 402.2 | 19.68 | 0 | 2 | 422.5 | 406 | PASS |
| ss | 3.6 | 0 | high | 1.6 | 1.812 | 376.7 | 321 | 29.78 | 0 | 2 | 354.7 | 510.2 | PASS |
| ss | 3.6 | 0 | low | 1.6 | 1.835 | 246.2 | 206.9 | 30.41 | 0 | 2 | 349.3 | 341.1 | PASS |
| ss | 3.6 | 100 | high | 1.6 | 1.846 | 586.4 | 329 | 24.88 | 0 | 2 | 368.1 | 421.2 | PASS |
| ss | 3.6 | 100 | low | 1.6 | 1.86 | 404.1 | 219.4 | 26.07 | 0 | 2 | 246.8 | 299.7 | PASS |
| ff | 3.0 | 0 | high | 1.6 | 1.798 | 494 | 458 | 25.7 | 0 | 2 | 496.6 | 674.4 | PASS |
| ff | 3.0 | 0 | low | 1.6 | 1.811 | 310.6 | 422.1 | 25.75 | 0 | 2 | 454.3 | 447.5 | PASS |
| ff | 3.0 | 100 | high | 1.6 | 1.8 | 390.5 | 345.4 | 20.43 | 0 | 2 | 450.4 | 530.7 | PASS |
| ff | 3.0 | 100 | low | 1.6 | 1.84 | 443.6 | 357 | 22.98 | 0 | 2 | 383.2 | 376 | PASS |
| ff | 3.6 | 0 | high | 1.6 | 1.8 | 352.4 | 300.1 | 30.58 | 0 | 2 | 328.2 | 490.1 | PASS |
| ff | 3.6 | 0 | low | 1.6 | 1.829 | 275.3 | 191.3 | 32.69 | 0 | 2 | 322.6 | 326.1 | PASS |
| ff | 3.6 | 100 | high | 1.6 | 1.827 | 402.4 | 292.7 | 28.35 | 0 | 2 | 328.6 | 388.8 | PASS |
| ff | 3.6 | 100 | low | 1.6 | 1.837 | 348.1 | 166 | 27.88 | 0 | 2 | 220.9 | 275.7 | PASS |
| sf | 3.0 | 0 | high | 1.6 | 1.795 | 547.4 | 517.3 | 23.95 | 0 | 2 | 571.1 | 784.6 | PASS |
| sf | 3.0 | 0 | low | 1.6 | 1.806 | 443.6 | 463.2 | 22.53 | 0 | 2 | 501.6 | 515.9 | PASS |
| sf | 3.0 | 100 | high | 1.6 | 1.796 | 519.4 | 504.1 | 21.21 | 0 | 2 | 547.3 | 620.7 | PASS |
| sf | 3.0 | 100 | low | 1.6 | 1.834 | 482.9 | 403.2 | 21.44 | 0 | 2 | 431.5 | 438.1 | PASS |
| sf | 3.6 | 0 | high | 1.6 | 1.797 | 404.1 | 355.2 | 33 | 0 | 2 | 398.5 | 575.4 | PASS |
| sf | 3.6 | 0 | low | 1.6 | 1.812 | 260.1 | 341.8 | 33.45 | 0 | 2 | 387.1 | 376.7 | PASS |
| sf | 3.6 | 100 | high | 1.6 | 1.821 | 482.3 | 361.2 | 28.64 | 0 | 2 | 404.2 | 454.8 | PASS |
| sf | 3.6 | 100 | low | 1.6 | 1.835 | 395.3 | 187.6 | 26.9 | 0 | 2 | 311.5 | 318.9 | PASS |
| fs | 3.0 | 0 | high | 1.6 | 1.814 | 469.4 | 424.2 | 23.97 | 0 | 2 | 454.7 | 613.4 | PASS |
| fs | 3.0 | 0 | low | 1.6 | 1.836 | 298.3 | 385.8 | 24.17 | 0 | 2 | 430.8 | 417.7 | PASS |
| fs | 3.0 | 100 | high | 1.6 | 1.815 | 382.9 | 332.5 | 20.44 | 0 | 2 | 419.5 | 495.4 | PASS |
| fs | 3.0 | 100 | low | 1.6 | 1.86 | 422.2 | 232.3 | 21.65 | 0 | 2 | 236.8 | 360.1 | PASS |
| fs | 3.6 | 0 | high | 1.6 | 1.815 | 325.6 | 274.4 | 28.37 | 0 | 2 | 292.3 | 432 | PASS |
| fs | 3.6 | 0 | low | 1.6 | 1.83 | 241.4 | 181.8 | 30.07 | 0 | 2 | 191.7 | 288.1 | PASS |
| fs | 3.6 | 100 | high | 1.6 | 1.852 | 355.5 | 262.9 | 26.34 | 0 | 2 | 464.9 | 359 | PASS |
| fs | 3.6 | 100 | low | 1.6 | 1.848 | 228.4 | 161.7 | 24.84 | 0 | 2 | 212.1 | 245 | PASS |

### bias_startup

| Row | Passives high | Passives low |
|---|---|---|
| `bias_startup` (ns) | 69.65 to 341.8 | 58.84 to 328.5 |

| Process | vin (V) | Temp (C) | Passives | vccd (V) | `bias_startup` (ns) | Result |
|---|---|---|---|---|---|---|
| tt | 3.0 | 0 | high | 1.6 | 202.5 | PASS |
| tt | 3.0 | 0 | low | 1.6 | 61.66 | PASS |
| tt | 3.0 | 100 | high | 1.6 | 144.3 | PASS |
| tt | 3.0 | 100 | low | 1.6 | 271 | PASS |
| tt | 3.6 | 0 | high | 1.6 | 309.2 | PASS |
| tt | 3.6 | 0 | low | 1.6 | 249 | PASS |
| tt | 3.6 | 100 | high | 1.6 | 329 | PASS |
| tt | 3.6 | 100 | low | 1.6 | 166.8 | PASS |
| ss | 3.0 | 0 | high | 1.6 | 148.3 | PASS |
| ss | 3.0 | 0 | low | 1.6 | 229.8 | PASS |
| ss | 3.0 | 100 | high | 1.6 | 69.65 | PASS |
| ss | 3.0 | 100 | low | 1.6 | 328.5 | PASS |
| ss | 3.6 | 0 | high | 1.6 | 303.3 | PASS |
| ss | 3.6 | 0 | low | 1.6 | 235.3 | PASS |
| ss | 3.6 | 100 | high | 1.6 | 296.1 | PASS |
| ss | 3.6 | 100 | low | 1.6 | 111.5 | PASS |
| ff | 3.0 | 0 | high | 1.6 | 242.4 | PASS |
| ff | 3.0 | 0 | low | 1.6 | 125.6 | PASS |
| ff | 3.0 | 100 | high | 1.6 | 194.2 | PASS |
| ff | 3.0 | 100 | low | 1.6 | 196.5 | PASS |
| ff | 3.6 | 0 | high | 1.6 | 328.9 | PASS |
| ff | 3.6 | 0 | low | 1.6 | 275.5 | PASS |
| ff | 3.6 | 100 | high | 1.6 | 341.8 | PASS |
| ff | 3.6 | 100 | low | 1.6 | 226.4 | PASS |
| sf | 3.0 | 0 | high | 1.6 | 211 | PASS |
| sf | 3.0 | 0 | low | 1.6 | 58.84 | PASS |
| sf | 3.0 | 100 | high | 1.6 | 152.1 | PASS |
| sf | 3.0 | 100 | low | 1.6 | 269 | PASS |
| sf | 3.6 | 0 | high | 1.6 | 305.6 | PASS |
| sf | 3.6 | 0 | low | 1.6 | 248.6 | PASS |
| sf | 3.6 | 100 | high | 1.6 | 330.3 | PASS |
| sf | 3.6 | 100 | low | 1.6 | 168.9 | PASS |
| fs | 3.0 | 0 | high | 1.6 | 221.3 | PASS |
| fs | 3.0 | 0 | low | 1.6 | 70.34 | PASS |
| fs | 3.0 | 100 | high | 1.6 | 130.9 | PASS |
| fs | 3.0 | 100 | low | 1.6 | 274.6 | PASS |
| fs | 3.6 | 0 | high | 1.6 | 325.2 | PASS |
| fs | 3.6 | 0 | low | 1.6 | 265.6 | PASS |
| fs | 3.6 | 100 | high | 1.6 | 332.1 | PASS |
| fs | 3.6 | 100 | low | 1.6 | 169.5 | PASS |

### test_mode

| Row | Passives high | Passives low |
|---|---|---|
| `test_load_current` (mA) | 3.308 to 3.563 | 4.395 to 4.75 |
| `test_pass` | 1 to 1 | 1 to 1 |
| `test_fail` | 0 to 0 | 0 to 0 |

| Process | vin (V) | Temp (C) | Passives | vccd (V) | `test_load_current` (mA) | `test_pass` | `test_fail` | Result |
|---|---|---|---|---|---|---|---|---|
| tt | 3.0 | 0 | high | 1.6 | 3.554 | 1 | 0 | PASS |
| tt | 3.0 | 0 | low | 1.95 | 4.732 | 1 | 0 | PASS |
| tt | 3.0 | 100 | high | 1.6 | 3.327 | 1 | 0 | PASS |
| tt | 3.0 | 100 | low | 1.95 | 4.415 | 1 | 0 | PASS |
| tt | 3.6 | 0 | high | 1.6 | 3.559 | 1 | 0 | PASS |
| tt | 3.6 | 0 | low | 1.95 | 4.742 | 1 | 0 | PASS |
| tt | 3.6 | 100 | high | 1.6 | 3.334 | 1 | 0 | PASS |
| tt | 3.6 | 100 | low | 1.95 | 4.428 | 1 | 0 | PASS |
| ss | 3.0 | 0 | high | 1.6 | 3.553 | 1 | 0 | PASS |
| ss | 3.0 | 0 | low | 1.95 | 4.738 | 1 | 0 | PASS |
| ss | 3.0 | 100 | high | 1.6 | 3.321 | 1 | 0 | PASS |
| ss | 3.0 | 100 | low | 1.95 | 4.416 | 1 | 0 | PASS |
| ss | 3.6 | 0 | high | 1.6 | 3.562 | 1 | 0 | PASS |
| ss | 3.6 | 0 | low | 1.95 | 4.75 | 1 | 0 | PASS |
| ss | 3.6 | 100 | high | 1.6 | 3.338 | 1 | 0 | PASS |
| ss | 3.6 | 100 | low | 1.95 | 4.432 | 1 | 0 | PASS |
| ff | 3.0 | 0 | high | 1.6 | 3.553 | 1 | 0 | PASS |
| ff | 3.0 | 0 | low | 1.95 | 4.724 | 1 | 0 | PASS |
| ff | 3.0 | 100 | high | 1.6 | 3.334 | 1 | 0 | PASS |
| ff | 3.0 | 100 | low | 1.95 | 4.413 | 1 | 0 | PASS |
| ff | 3.6 | 0 | high | 1.6 | 3.558 | 1 | 0 | PASS |
| ff | 3.6 | 0 | low | 1.95 | 4.732 | 1 | 0 | PASS |
| ff | 3.6 | 100 | high | 1.6 | 3.342 | 1 | 0 | PASS |
| ff | 3.6 | 100 | low | 1.95 | 4.424 | 1 | 0 | PASS |
| sf | 3.0 | 0 | high | 1.6 | 3.554 | 1 | 0 | PASS |
| sf | 3.0 | 0 | low | 1.95 | 4.711 | 1 | 0 | PASS |
| sf | 3.0 | 100 | high | 1.6 | 3.34 | 1 | 0 | PASS |
| sf | 3.0 | 100 | low | 1.95 | 4.395 | 1 | 0 | PASS |
| sf | 3.6 | 0 | high | 1.6 | 3.563 | 1 | 0 | PASS |
| sf | 3.6 | 0 | low | 1.95 | 4.735 | 1 | 0 | PASS |
| sf | 3.6 | 100 | high | 1.6 | 3.353 | 1 | 0 | PASS |
| sf | 3.6 | 100 | low | 1.95 | 4.428 | 1 | 0 | PASS |
| fs | 3.0 | 0 | high | 1.6 | 3.543 | 1 | 0 | PASS |
| fs | 3.0 | 0 | low | 1.95 | 4.736 | 1 | 0 | PASS |
| fs | 3.0 | 100 | high | 1.6 | 3.308 | 1 | 0 | PASS |
| fs | 3.0 | 100 | low | 1.95 | 4.413 | 1 | 0 | PASS |
| fs | 3.6 | 0 | high | 1.6 | 3.547 | 1 | 0 | PASS |
| fs | 3.6 | 0 | low | 1.95 | 4.743 | 1 | 0 | PASS |
| fs | 3.6 | 100 | high | 1.6 | 3.313 | 1 | 0 | PASS |
| fs | 3.6 | 100 | low | 1.95 | 4.422 | 1 | 0 | PASS |

<!-- crossings.py writes up to here -->

## Mismatch

Rows with `samples` in `signoff/ldo.toml` run with the kit's mismatch models at fixed seeds, at tt, slow_cold and fast_hot, except the quiescent row, which the specification states at tt only. A row runs with mismatch where a matched pair decides its figure, or where ten samples at tt moved the figure by a large share of its margin. Each row keeps the limit of the row that it copies.

The figures below come from `signoff sim signoff/ldo.toml BENCH --corner tt -j 2` at commit d29a038, on the schematic. The bit rows come from the same command at commit e9a6f48, whose rows for `test_mode` are the same.

| Row | Limit | Samples | tt, nominal | tt, samples | Why it runs with mismatch |
|---|---|---|---|---|---|
| `vout_low`, `vout_high` | 1.746 to 1.854 V | 20 | 1.790 to 1.796 V | 1.772 to 1.818 V | The replica and the control device are matched finger for finger |
| `vset_current_mismatch` | at most 5 uA | 20 | 2.93 uA | 2.40 to 3.54 uA | Same runs as the output rows |
| `release_peak_mismatch` | at most 1.908 V | 15 | 1.887 V | 1.875 to 1.921 V, 3 missed | The shunt threshold rests on the match of its sense mirrors |
| `step_undershoot_mismatch` | at most 300 mV | 15 | 185.5 mV | 177.3 to 195.0 mV | Same runs as the release peak |
| `step_settle_mismatch` | at most 200 ns | 15 | 163.4 ns | 133.0 to 198.9 ns | The samples took 97% of the margin |
| `pm_light_mismatch` | at least 45 deg | 15 | 56.2 deg | 53.7 to 65.4 deg | The light-load margin rests on the shunt's idle current, which rests on the sense match |
| `pm_heavy_mismatch` | at least 45 deg | 15 | 62.2 deg | 55.6 to 65.5 deg | Same runs as `pm_light` |
| `inner_pm_light_mismatch` | at least 45 deg | 15 | 99.5 deg | 69.8 to 107.9 deg | The samples took 54% of the margin |
| `inner_pm_heavy_mismatch` | at least 45 deg | 15 | 63.2 deg | 58.4 to 79.5 deg | Same runs as `pm_light` |
| `wake_light_mismatch` | at most 1000 ns | 10 | 328.0 ns | 285.0 to 545.5 ns | The samples took 32% of the margin |
| `wake_heavy_mismatch` | at most 1000 ns | 10 | 476.1 ns | 413.7 to 573.5 ns | Same runs as `wake_light` |
| `wake_peak_mismatch` | at most 1.908 V | 10 | 1.803 V | 1.790 to 1.821 V | Same runs as `wake_light` |
| `quiescent_mismatch` | at most 200 uA | 20, tt only | 187.7 uA | 159.1 to 215.6 uA, 4 missed | The samples missed the limit |
| `test_pass_mismatch` | 1 | 10 | 1 | 1 in every sample | The window thresholds, set by the comparator pairs and the ladders, decide the bit |
| `test_fail_mismatch` | 0 | 10 | 0 | 0 in every sample | As `test_pass_mismatch` |

The quiescent current moves by the same amount at 0.1 and at 5 mA in every sample, so the excess is a standing current and not a load-dependent one.

The other rows run without mismatch.

| Row | Reason |
|---|---|
| `bias_startup` | Ten samples at tt gave 36.5 to 68.1 ns against 400 ns. The start-up is set by the kick and the mirror gates, not by a pair. |
| `shutdown` | Ten samples at tt and 100 C gave 125 to 142 nA against 1000 nA. The figure is junction leakage. |
| `test_load_current` | A resistor sets the load, and the `test_mode` samples gave 3.92 to 4.06 mA against 3.0 to 4.9 mA. |
| `function`, `function_typical` | The output error is held by the output rows with 20 samples, and a `system` run takes 25 s. |
| `release_overshoot` | It is missed on nominal devices already, and `release_peak_mismatch` judges the same release. |
| `psrr` | Stretch row |
| Model, sequencer and flow rows | No transistor circuit |

The samples for `bias_startup` and `shutdown` were working runs at tt with a configuration outside `signoff/`, and are not kept.

### Time in CI

Each run takes about the same time at every process in the crossing logs (13 s for `load_step`, 7 s for `stability`, 22 s for `wake`, 9 s for `regulation`, 50 s for `test_mode`, one thread each), so the figures at tt give the cost in CI.

| Bench | Wall time at tt, samples and nominal, two cores | Added CPU time in CI |
|---|---|---|
| `regulation` | 91 s | none, it shares the 20 samples of the output rows |
| `load_step` | 86 s | 15 x 3 x 13 s = 585 s |
| `stability` | 49 s | 15 x 3 x 7 s = 315 s |
| `wake` | 142 s | 10 x 3 x 22 s = 660 s |
| `quiescent` | 78 s | 20 x 8 s = 160 s |
| `test_mode` | 302 s | 10 x 3 x 50 s = 1500 s |

The samples add about 3200 s of CPU time, about 7 minutes on 8 cores. With the nominal runs at three corners and the 60 samples of the output rows (about 1000 s), the whole of CI is estimated at about 9 minutes of simulation on 8 cores, under the 30 minutes allowed. One clean-clone run of `.ci/run` afterwards took 1215 s on 8 cores, 1153 s of it in the regulator's rows. That estimate was made before the fifth corner, the light-load step and the test-load headroom benches were added. The clean-clone `.ci/run` of commit ba07d6f took 22 minutes on 8 cores and 146 CPU-minutes, `make typical`, the unit tests and the layout's checks included.
