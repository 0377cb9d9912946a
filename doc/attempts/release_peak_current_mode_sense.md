# Release peak: current-mode sense

The high-pass of `XCc` and `XRhp` was replaced with a low-impedance input. `XCc` took the output into node `d`, held still by a flipped voltage follower: `XMfa`, a common-gate native NMOS (4/1 um, gate on `db`), and `XMfm` (2/2 um), with `XMfb` feeding `xf`, the drain of `XMfa` and the gate of `XMfm`, from `pb`. `XMsg` took its gate from `xf`, so it added a multiple of the capacitor's current, the output's slope times `XCc`, to its idle current. The sense mirror, the sink and the ratio of 1.56 stayed as they were, so the threshold became a slope. The design review has its reading (Reading of the current-mode sense, cases 67 to 73). A first follower with a 16/1 um NMOS as `XMfa` held `d` at 0.12 V, where `XMfm` was in triode, and `XMsg` idled at 5.5 uA at tt and the shunt at 131 uA at slow_cold (case 68), so the native device was used.

The runs were `signoff sim signoff/ldo.toml quiescent` and `load_step` with `--schematic --samples 0` on a scratch copy of commit 7cbe7f0 with those devices, at tt unless the table says otherwise. The last two rows also widen the copy that recharges node `a` while the shunt conducts (`XMni` to 6/1 and 12/1 um, `XMpi1` and `XMpi2` to 8/1 and 16/1 um), after case 73 was added to the reading (commit 5ca49f5).

| Sizing | Release peak | Shunt at 10 ns | Shunt charge in the recovery |
|---|---|---|---|
| Present core (commit 7b0332a) | 1.9365 V (fs_hot 1.9716 V) | 0.05 mA | 0.14 pC |
| `XCc` 0.1 pF, follower at 1 uA, `XMsg` 8/2 um | 1.9541 V | 0.002 mA | 0.03 pC |
| `XCc` 0.37 pF, follower at 3.4 uA, `XMsg` 2/2 um | 1.9601 V (at 25 ns) | 0.94 mA | 0.05 pC |
| The same, recharge copy at 1/17 of the shunt | 1.9332 V (at 24 ns) | 0.72 mA | 0.04 pC |
| The same, recharge copy at 1/8 of the shunt | 1.9221 V (fs_hot 1.9811 V) | | 0.03 pC (fs_hot 0.02 pC) |

At 1 uA the follower crosses near 75 MHz with 60 fF on `xf`, so `XMsg` followed the slope about 5 ns late, and 0.1 pF gave only 1.2 uA. At 3.4 uA with a 1:1 sense device the follower was fast, the shunt reached 1 mA 10 ns after the edge (against 8.8 ns for 0.7 V on its gate and 0.5 mA at 12 ns before) and held the output near 1.91 V from 10 to 16 ns. The sense then let go as the output stopped rising, while `gp` was still low, and the output rose again to a later and higher peak. Pushing node `a` harder while the shunt conducts lowered the tt peak by 14 mV, but raised the fs_hot peak by 10 mV, and the margins were not taken. The sense was not kept.
