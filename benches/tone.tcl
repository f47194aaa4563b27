# ============================================================================
# tone.tcl                       Passband gain and THD of a 10 kHz tone
# ============================================================================

source [file join [file dirname [info script]] testbench.tcl]

# 400 mVpp differential (0.2 V peak) at 10 kHz. The record holds 1.5 periods,
# and fourier analyses the last one (100 us), which starts 49 us after PD is
# released and after READY has risen.
set frequency 10e3
set amplitude 0.2
set stop      150e-6

set dir  [tb::env SIGNOFF_DIR]
set code [tb::trim_search $dir]

# PD is released at 1 us and the sequencer runs the wake-up as in use
set deck "* 10 kHz tone at code $code, sequencer acting
.include [tb::env SIGNOFF_HEADER]
.include [tb::env SIGNOFF_NETLIST]
[tb::levels $tb::root][tb::sequencer $tb::root]
[tb::fixture -code $code -input "sin(0 $amplitude $frequency)" \
    -pd "pwl(0 {vdd} 1u {vdd} 1.005u 0)" -rst sequencer]
.options fourgridsize=4096
.save v(outp) v(outn) v(inp) v(inn) v(ready)
.control
tran 20n $stop 0 20n
meas tran ready_end find v(ready) at=[expr {$stop - 1e-6}]
fourier $frequency v(outp)-v(outn) v(inp)-v(inn)
.endc
.end
"
set log [tb::ngspice [tb::write [file join $dir tone.sp] $deck]]

if {[tb::value $log ready_end] < 0.9} {
    error "READY is low at the end of the tone record"
}

# Fourier tables in order: output, then input. Each gives its THD in
# percent and the magnitude of harmonic 1.
proc harmonics {log} {
    set tables {}
    set thd ""
    foreach line [split $log \n] {
        if {[regexp {THD:\s*([-+0-9.eE]+)\s*%} $line -> value]} {
            set thd $value
        } elseif {$thd ne "" && [llength $line] == 6 && [lindex $line 0] eq "1"} {
            lappend tables [list $thd [lindex $line 2]]
            set thd ""
        }
    }
    if {[llength $tables] != 2} {
        error "expected two fourier tables in the ngspice log, found [llength $tables]"
    }
    return $tables
}
lassign [harmonics $log] output input
lassign $output thd_out fundamental_out
lassign $input  thd_in  fundamental_in

puts "trim_code = $code"
puts [format "gain_db = %.4f" [expr {20 * log10($fundamental_out / $fundamental_in)}]]
puts [format "thd_dbc = %.2f" [expr {20 * log10($thd_out / 100.0)}]]
