* Power-up in every supply order
.include ../cells/wake_ldo.spice
.include include/tile_load.spice

* Timing
* Every case has its last supply or enable edge at or just before wake_at. vccd falls in every case at
* remove_at, and en with it. vin is read 1.5 us after its own ramp, before vccd rises, and 3 us after
* vccd has gone, once the output has discharged into the tile and the floating nodes have settled.
.param vin_ramp=2u vccd_ramp=0.5u wake_at=5u settle=1.5u remove_at=6.5u stop=10u early=0.5u
.param vccd_first_at=0.1u vin_first_at=0.1u en_first_at=0.05u set_v=1.8
.param max_step=5n

* Regulator with its output load, set-voltage source resistance and test-load pin
.subckt powered vin vccd en vout set_source
rset set_source vset 1k
rtload tload 0 10k
xdut vin vccd 0 vout vset en tload uv ov wake_ldo
cload vout 0 100p
vlevel level 0 0.1
xtile vout 0 level tile_load
.ends powered

vset set_source 0 {set_v}

* vin first, then vccd
vin_vf_raised vin_vf_raised 0 pwl(0 0 {vin_first_at} 0 {vin_first_at+vin_ramp} {vdd})
vccd_vf_raised vccd_vf_raised 0 pwl(0 0 {wake_at-early-vccd_ramp} 0 {wake_at-early} {vlogic} {remove_at} {vlogic} {remove_at+vccd_ramp} 0)
ven_vf_raised en_source_vf_raised 0 pwl(0 0 {wake_at} 0 {wake_at+1n} {vlogic} {remove_at} {vlogic} {remove_at+vccd_ramp} 0)
ren_vf_raised en_source_vf_raised en_vf_raised 50
xvf_raised vin_vf_raised vccd_vf_raised en_vf_raised vout_vf_raised set_source powered

vin_vf_high vin_vf_high 0 pwl(0 0 {vin_first_at} 0 {vin_first_at+vin_ramp} {vdd})
vccd_vf_high vccd_vf_high 0 pwl(0 0 {wake_at-vccd_ramp} 0 {wake_at} {vlogic} {remove_at} {vlogic} {remove_at+vccd_ramp} 0)
ven_vf_high en_source_vf_high 0 pwl(0 0 {en_first_at} 0 {en_first_at+1n} {vlogic} {remove_at} {vlogic} {remove_at+vccd_ramp} 0)
ren_vf_high en_source_vf_high en_vf_high 50
xvf_high vin_vf_high vccd_vf_high en_vf_high vout_vf_high set_source powered

vin_vf_tied vin_vf_tied 0 pwl(0 0 {vin_first_at} 0 {vin_first_at+vin_ramp} {vdd})
vccd_vf_tied vccd_vf_tied 0 pwl(0 0 {wake_at-vccd_ramp} 0 {wake_at} {vlogic} {remove_at} {vlogic} {remove_at+vccd_ramp} 0)
ren_vf_tied vccd_vf_tied en_vf_tied 50
xvf_tied vin_vf_tied vccd_vf_tied en_vf_tied vout_vf_tied set_source powered

* vccd first, then vin
vin_cf_raised vin_cf_raised 0 pwl(0 0 {wake_at-early-vin_ramp} 0 {wake_at-early} {vdd})
vccd_cf_raised vccd_cf_raised 0 pwl(0 0 {vccd_first_at} 0 {vccd_first_at+vccd_ramp} {vlogic} {remove_at} {vlogic} {remove_at+vccd_ramp} 0)
ven_cf_raised en_source_cf_raised 0 pwl(0 0 {wake_at} 0 {wake_at+1n} {vlogic} {remove_at} {vlogic} {remove_at+vccd_ramp} 0)
ren_cf_raised en_source_cf_raised en_cf_raised 50
xcf_raised vin_cf_raised vccd_cf_raised en_cf_raised vout_cf_raised set_source powered

vin_cf_high vin_cf_high 0 pwl(0 0 {wake_at-vin_ramp} 0 {wake_at} {vdd})
vccd_cf_high vccd_cf_high 0 pwl(0 0 {vccd_first_at} 0 {vccd_first_at+vccd_ramp} {vlogic} {remove_at} {vlogic} {remove_at+vccd_ramp} 0)
ven_cf_high en_source_cf_high 0 pwl(0 0 {en_first_at} 0 {en_first_at+1n} {vlogic} {remove_at} {vlogic} {remove_at+vccd_ramp} 0)
ren_cf_high en_source_cf_high en_cf_high 50
xcf_high vin_cf_high vccd_cf_high en_cf_high vout_cf_high set_source powered

vin_cf_tied vin_cf_tied 0 pwl(0 0 {wake_at-vin_ramp} 0 {wake_at} {vdd})
vccd_cf_tied vccd_cf_tied 0 pwl(0 0 {vccd_first_at} 0 {vccd_first_at+vccd_ramp} {vlogic} {remove_at} {vlogic} {remove_at+vccd_ramp} 0)
ren_cf_tied vccd_cf_tied en_cf_tied 50
xcf_tied vin_cf_tied vccd_cf_tied en_cf_tied vout_cf_tied set_source powered

* vin and vccd together
vin_tg_raised vin_tg_raised 0 pwl(0 0 {wake_at-early-vin_ramp} 0 {wake_at-early} {vdd})
vccd_tg_raised vccd_tg_raised 0 pwl(0 0 {wake_at-early-vin_ramp} 0 {wake_at-early} {vlogic} {remove_at} {vlogic} {remove_at+vccd_ramp} 0)
ven_tg_raised en_source_tg_raised 0 pwl(0 0 {wake_at} 0 {wake_at+1n} {vlogic} {remove_at} {vlogic} {remove_at+vccd_ramp} 0)
ren_tg_raised en_source_tg_raised en_tg_raised 50
xtg_raised vin_tg_raised vccd_tg_raised en_tg_raised vout_tg_raised set_source powered

vin_tg_high vin_tg_high 0 pwl(0 0 {wake_at-vin_ramp} 0 {wake_at} {vdd})
vccd_tg_high vccd_tg_high 0 pwl(0 0 {wake_at-vin_ramp} 0 {wake_at} {vlogic} {remove_at} {vlogic} {remove_at+vccd_ramp} 0)
ven_tg_high en_source_tg_high 0 pwl(0 0 {en_first_at} 0 {en_first_at+1n} {vlogic} {remove_at} {vlogic} {remove_at+vccd_ramp} 0)
ren_tg_high en_source_tg_high en_tg_high 50
xtg_high vin_tg_high vccd_tg_high en_tg_high vout_tg_high set_source powered

vin_tg_tied vin_tg_tied 0 pwl(0 0 {wake_at-vin_ramp} 0 {wake_at} {vdd})
vccd_tg_tied vccd_tg_tied 0 pwl(0 0 {wake_at-vin_ramp} 0 {wake_at} {vlogic} {remove_at} {vlogic} {remove_at+vccd_ramp} 0)
ren_tg_tied vccd_tg_tied en_tg_tied 50
xtg_tied vin_tg_tied vccd_tg_tied en_tg_tied vout_tg_tied set_source powered

* Last of vin above 3.0 V, vccd above 1.6 V and en high, for each case
.csparam vf_raised_enable_s={wake_at}
.csparam vf_high_enable_s={max(vin_first_at+vin_ramp*3.0/vdd, wake_at-vccd_ramp*(1-1.6/vlogic))}
.csparam vf_tied_enable_s={max(vin_first_at+vin_ramp*3.0/vdd, wake_at-vccd_ramp*(1-1.6/vlogic))}
.csparam cf_raised_enable_s={wake_at}
.csparam cf_high_enable_s={max(wake_at-vin_ramp*(1-3.0/vdd), vccd_first_at+vccd_ramp*1.6/vlogic)}
.csparam cf_tied_enable_s={max(wake_at-vin_ramp*(1-3.0/vdd), vccd_first_at+vccd_ramp*1.6/vlogic)}
.csparam tg_raised_enable_s={wake_at}
.csparam tg_high_enable_s={wake_at-vin_ramp*(1-max(3.0/vdd, 1.6/vlogic))}
.csparam tg_tied_enable_s={wake_at-vin_ramp*(1-max(3.0/vdd, 1.6/vlogic))}
.csparam wake_at_s={wake_at}
.csparam wake_end_s={wake_at+settle}
.csparam absent_from_s={vin_first_at+vin_ramp+1.5u}
.csparam absent_to_s={wake_at-early-vccd_ramp}
.csparam removed_from_s={stop-0.5u}
.csparam removed_to_s={stop}
.csparam set_v={set_v}

* Solve with KLU, which takes two thirds of the default solver's time on these nine copies and gives the same
* wake times within 14 ns at tt, 2 ns in the worst case. Steps over 5 ns let the copies' edges upset the wakes that overlap a ramp.
.options klu
.tran 1n {stop} 0 {max_step}

.control
set num_threads=1
save v(vout_vf_raised) v(vout_vf_high) v(vout_vf_tied) v(vout_cf_raised) v(vout_cf_high) v(vout_cf_tied)
+ v(vout_tg_raised) v(vout_tg_high) v(vout_tg_tied) i(vin_vf_raised) i(vin_vf_high) i(vin_vf_tied)
+ i(vin_cf_raised) i(vin_cf_high) i(vin_cf_tied) i(vin_tg_raised) i(vin_tg_high) i(vin_tg_tied)
run

* Time each wake from the last of its three edges to the output within 2% and staying there
* The band is taken about the mean output over the last 300 ns before the removal. An output that settles
* outside the specification's 3% of set_v never woke, so that case reads its whole window and fails.
set cases = ( vf_raised vf_high vf_tied cf_raised cf_high cf_tied tg_raised tg_high tg_tied )
let settled_from_s = wake_end_s - 300e-9
let wake_ns = 0
foreach case $cases
  meas tran {$case}_final_v avg v(vout_{$case}) from=$&settled_from_s to=$&wake_end_s
  let final = {$case}_final_v
  let enable = {$case}_enable_s
  let band = 0.02*final
  let outside = (abs(v(vout_{$case}) - final) gt band) * (time ge enable) * (time le wake_end_s)
  let last_out = vecmax(outside*time)
  let {$case}_ns = 0
  if last_out ge enable
    let first_in = vecmin(time + (time le last_out))
    meas tran {$case}_out_v find v(vout_{$case}) at=$&last_out
    meas tran {$case}_in_v find v(vout_{$case}) at=$&first_in
    let excess_out = abs({$case}_out_v - final) - band
    let excess_in = abs({$case}_in_v - final) - band
    let {$case}_ns = (last_out + excess_out/(excess_out - excess_in)*(first_in - last_out) - enable)*1e9
  end
  if abs(final - set_v) gt 0.03*set_v
    let {$case}_ns = (wake_end_s - enable)*1e9
  end
  let wake_ns = ({$case}_ns gt wake_ns)*{$case}_ns + ({$case}_ns le wake_ns)*wake_ns
  print {$case}_ns
end
print wake_ns

* Take the highest output while en is still low, through every ramp
let off_vout_mv = 0
foreach case vf_raised cf_raised tg_raised
  meas tran {$case}_off_v max v(vout_{$case}) from=0 to=$&wake_at_s
  let off_vout_mv = ({$case}_off_v*1e3 gt off_vout_mv)*{$case}_off_v*1e3 + ({$case}_off_v*1e3 le off_vout_mv)*off_vout_mv
end
print off_vout_mv

* Read vin once it is up with vccd not yet up
let absent_na = -1e9
foreach case vf_raised vf_high vf_tied
  meas tran {$case}_absent_a avg i(vin_{$case}) from=$&absent_from_s to=$&absent_to_s
  let draw = -{$case}_absent_a*1e9
  let absent_na = (draw gt absent_na)*draw + (draw le absent_na)*absent_na
end
print absent_na

* Read vin once vccd has been removed
let removed_na = -1e9
foreach case $cases
  meas tran {$case}_removed_a avg i(vin_{$case}) from=$&removed_from_s to=$&removed_to_s
  let draw = -{$case}_removed_a*1e9
  let removed_na = (draw gt removed_na)*draw + (draw le removed_na)*removed_na
end
print removed_na

.endc
.end
