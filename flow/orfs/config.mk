# ----------------------------------------------------------------------------
# config.mk    ORFS design configuration of valsink_tmc
# ----------------------------------------------------------------------------
TMC_ORFS_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TMC_LIB_DIR  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = valsink_tmc
export DESIGN_NICKNAME = valsink_tmc
export PLATFORM        = ihp-sg13g2

# ============================================================================
# Sources
# ============================================================================
export VERILOG_FILES      = $(TMC_ORFS_DIR)/../../rtl/valsink_tmc.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(TMC_ORFS_DIR)/valsink_tmc.sdc

# ============================================================================
# Corners
# ============================================================================
# The kit's own Liberty (the platform's copies are one revision older), so
# that the flow times the same views that the project synthesises with.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(TMC_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(TMC_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(TMC_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# ============================================================================
# Floorplan and placement
# ============================================================================
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# ============================================================================
# Clock tree and repair
# ============================================================================
# The Liberty fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT   = 100

# ============================================================================
# Routing and fill
# ============================================================================
# The platform's tracks miss the cells' grid, so they are remade on it
# (0.48 um by 0.42 um on Metal1 to Metal5).
export MAKE_TRACKS   = $(TMC_ORFS_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(TMC_ORFS_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
