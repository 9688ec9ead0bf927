# Sequencer on ihp-sg13g2 with the stock OpenROAD-flow-scripts flow

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = ihp-sg13g2

# The block is tiny and the machine is shared, so two threads serve.
export NUM_CORES = 2

export VERILOG_FILES      = $(abspath $(FLOW_CONFIG_DIR)/../rtl/seq.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_CONFIG_DIR)/seq.sdc

# both corners repaired, not only the typical one
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.6

# The Liberty fanout limit of 8 binds the clock tree, so we cluster at most 8 sinks a leaf.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' 0.48 by 0.42 grid, which slows routing.
export MAKE_TRACKS   = $(FLOW_CONFIG_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Decap cells stay out of the fill, which comes after detailed routing and is not checked again.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
