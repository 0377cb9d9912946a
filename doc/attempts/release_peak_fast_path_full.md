# Release peak: linear fast path into the gain mirror at 1 uA

An NMOS `XMnf` (2/2 um, half of `XMdb`) on `m1` beside `XMn1`, with its gate on the high-passed sense node `sg`, drew about 1 uA at rest, and `XMpf` (1/4 um, a copy of the sense bias PMOS) returned that current to `m1`. `XMoff10` held `sg` at ground while `wd` was high. A rise of the output lifts `sg`, and the gain mirror multiplies the added current by four into `e`.

The runs were `signoff sim signoff/ldo.toml load_step` and `stability` with `--corner tt --schematic --samples 0` on a scratch copy of commit b7294ab with the three devices added (the netlist that b7294ab left uncommitted).

| Figure at tt, schematic | Without the path | With the path |
|---|---|---|
| Release peak | 1.9354 V | 1.9034 V |
| Release overshoot | 133.8 mV | 101.2 mV |
| Step undershoot | 180.1 mV | 144.9 mV |
| Step settling | 117.0 ns | 143.1 ns |
| `pm_heavy` (crossing) | 58.9 deg (54.7 MHz) | 27.5 deg (89.5 MHz) |
| `inner_pm_heavy` | 59.5 deg | 33.7 deg |
| `pm_light` (crossing) | 57.5 deg (5.5 MHz) | 83.5 deg (7.6 MHz) |

The path is linear for small signals. Above the high-pass corner near 10 MHz its gain from the output to `e` is close to that of node `a`, so it nearly doubles the loop gain at 5 mA and moves the crossing from 55 to 90 MHz, into the poles of `e` and `gp`. The path was not kept. The extracted core would add about 18 mV to the peak.
