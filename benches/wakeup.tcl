# ============================================================================
# wakeup.tcl                     Power-down release to READY, settled output
# ============================================================================

source [file join [file dirname [info script]] testbench.tcl]

# Release 1 at 1 us. PD is asserted again from 40 to 45 us, and a 200 ns
# pulse between clock edges during the count restarts the sequence, so
# release 2 is the end of that pulse.
set release_1  1e-6
set end_1      40e-6
set release_2  48.55e-6
set stop       90e-6
set settle     3e-6
set band       0.01

set dir  [tb::env SIGNOFF_DIR]
set code [tb::trim_search $dir]
set data [file join $dir wakeup.txt]

set deck "* wake-up at code $code, 200 mV differential DC input
.include [tb::env SIGNOFF_HEADER]
.include [tb::env SIGNOFF_NETLIST]
[tb::levels $tb::root][tb::sequencer $tb::root]
[tb::fixture -code $code -input {dc 0.2} -rst sequencer -pd "pwl(0 {vdd}
+ 1u {vdd} 1.005u 0 40u 0 40.005u {vdd} 45u {vdd} 45.005u 0
+ 48.35u 0 48.355u {vdd} 48.55u {vdd} 48.555u 0)"]
.save v(outp) v(outn) v(ready)
.control
tran 20n [expr {$stop}] 0 20n
set wr_singlescale
let vout = v(outp)-v(outn)
let ready = v(ready)
wrdata $data vout ready
.endc
.end
"
tb::ngspice [tb::write [file join $dir wakeup.sp] $deck]

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
lassign [tb::read_columns $data 3 $stop] times outputs readys
set vdd [tb::env SIGNOFF_VDD]

lassign [tb::wake_phase $times $outputs $readys $release_1 $end_1 $settle $band $vdd] wake_1 exits_1 final_1
lassign [tb::wake_phase $times $outputs $readys $release_2 $stop  $settle $band $vdd] wake_2 exits_2 final_2

puts "trim_code = $code"
puts [format "wake_us = %.3f" $wake_1]
puts [format "wake_us = %.3f" $wake_2]
puts [format "final_mv = %.2f" [expr {$final_1 * 1e3}]]
puts [format "final_mv = %.2f" [expr {$final_2 * 1e3}]]
puts "late_samples = [expr {$exits_1 + $exits_2}]"
