FLOW_DIR := $(dir $(DESIGN_CONFIG))

export DESIGN_NAME = offset_search
export DESIGN_NICKNAME = offset_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)../rtl/offset_search.sv
export SDC_FILE = $(FLOW_DIR)offset_search.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The power ring needs a core of 100 um or more.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 25 25 125 125
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(FLOW_DIR)tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 also binds the clock buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Decap cells break rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
