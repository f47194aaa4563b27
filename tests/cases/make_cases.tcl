# ============================================================================
# make_cases.tcl                 Synthetic noise rawfiles for the split tests
# ============================================================================
# Run as "tclsh make_cases.tcl DIR", or source it and call cases::make DIR.
# Every file it writes names this generator on its title line.

namespace eval cases {
    # corner case, output power densities in V^2/Hz
    variable white   2.5e-15
    variable drain   0.1
    variable body    0.4
    variable gate    0.05
    variable knee    1500.0
    variable share   0.25
    variable pole    2e5
    variable peak    2.0

    # crossings case
    variable low_knee  100.0
    variable bump_peak 2.0
    variable bump_at   1e4
    variable bump_wide 0.2

    variable nfet onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8
    variable pfet onoise.m.x1.xm2.msky130_fd_pr__pfet_01v8
    variable res  onoise_r.x1.xr1.x0.rbody
}

# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

proc cases::grid {} {
    set frequencies {}
    for {set k 0} {$k <= 120} {incr k} {
        lappend frequencies [expr {10 ** ($k / 20.0)}]
    }
    return $frequencies
}

# Spectra are given as power densities and written as densities unless
# squared is set, which mimics "set sqrnoise".
proc cases::write {path title spectra {squared 0}} {
    set frequencies [grid]
    set type [expr {$squared ? "voltage^2-density" : "voltage-density"}]
    set chan [open $path w]
    puts $chan "Title: $title, written by tests/cases/make_cases.tcl"
    puts $chan "Date: none"
    puts $chan "Command: make_cases.tcl"
    puts $chan "Plotname: Noise Spectral Density Curves"
    puts $chan "Flags: real"
    puts $chan "No. Variables: [expr {[dict size $spectra] + 1}]"
    puts $chan "No. Points: [llength $frequencies]"
    puts $chan "Variables:"
    puts $chan "\t0\tfrequency\tfrequency grid=3"
    set index 0
    foreach name [dict keys $spectra] {
        puts $chan "\t[incr index]\t$name\t$type"
    }
    puts $chan "Values:"
    set point 0
    foreach frequency $frequencies {
        puts $chan [format " %d\t%.15e" $point $frequency]
        dict for {name powers} $spectra {
            set power [lindex $powers $point]
            puts $chan [format "\t%.15e" [expr {$squared ? $power : sqrt($power)}]]
        }
        puts $chan ""
        incr point
    }
    close $chan
}

proc cases::curve {expression} {
    lmap f [grid] {expr $expression}
}

proc cases::total {spectra names} {
    set sum [lrepeat [llength [grid]] 0.0]
    foreach name $names {
        set sum [lmap a $sum b [dict get $spectra $name] {expr {$a + $b}}]
    }
    return $sum
}

# Totals and spectra are added in the order ngspice uses, sorted by name.
proc cases::finish {spectra devices gain} {
    set output [total $spectra [dict keys $spectra]]
    foreach {device sources} $devices {
        dict set spectra $device [total $spectra $sources]
    }
    dict set spectra onoise_spectrum $output
    dict set spectra inoise_spectrum [lmap o $output g $gain {expr {$o / $g}}]
    set sorted {}
    foreach name [lsort [dict keys $spectra]] {
        dict set sorted $name [dict get $spectra $name]
    }
    return $sorted
}

proc cases::reversed {spectra} {
    set result {}
    foreach name [lreverse [dict keys $spectra]] {
        dict set result $name [dict get $spectra $name]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# One nfet with channel, drain, gate and flicker noise plus a kit resistor
# body with a quarter of the flicker, seen through a gain of 2 that falls at
# 200 kHz.
proc cases::corner_spectra {} {
    variable white; variable drain; variable body; variable gate
    variable knee; variable share; variable pole; variable peak
    variable nfet; variable res
    set thermal [expr {$white * (1 + $drain + $body)}]
    dict set spectra $nfet.id     [curve "$white"]
    dict set spectra $nfet.rd     [curve "$white * $drain"]
    dict set spectra $nfet.igs    [curve "$white * $gate"]
    dict set spectra $nfet.1overf [curve "(1 - $share) * $thermal * $knee / \$f"]
    dict set spectra ${res}_thermal [curve "$white * $body"]
    dict set spectra ${res}_1overf  [curve "$share * $thermal * $knee / \$f"]
    set gain [curve "$peak * $peak / (1 + (\$f / $pole) ** 2)"]
    finish $spectra [list $nfet [list $nfet.id $nfet.rd $nfet.igs $nfet.1overf] \
                          $res [list ${res}_thermal ${res}_1overf]] $gain
}

# A 1/f term meeting the thermal floor at 100 Hz, and a flicker bump at
# 10 kHz that crosses it twice more.
proc cases::crossings_spectra {} {
    variable white; variable low_knee
    variable bump_peak; variable bump_at; variable bump_wide
    variable nfet; variable pfet
    dict set spectra $pfet.id     [curve "$white"]
    dict set spectra $pfet.1overf [curve "$white * $low_knee / \$f"]
    dict set spectra $nfet.1overf [curve \
        "$white * $bump_peak * exp(-(log10(\$f / $bump_at) ** 2) / (2 * $bump_wide ** 2))"]
    finish $spectra [list $pfet [list $pfet.id $pfet.1overf] $nfet [list $nfet.1overf]] \
        [curve 1.0]
}

proc cases::level_spectra {scale} {
    variable white; variable pfet
    dict set spectra $pfet.id     [curve "$white"]
    dict set spectra $pfet.1overf [curve "$white * $scale / \$f"]
    finish $spectra [list $pfet [list $pfet.id $pfet.1overf]] [curve 1.0]
}

# Two devices that report a total only, as a model with one noise source can.
proc cases::totals_spectra {} {
    variable white
    dict set spectra onoise_n.x1.n1 [curve "$white"]
    dict set spectra onoise_n.x1.n2 [curve "3 * $white"]
    finish $spectra {} [curve 1.0]
}

proc cases::make {directory} {
    variable nfet
    file mkdir $directory
    set corner [corner_spectra]
    write [file join $directory corner.raw] "white plus 1/f" $corner
    write [file join $directory corner_reversed.raw] "white plus 1/f, reversed" [reversed $corner]
    write [file join $directory corner_squared.raw] "white plus 1/f, squared" $corner 1
    set crossings [crossings_spectra]
    write [file join $directory crossings.raw] "three crossings" $crossings
    write [file join $directory crossings_reversed.raw] "three crossings, reversed" \
        [reversed $crossings]
    write [file join $directory below.raw] "flicker below thermal" [level_spectra 1e-3]
    write [file join $directory above.raw] "flicker above thermal" [level_spectra 1e7]
    write [file join $directory totals.raw] "totals only" [totals_spectra]

    # nfet loses its channel noise but keeps its total
    dict unset corner $nfet.id
    write [file join $directory short.raw] "source missing" $corner

    # no noise plot at all
    set chan [open [file join $directory ac.raw] w]
    puts $chan "Title: ac plot, written by tests/cases/make_cases.tcl"
    puts $chan "Plotname: AC Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2"
    puts $chan "Variables:\n\t0\tfrequency\tfrequency\n\t1\tv(out)\tvoltage"
    puts $chan "Values:\n 0\t1.0\n\t1.0\n\n 1\t1e6\n\t0.5\n"
    close $chan

    # damaged copies of corner.raw
    set chan [open [file join $directory corner.raw]]
    set text [read $chan]
    close $chan
    set damaged [dict create \
        truncated  [string range $text 0 end-200] \
        nonnumeric [regsub {(\n\t)[0-9.e+-]+(\n)} $text {\1 1.0x\2}] \
        header     [regsub {No\. Points: } $text {Points: }] \
        binary     [regsub {\nValues:\n} $text "\nBinary:\n"] \
        untitled   [regsub {^Title: } $text {Name: }]]
    dict for {name content} $damaged {
        set chan [open [file join $directory $name.raw] w]
        puts -nonewline $chan $content
        close $chan
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {$argc != 1} {
        puts stderr "usage: tclsh make_cases.tcl DIR"
        exit 1
    }
    cases::make [lindex $argv 0]
}
