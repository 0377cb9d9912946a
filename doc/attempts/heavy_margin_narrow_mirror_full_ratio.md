# Heavy-load margin with mismatch: narrow gain mirror at its full ratio

`XMp1` stayed at 1/0.5 um and `XMp2` was widened from 4 to 4.7/0.5 um, to bring the mirror's ratio back from 3.66 to the 4.31 of the 2/0.5 and 8/0.5 um pair (heavy_margin_narrow_mirror).

The runs were `signoff sim signoff/ldo.toml stability` (the rows' own corners and samples) and `load_step --samples 0` on the extracted core in the worktree on top of commit 0459c95, before the change was committed.

| Figure, extracted | Commit 0459c95 | `XMp2` 4/0.5 um | `XMp2` 4.7/0.5 um |
|---|---|---|---|
| `release_peak`, five corners | 1.9391 to 1.9646 V | 1.9451 to 1.9699 V | 1.9326 to 1.9569 V |
| `step_undershoot`, five corners | 186.7 to 213.2 mV | 198.1 to 228.6 mV | 173.7 to 198.2 mV |
| `pm_heavy` at slow_cold / sf_cold | 51.7 / 47.7 deg | 57.9 / 56.6 deg | 51.1 / 49.8 deg |
| 5 mA crossing at slow_cold | 44.8 MHz | 43.0 MHz | 48.6 MHz |
| `inner_pm_heavy` at tt / slow_cold | 53.2 / 51.1 deg | 53.4 / 50.4 deg | 42.1 / 43.2 deg |
| `inner_pm_heavy_mismatch`, 45 samples | 41.2 deg | 46.2 deg | 37.5 deg, 26 samples under 45 deg |
| `pm_heavy_mismatch`, 45 samples | 40.5 deg | 53.0 deg | 47.9 deg |

The faster `m1` lets the full ratio raise the 5 mA crossing above that of commit 0459c95, which lowers the release peak by 6 to 8 mV, but the driver loop with the output loop closed then crosses at 103 to 126 MHz at tt and slow_cold with 42 to 43 deg. The change was not kept.
