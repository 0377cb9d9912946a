# Final timing of the routed sequencer

set results $::env(SEQUENCER_RESULTS)
set out $::env(SEQUENCER_TIMING)

# load both corners, the routed database and its extracted parasitics
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# constrain against the built tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

# write back what the session holds, derates included
write_sdc $out/applied.sdc

set figures [open $out/figures.txt w]
proc figure {name value} {
    puts $::figures "$name $value"
    puts "$name $value"
}

# slack, slew and load at each corner
foreach corner {slow fast} {
    figure "setup_slack $corner" [sta::worst_slack -corner $corner -max]
    figure "hold_slack $corner" [sta::worst_slack -corner $corner -min]
    report_checks -corner $corner -path_delay max -format full_clock_expanded > $out/setup_$corner.rpt
    report_checks -corner $corner -path_delay min -format full_clock_expanded > $out/hold_$corner.rpt
}
figure "max_slew_violations all" [sta::max_slew_violation_count]
figure "max_capacitance_violations all" [sta::max_capacitance_violation_count]
figure "antenna_violations all" [check_antennas -report_file $out/antennas.rpt]

# slack with the derate removed, to show that it acts
unset_timing_derate
foreach corner {slow fast} {
    figure "setup_slack_underated $corner" [sta::worst_slack -corner $corner -max]
    figure "hold_slack_underated $corner" [sta::worst_slack -corner $corner -min]
}

close $figures
exit
