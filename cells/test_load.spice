* Switched test load

.subckt test_load vout tload vss

* set the current with four poly strips
* Four 1 mA strips in parallel keep the current density in each strip low.
XR1 vout mid vss sky130_fd_pr__res_high_po w=5.73 l=29 $ 1.7 kohm each, 430 ohm together for 4.0 mA at tt
XR2 vout mid vss sky130_fd_pr__res_high_po w=5.73 l=29 $ same as XR1
XR3 vout mid vss sky130_fd_pr__res_high_po w=5.73 l=29 $ same as XR1
XR4 vout mid vss sky130_fd_pr__res_high_po w=5.73 l=29 $ same as XR1

* switch to ground
XM1 mid tload vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ 20 ohm at tt and 25 ohm at ss with 1.6 V gate drive, small beside the resistor

.ends test_load
