export DESIGN_NAME     = state_latch
export DESIGN_NICKNAME = state_latch
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/state_latch.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# LIBERTY CORNERS
export STDCELL_LIB    = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Synthesis maps at the slow corner
export LIB_FILES = $(SLOW_LIB_FILES)

# FLOORPLAN
# The platform's power ring and its straps, 75.6 um apart from a 13.6 um offset,
# set the smallest core, not the five flip-flops.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 20 20 80 80
export PLACE_DENSITY = 0.60
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# TIMING REPAIR
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILLERS WITHOUT DECAP CELLS
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
