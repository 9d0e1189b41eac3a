# rf_bist timing constraints, 100 MHz

# Clock
create_clock -name CLK -period 10.0 [get_ports CLK]
# Sessions after clock tree synthesis set clock_tree_built before they read
# this file, and a clock created again is ideal until it is propagated anew.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set host_inputs [get_ports {WE RE WA[*] RA[*] D[*]}]
set macro_inputs [get_ports {RF_Q[*]}]
set macro_outputs [get_ports {RF_WE RF_RE RF_WA[*] RF_RA[*] RF_D[*]}]
set status_outputs [get_ports {BIST_DONE BIST_FAIL BIST_ADDR[*]}]
set asynchronous_inputs [get_ports {TM RST_N}]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
# Each RF_* pin ends in one transmission-gate input latch of the macro, about
# 2 fF, and a short wire, so it is loaded with 3 fF and not the generic 10 fF.
set_load 0.003 $macro_outputs

# Every port counts from the CLK pin's own edge. The register file macro takes
# CLK from the IP's pin and not from this block's gated tree, and the host's
# budgets are given at the same pin, so no port is referenced to the tree's
# arrival, which lies about 0.9 ns later.

# Host pins, arriving 0.3 to 2.0 ns after the edge
set_input_delay -clock CLK -max 2.0 $host_inputs
set_input_delay -clock CLK -min 0.3 $host_inputs

# Register file macro, which latches RF_* with 1.0 ns setup and 0.3 ns hold
# and drives RF_Q from 0.9 to 4.0 ns after the edge
set_output_delay -clock CLK -max 1.0 $macro_outputs
set_output_delay -clock CLK -min -0.3 $macro_outputs
set_input_delay -clock CLK -max 4.0 $macro_inputs
set_input_delay -clock CLK -min 0.9 $macro_inputs

# Status to the host, which is assumed to capture with the budget it gives its
# own outputs, 2.0 ns of setup and 0.3 ns of hold
set_output_delay -clock CLK -max 2.0 $status_outputs
set_output_delay -clock CLK -min -0.3 $status_outputs

# Test mode and reset
set_input_delay 0.0 -clock CLK $asynchronous_inputs

# TM enters a two-stage synchroniser and RST_N may change at any edge, so both
# keep a bound on their own delay in place of the clock budget, and lose the
# hold and removal checks. Reset release needs no recovery check, as the later
# synchroniser stages load the zeros they already hold, and the gated
# registers see no edge before tm_sync has risen, two edges later at the
# earliest.
set_max_delay -ignore_clock_latency 5.0 -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
