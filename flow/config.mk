# Counter through the stock flow on ihp-sg13g2, run by flow/run.sh

export DESIGN_NAME = counter
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(TINQUELL_ROOT)/rtl/counter.sv
export SDC_FILE      = $(TINQUELL_ROOT)/flow/counter.sdc

# timing corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# floorplan
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35

# clock tree
# Liberty's fanout limit of 8 binds the tree's leaves as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# The platform's tracks miss the cells' grid of 0.48 by 0.42 um.
export MAKE_TRACKS   = $(TINQUELL_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(TINQUELL_ROOT)/flow/fastroute.tcl

# plain fillers, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 0
