# Heavy-load margin with mismatch: wider gain mirror

The gain mirror `XMp1`, `XMp2` was drawn at twice the width with the same length (4/0.5 and 16/0.5 um instead of 2/0.5 and 8/0.5 um), which cuts the threshold spread of its pair by the square root of two.

The runs were `signoff sim signoff/ldo.toml stability --corner slow_cold --schematic --samples 40` on commit 0459c95 and on a scratch copy of it with the changed core. A change of width keeps the order of the mismatch draws, so each sample is the same die in both runs.

| Figure, slow_cold, schematic | Commit 0459c95 | Wider mirror |
|---|---|---|
| `pm_heavy`, nominal | 55.8 deg | 50.6 deg |
| `pm_heavy` over 40 samples | 40.8 to 64.0 deg, sigma 4.8 deg | 33.5 to 60.4 deg, sigma 5.8 deg |
| Samples under 45 deg | 1 | 6 |
| `inner_pm_heavy` over 40 samples | 43.8 to 61.9 deg | 35.5 to 63.6 deg |
| 5 mA crossing, nominal | 48.4 MHz | 45.5 MHz |

At 5 mA the mirror carries about 2.3 uA, and `m1` sees only the 1/gm of `XMp1`, near 39 kohm, so every femtofarad on `m1` lowers a pole that already sits close to the crossing (10 fF added on `m1` takes 4.6 deg from the nominal margin). The wider mirror doubles its gate capacitance. The margin then falls more steeply with the mirror's ratio, and the spread grew although the ratio spreads less. The change was not kept.
