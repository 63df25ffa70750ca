export DESIGN_NAME     = kosvel_ctrl
export DESIGN_NICKNAME = kosvel_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(KOSVEL_ROOT)/rtl/kosvel_ctrl.sv
export SDC_FILE           = $(KOSVEL_ROOT)/flow/kosvel_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The kit's power ring needs a core of at least 100 um, 20 um inside the die.
# Both corners of the core sit on the site and row grid (0.48 by 3.78 um).
export DIE_AREA      = 0 0 141.12 147.42
export CORE_AREA     = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.35
export MAKE_TRACKS   = $(KOSVEL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(KOSVEL_ROOT)/flow/fastroute.tcl

# CLOCK TREE
# The kit's Liberty allows a fanout of 8, and the tree must keep to it.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# REPAIR
# Hold is repaired to 0.1 ns above zero, so that the routed slack stays positive.
export HOLD_SLACK_MARGIN = 0.1

# FINISH
# The platform's default fill list holds decap cells. Plain fill cells are used here.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
