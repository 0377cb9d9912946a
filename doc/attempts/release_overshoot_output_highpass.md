# Release overshoot: shunt fired through a high-pass on the output

A 50/0.5 um NMOS shunt from `vout`, driven through a current-mode sense that sees the output through a 0.5 pF, 30 kohm high-pass (15 ns), takes part of the excess charge after a release from 5 to 0.5 mA in 10 ns.

| Netlist | Run | Overshoot above the settled output |
|---|---|---|
| First circuit without a shunt, schematic, tt | `benches/load_step.sp` in development | 120 mV |
| First circuit with the shunt, schematic, tt | the same | 78 mV |
| First drawn core, extracted, tt / slow_cold / fast_hot / sf_cold | sign-off run of that drawing | 108 / 122 / 110 / 107 mV |
| Final core with a five-sigma idle margin, extracted, four corners | `signoff sim signoff/ldo.toml load_step` | 138 to 159 mV |

The shunt is kept, because it lowers the peak, but it cannot reach 54 mV. Its sense must clear a threshold set far enough above its idle point that mismatch never holds it on, and the shunt gate must then swing by 0.3 to 0.4 V, which the sense chain's current does in 1 to 4 ns.
