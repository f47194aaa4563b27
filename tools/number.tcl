# ============================================================================
# number.tcl                     Strict reading of a decimal number
# ============================================================================

# The value of a plain decimal or exponent number as a double, or "" for
# anything else, including nan, inf, hexadecimal and overflowing values.
proc number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return ""
    }
    set value [expr {double($text)}]
    if {abs($value) > 1e300} {
        return ""
    }
    return $value
}
