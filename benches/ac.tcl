# ============================================================================
# ac.tcl                         Cutoff and pole Q of the trimmed filter
# ============================================================================

source [file join [file dirname [info script]] testbench.tcl]

set dir  [tb::env SIGNOFF_DIR]
set code [tb::trim_search $dir]

set deck "* cutoff and Q at code $code
.include [tb::env SIGNOFF_HEADER]
.include [tb::env SIGNOFF_NETLIST]
[tb::levels $tb::root][tb::fixture -code $code]
.control
[tb::ac_control $code]
set wr_singlescale
wrdata [file join $dir ac.txt] hdb$code
.endc
.end
"
set log [tb::ngspice [tb::write [file join $dir ac.sp] $deck]]

puts "trim_code = $code"
puts [format "fc_khz = %.4g" [expr {[tb::value $log fc$code] / 1e3}]]
puts [format "q = %.4g" [tb::value $log q$code]]
