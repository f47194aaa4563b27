# ============================================================================
# modelfit.tcl                   Fits and checks for the Verilog-A model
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

# ----------------------------------------------------------------------------
# Output limit
# ----------------------------------------------------------------------------
# The model limits its output as y = x / (1 + |x/L|^n)^(1/n), where x is the
# linear output. Two points (x, y) of the transistors, one in the knee and
# one deep in the clip, give the level L and the sharpness n. A sharpness
# outside [lowest, highest] is held at the nearer end, and L then still puts
# the curve through the clip point. Returns {L n}.
proc modelfit::limit_fit {x1 y1 x2 y2 {lowest 1} {highest 64}} {
    foreach value [list $x1 $y1 $x2 $y2] {
        if {[catch {number $value}] || $value <= 0} {
            error "limit fit needs positive outputs, got $value"
        }
    }
    if {[catch {number $lowest}] || [catch {number $highest}] || $lowest < 1 || $highest <= $lowest} {
        error "limit fit needs 1 <= lowest < highest, got $lowest and $highest"
    }
    if {$x1 < $x2} {
        lassign [list $x1 $y1 $x2 $y2] x2 y2 x1 y1
    }
    if {$x1 == $x2} {
        error "limit fit needs two different inputs"
    }
    if {$y1 >= $x1 || $y2 >= $x2} {
        error "no compression: ($x1, $y1) and ($x2, $y2)"
    }
    set r1 [expr {double($x1) / $y1}]
    set r2 [expr {double($x2) / $y2}]
    if {$r1 <= $r2 || $y1 <= $y2} {
        error "the output does not clip harder at the larger input"
    }

    # bisection on the sharpness
    set ratio [expr {double($x1) / $x2}]
    set low  [expr {double($lowest)}]
    set high [expr {double($highest)}]
    if {[knee_residual $low $r1 $r2 $ratio] <= 0} {
        set n $low
    } elseif {[knee_residual $high $r1 $r2 $ratio] >= 0} {
        set n $high
    } else {
        for {set step 0} {$step < 100} {incr step} {
            set middle [expr {($low + $high) / 2}]
            if {[knee_residual $middle $r1 $r2 $ratio] > 0} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set n [expr {($low + $high) / 2}]
    }
    return [list [expr {$x1 / pow(pow($r1, $n) - 1, 1.0 / $n)}] $n]
}

# Zero where both points, with ri = xi/yi and ratio = x1/x2, lie on the
# curve of sharpness n; positive below that n and negative above it
proc modelfit::knee_residual {n r1 r2 ratio} {
    return [expr {log(pow($r1, $n) - 1) - log(pow($r2, $n) - 1) - $n * log($ratio)}]
}

# ----------------------------------------------------------------------------
# Spread and tuning
# ----------------------------------------------------------------------------

# Sample standard deviation
proc modelfit::sigma {values} {
    if {[llength $values] < 2} {
        error "a sigma needs two values or more, got [llength $values]"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [number $value]}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ([llength $values] - 1))}]
}

# The code that automatic tuning settles on: the replica flips midway
# between two codes, so the node capacitance c_fixed + code c_unit nearest
# gm / (2 pi fclk / 20) wins, within 0 to top.
proc modelfit::tuned_code {gm c_fixed c_unit fclk top} {
    foreach value [list $gm $c_fixed $c_unit $fclk] {
        if {[catch {number $value}] || $value <= 0} {
            error "tuned code needs positive figures, got $value"
        }
    }
    set target [expr {$gm / (2 * acos(-1) * $fclk / 20)}]
    set code [expr {int(floor(($target - $c_fixed) / $c_unit + 0.5))}]
    return [expr {min(max($code, 0), $top)}]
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
