FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM = ihp-sg13g2
export DESIGN_NICKNAME = $(DESIGN_NAME)

# synthesis
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/,$(shell cat $(PROJECT_DIR)/rtl/files.f))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/$(DESIGN_NAME)/constraint.sdc

# the cts stage erases SDC_FILE, and post_cts.tcl reads the SDC again
export SPALATCH_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# a free site beside every cell cut the detailed router's pin access to about a quarter
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The ring's via stacks on the east and west edges reach Metal3, and a pin placed beside one left a
# spacing violation that held the router for 27 more passes, so pins go on the north and south edges.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# clock tree: the Liberty fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# routing: fillers without decaps, placed ahead of the detailed router
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL = $(FLOW_DIR)/antenna.tcl

# timing is repaired once, after the tree, so global routing skips its own repair
export SKIP_INCREMENTAL_REPAIR = 1
export REPORT_CLOCK_SKEW = 0
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# per-corner worst slack after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
