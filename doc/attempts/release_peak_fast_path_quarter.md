# Release peak: linear fast path at a quarter of the current

The fast path of the first attempt was run at a quarter of its idle current: `XMnf` 0.5/2 um (one eighth of `XMdb`, 0.25 uA) and `XMpf` 0.5/8 um, with `XMoff10` as before.

The runs were `signoff sim signoff/ldo.toml load_step` and `stability` with `--corner tt --schematic --samples 0` on a scratch copy of commit b7294ab with those devices added.

| Figure at tt, schematic | Without the path | With the path |
|---|---|---|
| Release peak | 1.9354 V | 1.9247 V |
| Release overshoot | 133.8 mV | 123.1 mV |
| Step undershoot | 180.1 mV | 169.9 mV |
| Step settling | 117.0 ns | 124.8 ns |
| `pm_heavy` (crossing) | 58.9 deg (54.7 MHz) | 51.5 deg (64.0 MHz) |
| `inner_pm_heavy` | 59.5 deg | 54.2 deg |
| `pm_light` | 57.5 deg | 65.8 deg |

The peak falls by about 1 mV for each 0.7 deg of 5 mA margin. The 45 to 80 mV that the extracted corners need (1.946 to 1.987 V) would cost more margin than the 48.4 deg of sf_cold holds. The path was not kept.
