# Light-load margin: Miller capacitor a third larger

The three plates of `XCm1` to `XCm3` were joined by a fourth of the same size (6.8 pF instead of 5.1 pF), and the wake boost `XMwk` was raised from 20 to 28 uA so that the wake ramp kept its slope.

The runs were `signoff sim signoff/ldo.toml stability` and `load_step` with `--schematic --samples 0` on a scratch copy of commit 3f89836 with the changed core, at fast_hot, slow_cold, sf_cold and the crossing fs, 3.6 V, 100 C, low passives, `vccd` 1.6 V (now the corner fs_hot).

| Figure | Before | After |
|---|---|---|
| `pm_light` at fs, 3.6 V, 100 C, low passives | 39.8 deg | 49.0 deg |
| `pm_light` at fast_hot | 45.9 deg | 55.4 deg |
| `pm_heavy` at sf, 3.6 V, 0 C, high passives | 42.8 deg | 42.8 deg |
| `step_settle` at sf_cold | 171 ns | 232 ns |
| `light_step_undershoot` at fs_hot | 293.6 mV | 296.7 mV |

The margin at 0.1 mA comes back, but the settling after the 0.5 to 5 mA step misses its 200 ns row. After the undershoot the output returns with the time constant Cm/gm of the control device, about 40 ns with 5.1 pF, and 1% settling takes about 4.6 of them. A third more capacitance stretches the tail by a third. The change was not kept.
