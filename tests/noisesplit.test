# ============================================================================
# noisesplit.test                Checks of tools/noisesplit.tcl
# ============================================================================

package require tcltest 2.5
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] tools noisesplit.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] noisesplit-[pid]]
file delete -force $work
file mkdir $work
source [file join $here cases make_cases.tcl]
cases::make $work

set boltzmann 1.380649e-23
set kelvin    300.15
set band      [expr {1e5 - 10}]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc slurp {path} {
    set chan [open $path]
    set text [read $chan]
    close $chan
    return $text
}

# Returns the exit status, stdout and stderr of one run of the tool.
proc split_run {args} {
    set out [file join $::work stdout.txt]
    set err [file join $::work stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::tool {*}$args > $out 2> $err} message options]} {
        lassign [dict get $options -errorcode] class pid code
        set status [expr {$class eq "CHILDSTATUS" ? $code : $message}]
    }
    return [list $status [slurp $out] [slurp $err]]
}

proc split_case {name args} {
    lassign [split_run {*}$args [file join $::work $name.raw]] status out err
    if {$status != 0} {
        error "exit $status: $err"
    }
    return $out
}

proc figure {text name} {
    if {[regexp -line "^$name = (\\S+)\$" $text -> value]} {
        return $value
    }
    return ""
}

# Table lines below the three figures and the heading.
proc table {text} {
    lrange [split [string trim $text] \n] 4 end
}

# Share in percent and input-referred uVrms of one table row.
proc row {text device kind} {
    foreach line [table $text] {
        if {[lrange $line 0 1] eq [list $device $kind]} {
            return [lrange $line 2 3]
        }
    }
    return {"" ""}
}

# Empty when value is within the relative tolerance, otherwise a note.
proc check {label value expected tolerance} {
    if {![string is double -strict $value] || abs($value / $expected - 1) > $tolerance} {
        return "$label is '$value', expected [format %.5g $expected]\n"
    }
    return ""
}

# Runs a deck from tests/cases in the work folder. A missing ngspice or kit
# is an error, so the test fails rather than skips.
proc run_deck {deck raws} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the path"
    }
    file copy -force [file join $::here cases $deck] $::work
    set old [pwd]
    cd $::work
    try {
        exec ngspice -b $deck > $deck.log 2>@1
    } finally {
        cd $old
    }
    foreach raw $raws {
        if {![file exists [file join $::work $raw]]} {
            error "ngspice wrote no $raw"
        }
    }
    return [slurp [file join $::work $deck.log]]
}

# The kit deck loads the library once for both of its noise runs, so its
# log is kept for the second test.
proc run_kit {} {
    set log [file join $::work kit.cir.log]
    if {[file exists $log]} {
        return [slurp $log]
    }
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set library [file join $root sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $library]} {
        error "no kit library at $library"
    }
    set chan [open [file join $::work models.spice] w]
    puts $chan ".lib $library tt"
    close $chan
    run_deck kit.cir {res_high_po.raw stage.raw}
}

# ----------------------------------------------------------------------------
# Lone resistors from ngspice
# ----------------------------------------------------------------------------

test resistor-density {10 kohm density at 1 to 2 kHz against 4kTR} -body {
    set notes ""
    run_deck resistor.cir resistor.raw
    set out [split_case resistor -band 1000 2000]
    set density [expr {sqrt(4 * $boltzmann * $kelvin * 1e4) * 1e6}]
    append notes [check input [expr {[figure $out in_uvrms] / sqrt(1000)}] $density 0.01]
    append notes [check output [expr {[figure $out out_uvrms] / sqrt(1000)}] $density 0.01]
} -result ""

test resistor-band {10 kohm over the band against 4kTR, all thermal} -body {
    set notes ""
    run_deck resistor.cir resistor.raw
    set out [split_case resistor]
    set rms [expr {sqrt(4 * $boltzmann * $kelvin * 1e4 * $band) * 1e6}]
    append notes [check in_uvrms [figure $out in_uvrms] $rms 0.01]
    append notes [check out_uvrms [figure $out out_uvrms] $rms 0.01]
    append notes [check share [lindex [row $out r1 thermal] 0] 100 0.01]
    append notes [check referred [lindex [row $out r1 thermal] 1] $rms 0.01]
    if {![regexp -line {^fcorner_khz < 0.001$} $out]} {
        append notes "no lower bound on the corner\n"
    }
    return $notes
} -result ""

test resistor-kit {res_high_po over the band against 4kTR} -body {
    set notes ""
    if {![regexp -line {^ohms = (\S+)} [run_kit] -> ohms]} {
        error "no resistance in the ngspice log"
    }
    set out [split_case res_high_po]
    set rms [expr {sqrt(4 * $boltzmann * $kelvin * $ohms * $band) * 1e6}]
    set share [expr {[lindex [row $out r.xr1.x0.rbody thermal] 0] +
                     [lindex [row $out r.xr1.x0.rhead thermal] 0]}]
    append notes [check in_uvrms [figure $out in_uvrms] $rms 0.01]
    append notes [check out_uvrms [figure $out out_uvrms] $rms 0.01]
    append notes [check share $share 100 0.01]
} -result ""

# ngspice integrates its own spectra over the whole sweep into onoise_total
# and inoise_total, which the tool must match. This holds only because the
# stage's gain is flat, since ngspice refers the lower point of every step
# with the gain of the upper one and so misses where the gain moves.
test kit-stage {kit MOS stage against the totals of ngspice} -body {
    set notes ""
    set log [run_kit]
    if {![regexp -line {^onoise_total = (\S+)} $log -> output] ||
        ![regexp -line {^inoise_total = (\S+)} $log -> input]} {
        error "no noise totals in the ngspice log"
    }
    set out [split_case stage -band 1 1e6]
    append notes [check out_uvrms [figure $out out_uvrms] [expr {1e6 * $output}] 0.01]
    append notes [check in_uvrms [figure $out in_uvrms] [expr {1e6 * $input}] 0.01]
    foreach device {m.x1.xm1.msky130_fd_pr__nfet_01v8 m.x1.xm2.msky130_fd_pr__pfet_01v8} {
        foreach kind {thermal flicker} {
            if {![string is double -strict [lindex [row $out $device $kind] 0]]} {
                append notes "no $kind row for $device\n"
            }
        }
    }
    set sum 0
    foreach line [table $out] {
        set sum [expr {$sum + [lindex $line 2]}]
    }
    append notes [check shares $sum 100 0.005]
} -result ""

# ----------------------------------------------------------------------------
# Synthetic white plus 1/f
# ----------------------------------------------------------------------------

# Output power over the band of each group in the corner case.
proc corner_powers {} {
    namespace upvar cases white white drain drain body body gate gate \
        knee knee share share
    set low 10.0
    set high 1e5
    set thermal [expr {$white * (1 + $drain + $body)}]
    set flicker [expr {$thermal * $knee * log($high / $low)}]
    dict set powers nfet_thermal [expr {$white * (1 + $drain) * ($high - $low)}]
    dict set powers nfet_gate    [expr {$white * $gate * ($high - $low)}]
    dict set powers nfet_flicker [expr {(1 - $share) * $flicker}]
    dict set powers res_thermal  [expr {$white * $body * ($high - $low)}]
    dict set powers res_flicker  [expr {$share * $flicker}]
    return $powers
}

# Output and input power over the band in the corner case. The gain squared
# is 4 / (1 + (f/pole)^2), so the input carries two more terms.
proc corner_totals {} {
    namespace upvar cases white white drain drain body body gate gate \
        knee knee pole pole peak peak
    set low 10.0
    set high 1e5
    set white_sum [expr {$white * (1 + $drain + $body + $gate)}]
    set flicker [expr {$white * (1 + $drain + $body) * $knee}]
    set output [expr {$white_sum * ($high - $low) + $flicker * log($high / $low)}]
    set input [expr {($output + $white_sum * ($high ** 3 - $low ** 3) / (3 * $pole ** 2)
                      + $flicker * ($high ** 2 - $low ** 2) / (2 * $pole ** 2)) / $peak ** 2}]
    return [list $output $input]
}

test corner-figures {corner and band totals against the analytic values} -body {
    set notes ""
    set out [split_case corner]
    lassign [corner_totals] output input
    append notes [check fcorner_khz [figure $out fcorner_khz] [expr {$cases::knee / 1e3}] 0.02]
    append notes [check out_uvrms [figure $out out_uvrms] [expr {1e6 * sqrt($output)}] 0.005]
    append notes [check in_uvrms [figure $out in_uvrms] [expr {1e6 * sqrt($input)}] 0.005]
} -result ""

test corner-kinds {each device and kind carries its own share} -body {
    set notes ""
    set out [split_case corner]
    set powers [corner_powers]
    set total [tcl::mathop::+ {*}[dict values $powers]]
    set nfet m.x1.xm1.msky130_fd_pr__nfet_01v8
    set res r.x1.xr1.x0.rbody
    foreach {key device kind} [list nfet_thermal $nfet thermal nfet_gate $nfet gate \
                                    nfet_flicker $nfet flicker res_thermal $res thermal \
                                    res_flicker $res flicker] {
        append notes [check "$device $kind" [lindex [row $out $device $kind] 0] \
            [expr {100 * [dict get $powers $key] / $total}] 0.01]
    }
    return $notes
} -result ""

test corner-referred {input-referred flicker of the nfet} -body {
    set out [split_case corner]
    set flicker [expr {(1 - $cases::share) * $cases::white * (1 + $cases::drain + $cases::body)
                       * $cases::knee}]
    set power [expr {$flicker * (log(1e4) + (1e10 - 1e2) / (2 * $cases::pole ** 2))
                     / $cases::peak ** 2}]
    check referred [lindex [row $out m.x1.xm1.msky130_fd_pr__nfet_01v8 flicker] 1] \
        [expr {1e6 * sqrt($power)}] 0.01
} -result ""

test corner-squared {squared densities give the same split} -body {
    expr {[split_case corner_squared] eq [split_case corner]}
} -result 1

# Rows must come largest share first. The expected order is built from the
# analytic powers, so a reversed or unsorted table fails.
test corner-sorted {rows in decreasing share, as the analytic powers order them} -body {
    set powers [corner_powers]
    set nfet m.x1.xm1.msky130_fd_pr__nfet_01v8
    set res r.x1.xr1.x0.rbody
    set names [dict create nfet_thermal [list $nfet thermal] nfet_gate [list $nfet gate] \
        nfet_flicker [list $nfet flicker] res_thermal [list $res thermal] \
        res_flicker [list $res flicker]]
    set expected {}
    foreach {key power} [lsort -stride 2 -index 1 -real -decreasing $powers] {
        lappend expected [dict get $names $key]
    }
    set shares [lmap line [table [split_case corner]] {lindex $line 2}]
    set rising 0
    foreach previous [lrange $shares 0 end-1] next [lrange $shares 1 end] {
        if {$next > $previous} { incr rising }
    }
    set order [lmap line [table [split_case corner]] {lrange $line 0 1}]
    set notes ""
    if {$order ne $expected} {
        append notes "order is $order, expected $expected\n"
    }
    if {$rising} {
        append notes "$rising shares rise down the table\n"
    }
    return $notes
} -result ""

test corner-top {the table holds the requested number of rows} -body {
    llength [table [split_case corner -top 2]]
} -result 2

# Input-referred densities of the corner case: thermal is the white sum
# without the gate term, flicker is that sum times knee/f, both over the
# gain squared peak^2/(1 + (f/pole)^2).
proc spectra_case {name} {
    set path [file join $::work $name.txt]
    file delete $path
    split_case corner -spectra $path
    set lines {}
    foreach line [split [string trim [slurp $path]] \n] {
        if {[string match #* $line]} continue
        lappend lines $line
    }
    return $lines
}

test spectra-densities {input-referred thermal and flicker at every frequency} -body {
    set notes ""
    set lines [spectra_case spectra]
    if {[llength $lines] != [llength [cases::grid]]} {
        append notes "[llength $lines] lines for [llength [cases::grid]] frequencies\n"
    }
    foreach line $lines frequency [cases::grid] {
        lassign $line written total thermal flicker
        set gain [expr {$cases::peak ** 2 / (1 + ($frequency / $cases::pole) ** 2)}]
        set hot [expr {$cases::white * (1 + $cases::drain + $cases::body)}]
        set gate [expr {$cases::white * $cases::gate}]
        set pink [expr {$hot * $cases::knee / $frequency}]
        append notes [check "frequency" $written $frequency 1e-5]
        append notes [check "thermal at $frequency" $thermal [expr {sqrt($hot / $gain)}] 1e-4]
        append notes [check "flicker at $frequency" $flicker [expr {sqrt($pink / $gain)}] 1e-4]
        append notes [check "total at $frequency" $total \
            [expr {sqrt(($hot + $gate + $pink) / $gain)}] 1e-4]
    }
    return $notes
} -result ""

test spectra-no-file {-spectra without a name exits 1} -body {
    lindex [split_run [file join $::work corner.raw] -spectra] 0
} -result 1

# ----------------------------------------------------------------------------
# Orders, totals and crossings
# ----------------------------------------------------------------------------

test order-corner {sources in reverse order give the same output} -body {
    expr {[split_case corner_reversed] eq [split_case corner]}
} -result 1

# The flicker sum meets the thermal floor near 100 Hz, 5.8 kHz and 17 kHz.
# The highest crossing is the corner.
proc highest_crossing {} {
    namespace upvar cases low_knee knee bump_peak peak bump_at at bump_wide wide
    set low $at
    set high 1e6
    for {set i 0} {$i < 60} {incr i} {
        set f [expr {sqrt($low * $high)}]
        if {$knee / $f + $peak * exp(-(log10($f / $at) ** 2) / (2 * $wide ** 2)) > 1} {
            set low $f
        } else {
            set high $f
        }
    }
    return $low
}

test order-crossings {highest of three crossings in both orders} -body {
    set notes ""
    set expected [expr {[highest_crossing] / 1e3}]
    append notes [check forward [figure [split_case crossings] fcorner_khz] $expected 0.02]
    append notes [check reversed [figure [split_case crossings_reversed] fcorner_khz] $expected 0.02]
} -result ""

test total-once {a device total beside its sources is not added} -body {
    set out [split_case corner]
    set sum 0
    foreach line [table $out] {
        set sum [expr {$sum + [lindex $line 2]}]
    }
    check sum $sum 100 0.005
} -result ""

test total-alone {a device with a total only counts once} -body {
    set notes ""
    set out [split_case totals]
    set rms [expr {1e6 * sqrt(4 * $cases::white * $band)}]
    append notes [check out_uvrms [figure $out out_uvrms] $rms 0.005]
    append notes [check n1 [lindex [row $out n.x1.n1 other] 0] 25 0.005]
    append notes [check n2 [lindex [row $out n.x1.n2 other] 0] 75 0.005]
} -result ""

test corner-below {flicker under thermal everywhere gives a lower bound} -body {
    set out [split_case below]
    list [regexp -line {^fcorner_khz < 0.001$} $out] [figure $out fcorner_khz]
} -result {1 {}}

test corner-above {flicker over thermal everywhere gives an upper bound} -body {
    set out [split_case above]
    list [regexp -line {^fcorner_khz > 1000$} $out] [figure $out fcorner_khz]
} -result {1 {}}

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

set refusals [dict create \
    missing     [list [file join $work absent.raw]] \
    truncated   [list [file join $work truncated.raw]] \
    nonnumeric  [list [file join $work nonnumeric.raw]] \
    header      [list [file join $work header.raw]] \
    untitled    [list [file join $work untitled.raw]] \
    binary      [list [file join $work binary.raw]] \
    ac          [list [file join $work ac.raw]] \
    short       [list [file join $work short.raw]] \
    option      [list -bandwidth 10 1e5 [file join $work corner.raw]] \
    band-low    [list -band 0.5 1e5 [file join $work corner.raw]] \
    band-high   [list -band 10 2e6 [file join $work corner.raw]] \
    band-order  [list -band 1e5 10 [file join $work corner.raw]] \
    top         [list -top none [file join $work corner.raw]] \
    no-file     {} \
    two-files   [list [file join $work corner.raw] [file join $work below.raw]]]

dict for {name arguments} $refusals {
    test refuse-$name "$name exits 1 with one line on stderr" -body {
        lassign [split_run {*}$arguments] status out err
        list $status $out [llength [split [string trimright $err \n] \n]] \
            [string match "noisesplit: *" $err]
    } -result {1 {} 1 1}
}

file delete -force $work
cleanupTests
