# Corner crossings and mismatch

The three sign-off corners pair slow transistors with high resistors and capacitors and a low `vccd`, and fast transistors with the opposite. Every other combination inside the ranges of the specification is a crossing. Each block's shortest bench is run at every crossing outside CI, on the schematic netlists. The crossings are each of tt, ss, ff, sf and fs, with `vin` at 3.0 and 3.6 V and the temperature at 0 and 100 C, at both ends of the resistors and capacitors, and with `vccd` at the end that hurts the block.

## Running the crossings

`make crossings` runs every crossing, six at a time, each as one `signoff sim --schematic` call of one bench at one corner with one ngspice thread, so the core is simulated from its schematic even where the sign-off uses its layout. It takes about 70 minutes of simulation, so about 15 minutes on six cores, and then rewrites the Results section of this page. It refuses to start while anything under `cells`, `benches`, `measure`, `rtl`, `signoff` or `crossings` is uncommitted, so that the page names the netlists that were simulated.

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

## Rerun on the current netlists

The Results section below comes from run `crossings-e5ad1df`, which simulated the netlists before the control current was raised to 16 uA, the driver pull-up was lengthened to 1 um and the wake boost was latched. `make crossings` was started again at commit 8b36fc6 and stopped after the `regulation` and `load_step` benches, 80 of 244 crossings, so it did not rewrite the page. Its logs give these schematic figures:

| Bench | Crossings | Result |
|---|---|---|
| `regulation` | 40 | Every row met. Lowest output 1.769 V (sf, 3.0 V, 100 C, low passives), highest 1.798 V, highest `vset` current 4.91 uA (ss, 3.6 V, 100 C, low) |
| `load_step` | 40 | `release_overshoot` missed at all 40, already open. `release_peak` missed at fs, 3.0 V, 100 C with 1.90895 V (high passives) and 1.90812 V (low). Settling at most 174.5 ns (sf, 3.6 V, 100 C, high), undershoot at most 232 mV |

The `stability`, `wake`, `bias_startup` and `test_mode` benches were not rerun. A review of the new driver ran the stability bench at every crossing on the current netlists with its own decks, and found the light-load margin under 45 deg at eight crossings at 100 C with low passives, 34.1 deg at worst (fs, 3.6 V). That is case 21 of the design review.

## Results

The section below is generated by `crossings/crossings.py` and is never edited by hand. Every figure is from the schematic netlists.

<!-- crossings.py writes from here -->

Run `crossings-e5ad1df`, made by `make crossings` with 70 minutes of simulation, 2 runs at a time, one thread each, simulated on the schematic netlists. Each figure is signoff's own value and verdict for one crossing.

### Failures

- `load_step` row `step_settle` missed at tt, 3.0 V, 100 C, passives high, `vccd` 1.6 V: 222.225 ns (at most 200)
- `load_step` row `step_settle` missed at tt, 3.6 V, 100 C, passives high, `vccd` 1.6 V: 217.734 ns (at most 200)
- `load_step` row `step_settle` missed at ss, 3.0 V, 0 C, passives high, `vccd` 1.6 V: 200.004 ns (at most 200)
- `load_step` row `step_settle` missed at ss, 3.0 V, 100 C, passives high, `vccd` 1.6 V: 221.345 ns (at most 200)
- `load_step` row `step_settle` missed at ss, 3.6 V, 100 C, passives high, `vccd` 1.6 V: 211.238 ns (at most 200)
- `load_step` row `release_peak` missed at ss, 3.0 V, 100 C, passives low, `vccd` 1.6 V: 1.90907 V (at most 1.908)
- `load_step` row `step_settle` missed at ff, 3.0 V, 0 C, passives high, `vccd` 1.6 V: 203.669 ns (at most 200)
- `load_step` row `step_settle` missed at ff, 3.0 V, 100 C, passives high, `vccd` 1.6 V: 225.207 ns (at most 200)
- `load_step` row `step_settle` missed at ff, 3.6 V, 100 C, passives high, `vccd` 1.6 V: 227.236 ns (at most 200)
- `load_step` row `step_settle` missed at sf, 3.0 V, 0 C, passives high, `vccd` 1.6 V: 225.668 ns (at most 200)
- `load_step` row `step_settle` missed at sf, 3.0 V, 100 C, passives high, `vccd` 1.6 V: 243.363 ns (at most 200)
- `load_step` row `step_settle` missed at sf, 3.6 V, 100 C, passives high, `vccd` 1.6 V: 233.153 ns (at most 200)
- `load_step` row `step_settle` missed at fs, 3.0 V, 100 C, passives high, `vccd` 1.6 V: 214.461 ns (at most 200)
- `load_step` row `release_peak` missed at fs, 3.0 V, 100 C, passives high, `vccd` 1.6 V: 1.91334 V (at most 1.908)
- `load_step` row `step_settle` missed at fs, 3.6 V, 100 C, passives high, `vccd` 1.6 V: 206.632 ns (at most 200)
- `load_step` row `release_peak` missed at fs, 3.0 V, 100 C, passives low, `vccd` 1.6 V: 1.91496 V (at most 1.908)
- `stability` row `pm_light` missed at tt, 3.0 V, 100 C, passives low, `vccd` 1.6 V: 44.028 deg (at least 45)
- `stability` row `pm_light` missed at ss, 3.0 V, 100 C, passives low, `vccd` 1.6 V: 43.969 deg (at least 45)
- `stability` row `pm_light` missed at ss, 3.6 V, 100 C, passives low, `vccd` 1.6 V: 43.493 deg (at least 45)
- `stability` row `pm_light` missed at fs, 3.0 V, 100 C, passives low, `vccd` 1.6 V: 40.005 deg (at least 45)
- `stability` row `pm_light` missed at fs, 3.6 V, 100 C, passives low, `vccd` 1.6 V: 38.37 deg (at least 45)
- `load_step` row `release_overshoot`, already open in signoff/pending, missed at 42 of 42 crossings, from 78.45 to 124.3 mV

### regulation

| Row | Passives high | Passives low |
|---|---|---|
| `vset_current` (uA) | 2.372 to 2.856 | 3.275 to 4.012 |
| `vout_low_nominal` (V) | 1.781 to 1.794 | 1.774 to 1.792 |
| `vout_high_nominal` (V) | 1.791 to 1.799 | 1.793 to 1.802 |

| Process | vin (V) | Temp (C) | Passives | vccd (V) | `vset_current` (uA) | `vout_low_nominal` (V) | `vout_high_nominal` (V) | Result |
|---|---|---|---|---|---|---|---|---|
| tt | 3.0 | 0 | high | 1.6 | 2.426 | 1.792 | 1.797 | PASS |
| tt | 3.0 | 0 | low | 1.6 | 3.358 | 1.79 | 1.794 | PASS |
| tt | 3.0 | 100 | high | 1.6 | 2.785 | 1.789 | 1.796 | PASS |
| tt | 3.0 | 100 | low | 1.6 | 3.895 | 1.785 | 1.798 | PASS |
| tt | 3.6 | 0 | high | 1.6 | 2.426 | 1.792 | 1.797 | PASS |
| tt | 3.6 | 0 | low | 1.6 | 3.358 | 1.79 | 1.794 | PASS |
| tt | 3.6 | 100 | high | 1.6 | 2.785 | 1.789 | 1.796 | PASS |
| tt | 3.6 | 100 | low | 1.6 | 3.895 | 1.785 | 1.798 | PASS |
| ss | 3.0 | 0 | high | 1.6 | 2.482 | 1.793 | 1.798 | PASS |
| ss | 3.0 | 0 | low | 1.6 | 3.445 | 1.791 | 1.795 | PASS |
| ss | 3.0 | 100 | high | 1.6 | 2.856 | 1.789 | 1.798 | PASS |
| ss | 3.0 | 100 | low | 1.6 | 4.012 | 1.785 | 1.799 | PASS |
| ss | 3.6 | 0 | high | 1.6 | 2.482 | 1.793 | 1.798 | PASS |
| ss | 3.6 | 0 | low | 1.6 | 3.445 | 1.791 | 1.795 | PASS |
| ss | 3.6 | 100 | high | 1.6 | 2.856 | 1.789 | 1.798 | PASS |
| ss | 3.6 | 100 | low | 1.6 | 4.012 | 1.785 | 1.799 | PASS |
| ff | 3.0 | 0 | high | 1.6 | 2.372 | 1.791 | 1.796 | PASS |
| ff | 3.0 | 0 | low | 1.6 | 3.275 | 1.789 | 1.793 | PASS |
| ff | 3.0 | 100 | high | 1.6 | 2.718 | 1.788 | 1.793 | PASS |
| ff | 3.0 | 100 | low | 1.6 | 3.78 | 1.785 | 1.798 | PASS |
| ff | 3.6 | 0 | high | 1.6 | 2.372 | 1.791 | 1.796 | PASS |
| ff | 3.6 | 0 | low | 1.6 | 3.275 | 1.789 | 1.793 | PASS |
| ff | 3.6 | 100 | high | 1.6 | 2.718 | 1.788 | 1.793 | PASS |
| ff | 3.6 | 100 | low | 1.6 | 3.78 | 1.784 | 1.798 | PASS |
| sf | 3.0 | 0 | high | 1.6 | 2.401 | 1.787 | 1.796 | PASS |
| sf | 3.0 | 0 | low | 1.6 | 3.325 | 1.783 | 1.793 | PASS |
| sf | 3.0 | 100 | high | 1.6 | 2.758 | 1.781 | 1.791 | PASS |
| sf | 3.0 | 100 | low | 1.6 | 3.853 | 1.774 | 1.794 | PASS |
| sf | 3.6 | 0 | high | 1.6 | 2.401 | 1.787 | 1.796 | PASS |
| sf | 3.6 | 0 | low | 1.6 | 3.325 | 1.783 | 1.793 | PASS |
| sf | 3.6 | 100 | high | 1.6 | 2.758 | 1.781 | 1.792 | PASS |
| sf | 3.6 | 100 | low | 1.6 | 3.853 | 1.774 | 1.794 | PASS |
| fs | 3.0 | 0 | high | 1.6 | 2.452 | 1.794 | 1.799 | PASS |
| fs | 3.0 | 0 | low | 1.6 | 3.394 | 1.792 | 1.795 | PASS |
| fs | 3.0 | 100 | high | 1.6 | 2.816 | 1.791 | 1.799 | PASS |
| fs | 3.0 | 100 | low | 1.6 | 3.936 | 1.788 | 1.802 | PASS |
| fs | 3.6 | 0 | high | 1.6 | 2.452 | 1.794 | 1.799 | PASS |
| fs | 3.6 | 0 | low | 1.6 | 3.394 | 1.792 | 1.796 | PASS |
| fs | 3.6 | 100 | high | 1.6 | 2.816 | 1.791 | 1.799 | PASS |
| fs | 3.6 | 100 | low | 1.6 | 3.936 | 1.788 | 1.802 | PASS |
| sf | 3.0 | 100 | typical | 1.6 | 3.195 | 1.778 | 1.794 | PASS |

### load_step

| Row | Passives high | Passives low |
|---|---|---|
| `release_peak` (V) | 1.872 to 1.913 | 1.873 to 1.915 |
| `release_overshoot` (mV) | 78.45 to 120.5 | 80.3 to 124.3 |
| `step_undershoot` (mV) | 173.2 to 224.1 | 168.6 to 227 |
| `step_settle` (ns) | 165.4 to 243.4 | 111.5 to 186.5 |

| Process | vin (V) | Temp (C) | Passives | vccd (V) | `release_peak` (V) | `release_overshoot` (mV) | `step_undershoot` (mV) | `step_settle` (ns) | Result |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.0 | 0 | high | 1.6 | 1.893 | 99.26 (missed) | 193.5 | 198.4 | FAIL |
| tt | 3.0 | 0 | low | 1.6 | 1.895 | 102.3 (missed) | 180.8 | 122.5 | FAIL |
| tt | 3.0 | 100 | high | 1.6 | 1.903 | 111.7 (missed) | 221.7 | 222.2 (missed) | FAIL |
| tt | 3.0 | 100 | low | 1.6 | 1.907 | 118.1 (missed) | 221.5 | 171.7 | FAIL |
| tt | 3.6 | 0 | high | 1.6 | 1.877 | 82.08 (missed) | 176.1 | 183.4 | FAIL |
| tt | 3.6 | 0 | low | 1.6 | 1.879 | 85.34 (missed) | 173.1 | 117.8 | FAIL |
| tt | 3.6 | 100 | high | 1.6 | 1.887 | 94.48 (missed) | 213.6 | 217.7 (missed) | FAIL |
| tt | 3.6 | 100 | low | 1.6 | 1.89 | 99.24 (missed) | 217.6 | 166.9 | FAIL |
| ss | 3.0 | 0 | high | 1.6 | 1.894 | 99.09 (missed) | 193.8 | 200 (missed) | FAIL |
| ss | 3.0 | 0 | low | 1.6 | 1.897 | 104.2 (missed) | 186.6 | 149.5 | FAIL |
| ss | 3.0 | 100 | high | 1.6 | 1.906 | 113.5 (missed) | 223.9 | 221.3 (missed) | FAIL |
| ss | 3.0 | 100 | low | 1.6 | 1.909 (missed) | 119.1 (missed) | 225.6 | 172.8 | FAIL |
| ss | 3.6 | 0 | high | 1.6 | 1.877 | 80.51 (missed) | 173.6 | 179.5 | FAIL |
| ss | 3.6 | 0 | low | 1.6 | 1.88 | 84.81 (missed) | 172.9 | 116.8 | FAIL |
| ss | 3.6 | 100 | high | 1.6 | 1.888 | 94.2 (missed) | 212.2 | 211.2 (missed) | FAIL |
| ss | 3.6 | 100 | low | 1.6 | 1.891 | 98.94 (missed) | 217.6 | 165 | FAIL |
| ff | 3.0 | 0 | high | 1.6 | 1.895 | 102 (missed) | 198.8 | 203.7 (missed) | FAIL |
| ff | 3.0 | 0 | low | 1.6 | 1.893 | 101.8 (missed) | 178.7 | 113.8 | FAIL |
| ff | 3.0 | 100 | high | 1.6 | 1.903 | 112.6 (missed) | 222.1 | 225.2 (missed) | FAIL |
| ff | 3.0 | 100 | low | 1.6 | 1.906 | 117.8 (missed) | 220 | 171.9 | FAIL |
| ff | 3.6 | 0 | high | 1.6 | 1.878 | 83.63 (missed) | 180.6 | 191.5 | FAIL |
| ff | 3.6 | 0 | low | 1.6 | 1.878 | 85.54 (missed) | 174.3 | 120.9 | FAIL |
| ff | 3.6 | 100 | high | 1.6 | 1.888 | 96.15 (missed) | 215.9 | 227.2 (missed) | FAIL |
| ff | 3.6 | 100 | low | 1.6 | 1.889 | 99.59 (missed) | 218.3 | 171.5 | FAIL |
| sf | 3.0 | 0 | high | 1.6 | 1.891 | 98.68 (missed) | 204.4 | 225.7 (missed) | FAIL |
| sf | 3.0 | 0 | low | 1.6 | 1.89 | 99.91 (missed) | 189 | 167.9 | FAIL |
| sf | 3.0 | 100 | high | 1.6 | 1.895 | 106.3 (missed) | 223 | 243.4 (missed) | FAIL |
| sf | 3.0 | 100 | low | 1.6 | 1.897 | 110.1 (missed) | 222.2 | 186.5 | FAIL |
| sf | 3.6 | 0 | high | 1.6 | 1.872 | 78.45 (missed) | 173.2 | 197.8 | FAIL |
| sf | 3.6 | 0 | low | 1.6 | 1.873 | 80.3 (missed) | 168.6 | 125 | FAIL |
| sf | 3.6 | 100 | high | 1.6 | 1.881 | 90.98 (missed) | 206.3 | 233.2 (missed) | FAIL |
| sf | 3.6 | 100 | low | 1.6 | 1.883 | 94.27 (missed) | 208.2 | 174.3 | FAIL |
| fs | 3.0 | 0 | high | 1.6 | 1.9 | 104.1 (missed) | 190.8 | 185.6 | FAIL |
| fs | 3.0 | 0 | low | 1.6 | 1.901 | 107 (missed) | 180.9 | 117.2 | FAIL |
| fs | 3.0 | 100 | high | 1.6 | 1.913 (missed) | 120.5 (missed) | 224.1 | 214.5 (missed) | FAIL |
| fs | 3.0 | 100 | low | 1.6 | 1.915 (missed) | 124.3 (missed) | 225.7 | 174.9 | FAIL |
| fs | 3.6 | 0 | high | 1.6 | 1.884 | 87.29 (missed) | 180 | 165.4 | FAIL |
| fs | 3.6 | 0 | low | 1.6 | 1.887 | 91.58 (missed) | 178.4 | 111.5 | FAIL |
| fs | 3.6 | 100 | high | 1.6 | 1.897 | 102.2 (missed) | 221.1 | 206.6 (missed) | FAIL |
| fs | 3.6 | 100 | low | 1.6 | 1.899 | 105.8 (missed) | 227 | 175.1 | FAIL |
| ss | 3.0 | 100 | typical | 1.6 | 1.906 | 114.3 (missed) | 223.8 | 196 | FAIL |
| sf | 3.0 | 0 | typical | 1.6 | 1.89 | 98.11 (missed) | 192.7 | 194.4 | FAIL |

### stability

| Row | Passives high | Passives low |
|---|---|---|
| `pm_light` (deg) | 52 to 88.39 | 38.37 to 87.26 |
| `pm_heavy` (deg) | 51.63 to 67.11 | 61.7 to 72.87 |
| `inner_pm_light` (deg) | 86.48 to 125.2 | 50.51 to 98.09 |
| `inner_pm_heavy` (deg) | 59.04 to 97.01 | 63.9 to 74.69 |

| Process | vin (V) | Temp (C) | Passives | vccd (V) | `pm_light` (deg) | `pm_heavy` (deg) | `inner_pm_light` (deg) | `inner_pm_heavy` (deg) | Result |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.0 | 0 | high | 1.6 | 65.77 | 60.69 | 89.34 | 78.98 | PASS |
| tt | 3.0 | 0 | low | 1.6 | 52.28 | 65.56 | 83.33 | 68.47 | PASS |
| tt | 3.0 | 100 | high | 1.6 | 58.11 | 65.58 | 105.5 | 63.94 | PASS |
| tt | 3.0 | 100 | low | 1.6 | 44.03 (missed) | 71.77 | 59.08 | 72.38 | FAIL |
| tt | 3.6 | 0 | high | 1.6 | 64 | 55.34 | 88.59 | 64.94 | PASS |
| tt | 3.6 | 0 | low | 1.6 | 50.03 | 64.74 | 72.03 | 65.59 | PASS |
| tt | 3.6 | 100 | high | 1.6 | 61.5 | 64.08 | 107.7 | 60.98 | PASS |
| tt | 3.6 | 100 | low | 1.6 | 46.34 | 70.8 | 57.11 | 71.15 | PASS |
| ss | 3.0 | 0 | high | 1.6 | 66.47 | 61.11 | 92.04 | 73.66 | PASS |
| ss | 3.0 | 0 | low | 1.6 | 52.97 | 68.09 | 95.87 | 70.22 | PASS |
| ss | 3.0 | 100 | high | 1.6 | 57.93 | 67.11 | 111.2 | 64.3 | PASS |
| ss | 3.0 | 100 | low | 1.6 | 43.97 (missed) | 72.87 | 61.12 | 74.69 | FAIL |
| ss | 3.6 | 0 | high | 1.6 | 64.92 | 56.15 | 91.06 | 60.67 | PASS |
| ss | 3.6 | 0 | low | 1.6 | 50.88 | 65.4 | 76.66 | 66.03 | PASS |
| ss | 3.6 | 100 | high | 1.6 | 57.92 | 64.87 | 113.5 | 61.28 | PASS |
| ss | 3.6 | 100 | low | 1.6 | 43.49 (missed) | 71.35 | 56.87 | 72.62 | FAIL |
| ff | 3.0 | 0 | high | 1.6 | 64.98 | 65.86 | 87.1 | 97.01 | PASS |
| ff | 3.0 | 0 | low | 1.6 | 51.5 | 63.85 | 77.63 | 68.61 | PASS |
| ff | 3.0 | 100 | high | 1.6 | 59.63 | 64.3 | 101.1 | 64.97 | PASS |
| ff | 3.0 | 100 | low | 1.6 | 45.16 | 70.94 | 58.45 | 70.84 | PASS |
| ff | 3.6 | 0 | high | 1.6 | 63.78 | 55.43 | 86.48 | 69.32 | PASS |
| ff | 3.6 | 0 | low | 1.6 | 49.79 | 64.08 | 68.18 | 65.72 | PASS |
| ff | 3.6 | 100 | high | 1.6 | 76.92 | 62.78 | 102.7 | 61.2 | PASS |
| ff | 3.6 | 100 | low | 1.6 | 59.39 | 69.78 | 62.32 | 70.05 | PASS |
| sf | 3.0 | 0 | high | 1.6 | 68.31 | 64.27 | 89.14 | 84.66 | PASS |
| sf | 3.0 | 0 | low | 1.6 | 54.99 | 67.56 | 98.09 | 70.33 | PASS |
| sf | 3.0 | 100 | high | 1.6 | 69.9 | 64.78 | 98.56 | 63.22 | PASS |
| sf | 3.0 | 100 | low | 1.6 | 54.58 | 71.84 | 71.12 | 71.5 | PASS |
| sf | 3.6 | 0 | high | 1.6 | 71.78 | 51.63 | 88.11 | 62.55 | PASS |
| sf | 3.6 | 0 | low | 1.6 | 57.04 | 61.7 | 84.42 | 63.9 | PASS |
| sf | 3.6 | 100 | high | 1.6 | 88.39 | 59.23 | 96.98 | 59.04 | PASS |
| sf | 3.6 | 100 | low | 1.6 | 87.26 | 67.11 | 76.93 | 68.68 | PASS |
| fs | 3.0 | 0 | high | 1.6 | 63.72 | 60.58 | 89.86 | 78.27 | PASS |
| fs | 3.0 | 0 | low | 1.6 | 50.09 | 66.65 | 74.27 | 69.29 | PASS |
| fs | 3.0 | 100 | high | 1.6 | 53.86 | 67.05 | 125.2 | 65.08 | PASS |
| fs | 3.0 | 100 | low | 1.6 | 40.01 (missed) | 72.78 | 54.83 | 74.21 | FAIL |
| fs | 3.6 | 0 | high | 1.6 | 61.43 | 58.61 | 89.38 | 65.29 | PASS |
| fs | 3.6 | 0 | low | 1.6 | 47.64 | 67.16 | 65.36 | 67.42 | PASS |
| fs | 3.6 | 100 | high | 1.6 | 52 | 66.79 | 94.12 | 62.92 | PASS |
| fs | 3.6 | 100 | low | 1.6 | 38.37 (missed) | 72.74 | 50.51 | 73.81 | FAIL |
| ss | 3.6 | 0 | typical | 1.6 | 58.57 | 60.73 | 98.8 | 61.5 | PASS |

### wake

| Row | Passives high | Passives low |
|---|---|---|
| `wake_peak` (V) | 1.796 to 1.803 | 1.806 to 1.835 |
| `wake_light` (ns) | 343.1 to 559.7 | 192.8 to 469 |
| `wake_heavy` (ns) | 442.3 to 757.8 | 289.5 to 486.7 |

| Process | vin (V) | Temp (C) | Passives | vccd (V) | `wake_peak` (V) | `wake_light` (ns) | `wake_heavy` (ns) | Result |
|---|---|---|---|---|---|---|---|---|
| tt | 3.0 | 0 | high | 1.6 | 1.797 | 514.5 | 681.7 | PASS |
| tt | 3.0 | 0 | low | 1.6 | 1.814 | 443.7 | 434.3 | PASS |
| tt | 3.0 | 100 | high | 1.6 | 1.797 | 375.3 | 556.9 | PASS |
| tt | 3.0 | 100 | low | 1.6 | 1.823 | 398.8 | 376.2 | PASS |
| tt | 3.6 | 0 | high | 1.6 | 1.799 | 428.9 | 584.8 | PASS |
| tt | 3.6 | 0 | low | 1.6 | 1.816 | 378.5 | 364.1 | PASS |
| tt | 3.6 | 100 | high | 1.6 | 1.803 | 411.6 | 483.8 | PASS |
| tt | 3.6 | 100 | low | 1.6 | 1.826 | 315.1 | 317.7 | PASS |
| ss | 3.0 | 0 | high | 1.6 | 1.799 | 512 | 678.1 | PASS |
| ss | 3.0 | 0 | low | 1.6 | 1.82 | 447.1 | 435.5 | PASS |
| ss | 3.0 | 100 | high | 1.6 | 1.799 | 377.4 | 559 | PASS |
| ss | 3.0 | 100 | low | 1.6 | 1.831 | 410.9 | 378.1 | PASS |
| ss | 3.6 | 0 | high | 1.6 | 1.8 | 428 | 578.2 | PASS |
| ss | 3.6 | 0 | low | 1.6 | 1.821 | 378.7 | 362.6 | PASS |
| ss | 3.6 | 100 | high | 1.6 | 1.802 | 409 | 481.6 | PASS |
| ss | 3.6 | 100 | low | 1.6 | 1.833 | 325.9 | 316.3 | PASS |
| ff | 3.0 | 0 | high | 1.6 | 1.796 | 515.8 | 679 | PASS |
| ff | 3.0 | 0 | low | 1.6 | 1.808 | 441.3 | 438.1 | PASS |
| ff | 3.0 | 100 | high | 1.6 | 1.796 | 463.5 | 558 | PASS |
| ff | 3.0 | 100 | low | 1.6 | 1.817 | 384.2 | 374.3 | PASS |
| ff | 3.6 | 0 | high | 1.6 | 1.798 | 428.9 | 591.2 | PASS |
| ff | 3.6 | 0 | low | 1.6 | 1.811 | 376.1 | 367.5 | PASS |
| ff | 3.6 | 100 | high | 1.6 | 1.803 | 421 | 489.2 | PASS |
| ff | 3.6 | 100 | low | 1.6 | 1.82 | 304.2 | 319.5 | PASS |
| sf | 3.0 | 0 | high | 1.6 | 1.796 | 559.7 | 757.8 | PASS |
| sf | 3.0 | 0 | low | 1.6 | 1.806 | 469 | 486.7 | PASS |
| sf | 3.0 | 100 | high | 1.6 | 1.796 | 520.1 | 620.7 | PASS |
| sf | 3.0 | 100 | low | 1.6 | 1.816 | 410.8 | 421.7 | PASS |
| sf | 3.6 | 0 | high | 1.6 | 1.8 | 468.2 | 634.8 | PASS |
| sf | 3.6 | 0 | low | 1.6 | 1.81 | 407.4 | 396.5 | PASS |
| sf | 3.6 | 100 | high | 1.6 | 1.8 | 469.7 | 528.6 | PASS |
| sf | 3.6 | 100 | low | 1.6 | 1.821 | 347.3 | 344.7 | PASS |
| fs | 3.0 | 0 | high | 1.6 | 1.799 | 471.6 | 627.3 | PASS |
| fs | 3.0 | 0 | low | 1.6 | 1.821 | 416.4 | 401.2 | PASS |
| fs | 3.0 | 100 | high | 1.6 | 1.8 | 343.1 | 516 | PASS |
| fs | 3.0 | 100 | low | 1.6 | 1.829 | 379 | 347.8 | PASS |
| fs | 3.6 | 0 | high | 1.6 | 1.8 | 388.4 | 539.6 | PASS |
| fs | 3.6 | 0 | low | 1.6 | 1.816 | 216.2 | 333.6 | PASS |
| fs | 3.6 | 100 | high | 1.6 | 1.803 | 363.7 | 442.3 | PASS |
| fs | 3.6 | 100 | low | 1.6 | 1.835 | 192.8 | 289.5 | PASS |

### bias_startup

| Row | Passives high | Passives low |
|---|---|---|
| `bias_startup` (ns) | 34.35 to 60.04 | 9.702 to 49.74 |

| Process | vin (V) | Temp (C) | Passives | vccd (V) | `bias_startup` (ns) | Result |
|---|---|---|---|---|---|---|
| tt | 3.0 | 0 | high | 1.6 | 46.65 | PASS |
| tt | 3.0 | 0 | low | 1.6 | 35.44 | PASS |
| tt | 3.0 | 100 | high | 1.6 | 49.54 | PASS |
| tt | 3.0 | 100 | low | 1.6 | 30.74 | PASS |
| tt | 3.6 | 0 | high | 1.6 | 53.63 | PASS |
| tt | 3.6 | 0 | low | 1.6 | 47.04 | PASS |
| tt | 3.6 | 100 | high | 1.6 | 54.65 | PASS |
| tt | 3.6 | 100 | low | 1.6 | 46.25 | PASS |
| ss | 3.0 | 0 | high | 1.6 | 40.75 | PASS |
| ss | 3.0 | 0 | low | 1.6 | 20.56 | PASS |
| ss | 3.0 | 100 | high | 1.6 | 34.35 | PASS |
| ss | 3.0 | 100 | low | 1.6 | 9.702 | PASS |
| ss | 3.6 | 0 | high | 1.6 | 56.25 | PASS |
| ss | 3.6 | 0 | low | 1.6 | 48.45 | PASS |
| ss | 3.6 | 100 | high | 1.6 | 59.14 | PASS |
| ss | 3.6 | 100 | low | 1.6 | 47.94 | PASS |
| ff | 3.0 | 0 | high | 1.6 | 51.14 | PASS |
| ff | 3.0 | 0 | low | 1.6 | 41.94 | PASS |
| ff | 3.0 | 100 | high | 1.6 | 50.84 | PASS |
| ff | 3.0 | 100 | low | 1.6 | 39.04 | PASS |
| ff | 3.6 | 0 | high | 1.6 | 51.63 | PASS |
| ff | 3.6 | 0 | low | 1.6 | 45.64 | PASS |
| ff | 3.6 | 100 | high | 1.6 | 52.36 | PASS |
| ff | 3.6 | 100 | low | 1.6 | 45.56 | PASS |
| sf | 3.0 | 0 | high | 1.6 | 47.94 | PASS |
| sf | 3.0 | 0 | low | 1.6 | 38.14 | PASS |
| sf | 3.0 | 100 | high | 1.6 | 56.14 | PASS |
| sf | 3.0 | 100 | low | 1.6 | 39.14 | PASS |
| sf | 3.6 | 0 | high | 1.6 | 57.54 | PASS |
| sf | 3.6 | 0 | low | 1.6 | 49.74 | PASS |
| sf | 3.6 | 100 | high | 1.6 | 60.04 | PASS |
| sf | 3.6 | 100 | low | 1.6 | 49.64 | PASS |
| fs | 3.0 | 0 | high | 1.6 | 44.45 | PASS |
| fs | 3.0 | 0 | low | 1.6 | 32.05 | PASS |
| fs | 3.0 | 100 | high | 1.6 | 40.85 | PASS |
| fs | 3.0 | 100 | low | 1.6 | 18.85 | PASS |
| fs | 3.6 | 0 | high | 1.6 | 53.35 | PASS |
| fs | 3.6 | 0 | low | 1.6 | 46.95 | PASS |
| fs | 3.6 | 100 | high | 1.6 | 54.14 | PASS |
| fs | 3.6 | 100 | low | 1.6 | 45.96 | PASS |

### test_mode

| Row | Passives high | Passives low |
|---|---|---|
| `test_load_current` (mA) | 3.259 to 3.687 | 4.355 to 4.733 |
| `test_pass` | 1 to 1 | 1 to 1 |
| `test_fail` | 0 to 0 | 0 to 0 |

| Process | vin (V) | Temp (C) | Passives | vccd (V) | `test_load_current` (mA) | `test_pass` | `test_fail` | Result |
|---|---|---|---|---|---|---|---|---|
| tt | 3.0 | 0 | high | 1.6 | 3.524 | 1 | 0 | PASS |
| tt | 3.0 | 0 | low | 1.95 | 4.696 | 1 | 0 | PASS |
| tt | 3.0 | 100 | high | 1.6 | 3.287 | 1 | 0 | PASS |
| tt | 3.0 | 100 | low | 1.95 | 4.377 | 1 | 0 | PASS |
| tt | 3.6 | 0 | high | 1.6 | 3.614 | 1 | 0 | PASS |
| tt | 3.6 | 0 | low | 1.95 | 4.703 | 1 | 0 | PASS |
| tt | 3.6 | 100 | high | 1.6 | 3.324 | 1 | 0 | PASS |
| tt | 3.6 | 100 | low | 1.95 | 4.408 | 1 | 0 | PASS |
| ss | 3.0 | 0 | high | 1.6 | 3.512 | 1 | 0 | PASS |
| ss | 3.0 | 0 | low | 1.95 | 4.688 | 1 | 0 | PASS |
| ss | 3.0 | 100 | high | 1.6 | 3.272 | 1 | 0 | PASS |
| ss | 3.0 | 100 | low | 1.95 | 4.363 | 1 | 0 | PASS |
| ss | 3.6 | 0 | high | 1.6 | 3.599 | 1 | 0 | PASS |
| ss | 3.6 | 0 | low | 1.95 | 4.696 | 1 | 0 | PASS |
| ss | 3.6 | 100 | high | 1.6 | 3.295 | 1 | 0 | PASS |
| ss | 3.6 | 100 | low | 1.95 | 4.384 | 1 | 0 | PASS |
| ff | 3.0 | 0 | high | 1.6 | 3.531 | 1 | 0 | PASS |
| ff | 3.0 | 0 | low | 1.95 | 4.703 | 1 | 0 | PASS |
| ff | 3.0 | 100 | high | 1.6 | 3.3 | 1 | 0 | PASS |
| ff | 3.0 | 100 | low | 1.95 | 4.39 | 1 | 0 | PASS |
| ff | 3.6 | 0 | high | 1.6 | 3.576 | 1 | 0 | PASS |
| ff | 3.6 | 0 | low | 1.95 | 4.715 | 1 | 0 | PASS |
| ff | 3.6 | 100 | high | 1.6 | 3.364 | 1 | 0 | PASS |
| ff | 3.6 | 100 | low | 1.95 | 4.441 | 1 | 0 | PASS |
| sf | 3.0 | 0 | high | 1.6 | 3.535 | 1 | 0 | PASS |
| sf | 3.0 | 0 | low | 1.95 | 4.696 | 1 | 0 | PASS |
| sf | 3.0 | 100 | high | 1.6 | 3.311 | 1 | 0 | PASS |
| sf | 3.0 | 100 | low | 1.95 | 4.386 | 1 | 0 | PASS |
| sf | 3.6 | 0 | high | 1.6 | 3.687 | 1 | 0 | PASS |
| sf | 3.6 | 0 | low | 1.95 | 4.733 | 1 | 0 | PASS |
| sf | 3.6 | 100 | high | 1.6 | 3.392 | 1 | 0 | PASS |
| sf | 3.6 | 100 | low | 1.95 | 4.461 | 1 | 0 | PASS |
| fs | 3.0 | 0 | high | 1.6 | 3.5 | 1 | 0 | PASS |
| fs | 3.0 | 0 | low | 1.95 | 4.68 | 1 | 0 | PASS |
| fs | 3.0 | 100 | high | 1.6 | 3.259 | 1 | 0 | PASS |
| fs | 3.0 | 100 | low | 1.95 | 4.355 | 1 | 0 | PASS |
| fs | 3.6 | 0 | high | 1.6 | 3.505 | 1 | 0 | PASS |
| fs | 3.6 | 0 | low | 1.95 | 4.684 | 1 | 0 | PASS |
| fs | 3.6 | 100 | high | 1.6 | 3.268 | 1 | 0 | PASS |
| fs | 3.6 | 100 | low | 1.95 | 4.363 | 1 | 0 | PASS |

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
