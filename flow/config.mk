export DESIGN_NAME = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM = ihp-sg13g2

CONTROLLER_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(CONTROLLER_FLOW)../rtl/cal_ctrl.sv
export SDC_FILE = $(CONTROLLER_FLOW)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.7
export MAKE_TRACKS = $(CONTROLLER_FLOW)make_tracks.tcl

# clock tree: the Liberty fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(CONTROLLER_FLOW)fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# reports
export POST_FINAL_REPORT_TCL = $(CONTROLLER_FLOW)corner_slack.tcl
