# Timing repair after the clock tree, with port budgets at the built tree

set ::clock_tree_built 1
source $::env(BIST_SDC_FILE)
repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  save_progress 4_1_error
  error "Detailed placement failed after timing repair: $message"
}
check_placement -verbose
