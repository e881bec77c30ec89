# Worst slacks go to $FLOW_TIMING for flow.py, and the paths behind them to the log.
set results $::env(FLOW_RESULTS)

define_corners slow fast
read_liberty -corner slow $::env(FLOW_SLOW_LIB)
read_liberty -corner fast $::env(FLOW_FAST_LIB)
read_db $results/6_final.odb

# PARASITICS
# The kit's extraction rules hold one nominal model, so max and min RC are taken 11% either side
# of it (sign-off's timing notes give about 11% for this kit). adjust_rc extracts again at each
# factor, counted from nominal.
define_process_corner -ext_model_index 0 X
foreach {corner factor} {slow 1.11 fast 0.89} {
    extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
    adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
    write_spef $::env(FLOW_WORK)/$corner.spef
}
foreach corner {slow fast} {
    read_spef -corner $corner $::env(FLOW_WORK)/$corner.spef
}

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CONSTRAINT CHECK
check_setup -verbose

# WORST SLACK
set out [open $::env(FLOW_TIMING) w]
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    foreach {check side} {setup max hold min} {
        set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $side]]
        puts $out [format "slack %s %s %.4f" $corner $check $slack]
    }
    report_checks -path_delay min_max -scenes $corner -format full_clock_expanded -digits 4
}
puts $out "end"
close $out
