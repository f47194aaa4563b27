# ============================================================================
# wakeup_record.test             Checks of the wake-up record procedures
# ============================================================================

package require tcltest 2.5
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches testbench.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] wakeup-[pid]]
file delete -force $work
file mkdir $work

proc write {name text} {
    set path [file join $::work $name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# ----------------------------------------------------------------------------
# Synthetic record
# ----------------------------------------------------------------------------
# Released at 1 us, READY rises at 22 us, the output steps to 0.2 V at 10 us
# and one sample at 30 us lies 2 % off.
proc record {} {
    set times {}
    set outputs {}
    set readys {}
    for {set step 0} {$step <= 400} {incr step} {
        set time [expr {$step * 0.1e-6}]
        set output [expr {$time < 10e-6 ? 0.0 : 0.2}]
        if {$step == 300} {set output 0.204}
        lappend times $time
        lappend outputs $output
        lappend readys [expr {$time >= 22e-6 ? 1.8 : 0.0}]
    }
    return [list $times $outputs $readys]
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
test wake_phase-1 {READY's time from the release, the late sample and the final value} -body {
    lassign [record] times outputs readys
    lassign [tb::wake_phase $times $outputs $readys 1e-6 40e-6 3e-6 0.01 1.8] wake late final
    list [format %.2f $wake] $late [format %.4f $final]
} -result {21.00 1 0.2000}

test wake_phase-2 {a 3 % band passes the 2 % sample} -body {
    lassign [record] times outputs readys
    lassign [tb::wake_phase $times $outputs $readys 1e-6 40e-6 3e-6 0.03 1.8] wake late
    set late
} -result 0

test wake_phase-3 {a READY that never rises fails} -body {
    lassign [record] times outputs readys
    tb::wake_phase $times $outputs [lrepeat [llength $times] 0.0] 1e-6 40e-6 3e-6 0.01 1.8
} -returnCodes error -match glob -result {READY never rose*}

test settled_mean-1 {the mean of the window only} -body {
    tb::settled_mean {1 2 3 4} {10 20 30 50} 4 2.5
} -result 33.333333333333336

test settled_mean-2 {an empty window fails} -body {
    tb::settled_mean {1 2 3} {1 1 1} 0.5 0.1
} -returnCodes error -match glob -result {no samples*}

test read_columns-1 {columns in order} -body {
    set path [write good.txt " 0.0 1 2\n 1e-6 3 4\n 2e-6 5 6\n"]
    tb::read_columns $path 3 2e-6
} -result {{0.0 1e-6 2e-6} {1 3 5} {2 4 6}}

test read_columns-2 {a garbled line fails} -body {
    set path [write garbled.txt " 0.0 1 2\n 1e-6 x\n"]
    tb::read_columns $path 3 1e-6
} -returnCodes error -match glob -result {unreadable line*}

test read_columns-3 {a record that stops short fails} -body {
    set path [write short.txt " 0.0 1 2\n 1e-6 3 4\n"]
    tb::read_columns $path 3 2e-6
} -returnCodes error -match glob -result {*ends before*}

test read_columns-4 {a missing file fails} -body {
    tb::read_columns [file join $work none.txt] 3 1e-6
} -returnCodes error -match glob -result {couldn't open*}

file delete -force $work
cleanupTests
