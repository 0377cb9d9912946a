# Light-load step: smaller Miller capacitor

The Miller plates were reduced from 29 to 26 um (4.1 pF instead of 5.1 pF), which speeds the loop at 0.1 mA and the return of node `a` after a release.

The runs were `signoff sim signoff/ldo.toml light_step` at tt and fast_hot and `stability` at fast_hot, with `--schematic --samples 0`, on a scratch copy of commit 3f89836 with the changed core.

| Figure | Before | After |
|---|---|---|
| `light_step_settle` at tt | 296 ns | 277 ns |
| `light_step_settle` at fast_hot | 386 ns | 371 ns |
| `light_release_peak` at tt | 1.946 V | 1.945 V |
| `pm_light` at fast_hot | 45.9 deg | 38.5 deg |

The loop that settles the release to 0.1 mA crosses near 5 MHz, gm/Cm of the control device, so settling within 200 ns after a 4.9 mA release would need that crossing about twice as high, and the light-load margin at fast_hot, set by the same ratio against the output pole at 0.1 mA, falls under the locked 45 deg long before. The change was not kept.
