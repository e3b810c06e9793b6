#------------------------------------------------------------------------------
# config.mk  ORFS set-up of criquad_ctrl on asap7
#------------------------------------------------------------------------------

CRIQUAD_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

#------------------------------------------------------------------------------
# Design
#------------------------------------------------------------------------------
export PLATFORM           = asap7
export DESIGN_NAME        = criquad_ctrl
export DESIGN_NICKNAME    = criquad_ctrl

export VERILOG_FILES      = $(sort $(wildcard $(CRIQUAD_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CRIQUAD_ROOT)/flow/constraint.sdc

#------------------------------------------------------------------------------
# Corners
#------------------------------------------------------------------------------
# The platform defaults to the fast corner, so synthesis is pointed at the slow
# one and the later steps load both, to repair setup and hold together.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# Repair margins (ps)
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

#------------------------------------------------------------------------------
# Floorplan and placement
#------------------------------------------------------------------------------
export CORE_UTILIZATION   = 55
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 1.5
export PLACE_DENSITY      = 0.65

# Timing has wide margins, so the timing-driven placement and the repair after
# global routing are skipped to keep the run short.
export GPL_TIMING_DRIVEN       = 0
export GPL_ROUTABILITY_DRIVEN  = 0
export SKIP_INCREMENTAL_REPAIR = 1

#------------------------------------------------------------------------------
# Routing
#------------------------------------------------------------------------------
# Signals stop at M5 to leave M6 and M7 free for the PLL's own wiring above.
export MAX_ROUTING_LAYER       = M5

#------------------------------------------------------------------------------
# Reports
#------------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(CRIQUAD_ROOT)/flow/corner_report.tcl
