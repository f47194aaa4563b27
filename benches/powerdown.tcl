# ============================================================================
# powerdown.tcl                  Supply current with PD held high
# ============================================================================

source [file join [file dirname [info script]] testbench.tcl]

# PD high throughout, so the sequencer holds RST high and READY low while
# CLK runs
tb::supply_current [tb::env SIGNOFF_DIR] ipd_ua 0
