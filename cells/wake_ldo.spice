* Wake regulator top level

.subckt wake_ldo vin vccd vss vout vset en tload uv ov

* enable and bias
xenable en vccd vin vss en_v en_vb enable_translator
xbias vin vss en_v en_vb ready ib_core ib_comp bias_reference

* regulation loop
xshift vin vss vset vctrl ready level_shifter
xcore vin vss vout vout vctrl ib_core ready en_v en_vb wake fvf_core

* test load and window
xload vout tload vss test_load
xwindow vin vccd vss vout vset ib_comp en_v en_vb uv ov wake window_comparator

* wire loads
Cw_vctrl vctrl vss 20f $ 100 um of met1 from the shifter to the control gate
Cw_ib_core ib_core vss 15f $ 80 um of met1 across the macro
Cw_ib_comp ib_comp vss 15f $ 80 um of met1 across the macro
Cw_ready ready vss 20f $ 100 um of met1 to the shifter and core
Cw_wake wake vss 20f $ 100 um of met1 from the window to the core
Cw_en_v en_v vss 20f $ 100 um of met1 fanned out to four blocks
Cw_en_vb en_vb vss 20f $ 100 um of met1 fanned out to four blocks

.ends wake_ldo
