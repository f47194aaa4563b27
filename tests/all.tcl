# ============================================================================
# all.tcl                        Runs every tcltest file in tests
# ============================================================================

package require tcltest 2.5

# tcltest exits 0 whatever fails, so the counts are taken from its hook.
namespace eval ::all {
    variable failed 0
    variable total 0
}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::all::failed $numTests(Failed)
    incr ::all::total $numTests(Total)
}

set directory [file dirname [file normalize [info script]]]
tcltest::configure {*}$argv
set files [lsort [glob -nocomplain -directory $directory *.test]]
if {![llength $files]} {
    puts stderr "no test files in $directory"
    exit 1
}

foreach file $files {
    puts "[file tail $file]"
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts stderr "[file tail $file]: $message"
        incr ::all::failed
    }
}

puts "[expr {$::all::total - $::all::failed}] passed, $::all::failed failed"
exit [expr {$::all::failed > 0 || $::all::total == 0}]
