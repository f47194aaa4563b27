# ============================================================================
# modelfit.tcl                   Node admittances and noise fit for the model
# ============================================================================

namespace eval modelfit {}

# A finite number, or an error naming what it is
proc modelfit::number {value} {
    if {![string is double -strict $value] || [catch {expr {$value * 1.0}} finite]
            || $finite != $finite || abs($finite) == Inf} {
        error "not a number: $value"
    }
    return $finite
}

# ----------------------------------------------------------------------------
# Complex numbers as {real imaginary}
# ----------------------------------------------------------------------------

proc modelfit::complex {value} {
    if {[llength $value] != 2} {
        error "not a complex number: $value"
    }
    foreach part $value {
        if {[catch {number $part}]} {
            error "not a complex number: $value"
        }
    }
    return $value
}

proc modelfit::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}

proc modelfit::subtract {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc modelfit::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {$br*$br + $bi*$bi}]
    if {$scale == 0} {
        error "division by zero"
    }
    return [list [expr {($ar*$br + $ai*$bi) / $scale}] [expr {($ai*$br - $ar*$bi) / $scale}]]
}

# ----------------------------------------------------------------------------
# Two-node admittance matrix
# ----------------------------------------------------------------------------
# zij is the voltage at node i per unit current injected at node j. Returns
# {y11 y12 y21 y22}.
proc modelfit::admittance {z11 z12 z21 z22} {
    foreach z [list $z11 $z12 $z21 $z22] {
        complex $z
    }
    set det [subtract [multiply $z11 $z22] [multiply $z12 $z21]]
    if {[lindex $det 0] == 0 && [lindex $det 1] == 0} {
        error "singular impedance matrix"
    }
    set y11 [divide $z22 $det]
    set y22 [divide $z11 $det]
    set y12 [divide [list [expr {-[lindex $z12 0]}] [expr {-[lindex $z12 1]}]] $det]
    set y21 [divide [list [expr {-[lindex $z21 0]}] [expr {-[lindex $z21 1]}]] $det]
    return [list $y11 $y12 $y21 $y22]
}

# Capacitance of an admittance at frequency f
proc modelfit::capacitance {y f} {
    complex $y
    if {[catch {number $f}] || $f <= 0} {
        error "frequency must be positive: $f"
    }
    return [expr {[lindex $y 1] / (2 * acos(-1) * $f)}]
}

# ----------------------------------------------------------------------------
# White and flicker parts of an input-referred density
# ----------------------------------------------------------------------------
# Two densities in V/rtHz at two frequencies give S(f) = white + flicker/f
# in V2/Hz. Returns {white flicker}; a negative part fails.
proc modelfit::noise_fit {f1 d1 f2 d2} {
    foreach value [list $f1 $d1 $f2 $d2] {
        if {[catch {number $value}] || $value <= 0} {
            error "noise fit needs positive frequencies and densities, got $value"
        }
    }
    if {$f1 == $f2} {
        error "noise fit needs two different frequencies"
    }
    set p1 [expr {$d1 * $d1}]
    set p2 [expr {$d2 * $d2}]
    set flicker [expr {($p1 - $p2) / (1.0/$f1 - 1.0/$f2)}]
    set white   [expr {$p1 - $flicker / $f1}]
    if {$flicker < 0 || $white < 0} {
        error "density rises with frequency (white $white, flicker $flicker)"
    }
    return [list $white $flicker]
}

# Absolute error of a model figure against its reference, in %
proc modelfit::error_pct {model reference} {
    set model     [number $model]
    set reference [number $reference]
    if {$reference == 0} {
        error "reference is zero"
    }
    return [expr {abs($model - $reference) / abs($reference) * 100}]
}
