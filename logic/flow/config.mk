# Tuning controller on the stock flow
FLOW_CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = tune_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_CONFIG_DIR)../tune_ctrl.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)constraint.sdc

# Map for area, since at 16 MHz the speed script only adds buffers
export ABC_AREA = 1

# Repair at both corners of vdd_logic
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.5

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# The clock tree obeys the cells' fanout limit of 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' own grid, which also shortens routing
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)fastroute.tcl

# Plain fillers, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
