# Follower loop core and level shifter

## Loop

The `fvf_core` cell holds the regulation loop. The pass device `XMpass` is a 360/0.5 um g5v0d10v5 PMOS in 24 fingers, which carries 5 mA with 1.2 V across it at slow_cold when its gate is 1.55 V below `vin`. The control device `XMc` (40/3 um in 32 fingers of 1.25 um, 120 um2) has its source on `vsense`, its gate on `vctrl` and its drain on node `a`, where `XMsa` sinks 16 uA. At that current it runs at a gm/I of about 8 per volt at tt, and `XMsa` can slew node `a` against the Miller capacitor at about 3 mV/ns after a load step. Three 29 x 29 um MIM plates (`XCm1` to `XCm3`, 5.1 pF) form the Miller capacitor from `vsense` to `a`.

The gain stage is a degenerated native NMOS (`XMn1` with 33.5 kohm in its source) feeding a PMOS mirror of gain four (`XMp1` 2/0.5 um, `XMp2` 8/0.5 um) into a 26 kohm res_high_po load at node `e`. The native device keeps `a` inside the headroom of the control device. The stage is non-inverting, with a gain near 3 from `a` to `e`, and the 26 kohm load keeps the pole at `e` near 220 MHz. At light load `e` sits highest, and the load then carries about 50 uA, the largest share of the quiescent current. The first 22.5 kohm load carried 60 uA.

A PMOS flipped voltage follower drives `gp`. `XMf1` (42/0.5 um in three fingers) follows `e`, `XMsx` sinks 52 uA from its drain `x`, and `XMf2` (3/1 um) supplies `gp` from `vin`. The follower holds `gp` one source-gate voltage above `e` with a low output impedance, and `XMf2` can pull `gp` up far harder than its idle current. The follower is wide so that its source-gate voltage stays small at sf and 0 C, where `gp` must reach its lowest level for 5 mA at 3.0 V. Once the follower enters triode, `x` follows `gp`, so `gp` cannot fall below `vin` less the source-gate voltage that `XMf2` needs for 52 uA. `XMf2` is 1 um long to keep that floor well under the 5 mA level with mismatch. It is 3 um wide so that at 0.1 mA, where the follower carries the sink current with little source-gate voltage, `x` stays high enough to hold `XMsx` out of triode. At 2 um, `x` fell to 0.16 V at fs, 3.0 V, 100 C with low passives, against a saturation voltage of 0.23 V, and the row `driver_sink_headroom` now holds `x` at 0.3 V or more. Below the pull-up's floor, `gp` cannot fall below one follower source-gate voltage above `e` at zero, which sets the floor at sf, 3.0 V and 0 C. The tile current that the production test allows beside the test load follows from both floors (datasheet, Application). A 12 kohm resistor and a 1.5 pF MIM capacitor in series (`XRz`, `XCz`) from `x` to `vin` damp the driver loop, as described below.

Every current comes from the 3.8 uA that enters `ib_core` through the diode `XMnb` (4/2 um). The bank holds the control sink `XMsa`, the replica's sink `XMrs`, the driver sink `XMsx`, the shunt's sense bias and sink and the wake boost. `XMbl`, where a 14 uA minimum load from the bank once stood, is now a dummy tied to `vss`, which keeps the places of the bias row. A four-unit output of the bank differs from its unit by 3.3% of current (one sigma in the kit's mismatch model). Units of 4/4 um halve that, but they double the gate charge on `ib_core`, which the bias must supply before the driver sink can pull the pass gate down, and the wake at sf_cold then took 976 to 1041 ns instead of 740 to 810 ns.

The output's minimum load is the hot load `XMhl1` and `XMhl2`, two 420/1 um PMOS diodes in series across `vout`. They run deep in weak inversion, so they draw 2.9 uA at tt and 146 uA at fs_hot, and they raise the light-load output pole only at the hot end, where the control current is highest (Light-load margin and settling).

Note that res_high_po is about 350 ohm per square at tt in the PDK's ngspice models, so the 26 kohm load is 25 um long at w = 0.35.

## Driver loop

`XMf1`, node `x`, `XMf2` and `gp` form a local loop inside the regulation loop. A rise of `gp` raises the follower current into `x`, and `XMf2` then pulls `gp` back down. Its gain is highest near 100 MHz, close to the 5 mA crossing of the regulation loop. Without `XRz` and `XCz` it falls through unity with 30 deg at tt and 5 mA, and `gp` rang at about 117 MHz after a load step. The series RC loads `x` with 12 kohm above a few megahertz, which lowers the loop gain where it crosses unity without adding a low-frequency pole.

The `stability` bench (`measure/loop_bench.py`) measures this loop by Tian's method at a break between the follower's source and `gp`, in a copy of the netlist that it edits by connectivity (the p-channel device whose gate is `e` and whose source is on `gp`), so the same bench serves the schematic and the extracted core. It runs the break twice:

- With the output loop opened by a single-pole follower from `vout` to `vsense`, which keeps the operating point. The ratio is then low-pass with one crossing.
- With the output loop closed. The ratio is then band-pass, below unity at low frequency where the output loop holds `gp`, and the angle from -1 is taken at every crossing, rising or falling.

The smaller of the two is printed as `inner_pm_light_deg` and `inner_pm_heavy_deg`. With the output loop opened, the ratio gains phase between 1 and 100 kHz through the paths that reach the follower's gate from the output, so a margin above 180 deg is folded back to the angle from -1.

The figures below were taken before the bias reference, the bank and the gain-stage resistors were resized, and the sign-off run gives the present ones. They are from `signoff sim signoff/ldo.toml stability --corner C --schematic` at each corner, on the schematic with the wide devices split into their drawn fingers. The Layout section gives the same figures on the extracted core.

| Figure | tt | slow_cold | fast_hot | sf_cold |
|---|---|---|---|---|
| Regulation loop margin at 0.1 / 5 mA | 52.0 / 61.4 deg | 62.6 / 59.4 deg | 48.9 / 69.5 deg | 64.7 / 57.2 deg |
| Regulation loop crossing at 0.1 / 5 mA | 5.2 / 54 MHz | 5.5 / 49 MHz | 4.6 / 45 MHz | 5.6 / 46 MHz |
| Driver loop, output loop open, 0.1 / 5 mA | 121.1 / 127.4 deg | 129.0 / 130.5 deg | 133.9 / 118.3 deg | 130.5 / 131.1 deg |
| Driver loop, output loop closed, 5 mA | 67.1 deg | 63.3 deg | 91.3 deg | 60.2 deg |

At 0.1 mA the closed ratio stays below unity at every corner, so the open ratio alone sets the light-load driver margin.

## Release shunt

A release from 5 to 0.5 mA needs `gp` to rise by about 0.45 V, so node `a` must rise by 0.17 V, and most of that comes from the output through the Miller capacitor. The output therefore overshoots however fast the driver is. The shunt `XMsh` (50/0.5 um NMOS from `vout`) takes part of the excess charge.

The shunt senses the output through a 0.5 pF capacitor `XCc` and a 30 kohm resistor `XRhp` to a diode reference, a 15 ns high-pass. `XMsg`, twice the reference diode, idles at 4 uA and feeds a mirror of gain 3.3 into node `s`. `XMso` sinks 1.76 times the mirrored idle current from `s` at tt (1.58 times at fast_hot, its lowest), so the shunt conducts only once the output has risen fast enough to lift that current by more than five standard deviations of the chain (Idle margin). The native clamp `XMcl` parks `s` below the shunt threshold, which saves the time to charge the shunt gate from ground (Park). The excess over the threshold flows into the diode `XMds`, one hundredth of the shunt, so `s` stays a low-impedance node and the shunt path adds no integrator to the loop. A copy of that current (`XMni`, `XMpi1`, `XMpi2`) pushes node `a` up while the shunt conducts, which recharges the Miller capacitor faster than the control device alone.

### Park

The park follows the shunt's own threshold. `XMpk` (1/16 um, from `pb`) feeds about 0.25 uA into a stack of `XMkc`, three fingers of the size of `XMcl`, on `XMkr`, one 5/0.5 um finger of the shunt, and `XMcl` takes its gate from the top of the stack, `pk`. At rest `XMcl` carries the sink's excess over the mirrored sense current, about 7 uA, so `s` sits below the replica's gate by the difference of the two native source-gate voltages, and the shunt idles at a fixed fraction of the replica's current density over process and temperature. The first park took `XMcl`'s gate from the sense diode `db` and held `s` near 0.54 V at every corner, while the shunt's threshold falls by about 0.2 V from slow_cold to fast_hot.

| Corner | tt | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Shunt idle, park on `db` | 0.59 uA | 0.07 uA | 10.4 uA | 1.84 uA | 0.87 uA |
| Shunt idle, replica park, `XMkc` 2/1 um | 0.49 uA | 0.37 uA | 0.87 uA | 0.49 uA | 0.58 uA |
| Shunt idle, replica park, `XMkc` 6/1 um, current-mode sense (not kept) | 0.22 uA | 0.16 uA | 0.41 uA | 0.22 uA | 0.25 uA |
| Shunt idle, replica park with the hot load and `XMso` 25/2 um | 0.30 uA | 0.24 uA | 0.49 uA | 0.35 uA | 0.28 uA |

The first and last rows are from `signoff sim signoff/ldo.toml quiescent --corner C --schematic --samples 0`, on commit b7294ab and on the design as it stands, and the others from the same bench on the extracted cores of commits 583b0ec and 8854a12. The current-mode sense's sink carries more of its excess through the clamp, so `XMkc` was widened to hold the park. With 15 mismatch samples at each corner the shunt idled at 0.18 to 1.19 uA on the extracted core of commit 583b0ec (worst fast_hot sample 3), and idles at 0.09 to 0.52 uA on that of commit 8854a12 (worst fast_hot sample 12). A bias of 0.5 uA into the stack put the shunt at 1.0 to 2.4 uA over the corners (1.6 uA at fast_hot with a copy of `XMcl` twice as wide), so the stack runs at half that current. The stack adds 0.25 uA, and the quiescent current at tt was 183.5 uA (195.9 uA in the worst of 15 samples). With the current-mode sense it was 186.1 uA. As the design stands, with the hot load and the wider sink, the shunt idles at 0.13 to 0.79 uA over 75 samples on the extracted core (worst fast_hot sample 11), and the quiescent current at tt is 176.6 uA (181.5 uA in the worst of 20 samples).

### Idle margin

The shunt stays off while the mirrored sense current is below the sink's. Mismatch moves the ratio of the two, and a sample in which the mirror wins holds `s` on and the shunt idles at hundreds of microamperes, as one sample of the first drawing did (502 uA). Each pair in the chain was simulated alone in the kit's mismatch model (200 pairs at its own current, separate instances), and the ratio of the sink to the mirror output must exceed one by at least five standard deviations of the whole chain.

| Pair | Devices | Sigma of the current ratio |
|---|---|---|
| Sense mirror | `XMp4` 1/2 um, `XMp5` 4/2 um, 4 uA | 3.3% |
| Sense device and its diode | `XMsg` 8/2 um, `XMdb` 4/2 um, 2 uA | 4.7% |
| Sense bias mirror | `XMpb`, `XMpg` 2/4 um, 2 uA | 2.6% |
| Sense bias sink | `XMsb` 2/2 um against `XMnb` 4/2 um | 4.9% |
| Shunt sink | `XMso` 25/2 um against `XMnb` | 3.2% (measured at 22/2 um) |
| Whole chain, root sum of squares | | 8.6% |

The ratio of the sink to the mirror output moves with process and temperature, because the sense mirror's two widths differ, and it is lowest at the hot corners. With `XMso` at 22/2 um it was 1.56 at tt but 1.42 at fast_hot and 1.45 at fs_hot, about four standard deviations there. `XMso` is therefore 25/2 um, and the ratio is 1.76 at tt, 1.92 at slow_cold, 1.58 at fast_hot, 1.79 at sf_cold and 1.64 at fs_hot (schematic operating points of the quiescent bench, sink current over the mirrored current of `XMp5`), so ln of the ratio is 5.3 times 8.6% at fast_hot and at least 5.8 times at the other corners. The first sense mirror was 1/0.5 and 4/0.5 um, whose ratio alone spread by 16%, so its margin of 1.4 was about two standard deviations. The narrow PMOS do not improve with width at 0.5 um, only with length.

The row `shunt_idle` reads the shunt's current at 0.1 and 5 mA in every mismatch sample at every corner, through a copy of the shunt driven with its gate and drain voltages, because the extracted core renames its devices. It is about 0.3 uA at tt.

The margin costs speed. The longer mirror and the larger threshold let the output rise further before the shunt conducts, so the release peak rose from 1.907 to about 1.95 V on the extracted core at slow_cold. The shunt's bleed of about 10 uA at fast_hot, which had held the light-load margin there, is gone with the replica park, and the hot load now holds that margin (Light-load margin and settling).

### Charge during a step recovery

The recovery from the 0.5 to 5 mA step rises at up to about 5 mV/ns, which the 15 ns high-pass turns into tens of millivolts on `sg`. The row `shunt_recovery_charge` holds the shunt's charge above its settled 5 mA idle, over the 300 ns after the step, at 1 pC (10 mV on the 100 pF). The `load_step` bench reads it through a copy of the shunt driven with its gate and drain voltages, as `shunt_idle` does, and prints no value if a window falls outside the run.

| Corner | tt | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Shunt charge in the recovery, park on `db` | 0.21 pC | 0.07 pC | 2.50 pC | 0.65 pC | 0.46 pC |
| Settled shunt current at 5 mA, park on `db` | 0.58 uA | 0.07 uA | 10.2 uA | 1.75 uA | 0.89 uA |
| Shunt charge in the recovery, replica park | 0.13 pC | 0.21 pC | 0.26 pC | 0.16 pC | 0.23 pC |
| Settled shunt current at 5 mA, replica park | 0.49 uA | 0.37 uA | 0.87 uA | 0.49 uA | 0.57 uA |
| Shunt charge in the recovery, current-mode sense | 0.06 pC | 0.47 pC | 0.03 pC | 0.06 pC | 0.04 pC |
| Settled shunt current at 5 mA, current-mode sense | 0.22 uA | 0.16 uA | 0.41 uA | 0.22 uA | 0.25 uA |
| Shunt charge in the recovery, replica park, hot load, `XMso` 25/2 um | 0.05 pC | 0.06 pC | 0.07 pC | 0.06 pC | 0.05 pC |

The figures come from `signoff sim signoff/ldo.toml load_step --corner C --samples 0` on the extracted cores of commits b7294ab, 583b0ec and 8854a12, and, for the last row, from the `load_step` rows of the design as it stands (extracted core), where the 45 mismatch samples of `shunt_recovery_charge_mismatch` read 0.01 to 0.47 pC. With the park on `db`, the same bench with the corners moved to 100 C read 1.35 to 3.24 pC at tt, slow_cold and sf_cold, because the shunt fired during the recovery wherever it idled near conduction. With the replica park it read 0.20 to 0.52 pC there, and with the current-mode sense 0.04 to 0.16 pC. The current-mode sense fires on the slope alone, and its threshold is lowest at slow_cold and sf_cold, where `ib_core` is lowest, so the recovery charge is largest there. With mismatch it fired for 16 pC in one of 15 samples at slow_cold and stretched that sample's settling to 222 ns, which is why it is not kept (Release speed).

### Release speed

The release is slower than its edge suggests. On the schematic at tt the output has risen by 9 mV 2 ns after the edge, 32 mV at 4 ns and 118 mV at 10 ns, and it peaks 12 ns after the edge, as the 10 ns load ramp ends. The pass gate must rise by 0.40 V to carry 0.5 mA and has risen by 0.21 V at 10 ns. Node `a` follows the output through the Miller capacitor, so during the ramp the gain stage and the driver see the output's own rise as their input, with a gain from `a` to `gp` of about 1.8. Holding the peak near 100 mV above a 1.80 to 1.81 V setting needs about twice that gain for the length of the ramp, or about 3.6 uA more drawn from `m1` within a few nanoseconds. The shunt meanwhile passes 0.7 V on its gate 8.8 ns after the edge, so it takes little of the excess before the peak.

Five release paths were tried on the schematic at tt, each in a development run of `load_step` and `stability` with `--schematic --samples 0` on a scratch copy of commit b7294ab. None was kept, and each has its record in `doc/attempts`.

| Path | Release peak | `pm_heavy` | Step settling |
|---|---|---|---|
| None (present core) | 1.9354 V | 58.9 deg | 117.0 ns |
| NMOS on `m1` with its gate on `sg`, 1 uA | 1.9034 V | 27.5 deg | 143.1 ns |
| The same at 0.25 uA | 1.9247 V | 51.5 deg | 124.8 ns |
| The same at 1 uA behind a 30 MHz low-pass | 1.9222 V | 43.3 deg | 143.1 ns |
| NMOS on `m1` with its gate on the shunt gate `s` | 1.9338 V | | 117.7 ns |
| PMOS charge amplifier of gain four ahead of a replica PMOS into `e` | 1.9356 V | | 117.1 ns |

A path that is linear for small signals adds its gain to the loop's at the 5 mA crossing, so the peak falls by about 1 mV for each 0.7 deg of heavy-load margin, and the 40 to 80 mV that the extracted corners need would cost more margin than sf_cold holds (48.4 deg). A path behind a threshold adds no small-signal gain, but it acts only once its node has cleared a five-sigma threshold and slewed, which the shunt's chain does 8 to 9 ns after the edge. What remains is a path whose gain is small at rest and large for a rise of a few tens of millivolts, that is, voltage gain ahead of an exponential device whose idle point a replica sets. The charge amplifier tried for that closed its own loop near 10 MHz at 2 uA, and it needs about ten times that current to follow the release, which the quiescent budget does not hold.

The sense chain itself is slow at the start of a release. With the replica park, on the schematic at tt, `XMsg` has gained 1.3 uA (35%) 4 ns after the edge and 2.7 uA at 6 ns, and the mirrored current crosses the sink's 19.5 uA only about 7 ns after the edge. The shunt carries 0.05 mA at 10 ns, 0.5 mA at the peak 12 ns after the edge and 1.5 mA at 16 ns, after the peak. The recovery from the step meanwhile lifts `sg` by up to 30 mV over about 100 ns, and the mirrored current reaches 18.5 uA of the sink's 19.5 uA, so at tt the threshold sits only just above the recovery. A faster sense therefore needs a better ratio between the release's signal and the recovery's as well as a lower threshold.

Two more senses were tried, each with its reading in the design review before it was simulated, in development runs on the schematic on scratch copies of commits 9bb256b and 7cbe7f0, and the second also drawn and run on its extracted core. Neither is in the netlist.

| Sense | Release peak at tt | At fs_hot | Shunt charge in the recovery at tt |
|---|---|---|---|
| Present core with the replica park (commit 7b0332a) | 1.9365 V | 1.9716 V | 0.14 pC |
| Sink gated from the sense diode through a low-pass, ratio near 1.3, 5 ns high-pass | 1.9667 V | 2.0123 V | 0.013 pC |
| Current-mode sense through a flipped voltage follower, 0.37 pF, 3.4 uA | 1.9601 V | | 0.05 pC |
| The same, with the recharge copy on node `a` at 1/8 of the shunt | 1.9221 V | 1.9811 V | 0.03 pC |
| The same with 0.48 pF | 1.9084 V | 1.9465 V | 0.15 pC (0.73 pC at slow_cold) |
| The same, extracted core (commit 0ed8e44) | 1.9522 V | 1.9856 V | 0.32 pC (4.82 pC at slow_cold) |
| The same redrawn with 14 fF on `xf`, extracted core (scratch copy) | 1.9416 V | 1.9747 V | 0.05 pC, with the settling at 200 to 341 ns |
| Replica park alone, extracted core (commit 583b0ec) | 1.9528 V | 1.9894 V | 0.13 pC |
| The redrawn sense with the recharge copy at 1/17 of the shunt, extracted core (commit 8854a12, not kept) | 1.9394 V | 1.9718 V | 0.06 pC (0.47 pC at slow_cold) |
| Replica park with the hot load and `XMso` 25/2 um, extracted core (the design as it stands) | 1.9570 V | 1.9861 V | 0.05 pC |

A shorter high-pass separates the recovery from the release but takes the release's early sense with it, because the capacitor's current then runs on into the sense diode. A current-mode sense reads the slope itself and fires the shunt to 1 mA 10 ns after the edge, but it lets go as soon as the shunt has stopped the rise, while `gp` is still low, and the output then climbs to a later peak. A copy of the shunt current that lifts node `a` while the shunt conducts mends that on the schematic (1.903 to 1.947 V over the corners), but its threshold follows `ib_core`, so the recovery fires it first at slow_cold, and on its first drawing (37 fF on `xf`, 61 fF on `d`) its follower was about three times slower, fired after the peak and overshot as it recovered from the step's fall. Drawn again with `xf` inside the shunt row, and with the recharge copy at a seventeenth of the shunt so that the loop settles, it lowers the extracted peak by 6 to 18 mV (1.939 to 1.972 V) and shortens the settling after the 5 to 0.1 mA release to 105 to 242 ns (from 324 to 447 ns). With mismatch, though, the current-mode sense fired during the step recovery in one of 15 samples at slow_cold (16 pC, and 222 ns of settling against `step_settle_mismatch`), because its threshold slope at slow_cold (3.9 mV/ns) lies under the recovery's 5 mV/ns, and its idle ratio at fast_hot was 1.50, 4.5 standard deviations of its chain. It gained 6 to 18 mV on a row that it still missed by 31 to 64 mV, so the design keeps the high-pass sense with the replica park, and its sink `XMso` was widened to 25/2 um to hold five standard deviations at the hot corners (Idle margin). That costs 4 to 6 mV of peak against the park alone (1.953 to 1.986 V at the five corners, 1.944 to 1.991 V over 45 samples). A release path that meets the row must fire on the slope within about 5 ns and then hold the shunt, or push the loop, until `gp` has risen, with an idle margin that no small ratio of mirrors carries. The release rows therefore stay open with their figures.

## Light-load margin and settling

At 0.1 mA the return ratio has two poles at low frequency and the zero wz = gm/Cm of the control device `XMc`, so the margin is close to atan(wc/wz), less a few degrees from the poles at `e` and `gp`. The crossing wc follows the output pole wo = A gm/CL of the pass device. If both devices ran in weak inversion, wo/wz would reduce to A Iload Cm / (Ictl CL), with no temperature in it, and the margin would follow the light load over the control current. The operating points of the `stability` bench at 0.1 mA show that neither device is in weak inversion, where gm/I would be near 1/(n Vt), about 28 per volt at 27 C.

| At 0.1 mA, schematic, commit 706925b | tt | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `ib_core` | 3.59 uA | 2.73 uA | 5.64 uA | 2.64 uA | 5.92 uA |
| Control current, `XMc` | 14.3 uA | 11.0 uA | 22.3 uA | 9.9 uA | 24.2 uA |
| gm/I of `XMc` | 7.8 /V | 9.1 /V | 5.7 /V | 9.6 /V | 5.4 /V |
| gm of `XMc` | 112 uS | 100 uS | 128 uS | 96 uS | 130 uS |
| gm/I of `XMpass` | 15.9 /V | 17.0 /V | 13.4 /V | 17.0 /V | 13.4 /V |
| gm of `XMpass` | 2.08 mS | 2.10 mS | 2.08 mS | 2.10 mS | 2.00 mS |

From tt to fs_hot the control current rises 1.70 times but its transconductance only 1.16 times, because gm/I falls as the current and the temperature rise, and the transconductance of the pass device at 0.1 mA hardly moves. The low capacitor corner lowers Cm as well, so wz rises while the crossing falls from 5.2 to 4.4 MHz, and the margin falls from 60.5 to 41.3 deg on the extracted core. Near wz every degree costs load current. An ideal current added to the output at fs, 3.6 V, 100 C with low passives (schematic, release shunt's gate grounded) gave 39.3, 42.2 and 45.6 deg for 0, 20 and 45 uA, about 7 uA a degree. The minimum load from the bank (14 uA at tt, 21 uA at fs_hot) paid its full current at tt for a share of that.

The settling row binds at other corners. After the 0.5 to 5 mA step the output returns with the tail Cm/gm of `XMc`, about 46 ns at tt, and this rise edge is the slower one at the cold corners with high capacitors (175.5 ns at sf_cold, 166.5 ns at slow_cold), where gm is lowest. At the hot corners the rise edge settles in 97 to 98 ns, and the slower edge is the release to 0.5 mA (175.1 ns at fast_hot, 182.5 ns at fs_hot, 196.2 ns at fs, 3.6 V, 100 C with typical passives). The pass device stops on the release, and the output falls back from its 160 to 176 mV overshoot at the light load over 100 pF before the loop takes over at its light-load crossing. The margin therefore asks for a large Cm/gm at the hot end, the rise edge for a small one at the cold end, and the hot release recovers faster with a larger light load. A control current that is a fixed function of temperature moves both ends together, and it was not built.

A light load that rises steeply with temperature separates the rows. It lifts wo only at the hot end, leaves gm/Cm and so the cold rise edge untouched, and shortens the hot release. The hot load `XMhl1`, `XMhl2` (two 420/1 um PMOS diodes in series from `vout`, the lower one in a well on its own source) runs deep in weak inversion at about 0.9 V a device, so its current rises about thirteen times from 27 to 100 C at tt, and it is largest with fast PMOS, where the margin is lowest. It replaces the minimum load from the bank, and it leaves `ib_core`, the control current and its transconductance as they were (the operating points at commit 6ef95d7 read the figures of the table above to 0.01 uA).

| Hot load at 0.1 mA, schematic, commit 6ef95d7 | tt | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `XMhl1` current | 2.9 uA | 0.3 uA | 75.8 uA | 0.1 uA | 146 uA |
| Minimum load `XMbl` before | 12.8 uA | 9.8 uA | 19.9 uA | 9.1 uA | 21.4 uA |

The hazards of this route are its spread and its weakest corner. With slow PMOS at 100 C it draws least of the hot corners (about 21 uA for ss at 100 C, from a testbench of the pair alone at 1.8 V), and its current changes by about 1.4 times for 50 mV of output at 100 C. Its devices are large (420 um2 each), so their mismatch is small beside that of the bank.

| Figure, extracted core | tt | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| `pm_light` before | 60.5 deg | 70.5 deg | 48.3 deg | 71.6 deg | 41.3 deg |
| `pm_light` after | 58.5 deg | 68.4 deg | 64.8 deg | 69.7 deg | 70.5 deg |
| `pm_light`, shunt gate grounded, before | 60.0 deg | | 41.6 deg | | 40.7 deg |
| `pm_light`, shunt gate grounded, after | 58.0 deg | | 59.1 deg | | 70.0 deg |
| Light-load crossing before / after | 5.20 / 4.90 MHz | 5.63 / 5.24 MHz | 4.72 / 5.67 MHz | 5.84 / 5.43 MHz | 4.44 / 6.27 MHz |
| `pm_light_mismatch`, 15 samples, before | | | 46.0 to 49.9 deg | | 40.2 to 42.0 deg |
| `pm_light_mismatch`, 15 samples, after | | | 62.6 to 67.5 deg | | 69.1 to 73.0 deg |
| `pm_heavy` before / after | 58.2 / 58.3 deg | 51.9 / 52.0 deg | 67.8 / 68.8 deg | 48.4 / 48.4 deg | 69.8 / 71.4 deg |
| `inner_pm_light` before / after | 134.1 / 133.6 deg | 109.4 / 116.2 deg | 115.2 / 115.8 deg | 100.7 / 105.0 deg | 112.6 / 113.7 deg |
| `inner_pm_heavy` before / after | 52.2 / 53.1 deg | 50.4 / 51.0 deg | 68.6 / 69.4 deg | 49.4 / 50.0 deg | 72.4 / 73.1 deg |
| `step_settle` before | 124.7 ns | 166.5 ns | 175.1 ns | 175.5 ns | 182.5 ns |
| `step_settle` after | 124.9 ns | 166.6 ns | 162.9 ns | 175.5 ns | 161.2 ns |
| `step_undershoot` before / after | 186.1 / 186.5 mV | 194.9 / 195.3 mV | 217.2 / 211.2 mV | 199.5 / 199.8 mV | 225.2 / 212.9 mV |

The before figures come from commit 706925b. The after figures come from commit c2ea6c6 by `signoff sim signoff/ldo.toml stability load_step --corner C --samples 0`, and from commit 6ef95d7, whose drawing differs only in the width of two tracks of the hot load, by `stability --corner fast_hot,fs_hot --samples 15`. The rows with the shunt's gate grounded come from the same runs' decks with the ten shunt fingers of the extracted netlist taken to `vss`, which removes what the present shunt bleeds below its threshold (10.4 uA at fast_hot, 0.9 uA at fs_hot and 0.6 uA at tt in the schematic operating point). At fs, 3.6 V, 100 C with typical passives the step now settles in 123.9 ns (rise edge, commit 6ef95d7) instead of 196.2 ns (release edge), from `load_step` through a limits file outside the project that adds that crossing as a corner, and on the schematic the light-load margin at 100 C with low passives is 52.7 and 53.4 deg at tt (3.6 and 3.0 V, 44.7 and 45.6 deg before) and 48.2 and 48.8 deg at ss (45.3 and 46.0 deg before), 50.0 and 46.1 deg at tt and ss with the shunt's gate grounded.

`python3 crossings/crossings.py --bench stability --process fs` and `--process tt` at commit f510a98 (schematic) meet every row at all sixteen crossings. The light-load margin at 100 C with low passives is 66.2 and 67.2 deg at fs and 52.7 and 53.4 deg at tt (3.6 and 3.0 V), against 39.9, 41.4, 44.7 and 45.6 deg in the last crossing run. The lowest light-load margin is now at 0 C with low passives, 48.4 deg at fs and 49.0 deg at tt, both at 3.6 V (49.3 and 51.9 deg before), because the minimum load from the bank no longer helps there. The driver loop's light-load margin at those two crossings fell from 134.4 and 133.3 deg to 82.6 and 84.1 deg. At sf, 3.6 V, 100 C with low passives the light-load margin falls under 45 deg on the schematic (43.95 deg), and the seven other crossings of sf meet every stability row (`python3 crossings/crossings.py --bench stability --process sf` on commit b1e9071). The crossings of ss and ff were not run.

A release from 5 to 0.1 mA turns the pass device fully off. The output falls back from its peak only at the rate of the light load on 100 pF, while node `a` returns at the control current over Cm. The output then dips about 60 mV under its setting some 240 ns after the edge, and the loop, which crosses near 5 MHz, settles it in 300 to 420 ns. Settling within 200 ns would need that crossing about twice as high, which the light-load margin forbids at the cold corners. With the hot load (commit f510a98, extracted core) this settling reads 342, 358, 241, 357 and 218 ns at tt, slow_cold, fast_hot, sf_cold and fs_hot, against 330, 341, 418, 338 and 447 ns before, so the hot corners gain and the others lose up to 19 ns without the bank's load, and the release peak reads 1.959 to 1.992 V, against 1.959 to 2.003 V.

## Heavy-load margin over mismatch

At 5 mA the gain stage runs at its lowest current. The follower holds `e` one source-gate voltage under `gp`, near 0.28 V at slow_cold, so `XRe` carries about 10 uA and the mirror's input `XMp1` about 2.3 uA, with a gm/I of about 11 per volt. Node `m1` then sees only the 1/gm of `XMp1`, about 39 kohm with the 2/0.5 um device of commit 0459c95, and its pole sits close enough to the 5 mA crossing that 10 fF added on `m1` took 4.6 deg from the nominal margin at slow_cold on the schematic (10 fF on `e` took 3.5 deg).

The mirror's ratio is also the stage's largest mismatch, because `XMp1` has 1 um2 of gate and the kit gives the g5v0d10v5 PMOS 12 mV um of threshold spread. The loop holds `e`, and with it the current of `XMp2`, so a sample whose ratio is high has less current in `XMp1`. Its gain from `a` to `e` rises and its pole at `m1` falls, and both move the 5 mA crossing toward the poles at `m1`, `e` and `gp`. In 40 samples at slow_cold on the schematic of commit 0459c95 the margin spread with a sigma of 4.8 deg, and a fit over the thresholds of the core's devices gave 0.31 deg/mV for `XMp1` and -0.27 deg/mV for `XMp2`, 4.0 and 1.7 deg of that sigma, with 0.9 deg left for every other device. The worst sample (sample 10, 40.8 deg, crossing 57.4 MHz against 48.4 MHz) has `XMp1` 40 mV off its nominal threshold and a ratio of 7.7 against 4.3. The devices merged with the release shunt take no part. Grounding the gate of the recharge copy `XMni` moved that sample's margin by 0.0 deg and the nominal one by 0.1 deg, and grounding the shunt's gate by 0.2 and 0.3 deg.

On the extracted core of commit 0459c95 the margin at slow_cold is 51.7 deg nominal and spreads with a sigma of 4.4 deg over 40 samples (40.5 to 59.9 deg, four samples under 45 deg). Between one sample in ten and one in fifteen falls under the row, so a row of 15 samples passes between one time in five and one in three. The worst samples of 47.1 and 45.2 deg in the earlier rounds were such passes. The merge moved the draw of `XMp1`, because mismatch is drawn in device order and the hot load stands ahead of it in the netlist, and the spread itself did not change.

A mirror at about half the width (`XMp1` 1/0.5 um, `XMp2` 4.3/0.5 um) halves the capacitance on `m1`, and the margin then falls far less steeply with the ratio, while twice the width did the opposite (doc/attempts, heavy_margin_wide_mirror). On the core of commit 0459c95 it took the worst of 45 samples of `pm_heavy_mismatch` from 40.5 to 50.5 deg, but the faster `m1` took 2 to 5 deg from the driver loop's margin at the cold corners and tt (`inner_pm_heavy` 47.0 deg at slow_cold, five of 45 samples under 45 deg). With `XMp2` at 4/0.5 um the kit's narrow-finger current lowers the ratio to 3.66. On the core as it stands that variant read `pm_heavy_mismatch` 50.4 deg worst, but `inner_pm_heavy_mismatch` 39.3 deg, `shunt_recovery_charge_mismatch` 6.1 pC in one sample at slow_cold, a release peak up to 1.994 V and `step_settle` 185.1 ns at sf_cold (`signoff sim signoff/ldo.toml stability load_step quiescent`, rows' own corners and samples, extracted core). Each width trades the spread of the 5 mA margin against the driver loop and the release (heavy_margin_narrow_mirror, heavy_margin_narrow_mirror_full_ratio), none met every row in the runs made, and the mirror stays at 2/0.5 and 8/0.5 um.

On the core as it stands (mirror at 2/0.5 and 8/0.5 um, extracted core of commit d8cf30a) the rows' own 45 samples read `pm_heavy_mismatch` 46.9 deg and `inner_pm_heavy_mismatch` 45.6 deg worst, both at slow_cold sample 1, so both rows are met. With the spread above, about one die in ten to fifteen at slow_cold falls under 45 deg at 5 mA, so these samples meet the rows without margin. Mismatch samples at sf_cold fall under 45 deg as well. Of 40 samples there, 10 fall under it at 5 mA (41.9 deg worst) and 5 fall under it in the driver loop at 5 mA (43.2 deg worst) (`signoff sim signoff/ldo.toml stability --corner sf_cold --samples 40` on commit b1e9071, extracted core). The same samples are drawn in every run of the same netlist, so the verdict repeats, but a change of netlist that moves the draws can turn it.

| Figure, extracted core | Commit 0459c95 | Mirror at 1/0.5 and 4.3/0.5 um on commit 0459c95 |
|---|---|---|
| `pm_heavy` at tt, slow_cold, fast_hot, sf_cold, fs_hot | 58.0, 51.7, 69.1, 47.7, 71.8 deg | 60.5, 54.9, 71.1, 53.5, 72.8 deg |
| 5 mA crossing at tt, slow_cold, sf_cold | 51.5, 44.8, 42.3 MHz | 51.4, 45.6, 41.9 MHz |
| `pm_heavy_mismatch`, 45 samples | 40.5 deg at slow_cold sample 14 | 50.5 deg at slow_cold sample 14 |
| `pm_heavy` at slow_cold over mismatch | sigma 4.4 deg (40 samples) | sigma 2.8 deg (15 samples) |
| `inner_pm_heavy` at tt, slow_cold, fast_hot, sf_cold, fs_hot | 53.2, 51.1, 69.8, 50.2, 73.2 deg | 48.2, 47.0, 64.6, 48.5, 65.8 deg |
| `inner_pm_heavy_mismatch`, 45 samples | 41.2 deg at slow_cold sample 14, 2 samples under 45 deg | 41.4 deg at slow_cold sample 14, 5 samples under 45 deg |
| `pm_light` at tt, fast_hot, fs_hot | 58.1, 59.4, 70.2 deg | 58.2, 59.4, 70.7 deg |
| `pm_light_mismatch`, 60 samples | 56.3 deg | 55.9 deg at tt sample 15 (58.1 deg at fast_hot, 69.4 deg at fs_hot) |
| `release_peak` at tt, slow_cold, fast_hot, sf_cold, fs_hot | 1.9391, 1.9532, 1.9525, 1.9440, 1.9646 V | 1.9392, 1.9505, 1.9536, 1.9432, 1.9640 V |
| `step_settle`, five corners | 97.1 to 175.4 ns (sf_cold) | 97.0 to 178.2 ns (sf_cold) |
| `step_undershoot`, five corners | 186.7 to 213.2 mV | 186.4 to 214.0 mV |
| `shunt_recovery_charge`, five corners | 0.03 to 0.48 pC | 0.03 to 0.49 pC |
| `quiescent` at tt | 176.4 uA | 177.1 uA |
| `quiescent_mismatch` at tt, 20 samples | 183.7 uA | 184.7 uA at sample 6 |

The figures come from `signoff sim signoff/ldo.toml stability` with the rows' own corners and samples, `stability --samples 0`, `load_step --samples 0` and `quiescent --corner tt` with and without its samples, on the extracted core of commit 0459c95 (its mismatch rows from the run that found the regression) and on that of the change. The sigma at slow_cold of commit 0459c95 comes from `stability --corner slow_cold --samples 40`. The driver loop's margin is the price. With the output loop closed it crosses near 100 MHz at slow_cold and 125 MHz at tt, and the faster `m1` takes 2 to 5 deg from its nominal margin at the cold corners and tt, so `inner_pm_heavy_mismatch` keeps its worst sample (41.4 deg) and now has five samples under 45 deg instead of two. With `XMp2` at 4/0.5 um that row was met on commit 0459c95 (46.2 deg worst) at the cost of the release peak, but not on the core as it stands (39.3 deg).

## Budgets

The quiescent current at tt is taken at 0.1 mA, where it is highest, from device currents in a transient of the `quiescent` bench's circuit (schematic core, tt) averaged over the same window as the bench. Its total equals the bench's figure on the extracted core (183.3 uA before, 173.7 uA after).

| Share at tt, 0.1 mA | Devices | Before | After |
|---|---|---|---|
| Bias reference, with `ib_core` and `ib_comp` | `bias_reference` | 6.3 uA | 6.3 uA |
| Control current | `XMc`, `XMsa` | 14.3 uA | 14.3 uA |
| Replica and `vset` ladder | `XMrs`, comparator ladder | 3.0 uA | 3.0 uA |
| Minimum load | `XMbl` | 12.8 uA | 0 |
| Hot load | `XMhl1`, `XMhl2` | 0 | 2.9 uA |
| Gain stage, input and load | `XMp1`, `XMp2`, `XRe` | 60.0 uA | 60.3 uA |
| Driver | `XMf2`, `XMsx` | 47.0 uA | 47.0 uA |
| Release sense, clamp and shunt | `XMpb` to `XMp5`, `XMcs`, `XMsh` | 27.4 uA | 27.4 uA |
| Window comparators | `window_comparator` on `vin` | 9.7 uA | 9.7 uA |
| Output ladder | `window_comparator` on `vout` | 3.0 uA | 3.0 uA |
| Total, `quiescent` | | 183.3 uA | 173.7 uA |
| Worst of 20 samples, `quiescent_mismatch` | | 198.4 uA | 181.4 uA |

At 5 mA the total is 159.2 uA before and 149.3 uA after, because the gain stage's load then carries 29 uA. The worst sample falls further than the nominal figure because the minimum load followed the spread of `ib_core`. The before column comes from commit 706925b and the after column from commit 6ef95d7, with `signoff sim signoff/ldo.toml quiescent --corner tt --samples 20` for the last two rows. The release shunt's replica park and its sink widened to 25/2 um (Release shunt) then added 2.9 uA to the release share, and the bench reads 176.6 uA at tt on the extracted core of the design as it stands, 181.5 uA in the worst of 20 samples.

## Release overshoot

The row `release_overshoot` asks that the output peak no more than 54 mV above its settled value after a release from 5 to 0.5 mA in 10 ns, so that a part settled at 1.854 V still stays under 1.908 V. The figures below show why this loop cannot meet it within the quiescent limit.

While the load falls, the pass device keeps sourcing until the loop has raised `gp`, and the 100 pF takes the difference. If the pass current follows the load with a first-order lag of time constant tau, the excess charge is the step times tau, so 54 mV with a 4.5 mA step needs tau of at most 54 mV x 100 pF / 4.5 mA = 1.2 ns, a closed-loop bandwidth of about 130 MHz. The loop crosses at 45 to 54 MHz at 5 mA (tau near 3 ns, about 130 mV) and at about 5 MHz at 0.1 mA, and it slows as the load falls, so the estimate is a lower bound. Without a shunt the first circuit overshot by 120 mV at tt.

A crossing of 130 MHz at 5 mA needs 2.5 times the loop gain and a gate pole above 260 MHz, which with about 0.5 pF on `gp` asks for a driver output resistance of 1.2 kohm and an `e` node 2.5 times faster. The driver and the gain stage would need about 2.5 times their 52 and 50 uA, so the quiescent current would exceed 200 uA by about 150 uA.

A shunt must instead take the whole 4.5 mA within about 1 ns of the release. Its sense must first see the output rise far enough to clear a threshold five standard deviations above its idle point, about 15 mV of output for the weak-inversion sense device, which the release reaches after about 0.3 ns. The shunt gate must then move by 0.3 to 0.4 V with about 0.15 pF on it, which at the sense chain's 12 to 40 uA takes 1 to 4 ns. Doing it in 0.5 ns needs about 100 uA in the sense chain, half of the quiescent limit.

Three attempts are recorded in the design notes: a shunt fired through a high-pass on the output (120 to 78 mV on the first circuit at tt, 108 to 122 mV on the first drawn core, and about 140 to 150 mV with the five-sigma idle margin), a shunt driven from node `a`, which stayed on for 400 ns because `a` climbs while the Miller capacitor recharges, and a shunt driven from the pass gate, which oscillated with 10 mA peaks. The row is therefore marked out of reach and stays printed with its figure. The release peak itself (`release_peak`, 1.908 V) is open at about 1.95 V, because the idle margin of the shunt raised it.

## Wake

While `wake` and `ready` are both high, `XMwk` sinks 20 uA more from node `a`, and the output ramps at about 6 V/us at tt. The boost is smaller than the 35 uA planned for slow_cold, because `wake` from the window comparator falls about 40 ns after the output enters the window. With 52 uA the output ramped at 12 V/us and overshot to 1.98 V. With 20 uA every wake case stays under 1.81 V and within 0.67 us.

During the ramp the output couples into `vctrl` through the 0.36 pF of control gate, and the replica can only source current into `vctrl`. `XMwc` sinks 3 uA from `vctrl` while waking, so `vctrl` sits below its final value during the ramp and still approaches it from below afterwards.

The high-pass of the shunt sense sees the ramp as a 15 ns times slope offset, about 90 mV, and would fire the shunt at the end of every wake. `XMoff6` therefore holds `s` at ground while `wake` is high and for about 50 ns after it falls (`XMwdp`, `XMwdn`).

## Modes

While `ready` is low, `gp` and `x` are pulled to `vin`, `s` is held at ground, and the gain and sense mirrors are parked at `vin` so that they cannot multiply their leakage. Node `a` is shorted to `vsense` by `XMoff4`, so the Miller capacitor holds no charge when the loop restarts. `XMoff4` is an NMOS driven by the inverse of `ready`, so it opens when `ready` crosses the inverter threshold, well before `ready` rises far enough to release `gp` through `XMoff2`. `XMnen` and `XMcs` open the two native devices while the regulator is disabled, because both conduct at zero gate voltage.

Note that a re-enable is a full restart. The pass device stays off until `ready` rises, and node `a` must then be pulled from `vsense` down to its operating point by the sink and boost currents, so the output sags at the tile current for about 300 ns before it recovers from below. At 0.1 mA and tt it dips to about 1.42 V after 20 ns off and to about 1.22 V after 300 ns off (the `wake` bench), and both cases are back within 2% in less than 1 us of the enable edge.

## Level shifter

The `level_shifter` cell is a replica of four of the 32 control fingers (5/3 um, 15 um2) fed from `vset`. Its 2 uA sink `XMrs` sits in the core's bank beside the control sink `XMsa`, so the replica runs at the density of the control device with the matching of one bank, and `vctrl` sits one source-gate voltage below `vset`. While `ready` is low, `XMclamp` holds `vctrl` at ground, `XMdiode` opens the diode connection and `XMpark` ties the replica gate to `vset`, so `vset` supplies no current.

The diode switch and the park are driven by the node `dg` rather than by `ready`. The weak pull-up `XMdr` (0.42/10 um, gate at ground) raises `dg` from `ready` against about 25 fF of `XMdcap`, and takes about 20 ns to bring it half way at tt, while `XMdoff` pulls `dg` down as soon as `readyb` rises. After `ready`, the replica gate therefore falls from `vset` over about 10 ns, and the channel charge that it draws from `vset` is spread over that time. Driven straight from `ready`, the gate fell by 1.7 V in under 1 ns, and `vset` peaked at 62 to 67 uA at 3.6 V and 0 C with low passives in the crossing run on the schematic. On a disable, the park closes only once `dg` has opened the diode, so `vset` never feeds the clamp through both switches. The highest `vset` current now flows for about a nanosecond as `ready` falls, while the clamp discharges `vctrl` and the park recharges the replica gate.

| Highest `vset` current in a wake | tt | slow_cold | fast_hot | sf_cold | fs_hot | 40 crossings |
|---|---|---|---|---|---|---|
| Diode driven by `dg` | 22.5 uA | 19.6 uA | 27.9 uA | 22.8 uA | 24.5 uA | 17.0 to 33.5 uA |
| Diode driven by `ready` | 36.7 uA | 30.4 uA | 40.0 uA | 30.5 uA | 39.6 uA | 33.0 to 67.2 uA (run `crossings-a549fb6`) |

The corner figures of both rows come from `signoff sim signoff/ldo.toml wake --corner C --samples 0` on the present netlists, with the extracted core and the other blocks from their schematics. The crossing figures come from the same bench with `--schematic` at each crossing of the `wake` grid of `crossings/crossings.py`, with `vccd` at 1.6 V. Note that the extracted core lowers the peak. With the diode driven by `ready`, a development run of the same bench at the corner fs_hot moved to 0 C (fs, 3.6 V, low passives) read 47.1 uA on the extracted core, where the schematic crossing read 67.2 uA. The slower diode moves the wake times by a few nanoseconds and leaves the loop margins unchanged (`pm_light` 48.26 deg at fast_hot with either drive).

| Port | Use |
|---|---|
| `vset` | Replica source, 2 uA at tt, up to about 20 uA for about 10 ns after `ready` rises, and up to about 35 uA for about a nanosecond as it falls |
| `vctrl` | Replica drain and gate, to the control gate and the sink in the core |
| `ready` | Releases the clamp and, through `dg`, closes the diode |

## Layout

`layout/fvf_core.tcl` draws the core in Magic, placing the kit's device generators and wiring them with hand-placed metal. `make layout` writes the stream to `build/layout/fvf_core.gds` and the extracted netlist to `build/extracted/fvf_core.spice`, and `make plot` redraws the plot below from the stream. The configuration `signoff/fvf_core.toml` runs DRC (the kit's KLayout deck and Magic's rules), LVS and the phase margin at 5 mA on the extracted core, with the blocks around the core simulated from their schematics. The schematic `cells/fvf_core.spice` carries no wire loads of its own, because the extraction gives the wiring, so LVS reads it as it is. `signoff/ldo.toml` names the same stream for `fvf_core`, so every row there that binds the core (load step, stability and the model match) is simulated on the extracted core, and `signoff sim signoff/ldo.toml BENCH --schematic` runs the schematic instead. The stream must be built (`make layout`) before either configuration runs. On the present drawing, `signoff run signoff/fvf_core.toml --only drawn -j 1` passes DRC with both decks, LVS and extraction.

![Follower loop core layout](fvf_core_layout.png)

The cell is 127.3 x 156.8 um (19,962 um2). From the bottom, the rows hold the bias mirrors in two rows, the release shunt with its sense pair and sense mirror, the gain-stage input with the wake boost and its switches, the PMOS mirrors and off switches, the pass device with the driver follower and the resistors, the control device in two rows, and the hot load at the top. Each row has a channel of metal1 tracks below it. A net that leaves its channel runs on its own metal3 spine at the left edge, and the ports reach the top edge there. The three plates of Cm lie over the two bias rows, and `XCc` and `XCz` over the gain-stage and PMOS rows, on metal3 and metal4.

The nets that set the release peak and the loop's poles are kept off the spines:

- The drain of `XMn1` goes straight up to the mirror channel above it, and the drain of `XMp2` straight up to the follower's channel, so `m1` and `e` have no spine.
- The sense mirror `XMp4`, `XMp5` and its switch `XMoff8` stand in the shunt row between the sense pair and the shunt, so `m2` and `s` stay inside the shunt channel. `s` takes the channel's top track, next to its devices. The drains of the shunt sink `XMso`, which come up from the upper bias row, take the bottom track, and one jumper joins the two.
- The small devices on `s` (`XMni`, `XMoff5`, `XMoff6`, `XMcl`, `XMds`) stand together between the sense mirror and the shunt, and the shunt gate is tapped once. The park's replica stack (`XMkr`, `XMkc`) stands beside `XMcl` in the same row, and its bias `XMpk` beside `XMpg` in the PMOS row, with `pk` on its own spine.
- The replica sink `XMrs` reaches `vctrl` on a metal2 riser just left of the rows, which lands on the wake sink's `vctrl` track in the gain-stage channel. The `vctrl` spine therefore does not run down beside the `sg` and `vsense` spines.

The extracted wiring of the drawing of commit 583b0ec is 17 fF on `e`, 9 fF on `m1`, 31 fF on `s`, 11 fF on `m2`, 79 fF on `sg`, 68 fF on `x` and 104 fF on `vctrl`. A drawing of the current-mode sense (not kept) with `XMfb` in the PMOS row had 37 fF on `xf` and 61 fF on `d`, and its follower was about three times slower than on the schematic (Release speed). The `x` track runs along the 57 um of the driver sink's drains. The design notes give the figures of each step.

### Matching

| Group | Devices | How they are drawn |
|---|---|---|
| Control device | `XMc`, drawn as `XMca` and `XMcb` | 32 fingers of 1.25/3 um in two rows of 16, one above the other, all in the same orientation. Each row has its own ring on `vsense`, and its gate is tapped at both ends and in the middle |
| Bias mirrors | `XMnb` to `XMsa`, `XMrs`, `XMsx`, `XMso`, `XMbl`, `XMwk`, `XMsb`, `XMwc`, `XMwdn` | Two rows, one above the other, all 2 um long and in the same orientation, the wide outputs in fingers close to the 4 um of `XMnb` (`XMsx` 13, `XMsa` 4, `XMwk` 5, the dummy `XMbl` 5 of 2.8 um, and `XMso` 5 of 5 um). The upper row holds `XMsa`, `XMrs`, `XMnb`, `XMso`, `XMbl` and `XMwk` from the left, and the lower row `XMsx` under them, then `XMsb`, `XMwc` and `XMwdn` |
| Replica and control sinks | `XMrs` against `XMsa` | Side by side at the left end of the upper bias row, next to `XMnb` |
| Gain mirror | `XMp1`, `XMp2` | Side by side in one well |
| Shunt sense pair | `XMsg`, `XMdb` | `XMsg` in two 4/2 um fingers on either side of `XMdb` (4/2 um), a common centroid |
| Shunt threshold | `XMp4` and `XMp5`, `XMso` against `XMnb` | `XMp4` (1/2 um) beside `XMp5` (4/2 um) in one well in the shunt row, and `XMso` beside `XMnb` in the upper bias row |
| Shunt and its diode | `XMsh`, `XMds` | Side by side, both 0.5 um long, `XMsh` in ten 5 um fingers |
| Park and its replica | `XMcl` against `XMkc`, `XMkr` against `XMsh` | `XMkc` (2/1 um) beside `XMcl`, both native, and `XMkr`, one 5/0.5 um finger of the shunt, in the shunt row |
| Sense and release mirrors | `XMpb` and `XMpg` (2/4 um), `XMpi1` and `XMpi2` (2/1 um) | Pairs sharing one ring side |
| Hot load | `XMhl1`, `XMhl2` | Side by side in one row, each 28 fingers of 15/1 um in the same orientation. They carry one current, so their matching sets nothing |
| Miller capacitor | `XCm1` to `XCm3` | Three equal 29 um squares in a row on one metal3 bottom plate (`vsense`), with their metal4 top plates joined (`a`) |

`XMp2` and `XMp5` stay single fingers of 8 and 4 um, as in the schematic, although unit fingers would match better. The kit's models give a 1 um finger more current per width than a 4 um one. Drawn as four 1 um fingers, `XMp5` carries its full four times `XMp4`, and the shunt idles on at 5 mA (`s` at 0.84 V instead of 0.54 V at tt). The gain from `a` to `e` and the shunt threshold were set with these widths.

The replica `XMr` of the level shifter does not join the control array. It belongs to `level_shifter`, a cell with its own ports and its own LVS, and that cell is not drawn yet. Drawing it inside the array would move a device of one cell into the other and change both device lists. The mismatch runs of the `regulation` bench already treat the replica and the control device as independent devices. When the level shifter is drawn, its replica should stand at the end of the control rows with the same finger size and orientation, so that a gradient across the macro adds little to their random offset.

### Guard rings and ties

The pass device sits in its own n-well inside the generator's n-tap ring, which is strapped to `vin` along its left side, and a p-tap ring about 2 um outside that ties the substrate to `vss`. The follower `XMf1` has its own n-well on `gp`, 2.5 um from the pass device's rings. Every other transistor has its generator ring, an n-tap on `vin` or on its source for the PMOS devices and a p-tap on `vss` for the NMOS devices. The four resistors share one p-tap ring on `vss`. The hot load's lower device `XMhl2` has its well and ring on its own source `hl`, 3.5 um from the ring of `XMhl1` on `vout`, because high-voltage n-wells on different nets must stand 2 um apart and the rings sit inside their wells.

### Current paths

The pass device carries 5 mA in use and up to 10 mA with the test load on (4.9 mA of test load beside the 5 mA tile), and the release shunt carries peaks of 2 to 3 mA. Every path that carries these currents is held to half of the kit's average-current rating at 90 C, taken from the DCCURRENTDENSITY entries of the kit's technology LEF for the sky130_fd_sc_hd library. The RMS ratings of the metals (ACCURRENTDENSITY) are more than twice the average ones, so the shunt's pulses are judged against the average ratings too. A strip is one source or drain column of a device, which carries the current of two fingers, and the cut counts were read from the stream.

| Net | Path | Current | Drawn | Rating at 90 C | Ratio |
|---|---|---|---|---|---|
| `vin` | Port to the pass device's link, metal3 spine | 10 mA | 3.2 um | 21.8 mA | 0.46 |
| `vin` | Spine to the metal4 link, via3 | 10 mA | 91 cuts | 43.7 mA | 0.23 |
| `vin` | Link across the spines, metal4 | 10 mA | 5.6 um | 38.1 mA | 0.26 |
| `vin` | Metal4 to the metal3 source plate, via3 | 10 mA | 288 cuts | 138 mA | 0.07 |
| `vin` | Source plate, metal3 | 10 mA | 6.45 um | 43.9 mA | 0.23 |
| `vin` | Source plate to one source strip, via2 | 0.83 mA | 14 cuts | 6.72 mA | 0.12 |
| `vin` | Source strip below its lowest via2, metal2 | 0.47 mA | 0.46 um | 1.29 mA | 0.36 |
| `vin` | Source strip to the device, via1 | 0.83 mA | 45 cuts | 13.1 mA | 0.06 |
| `vin`, `vout` | Device contacts of one pass strip, mcon (generator) | 0.83 mA | 41 cuts | 14.8 mA | 0.06 |
| `vout` | Device to one drain strip, via1 | 0.83 mA | 45 cuts | 13.1 mA | 0.06 |
| `vout` | Drain strip above its highest via2, metal2 | 0.47 mA | 0.46 um | 1.29 mA | 0.36 |
| `vout` | Drain strip to the drain plate, via2 | 0.83 mA | 14 cuts | 6.72 mA | 0.12 |
| `vout` | Drain plate to the spine, metal3 | 10 mA | 6.45 um | 43.9 mA | 0.23 |
| `vout` | Spine to the port, metal3 | 10 mA | 3.2 um | 21.8 mA | 0.46 |
| `vout` | Spine to the shunt channel's track, via2 and via1 | 3 mA | 35 and 54 cuts | 16.8 and 15.7 mA | 0.18 and 0.19 |
| `vout` | Shunt channel track, metal1 | 3 mA | 2.4 um | 6.72 mA | 0.45 |
| `vout`, `vss` | Track to one shunt strip's drop, via1 | 0.6 mA | 7 cuts | 2.03 mA | 0.30 |
| `vout`, `vss` | Drop to one shunt strip, metal2 | 0.6 mA | 0.5 um | 1.40 mA | 0.43 |
| `vout`, `vss` | Drop to the strip, via1 along the strip | 0.6 mA | 13 cuts | 3.77 mA | 0.16 |
| `vout`, `vss` | Device contacts of one shunt strip, mcon (generator) | 0.6 mA | 14 cuts | 5.04 mA | 0.12 |
| `vss` | Shunt channel track, metal1 | 3 mA | 2.4 um | 6.72 mA | 0.45 |
| `vss` | Track to the spine, via1 and via2 | 3 mA | 36 and 25 cuts | 10.4 and 12.0 mA | 0.29 and 0.25 |
| `vss` | Spine to the port, metal3, with the core's own 0.2 mA | 3.2 mA | 2.4 um | 16.3 mA | 0.20 |
| `vout`, `vss` | Hot load's tracks, metal1, at fs_hot | 0.15 mA | 2.1 um | 5.88 mA | 0.03 |
| `vout`, `vss` | Hot load's tracks to their spines, via1 and via2 | 0.15 mA | 30 and 20 cuts | 8.7 and 9.6 mA | 0.02 and 0.02 |
| `hl` | Track between the two devices, metal1 | 0.15 mA | 0.3 um | 0.84 mA | 0.18 |

The ratings are 2.8 mA/um for metal1 and metal2, 6.8 mA/um for metal3 and metal4, and 0.36, 0.29, 0.48 and 0.48 mA a cut for mcon, via1, via2 and via3. The LEF gives none for local interconnect and its contacts, which the generator draws along the whole of every strip.

Each pass strip has via1 cuts and metal2 along its whole length, so no 0.23 um metal1 strip carries a finger's current past its cuts. The source strips rise to the metal3 plate on `vin` over the upper half of the device, and the drain strips to the plate on `vout` under the lower half. The shunt's strips drop on 0.5 um metal2 to the two wide tracks of the shunt channel, and its gate is tapped on metal1 straight down to the `s` track, because no metal2 gap between the wide drops is wide enough.

### Ports and labels

Every port is labelled on metal3 at the top edge of its spine. The inner nets `x` and `gp` are labelled on metal3 at the top of their own spines, and `e` on its metal1 track in the follower's channel, all without a port, so the extracted netlist keeps their names and the `stability` bench can find the follower between `e` and `gp`.

| Port | Layer | Use |
|---|---|---|
| `vin`, `vss` | metal3, 3.2 and 2.4 um spines | Supplies |
| `vout` | metal3, 3.2 um spine | Pass-device drain, joined to the drain plate on metal3 |
| `vsense` | metal3 | Control-device source and the bottom plate of Cm |
| `vctrl` | metal3 | Control gate |
| `ib_core` | metal3 | Bias input |
| `ready`, `en_v`, `en_vb`, `wake` | metal3 | Control inputs (`en_vb` has no connection inside the core) |

### Extracted figures

The sign-off run simulates the extracted core in every bench but `bias_startup`, and its figures are in the results table of the README and in the datasheet. In development runs of `signoff sim signoff/ldo.toml BENCH --corner C` with and without `--schematic`, the drawing added 18 to 20 mV to the release peak at slow_cold and about 1.5 to 5 deg to the light-load margin at fast_hot. Capacitance on the shunt's nodes sets most of the difference between the two release peaks. In development runs at slow_cold on an earlier drawing, with capacitors taken out of the extracted netlist, the peak fell by 6 mV without those of `m2` (13 fF), by 4 mV without the coupling of `s` to `vss` (15 fF) and by about 4 mV without those of `sg` (77 fF).

## Operating point

The specification figures of the loop (phase margin, load step, wake, regulation) are in the results table of the README, from the sign-off run.

## Review cases

Each case below was simulated at tt in development runs, with the cell changed for the comparison and then restored, before the wire loads of the core were added and before the driver was widened and damped.

### Release peak

Without the shunt the output peaks 120 mV above its settled value at tt, because node `a` has to follow the output through the Miller capacitor. The shunt takes the peak down to 77 mV, which meets the 1.908 V limit at every corner for an output that settles near 1.79 V. It does not meet the 54 mV that a part whose output settles at 1.854 V would need.

| Case at tt, 5 to 0.5 mA | Peak | Overshoot | Settling after the release |
|---|---|---|---|
| No shunt | 1.912 V | 120 mV | 79 ns |
| Shunt | 1.869 V | 77 mV | 100 ns |

The shunt turns on about 5 ns after the output starts to rise, as the sense current crosses its threshold and `s` charges. Sensing node `a` instead of the output held the shunt on for 400 ns, because `a` rises against the output while the Miller capacitor recharges. A threshold of 1.25 instead of 1.4 times the idle current left the shunt on at zero load through channel-length modulation of the sense mirror. Sensing `gp` gave four times the signal and a relaxation oscillation at 10 mA peaks.

### Control gate stiffness

The table compares the replica at one sixteenth of the control device (two fingers, 0.75 uA, the nearest to one twentieth that the finger count allows) with one eighth (1.5 uA), with and without the 3 uA sink on `vctrl` during a wake. The wake figures are the project's wake bench at 0.1 mA, the load step is `benches/load_step.sp`, both at tt. It was run with the 12 uA control current of the first circuit, so the replica currents are three quarters of today's.

| Replica | Sink while waking | Highest `vctrl` in a wake (settled) | Highest output in a wake | `vctrl` in the load step |
|---|---|---|---|---|
| 1/16, 0.75 uA | none | 0.937 V (0.635 V) | 1.998 V | 0.535 to 0.693 V |
| 1/8, 1.5 uA | none | 0.882 V (0.625 V) | 1.930 V | 0.542 to 0.675 V |
| 1/8, 1.5 uA | 3 uA | 0.745 V (0.625 V) | 1.797 V | 0.542 to 0.675 V |
| 1/16, 0.75 uA | 3 uA | stays near 0.35 V | output parks at 1.71 V | not settled |

The one-eighth replica with the wake sink is used. The larger replica halves the impedance at `vctrl`, but by itself it still lets the wake ramp lift `vctrl` by 0.26 V. The sink removes that, and the smaller replica cannot carry it, because the sink then pulls the target below the window and the wake never ends. The remaining `vctrl` peak of 0.75 V is the step that the output takes when the loop is released, before the ramp. In a load step `vctrl` still follows the output by about 50 mV on the release and 85 mV on the step.

### Re-enable with a charged output

The project's wake bench disables the light regulator for 20 ns and for 300 ns with the output charged.

| Node `a` while disabled | Peak after 20 ns off | Wake time | Peak after 300 ns off |
|---|---|---|---|
| Grounded | 1.981 V | 616 ns | 1.841 V |
| Shorted to `vsense` | 1.797 V | 476 ns | 1.797 V |

With `a` grounded, the Miller capacitor holds the output voltage, so the released gain stage drives the pass device fully on until the output has lifted `a` into its range. With `a` shorted to `vsense` the capacitor is empty, the pass device starts off and `a` is pulled down by the sink, so the output dips to about 1.5 V and recovers from below.

## Open items

The release overshoot is out of reach (Release overshoot), and the release peak is open at 1.953 to 1.986 V on the extracted core. The high-pass sense fires 7 to 9 ns after the edge, as the output peaks, and the faster senses tried either cost the 5 mA margin or fired during the step recovery with mismatch (Release shunt, Release speed). The shunt's idle current and its charge during the step recovery meet their rows with the replica park (Release shunt, Park).

At sf, 3.6 V, 100 C with low passives the light-load margin falls under 45 deg on the schematic (Light-load margin and settling). The settling and the release peak of the 0.1 to 5 mA step stay open.

Several plan figures are not met, although the specification rows that they serve are. The gain from `a` to `gp` is near 3, not 4.5, because a higher gain costs the heavy-load margin with this pass device. The wake boost is 20 uA at tt, not 35 uA. The core draws more than the 112 uA of the budget, mostly because of the gain stage at light load, the shunt sense and the 52 uA driver current. The bias spreads by 4.2% over mismatch, not the 3% of the plan (Enable, bias and test-load cells, Bias reference).
