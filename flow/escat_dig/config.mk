# ============================================================================
# config.mk  Stock flow settings of escat_dig on ihp-sg13g2
# ============================================================================

ESCAT_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
ESCAT_ROOT := $(abspath $(ESCAT_FLOW)/../..)

export DESIGN_NAME        = escat_dig
export DESIGN_NICKNAME    = escat_dig
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(ESCAT_ROOT)/rtl/escat_dig.sv
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1
export SDC_FILE           = $(ESCAT_FLOW)/constraint.sdc
export ESCAT_SDC          = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(ESCAT_FLOW)/make_tracks.tcl

# The core ring's via stacks on the left and right edges crowd pins there.
export PLACE_PINS_ARGS    = -exclude left:* -exclude right:*

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ESCAT_FLOW)/post_cts.tcl

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------

export FASTROUTE_TCL      = $(ESCAT_FLOW)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
