# Shunt idle current: lower clamp with a larger minimum load

The weaker clamp of the first attempt (`XMcl` 1/2 um) was combined with a minimum load `XMbl` of 24 uA instead of 14 uA, to replace the shunt's bleed at 100 C with a bias current from the core's bank.

The runs were `signoff sim signoff/ldo.toml stability` at fast_hot and `quiescent` at tt, both nominal with `--schematic`, on a scratch copy of commit 3f89836 with the changed core.

| Figure | Before | After |
|---|---|---|
| `pm_light` at fast_hot | 45.9 deg | 41.0 deg |
| `quiescent` at tt | 183.5 uA | 191.4 uA |

The bank's current rises with temperature about as `ib_core` does, by about a quarter from 27 to 100 C, while the shunt's subthreshold bleed grows several times over. A load large enough to stand in for the bleed at fast_hot would take the quiescent current with mismatch over its 200 uA row at tt. The change was not kept.
