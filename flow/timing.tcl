# Worst slack of the routed block at each corner, with the derate of the SDC
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# Slack table
# OpenSTA gives a huge slack where no path is constrained, so such a corner is written as none.
set table [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check min_max} {setup max hold min} {
        set slack [worst_slack -$min_max -corner $corner]
        if {abs($slack) > 1e20} {
            puts $table "$corner $check none"
        } else {
            puts $table [format "%s %s %.4f" $corner $check $slack]
        }
    }
}
close $table

# Worst paths
set paths $::env(REPORTS_DIR)/6_corner_paths.rpt
file delete $paths
foreach corner $::env(CORNERS) {
    report_checks -path_delay min_max -corner $corner -format full_clock_expanded \
        -fields {slew cap fanout} -digits 4 >> $paths
}
