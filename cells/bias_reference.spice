* Beta-multiplier bias reference

.subckt bias_reference vin vss en_v en_vb ready ib_core ib_comp

* set the current, 1 to 8 pair on a poly resistor
* The kit's thick-oxide devices mismatch mostly through voff and nfactor, which fade as the overdrive rises,
* so every unit is 6 um long. Two units differ by 2.6% (NMOS 2/6) and 2.4% (PMOS 1/6) of current, one sigma,
* against 15% and 8% for the 1/1 and 1/2 um units of the first cell. Longer units slowed the start-up past 400 ns.
* The ratio of 8 raises the voltage across the resistor, so the pair's offset moves ib_core less than with 4.
XN1 nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XN2a pbias nbias rs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight units give the ratio of 8
XN2b pbias nbias rs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XN2c pbias nbias rs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XN2d pbias nbias rs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XN2e pbias nbias rs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XN2f pbias nbias rs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XN2g pbias nbias rs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XN2h pbias nbias rs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XR1 rs vss vss sky130_fd_pr__res_high_po w=0.69 l=312 $ about 140 kohm, 0.95 uA per branch at tt

* mirror the branch current
XP1 pbias pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XP2 nbias pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* source the block currents
XP3a ib_core pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units for 4 uA
XP3b ib_core pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XP3c ib_core pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XP3d ib_core pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XP5 ib_comp pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit for 1 uA

* hold everything off while disabled
XP6 pbias en_v vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, pulls every PMOS gate to vin
XN6 nbias en_vb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XP15 s en_v vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, parks the start-up sense high
XN14 rd en_vb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, clears the ready delay
XN15 ib_core en_vb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, parks the core mirror gates
* The receiving diodes alone would leave both lines floating near a threshold, and the core mirrors would
* keep drawing a decaying current for tens of microseconds after a disable.

* sense the zero state
* The pull-up runs through two diodes so that its static current stays small without a long gate.
XP7 t1 t1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode, drops one threshold
XP8 t2 t2 t1 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode, drops one threshold
XP9 s vss t2 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ raises s within a few hundred ns when en_v is high with the bias off
XN7 s nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, so s falls once the branch current is up

* kick the loop out of the zero state
XN8 pbias s k vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, a wider kick overshoots to 4 times the final current
XN9 k en_v nbias vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, breaks the kick path while disabled

* delay ready by a charge time that tracks the bias
XP12 rc pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, charges the delay capacitor at the branch current
XP13 rd s rc vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XN12 rd s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XC1 rd vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 fF, puts ready about 80 ns after enable at tt
XP14 rdb rd vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XN13 rdb rd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter

* drive ready, low whenever disabled
XP10 r1 rdb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR gate, drives 20 fF of wire and two gates
XP11 ready en_vb r1 vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR gate
XN10 ready rdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR gate
XN11 ready en_vb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR gate

.ends bias_reference
