# ============================================================================
# supply.tcl                     Supply current, running at code 6
# ============================================================================

source [file join [file dirname [info script]] testbench.tcl]

# PD released at 1 us; READY rises near 23 us, before the last 5 us
tb::supply_current [tb::env SIGNOFF_DIR] idd_ua 30 5 {pwl(0 {vdd} 1u {vdd} 1.005u 0)} 1
