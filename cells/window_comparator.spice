* Output window comparator

.subckt window_comparator vin vccd vss vout vset ib_comp en_v en_vb uv ov wake

* receive and mirror the bias
XMb0 ib_comp ib_comp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for 1 uA, long for mirror accuracy
XMb1 ib_comp en_vb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the bias gate, minimum size

* divide the output
XMso ground_out en_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 300 ohm, under 0.1% of the 600 kohm ladder
XRo1 o1 ground_out vss sky130_fd_pr__res_high_po w=0.69 l=106 $ 50 kohm unit, 12 units for 3 uA at 1.8 V
XRo2 o2 o1 vss sky130_fd_pr__res_high_po w=0.69 l=106 $ 50 kohm unit
XRo3 o3 o2 vss sky130_fd_pr__res_high_po w=0.69 l=106 $ 50 kohm unit
XRo4 o4 o3 vss sky130_fd_pr__res_high_po w=0.69 l=106 $ 50 kohm unit
XRo5 o5 o4 vss sky130_fd_pr__res_high_po w=0.69 l=106 $ 50 kohm unit
XRo6 o6 o5 vss sky130_fd_pr__res_high_po w=0.69 l=106 $ 50 kohm unit
XRo7 o7 o6 vss sky130_fd_pr__res_high_po w=0.69 l=106 $ 50 kohm unit
XRo8 tap_ov o7 vss sky130_fd_pr__res_high_po w=0.69 l=106 $ 50 kohm unit, 8 of 12 below the ov tap
XRo9 tap_uv tap_ov vss sky130_fd_pr__res_high_po w=0.69 l=106 $ 50 kohm unit, 9 of 12 below the uv tap
XRo10 o10 tap_uv vss sky130_fd_pr__res_high_po w=0.69 l=106 $ 50 kohm unit
XRo11 o11 o10 vss sky130_fd_pr__res_high_po w=0.69 l=106 $ 50 kohm unit
XRo12 vout o11 vss sky130_fd_pr__res_high_po w=0.69 l=106 $ 50 kohm unit

* speed up the taps
* The MIM across the top of the ladder about matches the gate load below the uv tap, so the taps follow a wake ramp within a few ns.
XCo tap_uv vout sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 450 fF, three times the load below the tap, bottom plate on vout

* divide the set voltage
XMss ground_set en_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.3 uA only, about 1 kohm against 1.36 Mohm
XRs1 s1 ground_set vss sky130_fd_pr__res_high_po w=0.69 l=170 $ 80 kohm unit, 17 units keep vset under 1.4 uA
XRs2 s2 s1 vss sky130_fd_pr__res_high_po w=0.69 l=170 $ 80 kohm unit
XRs3 s3 s2 vss sky130_fd_pr__res_high_po w=0.69 l=170 $ 80 kohm unit
XRs4 s4 s3 vss sky130_fd_pr__res_high_po w=0.69 l=170 $ 80 kohm unit
XRs5 s5 s4 vss sky130_fd_pr__res_high_po w=0.69 l=170 $ 80 kohm unit
XRs6 s6 s5 vss sky130_fd_pr__res_high_po w=0.69 l=170 $ 80 kohm unit
XRs7 s7 s6 vss sky130_fd_pr__res_high_po w=0.69 l=170 $ 80 kohm unit
XRs8 s8 s7 vss sky130_fd_pr__res_high_po w=0.69 l=170 $ 80 kohm unit
XRs9 s9 s8 vss sky130_fd_pr__res_high_po w=0.69 l=170 $ 80 kohm unit
XRs10 s10 s9 vss sky130_fd_pr__res_high_po w=0.69 l=170 $ 80 kohm unit
XRs11 s11 s10 vss sky130_fd_pr__res_high_po w=0.69 l=170 $ 80 kohm unit
XRs12 tap_set s11 vss sky130_fd_pr__res_high_po w=0.69 l=170 $ 80 kohm unit, 12 of 17 below the reference tap
XRs13 s13 tap_set vss sky130_fd_pr__res_high_po w=0.69 l=170 $ 80 kohm unit
XRs14 s14 s13 vss sky130_fd_pr__res_high_po w=0.69 l=170 $ 80 kohm unit
XRs15 s15 s14 vss sky130_fd_pr__res_high_po w=0.69 l=170 $ 80 kohm unit
XRs16 s16 s15 vss sky130_fd_pr__res_high_po w=0.69 l=170 $ 80 kohm unit
XRs17 vset s16 vss sky130_fd_pr__res_high_po w=0.69 l=170 $ 80 kohm unit

* compare for undervoltage
* The uv stage reports vout inside the window and the ov stage reports vout under the ov threshold, so a parked or still unbiased stage reads as undervoltage and never as overvoltage.
Xcuv vin vss tap_uv tap_set ib_comp inside inside_b window_compare_stage
XMpark_uv inside en_vb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size

* compare for overvoltage
Xcov vin vss tap_set tap_ov ib_comp under under_b window_compare_stage
XMpark_ov under en_v vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size

* gate the flags with the enable
XMi1n inside_b inside vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long to limit crowbar on a slow edge
XMi1p inside_b inside vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long to limit crowbar on a slow edge
XMn1a uvb_v inside_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMn1b uvb_v en_vb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMp1a uvb_v inside_b nor1 vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, so doubled
XMp1b nor1 en_vb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, so doubled
XMi2n uv_v uvb_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMi2p uv_v uvb_v vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum logic, PMOS doubled for symmetry

XMi3n under_b under vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long to limit crowbar on a slow edge
XMi3p under_b under vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long to limit crowbar on a slow edge
XMn2a ovb_v under_b nand2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMn2b nand2 en_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMp2a ovb_v under_b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMp2b ovb_v en_v vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMi4n ov_v ovb_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMi4p ov_v ovb_v vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum logic, PMOS doubled for symmetry

* latch the first entry into the window
* The latch sets once the output is inside the window and clears only while disabled, so the boost acts once
* for each enable. A later undervoltage from a load step or from dropout must not re-arm it, because its sink
* on vctrl lowers the target and holds the output low.
XMl1na woken_b uvb_v vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMl1nb woken_b woken vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMl1pa woken_b uvb_v latch1 vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, so doubled
XMl1pb latch1 woken vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, so doubled
XMl2na woken woken_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMl2nb woken en_vb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMl2pa woken woken_b latch2 vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, so doubled
XMl2pb latch2 en_vb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, so doubled

* drive the wake boost
XMw1n wake woken vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 100 um of wire to the core
XMw1p wake woken vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 100 um of wire to the core

* translate down to vccd
Xsuv vccd vss uv_v uvb_v uv window_down_shift
Xsov vccd vss ov_v ovb_v ov window_down_shift

.ends window_comparator


* comparator with hysteresis, out high while plus is above minus
.subckt window_compare_stage vin vss plus minus bias out out_b

* sense
XM0 tail bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ 2.5 uA tail from the 1 uA bias diode
XM1 d1 plus tail vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 32 um2 in weak inversion, so 70 mV at the taps steers nearly all the tail
XM2 d2 minus tail vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 32 um2 in weak inversion, so 70 mV at the taps steers nearly all the tail

* load
XM3 d1 d1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near weak inversion, so d1 swings little
XM4 d2 d2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near weak inversion, so d2 swings little

* add hysteresis
XM10 hyst bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 60 nA, a few mV of hysteresis against the pair gm
XM11 d1 out hyst vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, minimum size
XM12 hyst_b bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as XM10, so the window stays centred
XM13 d2 out_b hyst_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, minimum size

* convert to one output
XM5 out d1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=12 l=3 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ three times the diode current for a fast edge
XM6 n1 d2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=12 l=3 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ three times the diode current for a fast edge
XM7 n1 n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ long, its mismatch counts in full against the diode currents
XM8 out n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ long, its mismatch counts in full against the diode currents

.ends window_compare_stage


* vin to vccd level shift, no static current
.subckt window_down_shift vccd vss in in_b out

* pull down from vin
XMn1 x in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, the gate sees up to 3.6 V
XMn2 y in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, the gate sees up to 3.6 V

* latch on vccd
XMp1 x y vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so the pull-down wins at 1.95 V and 3.0 V
XMp2 y x vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so the pull-down wins at 1.95 V and 3.0 V

* buffer
Xbuf x vss vss vccd vccd out sky130_fd_sc_hd__buf_2

.ends window_down_shift
