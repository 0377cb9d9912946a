* Enable level translator

.subckt enable_translator en vccd vin vss en_v en_vb

* invert en on vccd
Xinv en vss vss vccd vccd enb sky130_fd_sc_hd__inv_2 $ smallest kit inverter with clean edges into 2 um of gate

* filter the disable
* A low pulse on en must outlast the discharge of Cf through Rf before it reaches the latch. The NOR
* also takes en itself, so en rising releases XM2 within one gate delay and the wake is not delayed.
XMfp slow enb vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ thick oxide, because a core PMOS here leaked 11 nA from vccd at 100 C while disabled
XMfn slow enb fr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, small against Rf
XRf fr vss vss sky130_fd_pr__res_high_po w=0.35 l=55 $ 57 kohm
XCf slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF
Xslow slow en vss vss vccd vccd disable sky130_fd_sc_hd__nor2_1 $ restores a sharp edge for XM2

* pull down
XM1 x en arm vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats a 1 um latch PMOS within 10 ns at ss, vccd 1.6 V, vin 3.6 V, so 2.4 times what the 0.42 um latch needs
XMarm arm armed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full vin on its gate, small against XM1
XM2 xb disable vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM1

* hold the state on vin
XM3 x xb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest and long, so a 0.73 V pull-down overdrive wins
XM4 xb x vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XM3
XMkeep xb x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds xb low while x is high, where a supply ramp could leave it floating
XMlost xb lost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM2, and full vin on its gate

* detect vccd on vin
* absent is high while vccd is below about 0.65 to 0.95 V. XMsp is gated by vccd itself, so the detector
* draws under 25 nA once vccd is up and only leakage while it is absent.
XMsd sd sd vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode, drops a threshold so that XMsp is off with vccd up at vin 3.6 V
XMsp absent vccd sd vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, 60 to 330 nA into half vin with vccd at 0
XMsn absent vccd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for pA of leakage at 100 C with vccd at 0

* detect a low vin
* low is high until vin is above 1.5 to 2.5 V, where the stack of a PMOS and an NMOS threshold beats XMvs.
* low then turns XMvs off, so the detector snaps over and only the weak sink on vccd draws current. That sink
* holds level down while vin is low, so the state does not depend on how the supplies arrived.
XMvd1 drop drop vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ threshold stack, wide for little overdrive
XMvd2 drop drop level level sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ threshold stack, body on its source in an isolated p-well on deep n-well, so no body effect lifts the threshold at 0 C
XMvs1 level low sink vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the threshold, off once vin is up
XMvs2 sink low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ in series with XMvs1
XMvw1 level vccd weak1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak sink, four in series for 100 to 270 nA
XMvw2 weak1 vccd weak2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XMvw1
XMvw3 weak2 vccd weak3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XMvw1
XMvw4 weak3 vccd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XMvw1
XMvp1 low level reader vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, because level stays two thresholds under vin once up and the pair then carries a standing current
XMvp2 reader level vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ in series with XMvp1
XMvn low level vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide, so it reads level at little more than a threshold
XCl vin low sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, lifts low with a fast vin ramp, which the long pull-up cannot follow

* combine the two detectors
XMip present absent present_up vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak against XMin, so present rises only once XMsn has clearly won
XMip2 present_up low vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XMip
XMin present absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NOR gate
XMin2 present low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NOR gate
XMlp lost present vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMln lost present vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter

* hold every disable for a minimum time
* Once x rises, armed stays low until Ch has charged through Rh, so a pulse that only just passes the
* filter still disables every block for at least 20 ns.
XMhp hr xb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small against Rh
XRh hr held vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 104 kohm
XMhn held xb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties Ch within 8 ns of an enable
XCh held vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 450 fF
XMdp held_b held vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMdn held_b held vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMap1 armed x arm_up vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND gate, minimum size
XMap2 armed held_b arm_up vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND gate
XMap3 arm_up lost vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with both, so doubled, and off while vccd is absent or vin is low
XMan1 armed x nand vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND gate
XMan2 nand held_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND gate
XMan3 armed lost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps XM1 off while vccd is absent or vin is low, whatever en does

* buffer outputs
* en_vb is taken from en_v and not from xb, so a dip of xb that does not flip the latch moves neither output.
XM5 en_v x vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch gates of four blocks in about 1 ns
XM6 en_v x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS for a centred threshold
XM7 en_vb en_v vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XM5
XM8 en_vb en_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM6

.ends enable_translator
