* Follower loop core

.subckt fvf_core vin vss vout vsense vctrl ib_core ready en_v en_vb wake

* mirror the core bias
* Units are 4/2 um at 4 uA, and a four-unit output differs from its unit by 3.3% of current (one sigma,
* kit mismatch model). 4/4 um units cut that to 1.7% but doubled the gate charge on ib_core and
* delayed the wake by 200 to 300 ns at sf_cold.
XMnb ib_core ib_core vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 4 uA
XMsa a ib_core vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 16 uA control current, slews a at 3 mV/ns against Cm after a load step
XMrs vctrl ib_core vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA, sets the level shifter's replica at the control density
XMbl vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=14 l=2 nf=5 ad=2.436 as=2.436 pd=18.54 ps=18.54 $ dummy where the 14 uA minimum load stood, keeps the bias row's spacing
XMsx x ib_core vss vss sky130_fd_pr__nfet_g5v0d10v5 w=52 l=2 nf=13 ad=8.12 as=8.12 pd=60.06 ps=60.06 $ 52 uA, sets the driver bandwidth
XMsb pb ib_core vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA sense bias
XMso s ib_core vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=2 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ 1.58 times the idle current of Mp5 at fast_hot, its lowest, and 1.76 at tt, five sigma of the sense chain at every corner

* load the output when hot
* Two PMOS diodes across the output run deep in weak inversion, so their current rises about thirteen
* times from 27 to 100 C and is largest with fast PMOS, where the light-load margin is lowest. A load
* mirrored from the bank rises only as the control current does and costs its full current at tt.
XMhl1 hl hl vout vout sky130_fd_pr__pfet_g5v0d10v5 w=420 l=1 nf=28 ad=60.900 as=65.250 pd=428.12 ps=458.70 $ 3 uA at tt, 1 um long for a steep rise with temperature
XMhl2 vss vss hl hl sky130_fd_pr__pfet_g5v0d10v5 w=420 l=1 nf=28 ad=60.900 as=65.250 pd=428.12 ps=458.70 $ well on its own source, which keeps body effect out of the hot current

* pass and control devices
XMpass vout gp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=360 l=0.5 nf=24 ad=52.2 as=56.55 pd=366.96 ps=397.54 $ 5 mA at 1.55 V source-gate, ss 0 C, 3.0 V
XMc a vctrl vsense vsense sky130_fd_pr__pfet_g5v0d10v5 w=40 l=3 nf=32 ad=5.8 as=6.16 pd=49.28 ps=52.36 $ 120 um2, gm/I near 8 at 16 uA
XCm1 a vsense sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ three plates make 5.1 pF
XCm2 a vsense sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCm3 a vsense sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* amplify from a to e
XMn1 m1 a sd vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ low threshold keeps a inside the control headroom
XRs sd se vss sky130_fd_pr__res_high_po w=0.35 l=32.3 $ 33.5 kohm, sets the gain stage near 3
XMnen se en_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, small against Rs
XMp1 m1 m1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, so the mirror stays fast at 3 uA
XMp2 e m1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four times the input current
XRe e vss vss sky130_fd_pr__res_high_po w=0.35 l=25.1 $ 26 kohm, keeps the e pole near 220 MHz and the light-load stage current near 50 uA

* drive the pass gate
XMf1 x e gp gp sky130_fd_pr__pfet_g5v0d10v5 w=42 l=0.5 nf=3 ad=8.12 as=8.12 pd=57.16 ps=57.16 $ follower, wide for gp headroom at sf 0 C
XMf2 gp x vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pull-up, 1 um long for a low gate floor at 5 mA, 3 um wide to keep XMsx out of triode at 0.1 mA and 100 C
XRz x xz vss sky130_fd_pr__res_high_po w=0.35 l=11.5 $ 12 kohm, damps the driver loop near 120 MHz
XCz xz vin sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF
* The driver loop (f1, x, f2, gp) peaks near 100 MHz inside the output loop. Rz and Cz hold x to a resistive
* load there, so the driver loop falls through unity with about 65 deg instead of 30 deg.

* sense a release at the output
XMpb pb pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA, 4 um long for matching
XMpg db pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
XMdb db db vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of Msg, 4.7% sigma of ratio against it
XRhp db sg vss sky130_fd_pr__res_high_po w=0.35 l=28.5 $ 30 kohm, 15 ns with Cc
XCc vsense sg sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, ten times the gate of Msg
XMsg m2 sg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 4 uA idle, 2 um long for matching
XMp4 m2 m2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 um long, 3.3% sigma of ratio against Mp5; 0.5 um gave 16%
XMp5 s m2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12.8 uA idle at tt, 3.3 times Mp4
XMcs cd readyb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
XMcl cd pk s vss sky130_fd_pr__nfet_05v0_nvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parks s one native offset under the replica
XMpk pk pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.25 uA into the replica
XMkc pk pk kr vss sky130_fd_pr__nfet_05v0_nvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of Mcl at a fourteenth of its current
XMkr kr kr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of Msh, so the park follows its threshold
XMds s s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one hundredth of Msh
XMsh vout s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ sinks 2 to 3 mA on a release
XMni mi s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so its leakage at idle stays small
XMpi1 mi mi vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpi2 a mi vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges Cm while the shunt conducts
* Cc takes the output, not node a. Node a climbs against the output while Cm recharges, which would hold the shunt on.

* boost during wake
XMwk1 a wake wk1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ switch
XMwk2 wk1 ready wk2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ switch
XMwk wk2 ib_core vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 20 uA
* The boost is held to 20 uA because wake falls about 40 ns after the output enters the window.
* A faster ramp overshoots by that delay times its slope.
XMwc1 vctrl wake wc1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
XMwc2 wc1 ready wc2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
XMwc wc2 ib_core vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 uA, above the ramp current through the control gate
* The ramp couples into vctrl through the 0.36 pF control gate, and the replica cannot pull vctrl down.
* Sinking 3 uA at vctrl while waking keeps vctrl below its final value, so it still approaches from below.

* hold the shunt off until 50 ns after wake
XMwdp wd wakeb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMwdn wd ib_core vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 uA
* The wake ramp lifts sg by 15 ns times its slope and would trip the shunt at the end of every wake.

* invert wake and ready
XMiwp wakeb wake vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMiwn wakeb wake vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMip readyb ready vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMin readyb ready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold off until ready
XMoff1 gp en_v vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls the pass gate to vin
XMoff2 gp ready vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls the pass gate to vin
XMoff3 x ready vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
XMoff4 a readyb vsense vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
XMoff5 s readyb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMoff6 s wd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
XMoff7 pb ready vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMoff8 m2 ready vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMoff9 m1 ready vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
* Node a is shorted to the output, not grounded, so Cm holds no charge while off.
* Moff4 opens as readyb falls, well before ready rises far enough to release gp through Moff2.
* Moff7 to Moff9 park the sense and gain mirrors, which otherwise multiply their leakage by 16 while disabled.

.ends fvf_core
