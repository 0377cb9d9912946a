* Tile current beside the test load

.include ../cells/wake_ldo.spice
.include include/tile_load.spice

.param tload_on=1.2u ramp_start=1.6u ramp_end=15.6u level_start=0.1 level_end=28.1
.csparam ramp_start_s={ramp_start}
.csparam tload_on_s={tload_on}

* supplies and set voltage
vin vin 0 {vdd}
vccd vccd 0 {vlogic}
vref vref 0 1.8
rset vref vset 1k

* enable early, then the test load on
ven en_source 0 pwl(0 0 50n 0 52n {vlogic})
ren en_source en 50
vtload tload_source 0 pwl(0 0 {tload_on} 0 {tload_on+1n} {vlogic})
rtload tload_source tload 50

xdut vin vccd 0 vout vset en tload uv ov wake_ldo

* tile capacitance
cl vout 0 100p

* Ramp the tile at 2 mA/us. The output lags a faster ramp and leaves the window
* sooner, so this reads 0.06 mA below a 0.5 mA/us ramp at sf_cold and errs low.
vlevel level 0 pwl(0 {level_start} {ramp_start} {level_start} {ramp_end} {level_end})
xtile vout 0 level tile_load

.tran 2n {ramp_end}

.control
set num_threads=1
save v(vout) v(level) i(vin)
run

* supply current with the test load off
let idle_from = tload_on_s - 200n
meas tran iin_idle avg i(vin) from=$&idle_from to=$&tload_on_s

* check the output before the ramp
let before_from = ramp_start_s - 200n
meas tran start_v avg v(vout) from=$&before_from to=$&ramp_start_s

* read where the output leaves the window
meas tran give_way_s when v(vout)=1.746 fall=1 td=$&ramp_start_s
meas tran level_given_way find v(level) at=$&give_way_s
meas tran iin_given_way find i(vin) at=$&give_way_s

* Report no headroom where the test load alone takes the output out of the window.
let tile_ma = level_given_way
if start_v lt 1.746
  let tile_ma = 0
end

* total load, test load and tile, from the rise in supply current
let total_ma = (iin_idle - iin_given_way) * 1000 + 0.1
echo "tile_ma = $&tile_ma"
echo "total_ma = $&total_ma"
.endc
.end
