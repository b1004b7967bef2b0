# ----------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of gumlock_logic on asap7
# ----------------------------------------------------------------------------

GUMLOCK_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
GUMLOCK_ROOT := $(patsubst %/,%,$(dir $(GUMLOCK_FLOW)))

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export PLATFORM           = asap7
export DESIGN_NAME        = gumlock_logic
export DESIGN_NICKNAME    = gumlock_logic

export VERILOG_FILES      = $(sort $(wildcard $(GUMLOCK_ROOT)/rtl/*.sv))
export SDC_FILE           = $(GUMLOCK_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Synthesis maps at the slow corner; placement, the tree and routing repair
# both the slow and the fast one, so hold is fixed where it is tightest.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------

# Hold is repaired to 20 ps, more than the bench's 5 % derates take from it:
# a tenth of the fast corner's clock latency of about 80 ps.
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0

# The tree's own repair is skipped for the hook's, which reads the SDC again
# with the tree built, so the clocks are propagated when timing is repaired.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(GUMLOCK_FLOW)/post_cts.tcl
export GUMLOCK_SDC        = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

export MIN_ROUTING_LAYER  = M2
export MAX_ROUTING_LAYER  = M7
