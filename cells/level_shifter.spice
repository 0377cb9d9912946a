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

* slow the rise of the diode gate
* The replica gate draws its channel charge from vset as it falls. Switched straight from ready, the gate fell
* 1.7 V in under 1 ns and vset peaked at 67 uA, so dg takes about 20 ns to rise half way and falls at once with readyb.
XMdr dg vss ready vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up from ready
XMdoff dg readyb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMdcap vss dg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 25 fF on dg

* close the diode once ready
XMdiode gr dg vctrl vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, gate 2.5 V above vctrl

* park the replica while not ready
* The park follows dg rather than ready, so on a disable it closes only after the diode has opened.
XMpark gr dg vset vset sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMclamp vctrl readyb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

.ends level_shifter
