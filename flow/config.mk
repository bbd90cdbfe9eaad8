FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# Design
export DESIGN_NAME = trim_logic
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_logic.sv $(PROJECT_DIR)/rtl/trim_sar.sv $(PROJECT_DIR)/rtl/ssc_mod.sv
export SDC_FILE = $(FLOW_DIR)/trim_logic.sdc

# The flow reads the kit's Liberty cells before slang, so the sg13g2_lgcp_1 instances bind to
# the kit cell with no blackbox of our own.
export SYNTH_HDL_FRONTEND = slang

export NUM_CORES ?= 3

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Timing repair
# Hold is repaired to 100 ps, because the repair sees both corners in one session and the
# sign-off timing loads one at a time.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Clock tree
# Liberty's fanout limit of 8 holds on the clock tree too, so leaf clusters stay at 8 sinks and
# the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill goes in after detailed routing, and the kit's decap cells carry Metal1 of their own that
# could meet a routed wire, so only the plain fill cells are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
