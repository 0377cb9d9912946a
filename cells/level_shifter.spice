* Control gate level shifter

.subckt level_shifter vin vss vset vctrl ready

* replicate the control device
XMr vctrl gr vset vset sky130_fd_pr__pfet_g5v0d10v5 w=5 l=3 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24 $ four of the 32 control fingers, 15 um2

* The 2 uA sink that sets the replica's density is XMrs in fvf_core, in the same mirror bank as the control sink,
* so the two currents match to 1.1% (one sigma). One eighth rather than one twentieth of the control current,
* because 0.6 uA leaves vctrl at about 80 kohm against 0.36 pF of control gate.

* invert ready
XMip readyb ready vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMin readyb ready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* close the diode once ready
XMdiode gr ready vctrl vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, gate 2.5 V above vctrl

* park the replica while not ready
XMpark gr ready vset vset sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMclamp vctrl readyb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

.ends level_shifter
