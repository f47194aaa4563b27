# ============================================================================
# plots.test                     Checks of tools/plots.tcl
# ============================================================================

package require tcltest 2.5
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] tools plots.tcl]
source $tool
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] plots-[pid]]
file delete -force $work
file mkdir $work

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc slurp {path} {
    set chan [open $path]
    set text [read $chan]
    close $chan
    return $text
}

proc write {path text} {
    file mkdir [file dirname $path]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

# Returns the exit status, stdout and stderr of one run of the tool.
proc plots_run {args} {
    set out [file join $::work stdout.txt]
    set err [file join $::work stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::tool {*}$args > $out 2> $err} message options]} {
        lassign [dict get $options -errorcode] class pid code
        set status [expr {$class eq "CHILDSTATUS" ? $code : $message}]
    }
    return [list $status [slurp $out] [slurp $err]]
}

# Empty when value is within the relative tolerance, otherwise a note.
proc check {label value expected tolerance} {
    if {![string is double -strict $value] || abs($value / $expected - 1) > $tolerance} {
        return "$label is '$value', expected [format %.5g $expected]\n"
    }
    return ""
}

# ----------------------------------------------------------------------------
# Two-tone record
# ----------------------------------------------------------------------------
# A fundamental of 0.3 and a third harmonic of 0.002 with its own phase,
# over a DC offset. The two amplitudes differ by far more than a factor of 2,
# so a swapped order or a lost factor of 2 is caught.

set period    [expr {1.0 / $tb::tone_frequency}]
set step      20e-9
set pi        [expr {acos(-1)}]
set tones     {1 0.3 0.4 3 0.002 1.1}

proc tone_value {time} {
    set value 0.05
    foreach {k amplitude phase} $::tones {
        set value [expr {$value + $amplitude * cos(2 * $::pi * $k * $time / $::period + $phase)}]
    }
    return $value
}

# One period, starting at an arbitrary sample
proc one_period {offset} {
    set count [expr {round($::period / $::step)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [tone_value [expr {($n + $offset) * $::step}]]
    }
    return $samples
}

# The bench's record: 1.5 periods on the 20 ns grid, with a decaying
# start-up step that must stay out of the last period.
proc record {} {
    if {[info exists ::record]} {
        return $::record
    }
    set count [expr {round($tb::tone_stop / $::step)}]
    set text ""
    for {set n 0} {$n <= $count} {incr n} {
        set time [expr {$n * $::step}]
        set start [expr {$time < $::period / 2 ? 0.5 * (1 - $time / ($::period / 2)) : 0}]
        append text [format " %.8e %.8e \n" $time [expr {[tone_value $time] + $start}]]
    }
    set ::record $text
    return $text
}

# Notes for every harmonic that is off its expected amplitude
proc tone_notes {amplitudes} {
    set expected [lrepeat [llength $amplitudes] 0.0]
    foreach {k amplitude phase} $::tones {
        lset expected [expr {$k - 1}] $amplitude
    }
    set notes ""
    set k 0
    foreach amplitude $amplitudes reference $expected {
        incr k
        if {$reference > 0} {
            append notes [check "harmonic $k" $amplitude $reference 0.001]
        } elseif {$amplitude > 1e-9} {
            append notes "harmonic $k is $amplitude, expected 0\n"
        }
    }
    return $notes
}

test dft-two-tone {both tones within 0.1 %, the rest empty} -body {
    tone_notes [plots::harmonics [one_period 0] 20]
} -result ""

test dft-phase {another start in the period gives the same amplitudes} -body {
    tone_notes [plots::harmonics [one_period 1234] 20]
} -result ""

test dft-swapped {the check fails on swapped harmonics} -body {
    set amplitudes [plots::harmonics [one_period 0] 20]
    expr {[tone_notes [lreverse $amplitudes]] ne "" &&
          [tone_notes [concat [lrange $amplitudes 2 2] [lrange $amplitudes 1 1] \
                              [lrange $amplitudes 0 0] [lrange $amplitudes 3 end]]] ne ""}
} -result 1

test dft-factor {the check fails on amplitudes off by a factor of 2} -body {
    set amplitudes [plots::harmonics [one_period 0] 20]
    expr {[tone_notes [lmap value $amplitudes {expr {2 * $value}}]] ne "" &&
          [tone_notes [lmap value $amplitudes {expr {$value / 2}}]] ne ""}
} -result 1

test dft-thd {THD of the two tones} -body {
    check thd [plots::thd_dbc [plots::harmonics [one_period 0] 20]] \
        [expr {20 * log10(0.002 / 0.3)}] 1e-4
} -result ""

test dft-short {too few samples for the harmonics is an error} -body {
    plots::harmonics [lrange [one_period 0] 0 39] 20
} -returnCodes error -result "40 samples cannot resolve 20 harmonics"

test record-last-period {the last period of the bench's record} -body {
    set path [write [file join $work record tone.txt] [record]]
    set samples [plots::last_period $path [plots::table $path 2] $period]
    list [llength $samples] [tone_notes [plots::harmonics $samples 20]]
} -result {5000 {}}

test record-whole {the whole record would carry the start-up step} -body {
    set path [file join $work record tone.txt]
    set rows [plots::table $path 2]
    expr {[tone_notes [plots::harmonics [lmap row [lrange $rows 0 4999] {lindex $row 1}] 20]] ne ""}
} -result 1

test record-grid {a record off its grid is an error} -body {
    set rows {{0 1} {2e-8 1} {4e-8 1} {7e-8 1} {8e-8 1}}
    plots::last_period grid.txt $rows 4e-8
} -returnCodes error -result "grid.txt is off its 2e-08 s grid at 7e-08 s"

test record-period {a grid that does not divide the period is an error} -body {
    set rows {{0 1} {3e-8 1} {6e-8 1} {9e-8 1} {1.2e-7 1}}
    plots::last_period period.txt $rows 1e-7
} -returnCodes error -match glob -result "period.txt has a 3e-08 s grid that does not divide*"

test record-short {a record shorter than a period is an error} -body {
    set rows {{0 1} {2e-8 1} {4e-8 1}}
    plots::last_period short.txt $rows 1e-7
} -returnCodes error -result "short.txt holds 3 samples, less than one period"

# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

test file-comments {comments and blank lines are passed over} -body {
    plots::table [write [file join $work comments.txt] "# f total\n\n 1 2e-6 \n 2 3e-6\n"] 2
} -result {{1.0 2e-6} {2.0 3e-6}}

test file-missing {a missing file is an error} -body {
    plots::table [file join $work absent.txt] 2
} -returnCodes error -match glob -result "no file */absent.txt"

test file-garbled {a word among the numbers is an error} -body {
    plots::table [write [file join $work garbled.txt] " 1 2\n 2 nan\n 3 4\n"] 2
} -returnCodes error -match glob -result "*garbled.txt line 2 holds 'nan', not a number"

test file-columns {a short line is an error} -body {
    plots::table [write [file join $work columns.txt] " 1 2\n 2\n 3 4\n"] 2
} -returnCodes error -match glob -result "*columns.txt line 2 has 1 fields, not 2"

test file-empty {a file without data is an error} -body {
    plots::table [write [file join $work empty.txt] "# f total\n"] 2
} -returnCodes error -match glob -result "*empty.txt holds 0 data lines"

test file-truncated {a record cut short is an error} -body {
    set path [write [file join $work cut tone.txt] \
        [join [lrange [split [record] \n] 0 3999] \n]]
    plots::last_period $path [plots::table $path 2] $period
} -returnCodes error -match glob -result "*tone.txt holds 4000 samples, less than one period"

test footnote-wrap {a long run name takes two footnote lines} -body {
    set lines [plots::footnote [string repeat "word " 30]]
    list [llength $lines] [expr {max([string length [lindex $lines 0]], [string length [lindex $lines 1]]) <= $plots::footnote_width}]
} -result {2 1}

test footnote-long {a run name beyond two footnote lines is an error} -body {
    plots::footnote [string repeat "word " 60]
} -returnCodes error -result "-run is too long for the two footnote lines of a plot"

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

# A wake-up with AUTO high: code 6 (bits 1 and 2) from 12 us, RST falling
# at 17 us, READY rising at 33 us, one TCLK pulse at 10 us; the last row lies
# beyond the plotted span
proc tune_record {} {
    set text ""
    foreach time {0 1e-6 10e-6 10.5e-6 12e-6 17e-6 33e-6 48e-6} {
        set high [expr {$time >= 12e-6 ? 1.8 : 0}]
        set rst [expr {$time < 17e-6 ? 1.8 : 0}]
        set ready [expr {$time >= 33e-6 ? 1.8 : 0}]
        set tclk [expr {$time == 10e-6 ? 1.8 : 0}]
        append text [format " %g %g %g %g 0 %g %g 0 1.8 %g 0 \n" $time \
            [expr {$ready > 0 ? 0.2 : 0}] $ready $rst $high $high $tclk]
    }
    return $text
}

# A run folder with every file the plots read, THD worst at ss_hot
proc make_run {folder} {
    file delete -force $folder
    foreach corner $plots::corners {
        set text ""
        foreach frequency {1e3 1e4 1e5 1e6} {
            append text [format " %.8e %.8e \n" $frequency \
                [expr {-10 * log10(1 + ($frequency / 1e5) ** 4)}]]
        }
        write [file join $folder ac $corner ac.txt] $text
        write [file join $folder tone $corner tone.txt] [record]
    }
    write [file join $folder noise tt noise_density.txt] \
        "# frequency_hz  total_v_rthz  thermal_v_rthz  flicker_v_rthz\n1 6e-6 1.6e-7 6e-6\n1e6 2e-6 2e-6 1e-7\n"
    write [file join $folder wakeup tt wakeup.txt] \
        " 0 0 0 \n 1e-6 0 0 \n 2e-5 0.2 1.8 \n 9e-5 0.2 1.8 \n"
    write [file join $folder tune tt tune.txt] [tune_record]
    write [file join $folder values.csv] "row,where,value,unit,netlist
thd,tt,-58.1,dBc,schematic
thd,ss_cold,-57.0,dBc,schematic
thd,ss_hot,-52.4,dBc,schematic
thd_stretch,ff_cold,-30.0,dBc,schematic
thd,ff_hot,-56.3,dBc,schematic
"
}

set run [file join $work run]
set name "signoff run signoff/thesk.toml, test case"

test run-complete {a complete run writes the five gnuplot inputs} -body {
    make_run $run
    set output [file join $work gp]
    file delete -force $output
    lassign [plots_run -run $name -nodraw -out $work -work $output $run] status out err
    set notes ""
    if {$status != 0} {
        append notes "exit $status: $err"
    }
    foreach plot {magnitude noise spectrum wakeup tuning} {
        set path [file join $output $plot.gp]
        if {![file exists $path]} {
            append notes "no $plot.gp\n"
        } elseif {[string first "Run: $name" [slurp $path]] < 0} {
            append notes "$plot.gp does not name the run\n"
        }
    }
    return $notes
} -result ""

test run-code {the tuning plot reads CODE from its four bits} -body {
    set text [slurp [file join $work gp tuning.gp]]
    regexp {\$tuning << EOD\n(.*?)EOD} $text -> data
    lmap line [split [string trim $data] \n] {lindex $line end}
} -result {0 0 0 0 6 6 6}

test run-traces {the tuning plot stacks FAST, TCLK, TRST, RST and READY} -body {
    set text [slurp [file join $work gp tuning.gp]]
    regexp {\$tuning << EOD\n(.*?)EOD} $text -> data
    lrange [split [string trim $data] \n] 2 2
} -result {{10 0 0 2.5 4 5.5 6 0}}

test run-worst {the spectrum is taken at the corner of highest THD} -body {
    regexp {tone at (\w+),} [slurp [file join $work gp spectrum.gp]] -> corner
    set corner
} -result ss_hot

test run-harmonics {the spectrum holds the two tones in dBc} -body {
    set text [slurp [file join $work gp spectrum.gp]]
    regexp {\$harmonics << EOD\n(.*?)EOD} $text -> data
    set data
} -result "10 0\n30 [format %.8g [expr {20 * log10(0.002 / 0.3)}]]\n"

test run-folders {a bench may be read from a folder of its own} -body {
    make_run $run
    set other [file join $work other]
    file delete -force $other
    file mkdir $other
    file rename [file join $run wakeup] [file join $other wakeup]
    lindex [plots_run -run $name -nodraw -wakeup $other -work [file join $work gp] $run] 0
} -result 0

# The tool is run by absolute path, so an empty PATH hides only gnuplot.
test run-no-gnuplot {drawing without gnuplot is refused} -body {
    make_run $run
    set path $env(PATH)
    set env(PATH) ""
    try {
        lassign [plots_run -run $name -out [file join $work png] -work [file join $work gp] $run] status out err
    } finally {
        set env(PATH) $path
    }
    list $status [string trim $err] [glob -nocomplain -directory [file join $work png] *.png]
} -result {1 {plots: gnuplot is not on the path} {}}

test run-unnamed {no -run is refused} -body {
    lassign [plots_run -nodraw -work [file join $work gp] $run] status out err
    list $status [string match "plots: -run must name*" $err]
} -result {1 1}

# Each case spoils one file of a complete run and names the message.
set spoilers [dict create \
    corner  {{file delete [file join $run ac ff_cold ac.txt]} "no file */ac/ff_cold/ac.txt"} \
    noise   {{file delete [file join $run noise tt noise_density.txt]} "no file */noise_density.txt"} \
    wakeup  {{file delete -force [file join $run wakeup]} "no file */wakeup/tt/wakeup.txt"} \
    tune    {{file delete -force [file join $run tune]} "no file */tune/tt/tune.txt"} \
    values  {{file delete [file join $run values.csv]} "no file */values.csv"} \
    no-thd  {{write [file join $run values.csv] "row,where,value,unit,netlist\ngain,tt,0,dB,schematic\n"}
             "*values.csv holds no thd row"} \
    where   {{write [file join $run values.csv] "row,where,value,unit,netlist\nthd,mc_3,-50,dBc,schematic\n"}
             "*values.csv holds a THD at mc_3, which is not a corner"} \
    heading {{write [file join $run values.csv] "row;where;value\nthd;tt;-50\n"}
             "*values.csv has an unexpected heading*"} \
    tone    {{file delete [file join $run tone ss_hot tone.txt]} "no file */tone/ss_hot/tone.txt"} \
    garbled {{write [file join $run ac tt ac.txt] " 1e3 0\n 1e4 -0.1\n 1e5 -3.01 x\n"}
             "*ac/tt/ac.txt line 3 has 3 fields, not 2"} \
    nan     {{write [file join $run noise tt noise_density.txt] "# f\n1 nan 1 1\n1e6 1 1 1\n"}
             "*noise_density.txt line 2 holds 'nan', not a number"} \
    falling {{write [file join $run ac tt ac.txt] " 1e3 0\n 1e6 -40\n 1e5 -3\n"}
             "*ac/tt/ac.txt does not rise in its first column at 100000"} \
    narrow  {{write [file join $run ac tt ac.txt] " 1e3 0\n 1e5 -3\n"}
             "*ac/tt/ac.txt spans 1000 to 100000, not 1000 to 1e+06"} \
    zero    {{write [file join $run noise tt noise_density.txt] "# f\n1 1e-6 1e-7 0\n1e6 1e-6 1e-7 1e-7\n"}
             "*noise_density.txt holds 0 where a log axis needs a positive value"} \
    cut     {{write [file join $run tone ss_hot tone.txt] [join [lrange [split [record] \n] 0 6000] \n]}
             "*tone.txt ends at 0.00012 s, not at 0.00015 s"} \
    early   {{write [file join $run wakeup tt wakeup.txt] " 0 0 0 \n 1e-5 0 0 \n"}
             "*wakeup.txt ends at 1e-05 s, before 4e-05 s"} \
    folder  {{file delete -force $run} "no run folder *"}]

dict for {case entry} $spoilers {
    lassign $entry spoiler pattern
    test refuse-$case "a spoiled run ($case) exits 1 with its message" -body {
        make_run $run
        eval $spoiler
        lassign [plots_run -run $name -nodraw -work [file join $work gp] $run] status out err
        set err [string trimright $err \n]
        list $status [string match "plots: $pattern" $err] [llength [split $err \n]]
    } -result {1 1 1}
}

test refuse-option {an unknown option is refused} -body {
    make_run $run
    lindex [plots_run -run $name -nodraw -size 2 $run] 0
} -result 1

file delete -force $work
cleanupTests
