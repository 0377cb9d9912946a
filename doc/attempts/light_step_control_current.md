# Light-load step: larger control current

The control sink `XMsa` was raised from 16 to 20 uA, which discharges the Miller capacitor faster after a release and raises the loop's crossing at 0.1 mA.

The runs were `signoff sim signoff/ldo.toml light_step` at tt, fast_hot and the crossing fs, 3.6 V, 100 C, low passives, with `--schematic --samples 0`, on a scratch copy of commit 3f89836 with the changed core.

| Figure | Before | After |
|---|---|---|
| `light_step_settle` at tt | 296 ns | 282 ns |
| `light_step_settle` at fast_hot | 386 ns | 373 ns |
| `light_release_peak` at tt | 1.946 V | 1.975 V |
| `light_step_undershoot` at fs_hot | 293.6 mV | 290.9 mV |

Settling gains 14 ns of the 100 to 200 ns it misses by, while the peak rises by 30 mV and the light-load margin, which the same current sets, falls (review case 21: 8 and 12 uA gave the larger margins). The change was not kept.
