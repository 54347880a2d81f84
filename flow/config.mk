export DESIGN_NAME = kursa_pointer
export PLATFORM    = ihp-sg13g2

# SOURCES
PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
FLOW_BUILD  ?= $(PROJECT_DIR)/build/flow

export VERILOG_FILES = $(PROJECT_DIR)/rtl/kursa_pointer.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/kursa_pointer.sdc

# SYNTHESIS
# The slang frontend elaborates the SystemVerilog as a full compiler does; Yosys's own reader
# accepts this RTL but covers only part of the language.
export SYNTH_HDL_FRONTEND = slang

# ABC maps for area, since the speed script's extra buffers cost routing time and every path
# has slack to spare; its target is the half period between the two edges.
export ABC_AREA               = 1
export ABC_CLOCK_PERIOD_IN_PS = 12500

# CORNERS
export CORNERS = slow fast

# The flow times without the 5% derate; these margins stand for it.
export SETUP_SLACK_MARGIN = 0.5
export HOLD_SLACK_MARGIN  = 0.15

# FLOORPLAN
# The comparators' wiring crowds Metal2: at 45% the router had not finished after 20 minutes
# on two cores.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.40

# The platform's tracks miss the cells' grid. run.sh writes both scripts.
export MAKE_TRACKS   = $(FLOW_BUILD)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_BUILD)/fastroute.tcl

# CLOCK TREE
# The Liberty's fanout limit of 8 binds the tree's leaves, and the root needs buffers along
# its way.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export OR_SEED = 1

# Decap cells break rule M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
