* Enable glitches
.include ../cells/wake_ldo.spice
.include include/tile_load.spice

.param short=10n long=35n
.csparam short_ns={short*1e9}
.csparam long_ns={long*1e9}

* Supplies
vin vin 0 {vdd}
vccd vccd 0 {vlogic}
vset vset_source 0 1.8
rset vset_source vset 1k

* Enable at 100 ns, then a short low pulse at 1.2 us and a long one at 2.2 us
ven en_source 0 pwl(0 0 100n 0 100.2n {vlogic}
+ 1.2u {vlogic} {1.2u+0.2n} 0 {1.2u+short} 0 {1.2u+short+0.2n} {vlogic}
+ 2.2u {vlogic} {2.2u+0.2n} 0 {2.2u+long} 0 {2.2u+long+0.2n} {vlogic})
ren en_source en 50
rtload tload 0 10k

* Regulator and a 5 mA tile
xdut vin vccd 0 vout vset en tload uv ov wake_ldo
cload vout 0 100p
vlevel level 0 5
xtile vout 0 level tile_load

.tran 0.2n 3.2u

.control
set num_threads=1
save v(vout) v(vin) v(xdut.en_v) v(xdut.en_vb)
run
print short_ns long_ns

* Check whether each pulse reached the enable lines
let half_vin = v(vin)[0]/2
meas tran short_en_v_min min v(xdut.en_v) from=1.2u to=1.4u
meas tran short_en_vb_max max v(xdut.en_vb) from=1.2u to=1.4u
meas tran long_en_v_min min v(xdut.en_v) from=2.2u to=2.4u
let short_disabled = (short_en_v_min lt half_vin) + (short_en_vb_max gt half_vin) gt 0
let long_disabled = long_en_v_min lt half_vin
print short_disabled long_disabled

* Take the output after each pulse
meas tran short_vout_min_v min v(vout) from=1.2u to=2.2u
meas tran long_vout_min_v min v(vout) from=2.2u to=3.2u
meas tran long_vout_end_v find v(vout) at=3.2u
.endc
.end
