* Pass-gate driver loop by Tian's method, with the output loop opened and closed

.param vbrk_ac=1 ibrk_ac=0 iload_dc=0.1m outer_closed=0

* supplies, set voltage and enable
vin vin 0 {vdd}
vccd vccd 0 {vlogic}
vref vref 0 1.8
rset vref vset 1k
ven en_source 0 {vlogic}
ren en_source en 50
vtload tload 0 0

* leaf cells wired as the top level, with the driver loop broken inside the core
xenable en vccd vin 0 en_v en_vb enable_translator
xbias vin 0 en_v en_vb ready ib_core ib_comp bias_reference
xshift vin 0 vset vctrl ready level_shifter
xcore vin 0 vdrive vsense vctrl ib_core ready en_v en_vb wake fvf_core
xload vdrive tload 0 test_load
xwindow vin vccd 0 vdrive vset ib_comp en_v en_vb uv ov wake window_comparator

* wire loads as in the top level
Cw_vctrl vctrl 0 20f $ 100 um of met1 from the shifter to the control gate
Cw_ib_core ib_core 0 15f $ 80 um of met1 across the macro
Cw_ib_comp ib_comp 0 15f $ 80 um of met1 across the macro
Cw_ready ready 0 20f $ 100 um of met1 to the shifter and core
Cw_wake wake 0 20f $ 100 um of met1 from the window to the core
Cw_en_v en_v 0 20f $ 100 um of met1 fanned out to four blocks
Cw_en_vb en_vb 0 20f $ 100 um of met1 fanned out to four blocks

* tile load on the output side
cl vdrive 0 100p
iload vdrive 0 dc {iload_dc}

* open or close the output loop
* Opened, a single-pole follower carries the operating point to the sense pin and holds it still above a
* fraction of a microhertz. A choke and a large capacitor would do the same, but they add a resonance to
* the output loop that puts right-half-plane poles into the driver loop's ratio.
Rhold vdrive hold 1meg
Chold hold 0 1k
Ehold vsense 0 vol='v(hold) + outer_closed * (v(vdrive) - v(hold))'


* start the operating point from the enabled state
* Without these guesses the solver can settle with the enable translator and the bias both off.
.nodeset v(en_v)={vdd} v(en_vb)=0 v(ready)={vdd} v(xbias.s)=0
.save v(xcore.gp) v(xcore.gp_follower) i(v.xcore.vbreak) v(vdrive)

.control
set num_threads=1

* light load, output loop open
alterparam iload_dc=0.1m
alterparam outer_closed=0
alterparam vbrk_ac=1
alterparam ibrk_ac=0
reset
op
let vout_op_open_light = v(vdrive)
print vout_op_open_light
ac dec 40 1k 10G
alterparam vbrk_ac=0
alterparam ibrk_ac=1
reset
ac dec 40 1k 10G
let va1 = ac1.v(xcore.gp)
let vb1 = ac1.v(xcore.gp_follower)
let ip1 = ac1.i(v.xcore.vbreak)
let va2 = ac2.v(xcore.gp)
let vb2 = ac2.v(xcore.gp_follower)
let ip2 = ac2.i(v.xcore.vbreak)
wrdata inner_open_light.dat va1 vb1 ip1 va2 vb2 ip2

* heavy load, output loop open
alterparam iload_dc=5m
alterparam outer_closed=0
alterparam vbrk_ac=1
alterparam ibrk_ac=0
reset
op
let vout_op_open_heavy = v(vdrive)
print vout_op_open_heavy
ac dec 40 1k 10G
alterparam vbrk_ac=0
alterparam ibrk_ac=1
reset
ac dec 40 1k 10G
let va3 = ac3.v(xcore.gp)
let vb3 = ac3.v(xcore.gp_follower)
let ip3 = ac3.i(v.xcore.vbreak)
let va4 = ac4.v(xcore.gp)
let vb4 = ac4.v(xcore.gp_follower)
let ip4 = ac4.i(v.xcore.vbreak)
wrdata inner_open_heavy.dat va3 vb3 ip3 va4 vb4 ip4

* light load, output loop closed
alterparam iload_dc=0.1m
alterparam outer_closed=1
alterparam vbrk_ac=1
alterparam ibrk_ac=0
reset
op
let vout_op_closed_light = v(vdrive)
print vout_op_closed_light
ac dec 40 1k 10G
alterparam vbrk_ac=0
alterparam ibrk_ac=1
reset
ac dec 40 1k 10G
let va5 = ac5.v(xcore.gp)
let vb5 = ac5.v(xcore.gp_follower)
let ip5 = ac5.i(v.xcore.vbreak)
let va6 = ac6.v(xcore.gp)
let vb6 = ac6.v(xcore.gp_follower)
let ip6 = ac6.i(v.xcore.vbreak)
wrdata inner_closed_light.dat va5 vb5 ip5 va6 vb6 ip6

* heavy load, output loop closed
alterparam iload_dc=5m
alterparam outer_closed=1
alterparam vbrk_ac=1
alterparam ibrk_ac=0
reset
op
let vout_op_closed_heavy = v(vdrive)
print vout_op_closed_heavy
ac dec 40 1k 10G
alterparam vbrk_ac=0
alterparam ibrk_ac=1
reset
ac dec 40 1k 10G
let va7 = ac7.v(xcore.gp)
let vb7 = ac7.v(xcore.gp_follower)
let ip7 = ac7.i(v.xcore.vbreak)
let va8 = ac8.v(xcore.gp)
let vb8 = ac8.v(xcore.gp_follower)
let ip8 = ac8.i(v.xcore.vbreak)
wrdata inner_closed_heavy.dat va7 vb7 ip7 va8 vb8 ip8
.endc
.end
