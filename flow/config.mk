# rf_bist on sky130hd through OpenROAD-flow-scripts, 100 MHz

export DESIGN_NAME = rf_bist
export PLATFORM    = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# Sources
export VERILOG_FILES = $(PROJECT_DIR)/rtl/rf_bist.sv
export SYNTH_HDL_FRONTEND = slang
# The kit's clock gate comes from Liberty, so the file's own black box of it is
# left out by defining the kit model's guard.
export VERILOG_DEFINES = -D SKY130_FD_SC_HD__DLCLKP_1_V
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# The flow guesses the period from the SDC in ps, but this SDC is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Corners
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# About half full. The core's corners sit on the site and row grid.
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 5.06 5.44 74.98 73.44
export PLACE_DENSITY = 0.65

# Tie cell padding
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# Port buffers
# In normal use every D bit toggles each cycle and passes to RF_D through one
# gate, so a buffer at each port would triple the cells that switch, and RF_Q
# toggles into the read check. No port is buffered.
export DONT_BUFFER_PORTS = 1

# Clock tree
# Only the gated clock gets a tree, of clkbuf_4 for its 24 registers, as the
# default clkbuf_16 only burns power. The CLK port drives the three
# synchroniser flops and the clock gate itself. A tree there, with its dummy
# load and the delay buffers that balance it against the gated branch, ran at
# the full clock rate in normal use. The hold repair pads the few paths from
# those early flops instead, on nets that stay still in normal use.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list $(CTS_BUF_LIST) \
  -dont_use_dummy_load -clk_nets gclk

# Timing repair
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100
# The stock repair after the tree is replaced by post_cts.tcl, which reads the
# SDC again with clock_tree_built set, so that the repair times the built,
# propagated tree against the port budgets at the CLK pin. SDC_FILE is unset
# by then, so the path also goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export BIST_SDC_FILE = $(SDC_FILE)
