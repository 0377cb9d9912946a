# Shunt idle current: clamp parks the shunt gate lower

The native clamp `XMcl`, which parks the shunt gate `s` below the shunt's threshold, was made weaker (1/2 um instead of 2/1 um), so that it needs a larger gate-source voltage for its idle current and parks `s` about 60 mV lower.

The runs were `signoff sim signoff/ldo.toml quiescent` with the row's 15 mismatch samples and `stability` nominal, both at fast_hot with `--schematic`, on a scratch copy of commit 3f89836 with the changed core.

| Figure | Before | After |
|---|---|---|
| `shunt_idle` at fast_hot, nominal | 10.4 uA | 0.6 uA at most |
| `shunt_idle` at fast_hot, worst of 15 | 22.1 uA (extracted) | 0.62 uA |
| `pm_light` at fast_hot | 45.9 deg | 39.2 deg |

The shunt's idle current at 100 C acts as a load of 6 to 22 uA on the output, and it raises the output pole at 0.1 mA. Without it the light-load margin at fast_hot falls under the locked 45 deg. The change was not kept.
