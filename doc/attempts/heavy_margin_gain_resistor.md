# Heavy-load margin: less gain in the gain stage

The source resistor `XRs` of the gain stage was lengthened from 33.5 to 40 kohm, which lowers the gain from `a` to `e` by about 13% and with it the 5 mA crossing.

The runs were `signoff sim signoff/ldo.toml stability` and `load_step` with `--schematic --samples 0` on a scratch copy of commit 3f89836 with the changed core.

| Figure | Before | After |
|---|---|---|
| `pm_heavy` at sf, 3.6 V, 0 C, high passives | 42.8 deg | 51.7 deg |
| `pm_heavy` at slow_cold | 55.4 deg | 60.7 deg |
| `inner_pm_heavy` at slow_cold | 57.7 deg | 65.1 deg |
| `pm_light` at fast_hot | 45.9 deg | 42.9 deg |
| `step_settle` at sf_cold | 171 ns | 185 ns |
| `step_undershoot` at fast_hot | 216 mV | 244 mV |

The gain that sets the 5 mA crossing also sets the output pole at 0.1 mA, which the gain stage multiplies. Lowering it moves the light-load margin at fast_hot under the locked 45 deg. The change was not kept.
