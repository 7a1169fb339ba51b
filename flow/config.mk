# =============================================================================
# config.mk : stock ORFS flow of the debounce on ihp-sg13g2
# =============================================================================

export DESIGN_NAME        = cotap_debounce
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/cotap_debounce.sv
export SDC_FILE           = $(DESIGN_DIR)/cotap_debounce.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# A core below about 100 um stops the power grid (PDN-0185), so the core is
# far larger than the few cells need.
export DIE_AREA           = 0 0 150 150
export CORE_AREA          = 20 20 130 130
export PLACE_DENSITY      = 0.65
export MAKE_TRACKS        = $(DESIGN_DIR)/tracks.tcl

# -----------------------------------------------------------------------------
# Library corners
# -----------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------
# The kit's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# -----------------------------------------------------------------------------
# Routing and finish
# -----------------------------------------------------------------------------
export FASTROUTE_TCL      = $(DESIGN_DIR)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# -----------------------------------------------------------------------------
# Repeatable runs
# -----------------------------------------------------------------------------
export NUM_CORES          = 1
export OR_SEED            = 7
