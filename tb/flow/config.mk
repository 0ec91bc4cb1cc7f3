export DESIGN_NAME = weaktherm_cal
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/../..)

export VERILOG_FILES = $(ROOT_DIR)/rtl/weaktherm_cal.sv
export SDC_FILE      = $(FLOW_DIR)/weaktherm_cal.sdc

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# CORNERS
# The flow repairs both corners in one session; the bench then times each corner alone.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves as well, and the root needs a buffer distance.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cell grid, so they are laid on the cells' own pitches.
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED = 7

# FILL
# No decap cells among the fill (signoff help closing, ihp-sg13g2).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
