# ============================================================================
# constraint.sdc                 Timing constraints of the wake-up sequencer
# ============================================================================

current_design thesk_seq

set period 500.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_transition 1.0 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# PD is asynchronous to CLK. It clears every register at once, and its release
# starts the count and the tuning only through the two-stage synchroniser, so
# no path from it is timed.
set_false_path -from [get_ports pd]

# AUTO is static and is taken only while PD's release passes the synchroniser.
set_false_path -from [get_ports auto]

# FAST answers TCLK, which this block raises one edge before it samples FAST.
# Half a period is left for TCLK's buffers and the comparator's decision.
set_input_delay [expr {0.5 * $period}] -clock clk [get_ports fast]
set_input_transition 1.0 [get_ports {pd auto fast}]

# The outputs are read by kit buffers in the macro, and READY also by the
# channel's controller on the same clock.
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.005 [all_outputs]

# ----------------------------------------------------------------------------
# On-chip variation
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
