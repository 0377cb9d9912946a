* Loop stability by Tian's method at the sense pin

.param vprobe_ac=1 iprobe_ac=0 iload_dc=0.1m

* supplies, set voltage and enable
vin vin 0 {vdd}
vccd vccd 0 {vlogic}
vref vref 0 1.8
rset vref vset 1k
ven en_source 0 {vlogic}
ren en_source en 50
vtload tload 0 0

* leaf cells wired as the top level, with the loop broken at vsense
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

* loop probes
Vprobe vdrive vsense dc 0 ac {vprobe_ac}
Iprobe 0 vsense dc 0 ac {iprobe_ac}


* start the operating point from the enabled state
* Without these guesses the solver can settle with the enable translator and the bias both off.
.nodeset v(en_v)={vdd} v(en_vb)=0 v(ready)={vdd} v(xbias.s)=0
.save v(vdrive) v(vsense) i(Vprobe) v(ready) v(xcore.x)

.control
set num_threads=1

* light load
op
let vout_op_light = v(vdrive)
let ready_op_light = v(ready)
let driver_sink_light_v = v(xcore.x)
print vout_op_light ready_op_light driver_sink_light_v
ac dec 40 1k 10G
alterparam vprobe_ac=0
alterparam iprobe_ac=1
reset
ac dec 40 1k 10G
let va1 = ac1.v(vdrive)
let vb1 = ac1.v(vsense)
let ip1 = ac1.i(vprobe)
let va2 = ac2.v(vdrive)
let vb2 = ac2.v(vsense)
let ip2 = ac2.i(vprobe)
wrdata tian_light.dat va1 vb1 ip1 va2 vb2 ip2

* heavy load
alterparam iload_dc=5m
alterparam vprobe_ac=1
alterparam iprobe_ac=0
reset
op
let vout_op_heavy = v(vdrive)
let ready_op_heavy = v(ready)
print vout_op_heavy ready_op_heavy
ac dec 40 1k 10G
alterparam vprobe_ac=0
alterparam iprobe_ac=1
reset
ac dec 40 1k 10G
let va3 = ac3.v(vdrive)
let vb3 = ac3.v(vsense)
let ip3 = ac3.i(vprobe)
let va4 = ac4.v(vdrive)
let vb4 = ac4.v(vsense)
let ip4 = ac4.i(vprobe)
wrdata tian_heavy.dat va3 vb3 ip3 va4 vb4 ip4
.endc
.end
