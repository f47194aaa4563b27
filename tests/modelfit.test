# ============================================================================
# modelfit.test                  Checks of tools/modelfit.tcl
# ============================================================================

package require tcltest 2.5
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools modelfit.tcl]

proc close_to {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-300)}
}

# 2x2 complex product, rows as {a11 a12 a21 a22}
proc product {a b} {
    lassign $a a11 a12 a21 a22
    lassign $b b11 b12 b21 b22
    set add {{x y} {list [expr {[lindex $x 0]+[lindex $y 0]}] [expr {[lindex $x 1]+[lindex $y 1]}]}}
    set m modelfit::multiply
    return [list \
        [apply $add [$m $a11 $b11] [$m $a12 $b21]] [apply $add [$m $a11 $b12] [$m $a12 $b22]] \
        [apply $add [$m $a21 $b11] [$m $a22 $b21]] [apply $add [$m $a21 $b12] [$m $a22 $b22]]]
}

# ----------------------------------------------------------------------------
# Admittance
# ----------------------------------------------------------------------------
# A two-integrator loop at 100 kHz: node 1 has 30 nS and 21 pF, node 2 has
# 17.7 uS and 22 pF, gm2 = 12 uS and gm4 = 12.5 uS.
set w [expr {2 * acos(-1) * 100e3}]
set loop [list [list 30e-9 [expr {$w*21e-12}]] {12e-6 0} {-12.5e-6 0} \
    [list 17.7e-6 [expr {$w*22e-12}]]]

# its impedance matrix, by hand
lassign $loop y11 y12 y21 y22
set det [modelfit::subtract [modelfit::multiply $y11 $y22] [modelfit::multiply $y12 $y21]]
set impedance [list [modelfit::divide $y22 $det] [modelfit::divide {-12e-6 0} $det] \
    [modelfit::divide {12.5e-6 0} $det] [modelfit::divide $y11 $det]]

test admittance-capacitance {node capacitances come back from the impedances} -body {
    lassign [modelfit::admittance {*}$impedance] a11 a12 a21 a22
    list [close_to [modelfit::capacitance $a11 100e3] 21e-12 1e-6] \
         [close_to [modelfit::capacitance $a22 100e3] 22e-12 1e-6] \
         [close_to [lindex $a11 0] 30e-9 1e-6] [close_to [lindex $a12 0] 12e-6 1e-6] \
         [close_to [lindex $a21 0] -12.5e-6 1e-6]
} -result {1 1 1 1 1}

test admittance-inverse {admittance times impedance is the identity} -body {
    set unit [product [modelfit::admittance {*}$impedance] $impedance]
    set result {}
    foreach entry $unit expected {{1 0} {0 0} {0 0} {1 0}} {
        lappend result [expr {abs([lindex $entry 0] - [lindex $expected 0]) < 1e-9 \
            && abs([lindex $entry 1] - [lindex $expected 1]) < 1e-9}]
    }
    set result
} -result {1 1 1 1}

test admittance-swapped {swapped transfer terms give other off-diagonal entries} -body {
    lassign $impedance z11 z12 z21 z22
    lassign [modelfit::admittance $z11 $z21 $z12 $z22] a11 a12 a21 a22
    list [close_to [lindex $a12 0] -12.5e-6 1e-6] [close_to [lindex $a21 0] 12e-6 1e-6]
} -result {1 1}

test admittance-garbled {a garbled value fails} -body {
    modelfit::admittance {1 0} {0 x} {0 0} {1 0}
} -returnCodes error -match glob -result {not a complex number*}

test admittance-missing {a missing part fails} -body {
    modelfit::admittance {1 0} {0} {0 0} {1 0}
} -returnCodes error -match glob -result {not a complex number*}

test capacitance-frequency {a zero frequency fails} -body {
    modelfit::capacitance {0 1} 0
} -returnCodes error -match glob -result {frequency must be positive*}

# ----------------------------------------------------------------------------
# Noise fit
# ----------------------------------------------------------------------------
proc density {white flicker f} {
    expr {sqrt($white + $flicker / $f)}
}

test noise-fit {white and flicker parts come back} -body {
    lassign [modelfit::noise_fit 1e3 [density 1e-14 1e-11 1e3] 50e3 [density 1e-14 1e-11 50e3]] white flicker
    list [close_to $white 1e-14 1e-9] [close_to $flicker 1e-11 1e-9]
} -result {1 1}

test noise-fit-order {frequencies in either order give the same parts} -body {
    set first  [modelfit::noise_fit 50e3 [density 4e-15 2e-11 50e3] 1e3 [density 4e-15 2e-11 1e3]]
    set second [modelfit::noise_fit 1e3 [density 4e-15 2e-11 1e3] 50e3 [density 4e-15 2e-11 50e3]]
    list [close_to [lindex $first 0] [lindex $second 0] 1e-9] \
         [close_to [lindex $first 1] [lindex $second 1] 1e-9] [close_to [lindex $first 0] 4e-15 1e-9]
} -result {1 1 1}

test noise-fit-rising {a density that rises with frequency fails} -body {
    modelfit::noise_fit 1e3 100e-9 50e3 200e-9
} -returnCodes error -match glob -result {density rises*}

test noise-fit-missing {a missing density fails} -body {
    modelfit::noise_fit 1e3 {} 50e3 100e-9
} -returnCodes error -match glob -result {noise fit needs positive*}

test noise-fit-garbled {a garbled density fails} -body {
    modelfit::noise_fit 1e3 nan 50e3 100e-9
} -returnCodes error -match glob -result {noise fit needs positive*}

# ----------------------------------------------------------------------------
# Output limit
# ----------------------------------------------------------------------------
proc limited {x limit sharpness} {
    expr {$x / pow(1 + pow(abs($x) / $limit, $sharpness), 1.0 / $sharpness)}
}

test limit-fit {level and sharpness come back from a knee and a clip point} -body {
    lassign [modelfit::limit_fit 1.19 [limited 1.19 0.6 4] 0.595 [limited 0.595 0.6 4]] level sharpness
    list [close_to $level 0.6 1e-6] [close_to $sharpness 4 1e-6]
} -result {1 1}

test limit-fit-other {a lower, sharper limit comes back as well} -body {
    lassign [modelfit::limit_fit 1.19 [limited 1.19 0.3 8] 0.595 [limited 0.595 0.3 8]] level sharpness
    list [close_to $level 0.3 1e-6] [close_to $sharpness 8 1e-6]
} -result {1 1}

test limit-fit-order {the points in either order give the same fit} -body {
    set first  [modelfit::limit_fit 1.19 [limited 1.19 0.58 5] 0.595 [limited 0.595 0.58 5]]
    set second [modelfit::limit_fit 0.595 [limited 0.595 0.58 5] 1.19 [limited 1.19 0.58 5]]
    list [close_to [lindex $first 0] [lindex $second 0] 1e-9] \
         [close_to [lindex $first 1] [lindex $second 1] 1e-9]
} -result {1 1}

test limit-fit-floor {a softer knee is held at the lowest sharpness, through the clip point} -body {
    lassign [modelfit::limit_fit 1.19 [limited 1.19 0.6 2.5] 0.595 [limited 0.595 0.6 2.5] 4] level sharpness
    list $sharpness [close_to [limited 1.19 $level 4] [limited 1.19 0.6 2.5] 1e-9] \
         [expr {$level < 0.6}]
} -result {4.0 1 1}

test limit-fit-ceiling {a harder knee is held at the highest sharpness} -body {
    lassign [modelfit::limit_fit 1.19 [limited 1.19 0.5 80] 0.595 [limited 0.595 0.5 80] 1 64] level sharpness
    list $sharpness [close_to $level 0.5 1e-3]
} -result {64.0 1}

test limit-fit-bounds {bounds out of order fail} -body {
    modelfit::limit_fit 1.19 0.58 0.595 0.5 8 4
} -returnCodes error -match glob -result {limit fit needs 1 <= lowest < highest*}

test limit-fit-linear {an output that does not compress fails} -body {
    modelfit::limit_fit 1.2 1.2 0.6 0.5
} -returnCodes error -match glob -result {no compression*}

test limit-fit-softer {an output that clips less at the larger input fails} -body {
    modelfit::limit_fit 1.2 0.9 0.6 0.3
} -returnCodes error -match glob -result {the output does not clip harder*}

test limit-fit-missing {a missing output fails} -body {
    modelfit::limit_fit 1.2 {} 0.6 0.5
} -returnCodes error -match glob -result {limit fit needs positive*}

test limit-fit-garbled {a garbled output fails} -body {
    modelfit::limit_fit 1.2 0.58 0.6 0.5x
} -returnCodes error -match glob -result {limit fit needs positive*}

# ----------------------------------------------------------------------------
# Spread and tuning
# ----------------------------------------------------------------------------
test sigma {the sample standard deviation divides by n - 1} -body {
    close_to [modelfit::sigma {2 4 4 4 5 5 7 9}] [expr {sqrt(32.0 / 7)}] 1e-12
} -result 1

test sigma-sign {a shift leaves the sigma alone} -body {
    close_to [modelfit::sigma {-3e-3 1e-3 2e-3}] [modelfit::sigma {7e-3 11e-3 12e-3}] 1e-9
} -result 1

test sigma-one {one value fails} -body {
    modelfit::sigma {2.5e-3}
} -returnCodes error -match glob -result {a sigma needs two values*}

test sigma-garbled {a garbled value fails} -body {
    modelfit::sigma {1e-3 x 2e-3}
} -returnCodes error -match glob -result {not a number*}

# 12.566 uS at a 2 MHz clock asks for 20.00 pF
test tuned-code {the node nearest the target wins} -body {
    modelfit::tuned_code 12.566e-6 14e-12 1e-12 2e6 15
} -result 6

test tuned-code-rounds {the code rounds at half a unit} -body {
    list [modelfit::tuned_code 12.566e-6 14.45e-12 1e-12 2e6 15] \
         [modelfit::tuned_code 12.566e-6 14.55e-12 1e-12 2e6 15]
} -result {6 5}

test tuned-code-clock {twice the clock asks for half the capacitance} -body {
    modelfit::tuned_code 12.566e-6 4e-12 1e-12 4e6 15
} -result 6

test tuned-code-ends {a target beyond the range stops at its ends} -body {
    list [modelfit::tuned_code 12.566e-6 40e-12 1e-12 2e6 15] \
         [modelfit::tuned_code 12.566e-6 1e-12 1e-12 2e6 15]
} -result {0 15}

test tuned-code-garbled {a missing figure fails} -body {
    modelfit::tuned_code 12.566e-6 {} 1e-12 2e6 15
} -returnCodes error -match glob -result {tuned code needs positive*}

# ----------------------------------------------------------------------------
# Error
# ----------------------------------------------------------------------------
test error-pct {error is absolute and relative to the reference} -body {
    list [modelfit::error_pct 95 100] [modelfit::error_pct 105 100] [modelfit::error_pct 100 50]
} -result {5.0 5.0 100.0}

test error-pct-garbled {a missing figure fails} -body {
    modelfit::error_pct {} 100
} -returnCodes error -match glob -result {not a number*}

cleanupTests
