# Light-load step: smaller recharge of the Miller capacitor

The copy of the shunt current that pushes node `a` up while the shunt conducts (`XMpi2`) was halved (1/1 um instead of 2/1 um), so that node `a` overshoots less on a release to 0.1 mA and the pass device turns back on sooner.

The runs were `signoff sim signoff/ldo.toml light_step` at tt and fast_hot with `--schematic --samples 0`, on a scratch copy of commit 3f89836 with the changed core.

| Figure | Before | After |
|---|---|---|
| `light_step_settle` at tt | 296 ns | 299 ns |
| `light_step_settle` at fast_hot | 386 ns | 390 ns |
| `light_release_peak` at tt | 1.946 V | 1.946 V |

After the release the pass device is off, and the output falls back at the 0.1 mA load's rate of about 1 V/us. Node `a` returns only as fast as the control sink discharges the Miller capacitor, and the output then dips about 60 mV under its settled value before the loop, which crosses near 5 MHz at 0.1 mA, catches it. The recharge current is not what holds `a` up. The change was not kept.
