# Light-load margin: larger minimum load

The minimum load `XMbl` on `vout` was raised from 14 to 24 uA (24/2 um in the core's bank), which raises the output pole at 0.1 mA.

The runs were `signoff sim signoff/ldo.toml stability`, `quiescent` and `light_step` with `--schematic --samples 0` on a scratch copy of commit 3f89836 with the changed core.

| Figure | Before | After |
|---|---|---|
| `pm_light` at fs, 3.6 V, 100 C, low passives | 39.8 deg | 41.8 deg |
| `pm_light` at fast_hot | 45.9 deg | 47.8 deg |
| `light_step_undershoot` at fs_hot | 293.6 mV | 289.6 mV |
| `quiescent` at tt | 183.5 uA | 192.3 uA |

Ten microamperes buy about 2 deg. The 6 deg that fs_hot needs would take about 30 uA more, and the quiescent current with mismatch already reaches 194.8 uA at tt against its 200 uA row. The change was not kept.
