# ============================================================================
# figures.test                   Checks of tools/figures.tcl
# ============================================================================

package require tcltest 2.5
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools figures.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] figures-[pid]]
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
# Cases
# ----------------------------------------------------------------------------
set limits [write limits.toml {kind = "models"

[[spec]]
name   = "gain"
figure = "tone.gain_db"
min    = -0.5
max    = 0.5
unit   = "dB"

[[spec]]
name   = "distortion"
figure = "tone.thd_dbc"
max    = -45
unit   = "dBc"
stretch = true

[[spec]]
name   = "margin"
figure = "cmfb.pm_deg"
min    = 45

[[bench]]
name = "tone"
min  = 99
}]
set bounds [figures::bounds [list $limits]]

set values [write values.csv {row,where,value,unit,netlist
gain,tt,-0.2,dB,schematic
gain,tt,0.4,dB,schematic
gain,hot,-0.6,dB,schematic
distortion,tt,-50,dBc,schematic
distortion,tt,-40,dBc,schematic
margin,tt,80,deg,schematic
margin,tt,50,deg,schematic
}]

# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------
test bounds-read {min, max, unit and stretch of each row} -body {
    list [dict get $bounds gain] [dict get $bounds distortion] [dict get $bounds margin]
} -result {{-0.5 0.5 {} dB 0} {{} -45 {} dBc 1} {45 {} {} {} 0}}

test bounds-bench {a bench block after a row does not lend it keys} -body {
    lindex [dict get $bounds margin] 1
} -result {}

test bounds-missing {a missing file fails} -body {
    figures::bounds [list [file join $work absent.toml]]
} -returnCodes error -match glob -result "cannot read *"

# ----------------------------------------------------------------------------
# Worst value, in both orders
# ----------------------------------------------------------------------------
test worse-max {the larger value of a row with a lone max} -body {
    list [figures::worse $bounds distortion -50 -40] [figures::worse $bounds distortion -40 -50]
} -result {-40 -40}

test worse-min {the smaller value of a row with a lone min} -body {
    list [figures::worse $bounds margin 80 50] [figures::worse $bounds margin 50 80]
} -result {50 50}

test worse-window {the value farther from the window's middle} -body {
    list [figures::worse $bounds gain -0.2 0.4] [figures::worse $bounds gain 0.4 -0.2]
} -result {0.4 0.4}

test worse-first {the first value stands alone} -body {
    figures::worse $bounds gain "" -0.2
} -result -0.2

test misses {a value outside either bound misses} -body {
    list [figures::misses $bounds gain -0.6] [figures::misses $bounds gain 0.6] \
        [figures::misses $bounds gain 0.1] [figures::misses $bounds margin 44]
} -result {1 1 0 1}

# ----------------------------------------------------------------------------
# Run values
# ----------------------------------------------------------------------------
test values-worst {worst value per row and corner, corners in order} -body {
    lassign [figures::values $values $bounds] table corners
    list [lindex [dict get $table gain tt] 0] [lindex [dict get $table gain hot] 0] \
        [lindex [dict get $table distortion tt] 0] [lindex [dict get $table margin tt] 0] $corners
} -result {0.4 -0.6 -40 50 {tt hot}}

test values-garbled {a value that is no number fails} -body {
    figures::values [write garbled.csv "row,where,value,unit,netlist\ngain,tt,abc,dB,schematic\n"] $bounds
} -returnCodes error -match glob -result "*not a number*"

test values-heading {a file with another heading fails} -body {
    figures::values [write heading.csv "name,value\ngain,1\n"] $bounds
} -returnCodes error -match glob -result "*unexpected heading*"

test values-unknown {a row that no configuration names fails} -body {
    figures::values [write unknown.csv "row,where,value,unit,netlist\nspeed,tt,1,,schematic\n"] $bounds
} -returnCodes error -match glob -result "*no configuration names*"

test values-empty {a file with no values fails} -body {
    figures::values [write empty.csv "row,where,value,unit,netlist\n"] $bounds
} -returnCodes error -match glob -result "*no values*"

test values-missing {a missing file fails} -body {
    figures::values [file join $work absent.csv] $bounds
} -returnCodes error -match glob -result "cannot read *"

file delete -force $work
cleanupTests
