* Bias reference start-up

* supplies and enable
vin vin 0 {vdd}
vccd vccd 0 {vlogic}
ven en_source 0 pwl(0 0 100n 0 101n {vlogic})
ren en_source en 1k

* translator and reference
xenable en vccd vin 0 en_v en_vb enable_translator
xbias vin 0 en_v en_vb ready ib_core ib_comp bias_reference
cw_en_v en_v 0 20f
cw_en_vb en_vb 0 20f
cw_ready ready 0 20f

* receiving diodes behind ammeters
vcore ib_core core_in 0
xcore core_in core_in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcomp ib_comp comp_in 0
xcomp comp_in comp_in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_core ib_core 0 15f
cw_comp ib_comp 0 15f

.tran 0.1n 1.5u
.save v(en) v(en_v) v(ready) v(vin) v(vccd) i(vcore) i(vcomp) i(vin)

.control
set num_threads=1
run

* find the enable edge and the final currents
let half_logic = v(vccd)[0]/2
let half_supply = v(vin)[0]/2
meas tran t_enable when v(en)=half_logic rise=1
meas tran core_final avg i(vcore) from=1.3u to=1.5u
meas tran comp_final avg i(vcomp) from=1.3u to=1.5u
meas tran supply_final avg i(vin) from=1.3u to=1.5u

meas tran t_ready when v(ready)=half_supply rise=1
meas tran t_en_v when v(en_v)=half_supply rise=1

* write the core current for the start-up measurement
let start_enable_s = t_enable
let start_end_s = 1.5e-6
print start_enable_s
print start_end_s
wrdata startup.dat i(vcore)

let ready_ns = (t_ready - t_enable)*1e9
let xlate_ns = (t_en_v - t_enable)*1e9
let core_ua = core_final*1e6
let comp_ua = comp_final*1e6
let supply_ua = -supply_final*1e6
print ready_ns xlate_ns core_ua comp_ua supply_ua
.endc

.end
