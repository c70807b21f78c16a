export DESIGN_NAME = gcdac_sequencer
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export VERILOG_FILES = $(ROOT_DIR)/rtl/gcdac_sequencer.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# SYNTHESIS
# The default reader stops at the `begin_keywords around the module.
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Repair and the final timing see both Liberty corners, not the typical one alone.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 also binds the tree, at the leaves and at the root.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# FILL
# Filler cells only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
