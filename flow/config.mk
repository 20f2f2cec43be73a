# ----------------------------------------------------------------------------
# config.mk    ORFS design configuration of fujor_logic
# ----------------------------------------------------------------------------

FUJOR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM    = asap7
export DESIGN_NAME = fujor_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(FUJOR_ROOT)/, $(shell grep -v '^\#' $(FUJOR_ROOT)/rtl/fujor_logic.f))
export SDC_FILE           = $(FUJOR_ROOT)/flow/constraint.sdc

# The flow reads the period for ABC from the SDC's first -period, which here
# is a Tcl variable, so the div period is given directly.
export ABC_CLOCK_PERIOD_IN_PS = 836

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The platform synthesises at its fast corner unless told otherwise.

export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.45

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------
# The flow times both corners in one session, and the measurement times each
# alone, so repair aims 20 ps past zero to keep the two on the same side.

export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20
export SKIP_LAST_GASP     = 1

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
# Global routing has already found the pin access points and keeps them in the
# database, so the detailed router reuses them instead of finding them again.
# These are the flow's default arguments otherwise.

export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
