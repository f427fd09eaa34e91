FLOW_DIR := $(dir $(realpath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(realpath $(FLOW_DIR)..)

export DESIGN_NAME = gainctl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(ROOT_DIR)/rtl/gainctl.sv
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The power ring needs a core of 100 um or more and 20 um around it. Both
# corners sit on the 0.48 x 0.42 um track grid.
export DIE_AREA  = 0 0 141.12 142.38
export CORE_AREA = 20.16 20.16 120.96 122.22
export PLACE_DENSITY = 0.5

# ROUTING
# The platform's tracks miss the cells' pin grid, which slows the router.
export MAKE_TRACKS   = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Decap cells break rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

export OR_SEED = 1
