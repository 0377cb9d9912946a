* Duty-cycled wake pattern at 0.1 and 5 mA
.include ../cells/wake_ldo.spice
.include ../benches/include/tile_load.spice

* supplies and set voltage
vin vin 0 {vdd}
vccd vccd 0 {vlogic}
vref vref 0 1.8
rset_light vref vset_light 1k
rset_heavy vref vset_heavy 1k

* twelve enables of 2 us, each after 40 ns, 300 ns or 1 us off
ven en_source 0 pwl(0 0 100n 0 101n {vlogic}
+ 2100n {vlogic} 2101n 0 2140n 0 2141n {vlogic}
+ 4140n {vlogic} 4141n 0 4440n 0 4441n {vlogic}
+ 6440n {vlogic} 6441n 0 7440n 0 7441n {vlogic}
+ 9440n {vlogic} 9441n 0 9480n 0 9481n {vlogic}
+ 11480n {vlogic} 11481n 0 11780n 0 11781n {vlogic}
+ 13780n {vlogic} 13781n 0 14780n 0 14781n {vlogic}
+ 16780n {vlogic} 16781n 0 16820n 0 16821n {vlogic}
+ 18820n {vlogic} 18821n 0 19120n 0 19121n {vlogic}
+ 21120n {vlogic} 21121n 0 22120n 0 22121n {vlogic}
+ 24120n {vlogic} 24121n 0 24160n 0 24161n {vlogic}
+ 26160n {vlogic} 26161n 0 26460n 0 26461n {vlogic}
+ 28460n {vlogic} 28461n 0)
ren en_source en 50
rtload tload 0 10k

* regulators and tiles
xlight vin vccd 0 vout_light vset_light en tload uv_light ov_light wake_ldo
cl_light vout_light 0 100p
vlevel_light level_light 0 0.1
xtile_light vout_light 0 level_light tile_load
xheavy vin vccd 0 vout_heavy vset_heavy en tload uv_heavy ov_heavy wake_ldo
cl_heavy vout_heavy 0 100p
vlevel_heavy level_heavy 0 5
xtile_heavy vout_heavy 0 level_heavy tile_load

.tran 0.5n 29u

.control
set num_threads=1
save v(en) v(vccd) v(vout_light) v(vout_heavy)
run
let logic_level = v(vccd)[0]
print logic_level
wrdata duty_wake.dat v(en) v(vout_light) v(vout_heavy)
.endc
.end
