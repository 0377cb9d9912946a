* Cold wake of the regulator at 0.1 mA
.include ../cells/wake_ldo.spice
.include ../benches/include/tile_load.spice

* supplies and set voltage
vin vin 0 {vdd}
vccd vccd 0 {vlogic}
vref vref 0 1.8
rset vref vset 1k

* enable from the zero state
ven en_source 0 pwl(0 0 100n 0 101n {vlogic})
ren en_source en 50
rtload tload 0 10k

* regulator and tile
xdut vin vccd 0 vout vset en tload uv ov wake_ldo
cl vout 0 100p
vlevel level 0 0.1
xtile vout 0 level tile_load

.tran 0.5n 2.2u

.control
set num_threads=1
save v(vout) v(en) v(vccd)
run
let half_logic = v(vccd)[0]/2
meas tran cold_enable_s when v(en)=half_logic rise=1
let cold_end_s = 2.2e-6
print cold_end_s
wrdata wake_cold.dat v(vout)
.endc
.end
