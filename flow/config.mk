# ------------------------------------------------------------------------------
# config.mk  wake_seq through the stock flow on ihp-sg13g2
# ------------------------------------------------------------------------------

# The flow includes this file by its absolute path, so its folder anchors the rest.
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---- Design -------------------------------------------------------------------
export DESIGN_NAME            = wake_seq
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(ROOT_DIR)/rtl/wake_seq.sv
export SDC_FILE               = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is unset by the clock tree step: the post-CTS hook reads this name.
export WAKE_SEQ_SDC           = $(SDC_FILE)

# ---- Corners ------------------------------------------------------------------
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES              = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN      = 0.1

# ---- Floorplan ----------------------------------------------------------------
# The power ring takes 16.5 um outside the core and wants a core of 100 um or more:
# core on the site and row grid (0.48 by 3.78 um), 20.16 and 22.68 um inside the die.
export DIE_AREA               = 0 0 141.12 147.42
export CORE_AREA              = 20.16 22.68 120.96 124.74
export PLACE_DENSITY          = 0.65
export MAKE_TRACKS            = $(FLOW_DIR)/make_tracks.tcl

# ---- Clock tree ---------------------------------------------------------------
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ---- Route and finish ---------------------------------------------------------
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl
# Decap cells break rule M1.b in the kit's DRC: fill cells alone.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED                = 42
export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/corner_slack.tcl

# ---- Machine ------------------------------------------------------------------
export NUM_CORES              = 1
