# ============================================================================
# supply.tcl                     Supply current, running at code 6
# ============================================================================

source [file join [file dirname [info script]] testbench.tcl]

# PD released, RST freed and READY raised by the sequencer
tb::supply_current [tb::env SIGNOFF_DIR] idd_ua 1
