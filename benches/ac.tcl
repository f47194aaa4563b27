# ============================================================================
# ac.tcl                         Cutoff, pole Q and stopband of the filter
# ============================================================================

source [file join [file dirname [info script]] testbench.tcl]

set dir     [tb::env SIGNOFF_DIR]
set code    [tb::trim_search $dir]
set nominal $tb::code_nominal
set top     [expr {(1 << $tb::code_bits) - 1}]

# The found code and the nominal one at the corner's own supply and
# temperature, the found one swept to 100 MHz for the stopband.
set deck "* cutoff, Q and stopband at code $code, and code $nominal untrimmed
.include [tb::env SIGNOFF_HEADER]
.include [tb::env SIGNOFF_NETLIST]
[tb::levels $tb::root][tb::fixture -code $code]
.control
[tb::ac_control $code 100meg]
meas ac stop$code max hdb$code from=10meg to=100meg
set wr_singlescale
wrdata [file join $dir ac.txt] hdb$code
[tb::ac_control $nominal]
.endc
.end
"
set log [tb::ngspice [tb::write [file join $dir ac.sp] $deck]]

puts "trim_code = $code"
puts "trim_room = [expr {min($code, $top - $code)}]"
puts [format "fc_khz = %.4g" [expr {[tb::value $log fc$code] / 1e3}]]
puts [format "q = %.4g" [tb::value $log q$code]]
puts [format "stopband_db = %.4g" [tb::value $log stop$code]]
puts [format "fc_nominal_khz = %.4g" [expr {[tb::value $log fc$nominal] / 1e3}]]
