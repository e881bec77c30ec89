export DESIGN_NAME = cal_sar
export PLATFORM    = ihp-sg13g2

export FLOW_DIR      := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DIR)../rtl/cal_sar.sv
export SDC_FILE      = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOOR PLAN
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.6

# CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Timing repair moves to after the tree, once the SDC's port budgets can follow it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL   = $(FLOW_DIR)post_cts.tcl
export CAL_SAR_SDC    = $(SDC_FILE)

# TRACKS AND ROUTING
export MAKE_TRACKS   = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
