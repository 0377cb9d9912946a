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

At 1 uA the follower crosses near 75 MHz with 60 fF on `xf`, so `XMsg` followed the slope about 5 ns late, and 0.1 pF gave only 1.2 uA. At 3.4 uA with a 1:1 sense device the follower was fast, the shunt reached 1 mA 10 ns after the edge (against 8.8 ns for 0.7 V on its gate and 0.5 mA at 12 ns before) and held the output near 1.91 V from 10 to 16 ns. The sense then let go as the output stopped rising, while `gp` was still low, and the output rose again to a later and higher peak. Pushing node `a` harder while the shunt conducts lowered the tt peak by 14 mV, but the fs_hot peak stayed high, because the threshold, 0.56 times the follower's current over the capacitor, is about 1.6 times higher where `ib_core` is.

The capacitor was then enlarged to lower the threshold, on the same scratch copy at the five corners.

| Sizing, schematic | tt | slow_cold | fast_hot | sf_cold | fs_hot | Worst recovery charge |
|---|---|---|---|---|---|---|
| `XCc` 0.5 pF | 1.9047 V | 1.9170 V | 1.9216 V | 1.9007 V | 1.9399 V | 1.33 pC (slow_cold) |
| The same, `XMds` 0.42/1 um | 1.9024 V | 1.9157 V | 1.9170 V | 1.8980 V | 1.9376 V | 1.79 pC, settling 293 ns (slow_cold) |
| `XCc` 0.5 pF, `XMkc` 6/1 um | 1.9064 V | 1.9186 V | 1.9241 V | 1.9022 V | 1.9424 V | 1.05 pC (slow_cold) |
| `XCc` 0.45 pF, `XMkc` 6/1 um | 1.9106 V | 1.9204 V | 1.9335 V | 1.9042 V | 1.9512 V | 0.48 pC (slow_cold) |
| `XCc` 0.48 pF, `XMkc` 6/1 um (drawn, later withdrawn) | 1.9084 V | 1.9195 V | 1.9284 V | 1.9031 V | 1.9465 V | 0.73 pC (slow_cold) |

The threshold is lowest at slow_cold, where `ib_core` is lowest, so the recovery fires the shunt there first, and highest at fs_hot, where the release peak is highest. The capacitor trades one against the other at about 9 mV of fs_hot peak for 0.5 pC of slow_cold charge. The last sizing was committed (commit e468b75) and drawn (commit 0ed8e44, DRC clean, LVS matched), and `signoff sim signoff/ldo.toml load_step` and `stability --corner tt,slow_cold,fast_hot,sf_cold,fs_hot --samples 0` were run on its extracted core.

| Figure, extracted core | tt | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Release peak, replica park alone (commit 583b0ec) | 1.9528 V | 1.9597 V | 1.9735 V | 1.9501 V | 1.9894 V |
| Release peak, current-mode sense | 1.9522 V | 1.9650 V | 1.9699 V | 1.9554 V | 1.9856 V |
| Shunt charge in the step recovery | 0.32 pC | 4.82 pC | 0.06 pC | 0.29 pC | 0.14 pC |
| Step settling | 136 ns | 254 ns | 125 ns | 175 ns | 127 ns |
| `pm_heavy` | | | | 48.0 deg | |

The drawing adds 37 fF on `xf` and 61 fF on `d`, which slow the follower about threefold, so at slow_cold the shunt fired only 14 ns after the edge, after the peak, and then took 3.5 mA and pulled the output down to 1.72 V 25 ns after the edge. The step's fall pulls `d` down through the capacitor and cuts the follower off, and as it recovers `xf` overshoots its rest by about 0.1 V 60 ns after the step, which fired the shunt for 0.3 mA during the recovery at slow_cold. The sense broke `step_settle` and `shunt_recovery_charge` there and did not lower the peak, so the netlist and the drawing were returned to the replica park alone (commit 94b45ce). The sense was then redrawn on a scratch copy, with `XMfb` moved into the shunt row beside the sense mirror so that `xf` needs no spine, and `d` taken to the capacitor's top plate. That cut the wiring to 14 fF on `xf` and 43 fF on `d` (DRC clean, LVS matched), and the same `load_step` run on its extracted core gave the figures below.

| Figure, redrawn extracted core | tt | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Release peak | 1.9416 V | 1.9555 V | 1.9599 V | 1.9457 V | 1.9747 V |
| Shunt charge in the step recovery | 0.05 pC | 0.30 pC | 0.03 pC | 0.05 pC | 0.03 pC |
| Step settling | 200 ns | 341 ns | 115 ns | 234 ns | 208 ns |

The peak fell by 4 to 14 mV against the replica park alone, but the settling broke `step_settle` at four corners, so that sizing was not committed. With the recharge copy back at a seventeenth of the shunt (`XMni` 6/1 um, `XMpi1` and `XMpi2` 8/1 um) the redrawn sense was committed (commit 8854a12), and `signoff sim signoff/ldo.toml` with `load_step`, `stability`, `wake`, `light_step` and `quiescent --corner tt,slow_cold,fast_hot,sf_cold,fs_hot --samples 0` was run on its extracted core.

| Figure, extracted core of commit 8854a12 | tt | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Release peak | 1.9394 V | 1.9533 V | 1.9571 V | 1.9441 V | 1.9718 V |
| Release overshoot | 137.9 mV | 150.0 mV | 157.3 mV | 151.4 mV | 160.6 mV |
| Shunt charge in the step recovery | 0.06 pC | 0.47 pC | 0.03 pC | 0.06 pC | 0.04 pC |
| Step settling | 125 ns | 167 ns | 98 ns | 175 ns | 97 ns |
| `pm_light`, `pm_heavy` | 60.0, 58.0 deg | 70.3, 51.7 deg | 41.8, 68.1 deg | 70.1, 47.7 deg | 40.9, 70.1 deg |

With 15 mismatch samples at tt, slow_cold and fast_hot the release peak is 1.924 to 1.976 V (1.939 to 1.986 V with the replica park alone), the shunt idles at 0.09 to 0.52 uA over 15 samples at each of the five corners, and the step settles in at most 182 ns. This sense lowers the peak by 6 to 18 mV against the replica park alone and keeps the rows that the park met, except that its 2.6 uA take the quiescent current at tt sample 6 to 201.1 uA, but the release peak stays over 1.908 V at every corner. A follower fast enough on the drawn wiring needs more current, and its threshold, which follows that current, a larger capacitor, while the sense must also hold the shunt until `gp` has risen instead of letting go with the slope.

The sense was then merged with the hot load (commit 0459c95) and run with the rows' mismatch samples on the extracted core (`signoff sim signoff/ldo.toml load_step quiescent stability`). In one of 15 samples at slow_cold it fired during the recovery from the 0.5 to 5 mA step for 16 pC, and that sample settled in 222 ns against the 200 ns of `step_settle_mismatch`, because its threshold slope at slow_cold (3.9 mV/ns) lies under the recovery's 5 mV/ns. Its idle ratio at fast_hot (1.50) is also only 4.5 standard deviations of its chain. It was therefore not kept (commit d8cf30a), and the high-pass sense with the replica park and a sink of 25/2 um stands in its place.
