# balance_search through the kit's stock flow at 100 MHz (run by flow/sar_flow.sh)
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = balance_search
export DESIGN_NICKNAME = balance_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/balance_search.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is unset when POST_CTS_TCL runs
export BALANCE_SEARCH_SDC = $(FLOW_DIR)/constraint.sdc

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
# The clk pin on the left edge met VDD in a Metal3 spacing violation, which
# took the router most of its time, so the pins stay off the left and right edges.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# The Liberty fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The IO budgets count from the built tree, so the SDC is read again after CTS
# and repair runs there.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
