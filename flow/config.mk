# ============================================================================
# config.mk    ORFS design configuration of the access controller
# ============================================================================
# NOSDL_ROOT and NOSDL_AW are set by scripts/controller_flow.sh, because ORFS
# runs from its own folder and reads every path here from there.

export DESIGN_NAME        = nosdl_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(NOSDL_ROOT)/rtl/nosdl_ctrl.sv
export VERILOG_TOP_PARAMS = AW $(NOSDL_AW)
export SDC_FILE           = $(NOSDL_ROOT)/flow/constraint.sdc

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65

# Pins on the top and bottom edges only. On the left and right, a pin that
# met the stack of vias from the rows to the ring held the detailed router
# for minutes over one Metal3 spacing error.
export PLACE_PINS_ARGS  = -exclude left:* -exclude right:*

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The stock flow repairs the typical corner only. Both extremes are loaded
# so that setup is repaired at slow and hold at fast.

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# The kit's Liberty allows a fanout of 8, on clock nets too.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
# Tracks on the standard cells' grid, which the platform's tracks miss

export MAKE_TRACKS      = $(NOSDL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL    = $(NOSDL_ROOT)/flow/fastroute.tcl

# Fillers only, no decap cells
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2
