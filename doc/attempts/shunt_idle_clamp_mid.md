# Shunt idle current: clamp halfway

The clamp `XMcl` was set between the present device and the first attempt (1.5/1.5 um), so that `s` parks about 30 mV lower.

The runs were `signoff sim signoff/ldo.toml quiescent` and `stability` at fast_hot, nominal with `--schematic`, on a scratch copy of commit 3f89836 with the changed core.

| Figure | Before | After |
|---|---|---|
| `shunt_idle` at fast_hot, nominal | 10.4 uA | 1.4 uA |
| `pm_light` at fast_hot | 45.9 deg | 40.6 deg |

Even a small part of the bleed taken away costs the light-load margin at fast_hot more than it can spare. The shunt's idle current and the locked light-load margin at fast_hot cannot both be met with this control current and Miller capacitor, whose ratio sets the light-load crossing (attempts on the light-load margin). The change was not kept.
