# Heavy-load margin with mismatch: larger gain mirror

The gain mirror `XMp1`, `XMp2` was drawn at twice the area with the same W/L (2.83/0.71 and 11.3/0.71 um instead of 2/0.5 and 8/0.5 um), which cuts its ratio's spread by the square root of two (design review, case 24).

The runs were `signoff sim signoff/ldo.toml stability` with `--schematic`, at slow_cold with the rows' 15 mismatch samples and nominal at sf, 3.6 V, 0 C, high passives and at fast_hot, on a scratch copy of commit 3f89836 with the changed core.

| Figure | Before | After |
|---|---|---|
| `pm_heavy` at slow_cold, nominal | 55.4 deg | 52.7 deg |
| `pm_heavy_mismatch` at slow_cold, worst of 15 | 46.7 deg | 46.5 deg |
| spread of `pm_heavy` over the samples | 46.7 to 61.6 deg | 46.5 to 57.6 deg |
| `pm_heavy` at sf, 3.6 V, 0 C, high passives | 42.8 deg | 42.6 deg |
| `pm_light` at fast_hot | 45.9 deg | 46.5 deg |

At 5 mA the mirror carries about 2.7 uA, in weak inversion, where its ratio spreads with the threshold difference alone and the capacitance on `m1` grows with the area. The spread narrowed, but the lower pole at `m1` took as much from the nominal margin, and the worst sample did not move. The change was not kept.
