# Routed rf_bist power at the typical corner in normal use, with TM held low

source [file join [file dirname [info script]] load_final.tcl]
load_final typical

# Test mode off, reset released
set_case_analysis 0 [get_ports TM]
set_case_analysis 1 [get_ports RST_N]

# Closed clock gate. Case analysis on TM stops at the synchroniser, so the gate
# is closed by hand: its clock arc is disabled, or OpenSTA would run the gated
# branch at the full clock rate, and its output is held still below. Case
# analysis on the gate's enable, or any change to the clock network after the
# SDC is read, crashes report_power in OpenSTA 3.1 (Signal 11).
set gates [get_cells -filter "ref_name == sky130_fd_sc_hd__dlclkp_1"]
if { [llength $gates] == 0 } {
  error "no sky130_fd_sc_hd__dlclkp_1 clock gate found"
}
set_disable_timing -from CLK -to GCLK $gates

set ::clock_tree_built 1
read_sdc $::env(BIST_SDC_FILE)

# Register file workload, a write and a read every cycle with checkerboard data
# OpenSTA's -activity is the number of transitions per clock period, so a bit
# that changes at every edge has activity 1.0.
set_power_activity -input_ports [get_ports {D[*]}] -activity 1.0 -duty 0.5
set_power_activity -input_ports [get_ports {WA[*] RA[*] RF_Q[*]}] -activity 0.5 -duty 0.5
set_power_activity -input_ports [get_ports {WE RE RST_N}] -activity 0 -duty 1
set_power_activity -input_ports [get_ports TM] -activity 0 -duty 0
set_power_activity -pins [get_pins -of_objects $gates -filter "direction == output"] \
  -activity 0 -duty 0

set report $::env(REPORTS_DIR)/bist_power.rpt
report_power > $report
report_power -instances [concat $gates [all_registers -cells]] >> $report
set total [lindex [sta::design_power [sta::cmd_scene]] 3]

# Macro pin charge
# bist_own_power_mw leaves out only the switching power of the SDC load on the
# RF_* outputs, the charge of the macro's own input pins, which the register
# file's power row leaves out for its host too. The block's own wire on those
# nets and the internal power of their drivers stay in.
set library [lindex [get_libs *] 0]
set supply [sta::OperatingConditions_voltage [$library default_operating_conditions]]
set macro_pins 0.0
foreach port [get_ports {RF_WE RF_RE RF_WA[*] RF_RA[*] RF_D[*]}] {
  set density [lindex [get_property $port activity] 0]
  set load [expr { [sta::port_ext_pin_cap $port max] + [sta::port_ext_wire_cap $port max] }]
  set macro_pins [expr { $macro_pins + 0.5 * $load * $supply * $supply * $density }]
}

set figures [open $report a]
puts $figures [format "gated_power_mw = %.4f" [expr { $total * 1e3 }]]
puts $figures [format "bist_own_power_mw = %.4f" [expr { ($total - $macro_pins) * 1e3 }]]
close $figures
