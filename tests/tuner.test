# ============================================================================
# tuner.test                     Checks of the tuner bench's measurements
# ============================================================================

package require tcltest 2.5
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches tuner.tcl]

# ----------------------------------------------------------------------------
# Sampled levels
# ----------------------------------------------------------------------------

test bit-levels {levels near either rail read as bits} -body {
    list [tuner::bit 1.79 1.8] [tuner::bit 0.01 1.8] [tuner::bit 1.5 1.62] [tuner::bit 0.3 1.98]
} -result {1 0 1 0}

test bit-undecided {a level in the middle fails} -body {
    tuner::bit 0.988 1.62
} -returnCodes error -match glob -result {*neither low nor high*}

test bit-garbled {a level that is not a number fails} -body {
    tuner::bit 1.8e 1.8
} -returnCodes error -match glob -result {*not a number*}

test bit-missing-supply {a missing supply fails} -body {
    tuner::bit 1.8 {}
} -returnCodes error -match glob -result {*not a number*}

# ----------------------------------------------------------------------------
# Code from the decisions
# ----------------------------------------------------------------------------

test code-order {the first decision is the most significant bit} -body {
    list [tuner::code {1 0 1 1}] [tuner::code {0 1 1 0}] [tuner::code {1 0 0 0}] [tuner::code {0 0 0 1}]
} -result {11 6 8 1}

test code-ends {no decision kept gives 0, every one kept gives 15} -body {
    list [tuner::code {0 0 0 0}] [tuner::code {1 1 1 1}]
} -result {0 15}

test code-bad-decision {a decision other than 0 or 1 fails} -body {
    tuner::code {1 2 0 1}
} -returnCodes error -match glob -result {*not 0 or 1*}

test code-empty {no decisions fail} -body {
    tuner::code {}
} -returnCodes error -match glob -result {*no decisions*}

# ----------------------------------------------------------------------------
# Tracking
# ----------------------------------------------------------------------------

test tracking-sign {a faster replica is positive, a slower one negative} -body {
    list [format %.4f [tuner::tracking_pct 101.0e3 100.0e3]] \
         [format %.4f [tuner::tracking_pct 99.0e3 100.0e3]]
} -result {1.0000 -1.0000}

test tracking-scale {twice the filter's frequency is 100 percent} -body {
    format %.4f [tuner::tracking_pct 200e3 100e3]
} -result {100.0000}

test tracking-zero {a zero frequency fails} -body {
    tuner::tracking_pct 100e3 0
} -returnCodes error -match glob -result {*not a positive frequency*}

test tracking-garbled {a frequency that is not a number fails} -body {
    tuner::tracking_pct abc 100e3
} -returnCodes error -match glob -result {*not a positive frequency*}

# ----------------------------------------------------------------------------
# Common-mode excursion
# ----------------------------------------------------------------------------

test excursion-both-ways {the larger side wins, above or below} -body {
    list [format %.4f [tuner::excursion 0.595 0.611 0.6]] \
         [format %.4f [tuner::excursion 0.589 0.603 0.6]]
} -result {0.0110 0.0110}

test excursion-inverted {a minimum above the maximum fails} -body {
    tuner::excursion 0.61 0.59 0.6
} -returnCodes error -match glob -result {*above maximum*}

test excursion-garbled {a missing value fails} -body {
    tuner::excursion {} 0.61 0.6
} -returnCodes error -match glob -result {*not a number*}

# ----------------------------------------------------------------------------
# Bias sinks
# ----------------------------------------------------------------------------

test sinks-set {the gm and CMFB sinks take the bias cell's currents} -body {
    set text [tuner::set_sinks [tb::integrator_on_sinks dut thesk_integ_a {vdd 0 a b c d e f vcm cm cm}] 1.78e-6 1.8e-6]
    list [regexp -line {^idut_ib1\s+dut_ib1\s+0\s+1\.78000e-06$} $text] \
         [regexp -line {^idut_ib2\s+dut_ib2\s+0\s+1\.78000e-06$} $text] \
         [regexp -line {^idut_ibc\s+dut_ibc\s+0\s+1\.80000e-06$} $text] \
         [regexp {2\.5u} $text]
} -result {1 1 1 0}

test sinks-missing {a text without the sinks fails} -body {
    tuner::set_sinks "xdut a b c thesk_integ_a" 2.5e-6 2.5e-6
} -returnCodes error -match glob -result {*0 of the three*}

cleanupTests
