# ============================================================================
# config.mk                      ORFS configuration of the wake-up sequencer
# ============================================================================

THESK_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
THESK_ROOT := $(abspath $(THESK_FLOW)/..)
KIT_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = thesk_seq
export DESIGN_NICKNAME    = thesk_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(THESK_ROOT)/rtl/thesk_seq.sv
export SDC_FILE           = $(THESK_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------
# The flow repairs both corners at once. The bench times each one alone.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and effort
# ----------------------------------------------------------------------------
export DIE_AREA            = 0 0 80 80
export CORE_AREA           = 10 10 70 70
export PLACE_DENSITY       = 0.5
export SKIP_LAST_GASP      = 1
export SKIP_REPORT_METRICS = 1
