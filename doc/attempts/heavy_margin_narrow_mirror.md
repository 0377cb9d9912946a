# Heavy-load margin with mismatch: gain mirror at half width

The gain mirror `XMp1`, `XMp2` was drawn at half its width (1/0.5 and 4/0.5 um instead of 2/0.5 and 8/0.5 um), which halves the capacitance on `m1` and raises the threshold spread of the pair by the square root of two.

The runs were `signoff sim signoff/ldo.toml stability --corner slow_cold --schematic --samples 40` on a scratch copy of commit 0459c95 with the changed core, then `stability` (the rows' own corners and samples) and `load_step --samples 0` on the extracted core of the same change in the worktree, before it was committed. The release figures of commit 0459c95 come from `load_step --samples 0` on its own extracted core.

| Figure | Commit 0459c95 | Mirror at 1/0.5 and 4/0.5 um |
|---|---|---|
| `pm_heavy` at slow_cold over 40 samples, schematic | 40.8 to 64.0 deg, sigma 4.8 deg | 52.9 to 68.7 deg, sigma 3.3 deg |
| `pm_heavy_mismatch`, 45 samples, extracted | 40.5 deg at slow_cold | 53.0 deg at slow_cold |
| `inner_pm_heavy_mismatch`, 45 samples, extracted | 41.2 deg at slow_cold | 46.2 deg at slow_cold |
| Mirror ratio at 5 mA, slow_cold, schematic | 4.31 | 3.66 |
| `release_peak`, extracted, five corners | 1.9391 to 1.9646 V | 1.9451 to 1.9699 V |
| `step_undershoot`, extracted, five corners | 186.7 to 213.2 mV | 198.1 to 228.6 mV |
| `step_settle` at sf_cold, extracted | 175.4 ns | 185.4 ns |

The kit's models give the 1 um finger of `XMp1` more current per width than the 4 um `XMp2`, so the ratio fell from 4.31 to 3.66. Part of the margin therefore came from less gain, as with the longer source resistor (heavy_margin_gain_resistor), and the release peak rose by 3 to 7 mV at every corner. The change was not kept as it stood. `XMp2` at 4.7 um (heavy_margin_narrow_mirror_full_ratio) overshot the other way, and 4.3 um was kept.
