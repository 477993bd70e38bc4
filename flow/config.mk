# tsense_ctrl through the stock ORFS flow on ihp-sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = tsense_ctrl
export DESIGN_NICKNAME = tsense_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/tsense_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/tsense_ctrl.sdc

# POST_CTS_TCL reads the SDC again under this name, because SDC_FILE is unset by then
export TSENSE_SDC = $(FLOW_DIR)/tsense_ctrl.sdc

# timing corners, logic supply 1.08 to 1.32 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# clock tree; Liberty's fanout limit of 8 holds on the clock too
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 50

# The port delays count from the built tree, so timing is repaired after the
# SDC has been read again in POST_CTS_TCL.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill goes in after detailed routing, where the router's checks no longer
# see it, so it holds only the plain fill cells and no decaps.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slack for flow/figures.py
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl
