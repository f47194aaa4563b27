#!/usr/bin/env tclsh
# ============================================================================
# plots.tcl                      Datasheet plots from a sign-off run
# ============================================================================

package require csv

namespace eval plots {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners        {tt ss_cold ss_hot ff_cold ff_hot}
    variable harmonics      20
    variable pd_release     1e-6
    variable wake_span      40e-6
    variable size           {640 400}
    variable footnote_width 112
    variable colours        {tt #000000 ss_cold #1f5fbf ss_hot #7f3fbf ff_cold #1f9f8f ff_hot #cf3f1f}
}
source [file join $plots::root benches testbench.tcl]
source [file join $plots::root tools number.tcl]

# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

# Rows of numbers, exactly columns wide. Blank lines and lines starting
# with # are passed over, and every other line must parse.
proc plots::table {path columns} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    if {[catch {open $path r} chan]} {
        error "cannot open $path"
    }
    set text [read $chan]
    close $chan

    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path line $line_number has [llength $fields] fields, not $columns"
        }
        set row {}
        foreach field $fields {
            set value [number $field]
            if {$value eq ""} {
                error "$path line $line_number holds '$field', not a number"
            }
            lappend row $value
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] data lines"
    }
    return $rows
}

proc plots::rising {path rows} {
    set previous ""
    foreach row $rows {
        set x [lindex $row 0]
        if {$previous ne "" && $x <= $previous} {
            error "$path does not rise in its first column at [format %g $x]"
        }
        set previous $x
    }
}

proc plots::covers {path rows low high} {
    if {[lindex $rows 0 0] > $low * 1.001 || [lindex $rows end 0] < $high * 0.999} {
        error "$path spans [format %g [lindex $rows 0 0]] to [format %g [lindex $rows end 0]], not [format %g $low] to [format %g $high]"
    }
}

proc plots::positive {path rows} {
    foreach row $rows {
        foreach value $row {
            if {$value <= 0} {
                error "$path holds [format %g $value] where a log axis needs a positive value"
            }
        }
    }
}

# Corner with the highest THD row of a run's values.csv
proc plots::worst_thd {path} {
    variable corners
    if {![file isfile $path]} {
        error "no file $path"
    }
    set chan [open $path r]
    set lines [split [string trim [read $chan]] \n]
    close $chan
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path has an unexpected heading: [lindex $lines 0]"
    }

    set worst ""
    set corner ""
    foreach line [lrange $lines 1 end] {
        if {[catch {::csv::split $line} fields] || [llength $fields] != 5} {
            error "$path holds an unreadable line: $line"
        }
        lassign $fields row where value
        if {$row ne "thd"} continue
        if {[number $value] eq ""} {
            error "$path holds a THD that is not a number: $line"
        }
        if {$where ni $corners} {
            error "$path holds a THD at $where, which is not a corner"
        }
        if {$worst eq "" || $value > $worst} {
            set worst $value
            set corner $where
        }
    }
    if {$corner eq ""} {
        error "$path holds no thd row"
    }
    return [list $corner $worst]
}

# ----------------------------------------------------------------------------
# Harmonics of the tone
# ----------------------------------------------------------------------------

# Last full period of a record on a uniform time grid. Any run of N
# consecutive samples spans one period, so the final sample is kept and
# the first of the period dropped.
proc plots::last_period {path rows period} {
    set step [expr {[lindex $rows 1 0] - [lindex $rows 0 0]}]
    if {$step <= 0} {
        error "$path has no rising time grid"
    }
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        if {$previous ne "" && abs($time - $previous - $step) > 1e-3 * $step} {
            error "$path is off its [format %g $step] s grid at [format %g $time] s"
        }
        set previous $time
    }

    set count [expr {round($period / $step)}]
    if {abs($count * $step - $period) > 1e-3 * $step} {
        error "$path has a [format %g $step] s grid that does not divide the [format %g $period] s period"
    }
    if {[llength $rows] < $count} {
        error "$path holds [llength $rows] samples, less than one period"
    }
    return [lmap row [lrange $rows end-[expr {$count - 1}] end] {lindex $row 1}]
}

# Amplitudes of harmonics 1 to count of a record that spans exactly one
# period of the fundamental
proc plots::harmonics {samples count} {
    set size [llength $samples]
    if {$size <= 2 * $count} {
        error "$size samples cannot resolve $count harmonics"
    }
    set pi [expr {acos(-1)}]
    for {set n 0} {$n < $size} {incr n} {
        lappend cosines [expr {cos(2 * $pi * $n / $size)}]
        lappend sines   [expr {sin(2 * $pi * $n / $size)}]
    }

    set amplitudes {}
    for {set k 1} {$k <= $count} {incr k} {
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach sample $samples {
            set real      [expr {$real + $sample * [lindex $cosines $index]}]
            set imaginary [expr {$imaginary - $sample * [lindex $sines $index]}]
            set index [expr {($index + $k) % $size}]
        }
        lappend amplitudes [expr {2.0 * hypot($real, $imaginary) / $size}]
    }
    return $amplitudes
}

proc plots::thd_dbc {amplitudes} {
    set sum 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set sum [expr {$sum + $amplitude ** 2}]
    }
    return [expr {10 * log10($sum / [lindex $amplitudes 0] ** 2)}]
}

# ----------------------------------------------------------------------------
# Gnuplot input
# ----------------------------------------------------------------------------

proc plots::quote {text} {
    return '[string map {' ''} $text]'
}

proc plots::block {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join [lmap value $row {format %.8g $value}] " "] \n
    }
    return "${text}EOD\n"
}

# Run name as footnote lines that fit the width of a plot
proc plots::footnote {run} {
    variable footnote_width
    set lines {}
    set line "Run:"
    foreach word [regexp -all -inline {\S+} $run] {
        if {[string length "$line $word"] > $footnote_width} {
            lappend lines $line
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    if {[llength $lines] > 2} {
        error "-run is too long for the two footnote lines of a plot"
    }
    return $lines
}

proc plots::preamble {png title run} {
    variable size
    set text "set terminal pngcairo size [join $size ,] font 'Sans,10' noenhanced
set output [quote $png]
set encoding utf8
set title [quote $title]
set bmargin 5
set grid xtics ytics mxtics mytics linecolor rgb '#d8d8d8'
"
    set lines [footnote $run]
    set height [expr {0.012 + 0.03 * [llength $lines]}]
    foreach line $lines tag {11 12} {
        set height [expr {$height - 0.03}]
        append text "set label $tag [quote $line] at screen 0.01, $height font ',8' textcolor rgb '#606060'\n"
    }
    return $text
}

proc plots::magnitude {run_folder png run} {
    variable corners
    variable colours
    set text ""
    foreach corner $corners {
        set path [file join $run_folder ac $corner ac.txt]
        set rows [table $path 2]
        rising $path $rows
        covers $path $rows 1e3 1e6
        positive $path [lmap row $rows {lindex $row 0}]
        append text [block $corner $rows]
    }

    append text [preamble $png "Magnitude response at the five corners" $run]
    append text "set logscale x
set xrange \[1e3:1e6\]
set yrange \[-60:5\]
set format x '%.0s %cHz'
set xlabel 'Frequency'
set ylabel '|H| (dB)'
set key bottom left box opaque
set arrow from 1e3, -3 to 1e6, -3 nohead dashtype 2 linecolor rgb '#808080'
set label 2 '-3 dB' at 1.2e3, -5 textcolor rgb '#808080'
plot "
    set curves {}
    foreach corner $corners {
        lappend curves "\$$corner using 1:2 with lines linewidth 1.5 linecolor rgb '[dict get $colours $corner]' title '$corner'"
    }
    append text [join $curves ", \\\n     "] \n
    return $text
}

proc plots::noise {run_folder png run} {
    set path [file join $run_folder noise tt noise_density.txt]
    set rows [table $path 4]
    rising $path $rows
    covers $path $rows 1 1e6
    positive $path $rows

    set text [block density [lmap row $rows {
        lassign $row frequency total thermal flicker
        list $frequency [expr {$total * 1e9}] [expr {$thermal * 1e9}] [expr {$flicker * 1e9}]
    }]]
    append text [preamble $png "Input-referred noise density at tt" $run]
    append text "set logscale xy
set xrange \[1:1e6\]
set format x '%.0s %cHz'
set xlabel 'Frequency'
set ylabel 'Noise density (nV/\u221aHz)'
set key top right box opaque
plot \$density using 1:2 with lines linewidth 2 linecolor rgb '#000000' title 'total', \\
     \$density using 1:3 with lines linewidth 1.5 dashtype 2 linecolor rgb '#1f5fbf' title 'thermal', \\
     \$density using 1:4 with lines linewidth 1.5 dashtype 3 linecolor rgb '#cf3f1f' title 'flicker'
"
    return $text
}

proc plots::spectrum {run_folder png run} {
    variable harmonics
    lassign [worst_thd [file join $run_folder values.csv]] corner worst
    set path [file join $run_folder tone $corner tone.txt]
    set rows [table $path 2]
    set end [lindex $rows end 0]
    if {abs($end - $tb::tone_stop) > 1e-3 * $tb::tone_stop} {
        error "$path ends at [format %g $end] s, not at [format %g $tb::tone_stop] s"
    }
    set amplitudes [plots::harmonics [last_period $path $rows [expr {1.0 / $tb::tone_frequency}]] $harmonics]
    set fundamental [lindex $amplitudes 0]
    if {$fundamental <= 0} {
        error "$path has no fundamental"
    }

    set floor -140
    set lines {}
    set k 0
    foreach amplitude $amplitudes {
        incr k
        if {$amplitude <= 0 || 20 * log10($amplitude / $fundamental) < $floor} continue
        lappend lines [list [expr {$k * $tb::tone_frequency / 1e3}] \
            [expr {20 * log10($amplitude / $fundamental)}]]
    }
    set text [block harmonics $lines]
    set thd [thd_dbc $amplitudes]
    puts [format "%s: THD %.2f dBc over harmonics 2 to %d, %.2f dBc in values.csv" \
        $corner $thd $harmonics $worst]

    set title [format "Output spectrum of the %g kHz tone at %s, the corner of highest THD" \
        [expr {$tb::tone_frequency / 1e3}] $corner]
    append text [preamble $png $title $run]
    append text "set xrange \[0:[expr {($harmonics + 1) * $tb::tone_frequency / 1e3}]\]
set yrange \[$floor:10\]
set xtics 0, [expr {2 * $tb::tone_frequency / 1e3}]
set xlabel 'Frequency (kHz)'
set ylabel 'Amplitude (dBc)'
set key top right box opaque
plot \$harmonics using 1:($floor):(0):(\$2 - $floor) with vectors nohead linewidth 2 linecolor rgb '#1f5fbf' notitle, \\
     \$harmonics using 1:2 with points pointtype 7 pointsize 0.8 linecolor rgb '#1f5fbf' \\
       title [quote [format "THD %.2f dBc (harmonics 2 to %d)" $thd $harmonics]]
"
    return $text
}

# Preamble and multiplot set-up of a wake-up plot, with PD's release marked
proc plots::wake_head {png title run release} {
    variable wake_span
    set release [expr {$release * 1e6}]
    set span [expr {$wake_span * 1e6}]
    return "[preamble $png $title $run]unset title
set multiplot title [quote $title]
set xrange \[0:$span\]
set lmargin 10
set rmargin 3
set arrow 1 from $release, graph 0 to $release, graph 1 nohead dashtype 2 linecolor rgb '#808080'

"
}

proc plots::wakeup {run_folder png run} {
    variable pd_release
    variable wake_span
    set path [file join $run_folder wakeup tt wakeup.txt]
    set rows [table $path 3]
    rising $path $rows
    if {[lindex $rows end 0] < $wake_span} {
        error "$path ends at [format %g [lindex $rows end 0]] s, before [format %g $wake_span] s"
    }

    set lines {}
    foreach row $rows {
        lassign $row time output ready
        if {$time > $wake_span} break
        lappend lines [list [expr {$time * 1e6}] [expr {$output * 1e3}] $ready]
    }
    set text [block wakeup $lines]
    set release [expr {$pd_release * 1e6}]
    append text [wake_head $png "Wake-up at tt, 200 mV differential input" $run $pd_release]
    append text "set tmargin 3
set bmargin 0
set size 1, 0.58
set origin 0, 0.38
set format x ''
set ylabel 'Output (mV)'
set key bottom right
set label 2 'PD released' at $release, graph 0.9 offset 0.8, 0 textcolor rgb '#606060'
plot \$wakeup using 1:2 with lines linewidth 1.5 linecolor rgb '#1f5fbf' title 'V(OUTP) - V(OUTN)'

unset label 2
set tmargin 0.5
set bmargin 5
set size 1, 0.38
set origin 0, 0
set format x '%g'
set xlabel 'Time (\u00b5s)'
set ylabel 'READY (V)'
set yrange \[-0.2:2.1\]
set ytics 0, 0.6
set key top left
plot \$wakeup using 1:3 with lines linewidth 1.5 linecolor rgb '#cf3f1f' title 'READY'
unset multiplot
"
    return $text
}

# A wake-up with AUTO high: the output, then RST, READY and the tuner's
# controls as stacked logic traces, and the code on CODE[3:0]
proc plots::tuning {run_folder png run} {
    variable wake_span
    set path [file join $run_folder tune tt tune.txt]
    set rows [table $path 11]
    rising $path $rows
    if {[lindex $rows end 0] < $wake_span} {
        error "$path ends at [format %g [lindex $rows end 0]] s, before [format %g $wake_span] s"
    }

    # logic traces as 0 or 1 at half the supply, each raised by its row
    set supply [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 2}]]
    if {$supply <= 0} {
        error "$path holds no high READY"
    }
    set lines {}
    foreach row $rows {
        lassign $row time output ready rst code0 code1 code2 code3 trst tclk fast
        if {$time > $wake_span} break
        set code 0
        foreach bit {0 1 2 3} level [list $code0 $code1 $code2 $code3] {
            if {$level > 0.5 * $supply} {incr code [expr {1 << $bit}]}
        }
        set traces {}
        foreach level [list $fast $tclk $trst $rst $ready] offset {0 1.5 3 4.5 6} {
            lappend traces [expr {$offset + ($level > 0.5 * $supply ? 1 : 0)}]
        }
        lappend lines [list [expr {$time * 1e6}] [expr {$output * 1e3}] {*}$traces $code]
    }
    set text [block tuning $lines]
    append text [wake_head $png "Wake-up with AUTO high at tt, 200 mV differential input" $run \
        [tb::late_release 2e6]]
    append text "set tmargin 3
set bmargin 0
set size 1, 0.32
set origin 0, 0.64
set format x ''
set ylabel 'Output (mV)'
set key bottom right
plot \$tuning using 1:2 with lines linewidth 1.5 linecolor rgb '#1f5fbf' title 'V(OUTP) - V(OUTN)'

set tmargin 0.5
set size 1, 0.22
set origin 0, 0.42
set ylabel 'CODE'
set yrange \[-1:16\]
set ytics 0, 5
set key top left
plot \$tuning using 1:8 with steps linewidth 1.5 linecolor rgb '#7f3fbf' title 'CODE\[3:0\]'

set bmargin 5
set size 1, 0.42
set origin 0, 0
set format x '%g'
set xlabel 'Time (\u00b5s)'
set ylabel ''
set yrange \[-0.5:7.5\]
set ytics ('FAST' 0.5, 'TCLK' 2, 'TRST' 3.5, 'RST' 5, 'READY' 6.5)
unset key
plot \$tuning using 1:3 with steps linewidth 1.2 linecolor rgb '#1f9f8f', \\
     \$tuning using 1:4 with steps linewidth 1.2 linecolor rgb '#1f9f8f', \\
     \$tuning using 1:5 with steps linewidth 1.2 linecolor rgb '#1f9f8f', \\
     \$tuning using 1:6 with steps linewidth 1.2 linecolor rgb '#000000', \\
     \$tuning using 1:7 with steps linewidth 1.2 linecolor rgb '#cf3f1f'
unset multiplot
"
    return $text
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc plots::usage {} {
    return "usage: plots.tcl -run NAME \[-out DIR\] \[-work DIR\] \[-nodraw\]\
\[-ac DIR\] \[-noise DIR\] \[-tone DIR\] \[-wakeup DIR\] \[-tune DIR\] \[RUN_FOLDER\]"
}

proc plots::main {arguments} {
    variable root
    set run_folder [file join $root build signoff thesk spec]
    set options [dict create -out [file join $root doc] -work [file join $root build plots]]
    set run ""
    set draw 1
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            -run - -out - -work - -ac - -noise - -tone - -wakeup - -tune {
                if {![llength $arguments]} {
                    error "$argument needs a value\n[usage]"
                }
                set arguments [lassign $arguments value]
                if {$argument eq "-run"} {
                    set run $value
                } else {
                    dict set options $argument $value
                }
            }
            -nodraw {
                set draw 0
            }
            default {
                if {[string index $argument 0] eq "-" || [llength $arguments]} {
                    error "unexpected argument $argument\n[usage]"
                }
                set run_folder $argument
            }
        }
    }
    if {[string trim $run] eq ""} {
        error "-run must name the run that made the data\n[usage]"
    }
    if {[string first \n $run] >= 0} {
        error "-run must be one line"
    }
    if {![file isdirectory $run_folder]} {
        error "no run folder $run_folder"
    }

    # Each plot may read its bench from its own folder while developing.
    set scripts {}
    foreach {name bench file} {magnitude ac magnitude noise noise noise spectrum tone thd wakeup wakeup wakeup
            tuning tune tuning} {
        set folder [expr {[dict exists $options -$bench] ? [dict get $options -$bench] : $run_folder}]
        set png [file normalize [file join [dict get $options -out] plot_$file.png]]
        dict set scripts $name [list $png [$name $folder $png $run]]
    }

    set work [dict get $options -work]
    file mkdir $work [dict get $options -out]
    dict for {name entry} $scripts {
        lassign $entry png text
        set chan [open [file join $work $name.gp] w]
        puts -nonewline $chan "# Generated by tools/plots.tcl\n$text"
        close $chan
    }
    if {!$draw} {
        return
    }

    # Gnuplot only warns about points it cannot draw, so any message fails.
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on the path"
    }
    dict for {name entry} $scripts {
        lassign $entry png
        set script [file join $work $name.gp]
        file delete $png
        if {[catch {exec gnuplot $script 2>@1} message] || $message ne ""} {
            error "gnuplot failed on $script: $message"
        }
        if {![file isfile $png] || [file size $png] == 0} {
            error "gnuplot wrote no $png"
        }
        puts "wrote $png"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
