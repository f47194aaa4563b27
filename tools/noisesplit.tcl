#!/usr/bin/env tclsh
# ============================================================================
# noisesplit.tcl                 Per-device noise split of an ngspice run
# ============================================================================

proc fail {message} {
    puts stderr "noisesplit: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# ASCII rawfile reader
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] number.tcl]

proc read_raw {path} {
    if {[catch {open $path r} chan]} {
        fail "cannot open $path"
    }
    if {[catch {read $chan} text]} {
        close $chan
        fail "cannot read $path"
    }
    close $chan
    set lines [split [string map {\r ""} $text] \n]
    if {![string match "Title:*" [lindex $lines 0]]} {
        fail "$path is not an ngspice rawfile"
    }

    # header
    set header {}
    set row 0
    foreach line $lines {
        incr row
        if {$line eq "Variables:"} break
        if {![regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
            fail "$path line $row is not a header line"
        }
        dict set header $key $value
    }
    foreach key {Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            fail "$path has no '$key' line"
        }
    }
    if {[dict get $header Flags] ne "real"} {
        fail "$path holds [dict get $header Flags] data, not real"
    }
    set count [dict get $header {No. Variables}]
    set points [dict get $header {No. Points}]
    if {![string is digit -strict $count] || $count < 2 ||
        ![string is digit -strict $points] || $points < 2} {
        fail "$path has a bad variable or point count"
    }

    # variables
    set names {}
    set types {}
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $row]
        incr row
        if {![regexp {^\s*([0-9]+)\s+(\S+)\s+(\S+)} $line -> number name type] ||
            $number != $index} {
            fail "$path line $row is not variable $index"
        }
        lappend names $name
        lappend types $type
    }
    set marker [lindex $lines $row]
    incr row
    if {$marker eq "Binary:"} {
        fail "$path is binary, write it with filetype=ascii"
    }
    if {$marker ne "Values:"} {
        fail "$path line $row should read Values:"
    }

    # values, one point index then one value a variable
    set tokens [regexp -all -inline {\S+} [join [lrange $lines $row end] \n]]
    if {[llength $tokens] != $points * ($count + 1)} {
        fail "$path holds [llength $tokens] values where $points points need [expr {$points * ($count + 1)}]"
    }
    set columns [lrepeat $count {}]
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $tokens $position] ne $point} {
            fail "$path point $point is out of sequence"
        }
        incr position
        for {set index 0} {$index < $count} {incr index} {
            set value [number [lindex $tokens $position]]
            if {$value eq ""} {
                fail "$path point $point of [lindex $names $index] is not a number"
            }
            lset columns $index end+1 $value
            incr position
        }
    }
    return [list $names $types $columns]
}

# ----------------------------------------------------------------------------
# Spectra on a log grid
# ----------------------------------------------------------------------------

# Power densities are taken as power laws between points, which is exact for
# white and 1/f noise and needs no fine sweep. Zero segments fall back to a
# straight line.
proc interpolate {f1 p1 f2 p2 frequency} {
    if {$p1 > 0 && $p2 > 0} {
        return [expr {$p1 * pow($p2 / $p1, log($frequency / $f1) / log($f2 / $f1))}]
    }
    return [expr {$p1 + ($p2 - $p1) * ($frequency - $f1) / ($f2 - $f1)}]
}

proc segment {f1 p1 f2 p2} {
    if {$p1 <= 0 || $p2 <= 0} {
        return [expr {0.5 * ($p1 + $p2) * ($f2 - $f1)}]
    }
    set slope [expr {log($p2 / $p1) / log($f2 / $f1)}]
    if {abs($slope + 1) < 1e-9} {
        return [expr {$p1 * $f1 * log($f2 / $f1)}]
    }
    return [expr {$p1 * $f1 / ($slope + 1) * (pow($f2 / $f1, $slope + 1) - 1)}]
}

proc integrate {frequencies powers low high} {
    set total 0.0
    for {set i 0} {$i < [llength $frequencies] - 1} {incr i} {
        lassign [lrange $frequencies $i $i+1] f1 f2
        lassign [lrange $powers $i $i+1] p1 p2
        set start [expr {max($f1, $low)}]
        set stop [expr {min($f2, $high)}]
        if {$start >= $stop} continue
        set total [expr {$total + [segment $start [interpolate $f1 $p1 $f2 $p2 $start] \
                                           $stop [interpolate $f1 $p1 $f2 $p2 $stop]]}]
    }
    return $total
}

proc add {left right} {
    if {![llength $left]} {
        return $right
    }
    lmap a $left b $right {expr {$a + $b}}
}

proc scale {powers gains} {
    lmap p $powers g $gains {expr {$p / $g}}
}

# ----------------------------------------------------------------------------
# Sources and kinds
# ----------------------------------------------------------------------------

# BSIM4 appends .id, .1overf, .rd, .ig* and so on to its total, resistors
# and simple devices append _thermal, _1overf, _rs and so on. Shot noise of
# diodes and bipolars (id, ib, ic) is reported as other.
proc kind {device suffix} {
    switch -glob -- $suffix {
        1overf  { return flicker }
        thermal { return thermal }
        corl    { return thermal }
        id      { return [expr {[string index $device 0] in {m j} ? "thermal" : "other"}] }
        ig*     { return gate }
        r*      { return thermal }
        default { return other }
    }
}

proc split_sources {names} {
    set present {}
    foreach name $names {
        dict set present $name 1
    }
    set parents {}
    foreach name $names {
        set parent [regsub {[._][^._]+$} $name ""]
        if {[dict exists $present $parent]} {
            dict set parents $name $parent
            dict set totals $parent 1
        }
    }

    # A total is never added to its own sources. A vector with no sources
    # below it is the device's only figure, so it counts as one source.
    set sources {}
    foreach name [lsort $names] {
        if {[info exists totals] && [dict exists $totals $name]} continue
        if {[dict exists $parents $name]} {
            set parent [dict get $parents $name]
            set device [regsub {^onoise[._]} $parent ""]
            set suffix [string range $name [string length $parent]+1 end]
            lappend sources $name $device [kind $device $suffix]
        } else {
            lappend sources $name [regsub {^onoise[._]} $name ""] other
        }
    }
    return $sources
}

# ----------------------------------------------------------------------------
# Flicker corner
# ----------------------------------------------------------------------------

# The corner is the highest frequency at which the flicker density still
# reaches the thermal density, so a second crossing never hides a high one.
proc corner {frequencies flicker thermal} {
    set last [expr {[llength $frequencies] - 1}]
    if {[lindex $flicker $last] > 0 && [lindex $flicker $last] >= [lindex $thermal $last]} {
        return [list > [lindex $frequencies $last]]
    }
    for {set i [expr {$last - 1}]} {$i >= 0} {incr i -1} {
        lassign [lrange $flicker $i $i+1] flicker_low flicker_high
        lassign [lrange $thermal $i $i+1] thermal_low thermal_high
        if {$flicker_low <= 0 || $flicker_low < $thermal_low} continue
        if {$flicker_high > 0 && $thermal_low > 0 && $thermal_high > 0} {
            set above [expr {log($flicker_low / $thermal_low)}]
            set below [expr {log($flicker_high / $thermal_high)}]
        } else {
            set above [expr {$flicker_low - $thermal_low}]
            set below [expr {$flicker_high - $thermal_high}]
        }
        lassign [lrange $frequencies $i $i+1] low high
        return [list = [expr {$low * pow($high / $low, $above / ($above - $below))}]]
    }
    return [list < [lindex $frequencies 0]]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

set usage {usage: tclsh noisesplit.tcl ?-band F1 F2? ?-top N? ?-spectra OUT? FILE

FILE is the ASCII rawfile that ngspice writes from the noise1 plot of
".noise v(outp,outn) vsrc dec N f1 f2 1". The band defaults to 10 Hz to
100 kHz and must lie inside the sweep. The table lists the N largest
contributors (default 10) by device and kind (thermal, flicker, gate, other),
with their share of the band's output noise power and their input-referred
noise over the band.

fcorner_khz is the highest frequency at which the summed input-referred
flicker density reaches the summed thermal density, interpolated on log-log
axes. Flicker is the 1overf source of every device. Thermal is channel noise
(id), parasitic and resistor thermal noise (r*, thermal). Gate current and
shot noise are left out of the corner. When the two never meet in the
sweep, a bound is printed in its place, "fcorner_khz < F" (flicker below
thermal at every point, F the first frequency) or "fcorner_khz > F"
(flicker above thermal up to the last frequency F). The exit status is then
still 0, and a reader of "name = value" lines finds no corner figure.

A device total is never added to its own sources, and a device that reports
a total only is counted once as other. The sources of all devices must add
up to onoise_spectrum in power within 0.1 %, or the file is rejected. Any
error exits with status 1 and one line on stderr.

-spectra OUT writes the input-referred densities over the whole sweep, one
line a frequency: frequency in Hz, then the total, thermal and flicker
densities in V/rtHz.}

set band {10.0 1e5}
set top 10
set spectra_file ""
set files {}
for {set i 0} {$i < $argc} {incr i} {
    set word [lindex $argv $i]
    switch -- $word {
        -help {
            puts $usage
            exit 0
        }
        -band {
            set band [lmap value [lrange $argv $i+1 $i+2] {number $value}]
            if {[llength $band] != 2 || "" in $band ||
                [lindex $band 0] <= 0 || [lindex $band 0] >= [lindex $band 1]} {
                fail "-band needs two frequencies, F1 < F2"
            }
            incr i 2
        }
        -top {
            set top [lindex $argv [incr i]]
            if {![string is digit -strict $top] || $top < 1} {
                fail "-top needs a positive count"
            }
        }
        -spectra {
            set spectra_file [lindex $argv [incr i]]
            if {$spectra_file eq ""} {
                fail "-spectra needs a file name"
            }
        }
        default {
            if {[string match -* $word]} {
                fail "unknown option $word (see -help)"
            }
            lappend files $word
        }
    }
}
if {[llength $files] != 1} {
    fail "one rawfile is needed (see -help)"
}
lassign $band low high

# ----------------------------------------------------------------------------
# Spectra from the file
# ----------------------------------------------------------------------------

set path [lindex $files 0]
lassign [read_raw $path] names types columns
if {[lindex $names 0] ne "frequency"} {
    fail "$path has no frequency scale"
}
foreach name {inoise_spectrum onoise_spectrum} {
    if {$name ni $names} {
        fail "$path holds no $name, so it is no noise plot"
    }
}
set frequencies [lindex $columns 0]
for {set i 1} {$i < [llength $frequencies]} {incr i} {
    if {[lindex $frequencies $i-1] <= 0 || [lindex $frequencies $i] <= [lindex $frequencies $i-1]} {
        fail "$path frequencies do not rise"
    }
}
if {$low < [lindex $frequencies 0] * (1 - 1e-9) || $high > [lindex $frequencies end] * (1 + 1e-9)} {
    fail [format "band %g to %g Hz lies outside the sweep of %g to %g Hz" \
        $low $high [lindex $frequencies 0] [lindex $frequencies end]]
}
set low [expr {max($low, [lindex $frequencies 0])}]
set high [expr {min($high, [lindex $frequencies end])}]

# Squared densities (set sqrnoise) are used as they are.
set spectra {}
set contributors {}
foreach name [lrange $names 1 end] type [lrange $types 1 end] column [lrange $columns 1 end] {
    switch -- $type {
        voltage-density   { set powers [lmap value $column {expr {$value * $value}}] }
        voltage^2-density { set powers $column }
        default           { fail "$name is $type, not a voltage noise density" }
    }
    dict set spectra $name $powers
    if {$name ni {inoise_spectrum onoise_spectrum}} {
        if {![regexp {^onoise[._]} $name]} {
            fail "$path holds $name, which is no noise spectrum"
        }
        lappend contributors $name
    }
}
if {![llength $contributors]} {
    fail "$path holds no device noise"
}
set input [dict get $spectra inoise_spectrum]
set output [dict get $spectra onoise_spectrum]
foreach i $input o $output {
    if {$i <= 0 || $o <= 0} {
        fail "$path has a total noise of zero"
    }
}
set gains [lmap o $output i $input {expr {$o / $i}}]

# ----------------------------------------------------------------------------
# Split by device and kind
# ----------------------------------------------------------------------------

set groups {}
set flicker {}
set thermal {}
set sum {}
foreach {name device kind} [split_sources $contributors] {
    set powers [dict get $spectra $name]
    set sum [add $sum $powers]
    set key [list $device $kind]
    if {![dict exists $groups $key]} {
        dict set groups $key {}
    }
    dict set groups $key [add [dict get $groups $key] $powers]
    if {$kind eq "flicker"} {
        set flicker [add $flicker $powers]
    } elseif {$kind eq "thermal"} {
        set thermal [add $thermal $powers]
    }
}
set worst 1.0
foreach frequency $frequencies total $sum expected $output {
    if {abs($total / $expected - 1) > abs($worst - 1)} {
        set worst [expr {$total / $expected}]
        set where $frequency
    }
}
if {abs($worst - 1) > 1e-3} {
    fail [format "device sources add up to %.4g of onoise_spectrum in power at %.4g Hz" $worst $where]
}
set zeros [lrepeat [llength $frequencies] 0.0]
if {![llength $flicker]} { set flicker $zeros }
if {![llength $thermal]} { set thermal $zeros }

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set output_power [integrate $frequencies $output $low $high]
set input_power [integrate $frequencies $input $low $high]
lassign [corner $frequencies [scale $flicker $gains] [scale $thermal $gains]] relation frequency

set rows {}
dict for {key powers} $groups {
    lassign $key device kind
    set share [expr {100 * [integrate $frequencies $powers $low $high] / $output_power}]
    if {$share == 0} continue
    set referred [expr {1e6 * sqrt([integrate $frequencies [scale $powers $gains] $low $high])}]
    lappend rows [list $device $kind $share $referred]
}
set rows [lsort -real -decreasing -index 2 [lsort -dictionary $rows]]
set rows [lrange $rows 0 $top-1]

puts [format "in_uvrms = %.4g" [expr {1e6 * sqrt($input_power)}]]
puts [format "out_uvrms = %.4g" [expr {1e6 * sqrt($output_power)}]]
puts [format "fcorner_khz %s %.4g" $relation [expr {$frequency / 1e3}]]

set width [tcl::mathfunc::max 6 {*}[lmap row $rows {string length [lindex $row 0]}]]
puts [format "%-*s  %-8s  %9s  %9s" $width device kind share_pct in_uvrms]
foreach row $rows {
    lassign $row device kind share referred
    puts [format "%-*s  %-8s  %9.4g  %9.4g" $width $device $kind $share $referred]
}

# ----------------------------------------------------------------------------
# Input-referred spectra
# ----------------------------------------------------------------------------

if {$spectra_file ne ""} {
    if {[catch {open $spectra_file w} out]} {
        fail "cannot write $spectra_file"
    }
    puts $out "# frequency_hz  total_v_rthz  thermal_v_rthz  flicker_v_rthz"
    foreach frequency $frequencies total $input \
            hot [scale $thermal $gains] pink [scale $flicker $gains] {
        puts $out [format "%.6e  %.6e  %.6e  %.6e" $frequency \
            [expr {sqrt($total)}] [expr {sqrt($hot)}] [expr {sqrt($pink)}]]
    }
    close $out
}
