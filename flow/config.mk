# Trim search on the stock flow

TRIM_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = trim_sar
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(TRIM_FLOW_DIR)/../rtl/trim_sar.sv
export SDC_FILE = $(TRIM_FLOW_DIR)/constraint.sdc

# Repair against both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core's lower-left corner sits on the track grid (0.48 um by 0.42 um), so
# the tracks below line up with the cells' pins.
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20.16 20.16 139.68 139.86
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(TRIM_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(TRIM_FLOW_DIR)/fastroute.tcl

# Clock tree
# The Liberty's fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill with plain fillers only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
