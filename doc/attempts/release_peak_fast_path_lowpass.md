# Release peak: fast path at 1 uA behind a low-pass

The fast path of the first attempt (`XMnf` 2/2 um at 1 uA, `XMpf` 1/4 um, `XMoff10`) was fed from `sg` through a low-pass, a 95 um res_high_po (about 100 kohm) to the gate of `XMnf` with a 5 x 5 um MIM to ground, a pole near 30 MHz. It was meant to keep the path's gain for the 10 ns release and cut it at the 55 to 90 MHz of the 5 mA crossing.

The runs were `signoff sim signoff/ldo.toml load_step` and `stability` with `--corner tt --schematic --samples 0` on a scratch copy of commit b7294ab with those devices added.

| Figure at tt, schematic | Without the path | With the path |
|---|---|---|
| Release peak | 1.9354 V | 1.9222 V |
| Release overshoot | 133.8 mV | 120.2 mV |
| Step settling | 117.0 ns | 143.1 ns |
| `pm_heavy` (crossing) | 58.9 deg (54.7 MHz) | 43.3 deg (61.4 MHz) |
| `inner_pm_heavy` | 59.5 deg | 46.7 deg |
| `pm_light` | 57.5 deg | 77.1 deg |

The low-pass delays the path by as much as it cuts its gain, and its phase lag at the crossing costs more margin than the lower gain saves. The trade is worse than that of the quarter-current path. The path was not kept.
