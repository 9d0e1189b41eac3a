# Routed rf_bist from the flow's results, with the flow's parasitics

proc load_final { corners } {
  set results $::env(RESULTS_DIR)
  set libraries $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
  set names {slow ss_100C_1v60 fast ff_n40C_1v95 typical tt_025C_1v80}
  read_db $results/6_final.odb
  if { [llength $corners] > 1 } {
    define_corners {*}$corners
    foreach corner $corners {
      read_liberty -corner $corner $libraries/sky130_fd_sc_hd__[dict get $names $corner].lib
    }
  } else {
    read_liberty $libraries/sky130_fd_sc_hd__[dict get $names $corners].lib
  }
  # The flow extracts one nominal RC set, which every corner shares.
  read_spef $results/6_final.spef
}
