# Routed rf_bist slacks, setup at the slow corner and hold at the fast one

source [file join [file dirname [info script]] load_final.tcl]
load_final {slow fast}

set ::clock_tree_built 1
read_sdc $::env(BIST_SDC_FILE)

set report $::env(REPORTS_DIR)/bist_timing.rpt
check_setup -verbose > $report
report_checks -path_delay max -scenes slow -format full_clock_expanded >> $report
report_checks -path_delay min -scenes fast -format full_clock_expanded >> $report
report_check_types -violators -max_slew -max_capacitance -max_fanout >> $report

set setup [sta::worst_slack -max -scene slow]
set hold [sta::worst_slack -min -scene fast]
set figures [open $report a]
puts $figures [format "setup_slack_ns = %.3f" $setup]
puts $figures [format "hold_slack_ns = %.3f" $hold]
close $figures
