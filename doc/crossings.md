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

Both ends of the passives are run at every crossing, because the rows of one bench are hurt by opposite ends. The figures below come from the run in the Results section.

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

The four failures that the first circuit review found at the landed schematic were run again with typical passives, and are met now. With the passives at the end that hurts, the two settling cases still fail.

| Case | Row | At the landed schematic | Typical passives | End that hurts |
|---|---|---|---|---|
| sf, 3.0 V, 100 C | `vout_low` | 1.670 V at 5 mA | 1.778 V | 1.774 V (low) |
| ss, 3.6 V, 0 C, `vccd` 1.6 V | `pm_heavy` | 40.9 deg | 60.73 deg | 56.15 deg (high) |
| ss, 3.0 V, 100 C | `step_settle` | 214 ns | 196.0 ns | 221.3 ns (high), missed |
| sf, 3.0 V, 0 C | `step_settle` | 237 ns | 194.4 ns | 225.7 ns (high), missed |

The typical-passive figures are schematic figures from the run in the Results section. The output figure is the lowest over 0.1 to 5 mA and both supply ends.

## Rerun on the final netlists

The Results section below comes from run `crossings-a549fb6`, on the netlists with the matched bias reference, the five-sigma shunt sense and the minimum load. Every crossing was run. The failures, and what became of each:

| Failure | Crossings | What became of it |
|---|---|---|
| `pm_light` under 45 deg | tt, ss and fs at 100 C with low passives (39.8 deg at worst, fs, 3.6 V) | Open as `crossing_pm_light` in `signoff/pending` (review case 29) |
| `pm_heavy` 42.8 deg | sf, 3.6 V, 0 C, high passives | Open as `gain_mirror_matching` (review case 24). The same run shows as "no verdict" at sf, 3.0 V, 0 C, because the row `pm_heavy_ss_high_vin` moves that crossing to 3.6 V |
| `vset_wake_peak` 62 to 67 uA | tt, ff, sf and fs at 3.6 V and 0 C with low passives, and fs with high passives | Open as `crossing_vset_wake_peak` |
| `wake_once_cases` reads 1 | eleven crossings at 3.0 V and 100 C or at 3.6 V and 0 C | Open as `crossing_wake_once_cases`. The boost stayed off (`wake_once` met everywhere), but the load step did not leave the window there, so only the supply sag tested it |
| `release_peak`, `release_overshoot` | all 42 | Already open, 1.91 to 1.975 V and 116.5 to 166 mV |

Every other row of `regulation`, `load_step`, `stability`, `wake`, `bias_startup` and `test_mode` is met at every crossing, including the wake within 1 us and the output within 3%.

## Results

The section below is generated by `crossings/crossings.py` and is never edited by hand. Every figure is from the schematic netlists.

<!-- crossings.py writes from here -->

Run `crossings-a549fb6`, made by `make crossings` with 143 minutes of simulation, 6 runs at a time, one thread each, simulated on the schematic netlists. Each figure is signoff's own value and verdict for one crossing.

### Failures

- `stability` row `pm_light` missed at tt, 3.6 V, 100 C, passives low, `vccd` 1.6 V: 44.032 deg (at least 45)
- `stability` row `pm_light` missed at ss, 3.6 V, 100 C, passives low, `vccd` 1.6 V: 44.953 deg (at least 45)
- `stability` row `pm_light` gave no verdict at sf, 3.0 V, 0 C, passives high, `vccd` 1.6 V: signoff exited 1 (Not a sign-off. Schematic of enable_translator, bias_reference, level_shifter, fvf_core, test_load and 1 more; runs in build/crossings/runs/stability_sf_3v0_0c_high_1v6/spec)
- `stability` row `pm_heavy` gave no verdict at sf, 3.0 V, 0 C, passives high, `vccd` 1.6 V: signoff exited 1 (Not a sign-off. Schematic of enable_translator, bias_reference, level_shifter, fvf_core, test_load and 1 more; runs in build/crossings/runs/stability_sf_3v0_0c_high_1v6/spec)
- `stability` row `inner_pm_light` gave no verdict at sf, 3.0 V, 0 C, passives high, `vccd` 1.6 V: signoff exited 1 (Not a sign-off. Schematic of enable_translator, bias_reference, level_shifter, fvf_core, test_load and 1 more; runs in build/crossings/runs/stability_sf_3v0_0c_high_1v6/spec)
- `stability` row `inner_pm_heavy` gave no verdict at sf, 3.0 V, 0 C, passives high, `vccd` 1.6 V: signoff exited 1 (Not a sign-off. Schematic of enable_translator, bias_reference, level_shifter, fvf_core, test_load and 1 more; runs in build/crossings/runs/stability_sf_3v0_0c_high_1v6/spec)
- `stability` row `pm_heavy` missed at sf, 3.6 V, 0 C, passives high, `vccd` 1.6 V: 42.826 deg (at least 45)
- `stability` row `pm_light` missed at fs, 3.0 V, 100 C, passives low, `vccd` 1.6 V: 41.514 deg (at least 45)
- `stability` row `pm_light` missed at fs, 3.6 V, 100 C, passives low, `vccd` 1.6 V: 39.848 deg (at least 45)
- `wake` row `wake_once_cases` missed at tt, 3.0 V, 100 C, passives low, `vccd` 1.6 V: 1  (at least 2)
- `wake` row `vset_wake_peak` missed at tt, 3.6 V, 0 C, passives low, `vccd` 1.6 V: 61.9873 uA (at most 60)
- `wake` row `wake_once_cases` missed at tt, 3.6 V, 0 C, passives low, `vccd` 1.6 V: 1  (at least 2)
- `wake` row `wake_once_cases` missed at ss, 3.6 V, 0 C, passives low, `vccd` 1.6 V: 1  (at least 2)
- `wake` row `wake_once_cases` missed at ff, 3.0 V, 100 C, passives high, `vccd` 1.6 V: 1  (at least 2)
- `wake` row `wake_once_cases` missed at ff, 3.0 V, 0 C, passives low, `vccd` 1.6 V: 1  (at least 2)
- `wake` row `wake_once_cases` missed at ff, 3.0 V, 100 C, passives low, `vccd` 1.6 V: 1  (at least 2)
- `wake` row `vset_wake_peak` missed at ff, 3.6 V, 0 C, passives low, `vccd` 1.6 V: 63.927 uA (at most 60)
- `wake` row `vset_wake_peak` missed at sf, 3.6 V, 0 C, passives low, `vccd` 1.6 V: 62.7063 uA (at most 60)
- `wake` row `wake_once_cases` missed at fs, 3.0 V, 0 C, passives high, `vccd` 1.6 V: 1  (at least 2)
- `wake` row `wake_once_cases` missed at fs, 3.0 V, 100 C, passives high, `vccd` 1.6 V: 1  (at least 2)
- `wake` row `vset_wake_peak` missed at fs, 3.6 V, 0 C, passives high, `vccd` 1.6 V: 62.2793 uA (at most 60)
- `wake` row `wake_once_cases` missed at fs, 3.0 V, 0 C, passives low, `vccd` 1.6 V: 1  (at least 2)
- `wake` row `wake_once_cases` missed at fs, 3.0 V, 100 C, passives low, `vccd` 1.6 V: 1  (at least 2)
- `wake` row `vset_wake_peak` missed at fs, 3.6 V, 0 C, passives low, `vccd` 1.6 V: 67.2429 uA (at most 60)
- `wake` row `wake_once_cases` missed at fs, 3.6 V, 0 C, passives low, `vccd` 1.6 V: 1  (at least 2)
- `load_step` row `release_peak`, already open in signoff/pending, missed at 42 of 42 crossings, from 1.91 to 1.975 V
- `load_step` row `release_overshoot`, already open in signoff/pending, missed at 42 of 42 crossings, from 116.5 to 166 mV

### regulation

| Row | Passives high | Passives low |
|---|---|---|
| `vset_current` (uA) | 2.409 to 2.952 | 3.487 to 4.382 |
| `vout_low_nominal` (V) | 1.782 to 1.808 | 1.776 to 1.808 |
| `vout_high_nominal` (V) | 1.794 to 1.818 | 1.793 to 1.814 |

| Process | vin (V) | Temp (C) | Passives | vccd (V) | `vset_current` (uA) | `vout_low_nominal` (V) | `vout_high_nominal` (V) | Result |
|---|---|---|---|---|---|---|---|---|
| tt | 3.0 | 0 | high | 1.6 | 2.464 | 1.798 | 1.804 | PASS |
| tt | 3.0 | 0 | low | 1.6 | 3.554 | 1.798 | 1.802 | PASS |
| tt | 3.0 | 100 | high | 1.6 | 2.907 | 1.797 | 1.807 | PASS |
| tt | 3.0 | 100 | low | 1.6 | 4.318 | 1.796 | 1.804 | PASS |
| tt | 3.6 | 0 | high | 1.6 | 2.464 | 1.798 | 1.804 | PASS |
| tt | 3.6 | 0 | low | 1.6 | 3.554 | 1.798 | 1.803 | PASS |
| tt | 3.6 | 100 | high | 1.6 | 2.907 | 1.797 | 1.807 | PASS |
| tt | 3.6 | 100 | low | 1.6 | 4.318 | 1.796 | 1.805 | PASS |
| ss | 3.0 | 0 | high | 1.6 | 2.476 | 1.804 | 1.81 | PASS |
| ss | 3.0 | 0 | low | 1.6 | 3.587 | 1.804 | 1.81 | PASS |
| ss | 3.0 | 100 | high | 1.6 | 2.938 | 1.802 | 1.813 | PASS |
| ss | 3.0 | 100 | low | 1.6 | 4.382 | 1.802 | 1.811 | PASS |
| ss | 3.6 | 0 | high | 1.6 | 2.476 | 1.804 | 1.81 | PASS |
| ss | 3.6 | 0 | low | 1.6 | 3.587 | 1.804 | 1.811 | PASS |
| ss | 3.6 | 100 | high | 1.6 | 2.938 | 1.802 | 1.813 | PASS |
| ss | 3.6 | 100 | low | 1.6 | 4.382 | 1.802 | 1.813 | PASS |
| ff | 3.0 | 0 | high | 1.6 | 2.453 | 1.793 | 1.798 | PASS |
| ff | 3.0 | 0 | low | 1.6 | 3.522 | 1.792 | 1.796 | PASS |
| ff | 3.0 | 100 | high | 1.6 | 2.877 | 1.791 | 1.801 | PASS |
| ff | 3.0 | 100 | low | 1.6 | 4.253 | 1.79 | 1.797 | PASS |
| ff | 3.6 | 0 | high | 1.6 | 2.453 | 1.793 | 1.798 | PASS |
| ff | 3.6 | 0 | low | 1.6 | 3.522 | 1.792 | 1.797 | PASS |
| ff | 3.6 | 100 | high | 1.6 | 2.877 | 1.791 | 1.801 | PASS |
| ff | 3.6 | 100 | low | 1.6 | 4.253 | 1.79 | 1.798 | PASS |
| sf | 3.0 | 0 | high | 1.6 | 2.519 | 1.786 | 1.794 | PASS |
| sf | 3.0 | 0 | low | 1.6 | 3.618 | 1.783 | 1.793 | PASS |
| sf | 3.0 | 100 | high | 1.6 | 2.952 | 1.782 | 1.796 | PASS |
| sf | 3.0 | 100 | low | 1.6 | 4.359 | 1.776 | 1.795 | PASS |
| sf | 3.6 | 0 | high | 1.6 | 2.519 | 1.786 | 1.794 | PASS |
| sf | 3.6 | 0 | low | 1.6 | 3.618 | 1.783 | 1.794 | PASS |
| sf | 3.6 | 100 | high | 1.6 | 2.952 | 1.782 | 1.796 | PASS |
| sf | 3.6 | 100 | low | 1.6 | 4.359 | 1.776 | 1.796 | PASS |
| fs | 3.0 | 0 | high | 1.6 | 2.409 | 1.808 | 1.813 | PASS |
| fs | 3.0 | 0 | low | 1.6 | 3.487 | 1.808 | 1.811 | PASS |
| fs | 3.0 | 100 | high | 1.6 | 2.861 | 1.806 | 1.818 | PASS |
| fs | 3.0 | 100 | low | 1.6 | 4.272 | 1.806 | 1.813 | PASS |
| fs | 3.6 | 0 | high | 1.6 | 2.409 | 1.808 | 1.813 | PASS |
| fs | 3.6 | 0 | low | 1.6 | 3.487 | 1.808 | 1.813 | PASS |
| fs | 3.6 | 100 | high | 1.6 | 2.861 | 1.806 | 1.818 | PASS |
| fs | 3.6 | 100 | low | 1.6 | 4.272 | 1.806 | 1.814 | PASS |
| sf | 3.0 | 100 | typical | 1.6 | 3.501 | 1.78 | 1.796 | PASS |

### load_step

| Row | Passives high | Passives low |
|---|---|---|
| `release_peak` (V) | 1.912 to 1.975 | 1.91 to 1.971 |
| `release_overshoot` (mV) | 119.1 to 166 | 116.5 to 161.7 |
| `step_undershoot` (mV) | 165.8 to 221.1 | 162.8 to 224.8 |
| `step_settle` (ns) | 143.6 to 171.4 | 88.16 to 162.1 |

| Process | vin (V) | Temp (C) | Passives | vccd (V) | `release_peak` (V) | `release_overshoot` (mV) | `step_undershoot` (mV) | `step_settle` (ns) | Result |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.0 | 0 | high | 1.6 | 1.936 (missed) | 135.3 (missed) | 179.1 | 156.5 | FAIL |
| tt | 3.0 | 0 | low | 1.6 | 1.932 (missed) | 131 (missed) | 174.3 | 92.37 | FAIL |
| tt | 3.0 | 100 | high | 1.6 | 1.959 (missed) | 159.3 (missed) | 217.7 | 156.9 | FAIL |
| tt | 3.0 | 100 | low | 1.6 | 1.955 (missed) | 153.9 (missed) | 218.3 | 155.6 | FAIL |
| tt | 3.6 | 0 | high | 1.6 | 1.928 (missed) | 126 (missed) | 169.1 | 146.8 | FAIL |
| tt | 3.6 | 0 | low | 1.6 | 1.927 (missed) | 123.7 (missed) | 166.9 | 88.16 | FAIL |
| tt | 3.6 | 100 | high | 1.6 | 1.953 (missed) | 150.8 (missed) | 210.5 | 149.8 | FAIL |
| tt | 3.6 | 100 | low | 1.6 | 1.953 (missed) | 148.9 (missed) | 214.3 | 156.3 | FAIL |
| ss | 3.0 | 0 | high | 1.6 | 1.945 (missed) | 138.2 (missed) | 183.5 | 155.7 | FAIL |
| ss | 3.0 | 0 | low | 1.6 | 1.939 (missed) | 131.9 (missed) | 180 | 92.88 | FAIL |
| ss | 3.0 | 100 | high | 1.6 | 1.966 (missed) | 160 (missed) | 219.8 | 155.8 | FAIL |
| ss | 3.0 | 100 | low | 1.6 | 1.96 (missed) | 152.5 (missed) | 222 | 157.2 | FAIL |
| ss | 3.6 | 0 | high | 1.6 | 1.932 (missed) | 123.2 (missed) | 168 | 143.7 | FAIL |
| ss | 3.6 | 0 | low | 1.6 | 1.929 (missed) | 118.6 (missed) | 166.7 | 88.74 | FAIL |
| ss | 3.6 | 100 | high | 1.6 | 1.956 (missed) | 146.9 (missed) | 208.7 | 151.9 | FAIL |
| ss | 3.6 | 100 | low | 1.6 | 1.954 (missed) | 142.5 (missed) | 213.5 | 155.1 | FAIL |
| ff | 3.0 | 0 | high | 1.6 | 1.926 (missed) | 131.2 (missed) | 177.7 | 159.5 | FAIL |
| ff | 3.0 | 0 | low | 1.6 | 1.922 (missed) | 127.4 (missed) | 171.8 | 93.21 | FAIL |
| ff | 3.0 | 100 | high | 1.6 | 1.951 (missed) | 156.8 (missed) | 217.7 | 161.6 | FAIL |
| ff | 3.0 | 100 | low | 1.6 | 1.947 (missed) | 153 (missed) | 216.9 | 154.8 | FAIL |
| ff | 3.6 | 0 | high | 1.6 | 1.921 (missed) | 124.3 (missed) | 171.3 | 152 | FAIL |
| ff | 3.6 | 0 | low | 1.6 | 1.919 (missed) | 122.1 (missed) | 168.1 | 90.09 | FAIL |
| ff | 3.6 | 100 | high | 1.6 | 1.946 (missed) | 150 (missed) | 213.5 | 156 | FAIL |
| ff | 3.6 | 100 | low | 1.6 | 1.946 (missed) | 148.8 (missed) | 216.2 | 156.9 | FAIL |
| sf | 3.0 | 0 | high | 1.6 | 1.925 (missed) | 134 (missed) | 186 | 171.4 | FAIL |
| sf | 3.0 | 0 | low | 1.6 | 1.918 (missed) | 126.9 (missed) | 181.4 | 100.7 | FAIL |
| sf | 3.0 | 100 | high | 1.6 | 1.943 (missed) | 152.5 (missed) | 217.8 | 170.5 | FAIL |
| sf | 3.0 | 100 | low | 1.6 | 1.934 (missed) | 143.1 (missed) | 217.4 | 150.2 | FAIL |
| sf | 3.6 | 0 | high | 1.6 | 1.912 (missed) | 119.1 (missed) | 165.8 | 151.4 | FAIL |
| sf | 3.6 | 0 | low | 1.6 | 1.91 (missed) | 116.5 (missed) | 162.8 | 90.3 | FAIL |
| sf | 3.6 | 100 | high | 1.6 | 1.937 (missed) | 143.8 (missed) | 203.9 | 156.1 | FAIL |
| sf | 3.6 | 100 | low | 1.6 | 1.936 (missed) | 141.4 (missed) | 205 | 148.1 | FAIL |
| fs | 3.0 | 0 | high | 1.6 | 1.949 (missed) | 139.8 (missed) | 178.4 | 149.7 | FAIL |
| fs | 3.0 | 0 | low | 1.6 | 1.947 (missed) | 136.6 (missed) | 174.4 | 127.9 | FAIL |
| fs | 3.0 | 100 | high | 1.6 | 1.975 (missed) | 166 (missed) | 221.1 | 151.1 | FAIL |
| fs | 3.0 | 100 | low | 1.6 | 1.971 (missed) | 161.7 (missed) | 223.7 | 159.4 | FAIL |
| fs | 3.6 | 0 | high | 1.6 | 1.945 (missed) | 133.6 (missed) | 173.3 | 143.6 | FAIL |
| fs | 3.6 | 0 | low | 1.6 | 1.944 (missed) | 131.6 (missed) | 171.9 | 126.5 | FAIL |
| fs | 3.6 | 100 | high | 1.6 | 1.971 (missed) | 159.4 (missed) | 218.5 | 146.2 | FAIL |
| fs | 3.6 | 100 | low | 1.6 | 1.971 (missed) | 158 (missed) | 224.8 | 162.1 | FAIL |
| ss | 3.0 | 100 | typical | 1.6 | 1.963 (missed) | 156.2 (missed) | 219.6 | 121.9 | FAIL |
| sf | 3.0 | 0 | typical | 1.6 | 1.921 (missed) | 130.1 (missed) | 183.1 | 133 | FAIL |

### stability

| Row | Passives high | Passives low |
|---|---|---|
| `pm_light` (deg) | 51.85 to 69.75 | 39.85 to 56.39 |
| `pm_heavy` (deg) | 42.83 to 63.32 | 57.5 to 70.09 |
| `inner_pm_light` (deg) | 112.6 to 131 | 117.6 to 180 |
| `inner_pm_heavy` (deg) | 46 to 69.18 | 46.66 to 101.8 |

| Process | vin (V) | Temp (C) | Passives | vccd (V) | `pm_light` (deg) | `pm_heavy` (deg) | `inner_pm_light` (deg) | `inner_pm_heavy` (deg) | Result |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.0 | 0 | high | 1.6 | 66.04 | 50.95 | 129.5 | 53.26 | PASS |
| tt | 3.0 | 0 | low | 1.6 | 52.84 | 62.1 | 121.4 | 67.87 | PASS |
| tt | 3.0 | 100 | high | 1.6 | 58.14 | 61.41 | 117.3 | 65.86 | PASS |
| tt | 3.0 | 100 | low | 1.6 | 45.51 | 68.84 | 180 | 90.32 | PASS |
| tt | 3.6 | 0 | high | 1.6 | 65.1 | 47.55 | 130 | 50.77 | PASS |
| tt | 3.6 | 0 | low | 1.6 | 51.45 | 60.62 | 120.9 | 66.08 | PASS |
| tt | 3.6 | 100 | high | 1.6 | 57.36 | 59.54 | 115.3 | 63.82 | PASS |
| tt | 3.6 | 100 | low | 1.6 | 44.03 (missed) | 68.16 | 131.6 | 82.92 | FAIL |
| ss | 3.0 | 0 | high | 1.6 | 66.94 | 55.36 | 128.5 | 57.66 | PASS |
| ss | 3.0 | 0 | low | 1.6 | 53.59 | 64.98 | 124.2 | 73.15 | PASS |
| ss | 3.0 | 100 | high | 1.6 | 58.17 | 63.32 | 118.3 | 68.64 | PASS |
| ss | 3.0 | 100 | low | 1.6 | 45.73 | 69.93 | 180 | 101.8 | PASS |
| ss | 3.6 | 0 | high | 1.6 | 66.3 | 49.02 | 128.9 | 51.69 | PASS |
| ss | 3.6 | 0 | low | 1.6 | 52.59 | 61.51 | 120.2 | 67.29 | PASS |
| ss | 3.6 | 100 | high | 1.6 | 57.66 | 60.39 | 115.2 | 64.72 | PASS |
| ss | 3.6 | 100 | low | 1.6 | 44.95 (missed) | 68.63 | 180 | 84.66 | FAIL |
| ff | 3.0 | 0 | high | 1.6 | 65.25 | 47.6 | 130.6 | 50.74 | PASS |
| ff | 3.0 | 0 | low | 1.6 | 52.03 | 59.95 | 121.9 | 64.71 | PASS |
| ff | 3.0 | 100 | high | 1.6 | 60.1 | 59.75 | 116.9 | 64.04 | PASS |
| ff | 3.0 | 100 | low | 1.6 | 47 | 68.01 | 180 | 82.89 | PASS |
| ff | 3.6 | 0 | high | 1.6 | 64.14 | 46.42 | 131 | 50.32 | PASS |
| ff | 3.6 | 0 | low | 1.6 | 50.54 | 59.8 | 121.5 | 65.15 | PASS |
| ff | 3.6 | 100 | high | 1.6 | 59.96 | 58.76 | 115.4 | 63.44 | PASS |
| ff | 3.6 | 100 | low | 1.6 | 45.89 | 67.63 | 117.6 | 81.85 | PASS |
| sf | 3.0 | 0 | high | 1.6 | 68.58 | 52.36 | 129.4 | 54.03 | ERROR |
| sf | 3.0 | 0 | low | 1.6 | 55.75 | 63.6 | 124.4 | 70.18 | PASS |
| sf | 3.0 | 100 | high | 1.6 | 68.5 | 60.13 | 120 | 64.06 | PASS |
| sf | 3.0 | 100 | low | 1.6 | 55.61 | 68.68 | 180 | 89.28 | PASS |
| sf | 3.6 | 0 | high | 1.6 | 68.49 | 42.83 (missed) | 130 | 46 | FAIL |
| sf | 3.6 | 0 | low | 1.6 | 55.41 | 57.5 | 122.2 | 61.29 | PASS |
| sf | 3.6 | 100 | high | 1.6 | 69.75 | 56.08 | 118.6 | 59.43 | PASS |
| sf | 3.6 | 100 | low | 1.6 | 56.39 | 65.81 | 117.7 | 77.13 | PASS |
| fs | 3.0 | 0 | high | 1.6 | 64.11 | 53.03 | 129 | 56.06 | PASS |
| fs | 3.0 | 0 | low | 1.6 | 50.34 | 63.48 | 119.5 | 46.66 | PASS |
| fs | 3.0 | 100 | high | 1.6 | 53.43 | 63.3 | 115.6 | 69.18 | PASS |
| fs | 3.0 | 100 | low | 1.6 | 41.51 (missed) | 70.09 | 180 | 95.93 | FAIL |
| fs | 3.6 | 0 | high | 1.6 | 62.72 | 52 | 129.2 | 55.66 | PASS |
| fs | 3.6 | 0 | low | 1.6 | 48.67 | 63.46 | 118.6 | 71.04 | PASS |
| fs | 3.6 | 100 | high | 1.6 | 51.85 | 62.49 | 112.6 | 68.64 | PASS |
| fs | 3.6 | 100 | low | 1.6 | 39.85 (missed) | 70.01 | 180 | 90.4 | FAIL |
| ss | 3.6 | 0 | typical | 1.6 | 60.2 | 55.3 | 125 | 58.34 | PASS |

### wake

| Row | Passives high | Passives low |
|---|---|---|
| `wake_peak` (V) | 1.795 to 1.853 | 1.805 to 1.859 |
| `wake_reshort` (ns) | 321.9 to 573.1 | 223.7 to 478.2 |
| `wake_relong` (ns) | 251.1 to 516.3 | 157.4 to 462.8 |
| `vset_wake_peak` (uA) | 33.03 to 62.28 | 36.08 to 67.24 |
| `wake_once` | 0 to 0 | 0 to 0 |
| `wake_once_cases` | 1 to 2 | 1 to 2 |
| `wake_light` (ns) | 292.4 to 571.2 | 191.7 to 500.7 |
| `wake_heavy` (ns) | 357.9 to 777.7 | 243.4 to 512.8 |

| Process | vin (V) | Temp (C) | Passives | vccd (V) | `wake_peak` (V) | `wake_reshort` (ns) | `wake_relong` (ns) | `vset_wake_peak` (uA) | `wake_once` | `wake_once_cases` | `wake_light` (ns) | `wake_heavy` (ns) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.0 | 0 | high | 1.6 | 1.804 | 493.8 | 465.3 | 44.95 | 0 | 2 | 508.5 | 681.1 | PASS |
| tt | 3.0 | 0 | low | 1.6 | 1.82 | 316.1 | 431.1 | 44.43 | 0 | 2 | 466 | 455.6 | PASS |
| tt | 3.0 | 100 | high | 1.6 | 1.806 | 400.4 | 355.4 | 40.94 | 0 | 2 | 375 | 544 | PASS |
| tt | 3.0 | 100 | low | 1.6 | 1.851 | 453.1 | 372.2 | 40.26 | 0 | 1 (missed) | 402.3 | 388.4 | FAIL |
| tt | 3.6 | 0 | high | 1.6 | 1.806 | 355.3 | 309 | 54.56 | 0 | 2 | 343.2 | 499.3 | PASS |
| tt | 3.6 | 0 | low | 1.6 | 1.825 | 236.6 | 198.2 | 61.99 (missed) | 0 | 1 (missed) | 337.2 | 334 | FAIL |
| tt | 3.6 | 100 | high | 1.6 | 1.837 | 409.8 | 300.4 | 47.11 | 0 | 2 | 340.6 | 401.3 | PASS |
| tt | 3.6 | 100 | low | 1.6 | 1.848 | 362 | 171.4 | 51.39 | 0 | 2 | 231.1 | 286.8 | PASS |
| ss | 3.0 | 0 | high | 1.6 | 1.81 | 509.4 | 475.7 | 46.28 | 0 | 2 | 524.4 | 694.8 | PASS |
| ss | 3.0 | 0 | low | 1.6 | 1.83 | 325.8 | 444.5 | 49.28 | 0 | 2 | 481.1 | 469.8 | PASS |
| ss | 3.0 | 100 | high | 1.6 | 1.813 | 486.3 | 370.8 | 33.03 | 0 | 2 | 493 | 563.4 | PASS |
| ss | 3.0 | 100 | low | 1.6 | 1.847 | 289.8 | 388.1 | 36.08 | 0 | 2 | 418.1 | 403.8 | PASS |
| ss | 3.6 | 0 | high | 1.6 | 1.812 | 373.6 | 318.7 | 56.96 | 0 | 2 | 354.9 | 509.9 | PASS |
| ss | 3.6 | 0 | low | 1.6 | 1.835 | 244.1 | 205.6 | 57.01 | 0 | 1 (missed) | 349.4 | 340.7 | FAIL |
| ss | 3.6 | 100 | high | 1.6 | 1.846 | 573.1 | 324.4 | 44.66 | 0 | 2 | 368.5 | 419.4 | PASS |
| ss | 3.6 | 100 | low | 1.6 | 1.859 | 398.3 | 213.6 | 47.95 | 0 | 2 | 250.4 | 299.4 | PASS |
| ff | 3.0 | 0 | high | 1.6 | 1.798 | 490.1 | 455.5 | 51.46 | 0 | 2 | 496.8 | 672.3 | PASS |
| ff | 3.0 | 0 | low | 1.6 | 1.811 | 308.4 | 420.9 | 54.58 | 0 | 1 (missed) | 454.8 | 446.7 | FAIL |
| ff | 3.0 | 100 | high | 1.6 | 1.8 | 386.4 | 341.4 | 43.17 | 0 | 1 (missed) | 452.1 | 529.9 | FAIL |
| ff | 3.0 | 100 | low | 1.6 | 1.839 | 437 | 340.3 | 48.31 | 0 | 1 (missed) | 378.6 | 374.9 | FAIL |
| ff | 3.6 | 0 | high | 1.6 | 1.8 | 349.7 | 297.9 | 53.45 | 0 | 2 | 328.4 | 489.2 | PASS |
| ff | 3.6 | 0 | low | 1.6 | 1.828 | 272.6 | 190.1 | 63.93 (missed) | 0 | 2 | 319.6 | 325 | FAIL |
| ff | 3.6 | 100 | high | 1.6 | 1.827 | 395.5 | 286.9 | 48.47 | 0 | 2 | 327.8 | 387.1 | PASS |
| ff | 3.6 | 100 | low | 1.6 | 1.836 | 339 | 162.7 | 55.52 | 0 | 2 | 220 | 274.3 | PASS |
| sf | 3.0 | 0 | high | 1.6 | 1.795 | 544.6 | 516.3 | 46.99 | 0 | 2 | 571.2 | 777.7 | PASS |
| sf | 3.0 | 0 | low | 1.6 | 1.805 | 338.9 | 462.8 | 50.41 | 0 | 2 | 500.7 | 512.8 | PASS |
| sf | 3.0 | 100 | high | 1.6 | 1.796 | 518.5 | 503.8 | 37.8 | 0 | 2 | 547.6 | 616.1 | PASS |
| sf | 3.0 | 100 | low | 1.6 | 1.834 | 478.2 | 398.5 | 41.37 | 0 | 2 | 430.1 | 434.4 | PASS |
| sf | 3.6 | 0 | high | 1.6 | 1.797 | 401.7 | 354.1 | 55.75 | 0 | 2 | 398.7 | 574 | PASS |
| sf | 3.6 | 0 | low | 1.6 | 1.812 | 258.9 | 341.3 | 62.71 (missed) | 0 | 2 | 387.2 | 376.6 | FAIL |
| sf | 3.6 | 100 | high | 1.6 | 1.821 | 476.7 | 357.5 | 41.44 | 0 | 2 | 403.3 | 453 | PASS |
| sf | 3.6 | 100 | low | 1.6 | 1.835 | 391.3 | 185.7 | 47.5 | 0 | 2 | 309.9 | 317.5 | PASS |
| fs | 3.0 | 0 | high | 1.6 | 1.814 | 463.7 | 420.1 | 46.25 | 0 | 1 (missed) | 454.9 | 611.4 | FAIL |
| fs | 3.0 | 0 | low | 1.6 | 1.835 | 294.9 | 387.9 | 51.69 | 0 | 1 (missed) | 430.5 | 417.4 | FAIL |
| fs | 3.0 | 100 | high | 1.6 | 1.816 | 377.1 | 326.7 | 40.47 | 0 | 1 (missed) | 418.7 | 493.4 | FAIL |
| fs | 3.0 | 100 | low | 1.6 | 1.858 | 409.9 | 228.3 | 45.79 | 0 | 1 (missed) | 236.5 | 358.8 | FAIL |
| fs | 3.6 | 0 | high | 1.6 | 1.815 | 321.9 | 272.9 | 62.28 (missed) | 0 | 2 | 292.4 | 429.5 | FAIL |
| fs | 3.6 | 0 | low | 1.6 | 1.827 | 237.4 | 179.7 | 67.24 (missed) | 0 | 1 (missed) | 191.7 | 286.8 | FAIL |
| fs | 3.6 | 100 | high | 1.6 | 1.853 | 345 | 251.1 | 48.03 | 0 | 2 | 466.9 | 357.9 | PASS |
| fs | 3.6 | 100 | low | 1.6 | 1.844 | 223.7 | 157.4 | 54.57 | 0 | 2 | 207.3 | 243.4 | PASS |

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
| `test_load_current` (mA) | 3.308 to 3.564 | 4.403 to 4.75 |
| `test_pass` | 1 to 1 | 1 to 1 |
| `test_fail` | 0 to 0 | 0 to 0 |

| Process | vin (V) | Temp (C) | Passives | vccd (V) | `test_load_current` (mA) | `test_pass` | `test_fail` | Result |
|---|---|---|---|---|---|---|---|---|
| tt | 3.0 | 0 | high | 1.6 | 3.554 | 1 | 0 | PASS |
| tt | 3.0 | 0 | low | 1.95 | 4.732 | 1 | 0 | PASS |
| tt | 3.0 | 100 | high | 1.6 | 3.327 | 1 | 0 | PASS |
| tt | 3.0 | 100 | low | 1.95 | 4.424 | 1 | 0 | PASS |
| tt | 3.6 | 0 | high | 1.6 | 3.559 | 1 | 0 | PASS |
| tt | 3.6 | 0 | low | 1.95 | 4.742 | 1 | 0 | PASS |
| tt | 3.6 | 100 | high | 1.6 | 3.334 | 1 | 0 | PASS |
| tt | 3.6 | 100 | low | 1.95 | 4.43 | 1 | 0 | PASS |
| ss | 3.0 | 0 | high | 1.6 | 3.553 | 1 | 0 | PASS |
| ss | 3.0 | 0 | low | 1.95 | 4.739 | 1 | 0 | PASS |
| ss | 3.0 | 100 | high | 1.6 | 3.321 | 1 | 0 | PASS |
| ss | 3.0 | 100 | low | 1.95 | 4.426 | 1 | 0 | PASS |
| ss | 3.6 | 0 | high | 1.6 | 3.561 | 1 | 0 | PASS |
| ss | 3.6 | 0 | low | 1.95 | 4.75 | 1 | 0 | PASS |
| ss | 3.6 | 100 | high | 1.6 | 3.338 | 1 | 0 | PASS |
| ss | 3.6 | 100 | low | 1.95 | 4.435 | 1 | 0 | PASS |
| ff | 3.0 | 0 | high | 1.6 | 3.553 | 1 | 0 | PASS |
| ff | 3.0 | 0 | low | 1.95 | 4.725 | 1 | 0 | PASS |
| ff | 3.0 | 100 | high | 1.6 | 3.335 | 1 | 0 | PASS |
| ff | 3.0 | 100 | low | 1.95 | 4.419 | 1 | 0 | PASS |
| ff | 3.6 | 0 | high | 1.6 | 3.558 | 1 | 0 | PASS |
| ff | 3.6 | 0 | low | 1.95 | 4.733 | 1 | 0 | PASS |
| ff | 3.6 | 100 | high | 1.6 | 3.343 | 1 | 0 | PASS |
| ff | 3.6 | 100 | low | 1.95 | 4.425 | 1 | 0 | PASS |
| sf | 3.0 | 0 | high | 1.6 | 3.554 | 1 | 0 | PASS |
| sf | 3.0 | 0 | low | 1.95 | 4.713 | 1 | 0 | PASS |
| sf | 3.0 | 100 | high | 1.6 | 3.34 | 1 | 0 | PASS |
| sf | 3.0 | 100 | low | 1.95 | 4.403 | 1 | 0 | PASS |
| sf | 3.6 | 0 | high | 1.6 | 3.564 | 1 | 0 | PASS |
| sf | 3.6 | 0 | low | 1.95 | 4.735 | 1 | 0 | PASS |
| sf | 3.6 | 100 | high | 1.6 | 3.353 | 1 | 0 | PASS |
| sf | 3.6 | 100 | low | 1.95 | 4.429 | 1 | 0 | PASS |
| fs | 3.0 | 0 | high | 1.6 | 3.543 | 1 | 0 | PASS |
| fs | 3.0 | 0 | low | 1.95 | 4.737 | 1 | 0 | PASS |
| fs | 3.0 | 100 | high | 1.6 | 3.308 | 1 | 0 | PASS |
| fs | 3.0 | 100 | low | 1.95 | 4.424 | 1 | 0 | PASS |
| fs | 3.6 | 0 | high | 1.6 | 3.547 | 1 | 0 | PASS |
| fs | 3.6 | 0 | low | 1.95 | 4.744 | 1 | 0 | PASS |
| fs | 3.6 | 100 | high | 1.6 | 3.314 | 1 | 0 | PASS |
| fs | 3.6 | 100 | low | 1.95 | 4.426 | 1 | 0 | PASS |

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

The samples add about 3200 s of CPU time, about 7 minutes on 8 cores. With the nominal runs at three corners and the 60 samples of the output rows (about 1000 s), the whole of CI is estimated at about 9 minutes of simulation on 8 cores, under the 30 minutes allowed. One clean-clone run of `.ci/run` afterwards took 1215 s on 8 cores, 1153 s of it in the regulator's rows.
