# Sequencer on the stock flow

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
NAVPIX_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

# Design sources
export VERILOG_FILES      = $(NAVPIX_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Run size
export NUM_CORES = 1

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Corners
# The platform's SLOW_LIB_FILES and FAST_LIB_FILES serve, because the block has no macros.
# Without CORNERS the flow would repair at the typical corner alone.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# Liberty's fanout limit of 8 binds the tree too, so leaves take at most 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cells' pin grid, so Metal1 to Metal5 get the cells' own pitches.
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers
# Leave out the decap cells. Fillers are placed after detailed routing, and a decap's Metal1
# reaches into the cell where the router may already have drawn wires.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
