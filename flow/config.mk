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
# The platform's grid, a TopMetal ring with stripes 75.6 um apart, stops with
# PDN-0185 in a core below about 100 um. The block's own grid has no stripes,
# only Metal1 rails and a Metal2 and Metal3 ring in the 4 um margin, so the
# core need only hold the cells. Its edges sit on the site and row grid.
export DIE_AREA           = 0 0 40 40
export CORE_AREA          = 4.32 3.78 35.52 34.02
export PLACE_DENSITY      = 0.65
export MAKE_TRACKS        = $(DESIGN_DIR)/tracks.tcl
export PDN_TCL            = $(DESIGN_DIR)/pdn.tcl
export IO_CONSTRAINTS     = $(DESIGN_DIR)/pins.tcl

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
# The tree keeps buf_4, as the 150 um route chose it. With the buf_1 that the
# small block gets by default, debounce_block stopped at a falling clk edge
# at slow_cold with 50 ns clock edges (design notes 1.36).
export CTS_BUF_LIST       = sg13g2_buf_4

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
