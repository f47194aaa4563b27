# ============================================================================
# tone.tcl                       Passband gain and THD of a 10 kHz tone
# ============================================================================

source [file join [file dirname [info script]] testbench.tcl]

set dir  [tb::env SIGNOFF_DIR]
set code [tb::trim_search $dir]

# The output is also kept on a 20 ns grid for the datasheet's spectrum.
set deck [tb::tone_deck $code {v(outp) v(outn) v(inp) v(inn) v(ready)} \
    "fourier $tb::tone_frequency v(outp)-v(outn) v(inp)-v(inn)
let vout = v(outp)-v(outn)
linearize vout
set wr_singlescale
wrdata [file join $dir tone.txt] vout"]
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
