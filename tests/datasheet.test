# ============================================================================
# datasheet.test                 Checks of tools/datasheet.tcl
# ============================================================================

package require tcltest 2.5
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] tools datasheet.tcl]
source $tool
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet-[pid]]
file delete -force $work
file mkdir $work

proc write {name text} {
    set path [file join $::work $name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
set bounds [figures::bounds [list [write limits.toml {kind = "models"

[[spec]]
name   = "thd"
figure = "tone.thd_dbc"
max    = -45

[[spec]]
name   = "loop"
figure = "cmfb.loop_gain_db"
min    = 40

[[spec]]
name   = "gain"
figure = "tone.gain_db"
min    = -0.5
max    = 0.5
}]]]

set report {
1 Crossings
===========

Text before the table.

=======  ======  =====  =====
corner   thd     loop   gain
=======  ======  =====  =====
first    -60     55     -0.1
second   -50     45     0.3
third    -55     50     -0.2
=======  ======  =====  =====

2 Mismatch
==========

=======  ====  =====
figure   unit  sigma
=======  ====  =====
ac.fc    kHz   0.6
ac.q           0.002
=======  ====  =====
}

# The same crossings with the rows reversed
proc reversed {text} {
    set lines [split $text \n]
    set first [lsearch $lines "first *"]
    set last [lsearch $lines "third *"]
    set middle [lreverse [lrange $lines $first $last]]
    join [concat [lrange $lines 0 $first-1] $middle [lrange $lines $last+1 end]] \n
}

# ----------------------------------------------------------------------------
# Tables of the crossings report
# ----------------------------------------------------------------------------

test rst-columns {cells are cut at the rule's columns, an empty one kept} -body {
    lindex [datasheet::rst_rows $report "2 Mismatch"] 2
} -result {ac.q {} 0.002}

test rst-heading {the first row is the heading} -body {
    lindex [datasheet::rst_rows $report "1 Crossings"] 0
} -result {corner thd loop gain}

test rst-missing {a section that is not there is an error} -body {
    datasheet::rst_rows $report "3 Margins"
} -returnCodes error -match glob -result {*no section*}

test rst-open {a table without its closing rule is an error} -body {
    datasheet::rst_rows [string range $report 0 [string first "third" $report]-1] "1 Crossings"
} -returnCodes error -match glob -result {*not complete*}

# ----------------------------------------------------------------------------
# Worst over the crossings
# ----------------------------------------------------------------------------

set expected {thd {-50 second} loop {45 second} gain {0.3 second}}

test worst-forward {worst of each row and where it fell} -body {
    lassign [datasheet::crossing_worst [datasheet::rst_rows $report "1 Crossings"] $bounds] count worst
    list $count $worst
} -result [list 3 $expected]

test worst-reversed {rows in the other order give the same worst} -body {
    lassign [datasheet::crossing_worst [datasheet::rst_rows [reversed $report] "1 Crossings"] $bounds] count worst
    list $count $worst
} -result [list 3 $expected]

test worst-unknown-row {a column that no configuration names is an error} -body {
    datasheet::crossing_worst {{corner drift} {first 1}} $bounds
} -returnCodes error -match glob -result {*names row drift*}

test worst-garbled {a cell that is not a number is an error} -body {
    datasheet::crossing_worst {{corner thd} {first n/a}} $bounds
} -returnCodes error -match glob -result {*has n/a*}

# ----------------------------------------------------------------------------
# Noise groups
# ----------------------------------------------------------------------------

test noise-blocks {devices fall into their blocks and types} -body {
    lmap device {
        r.xcore.xinta.x288.x0.rbody
        m.xcore.xintb.x17.msky130_fd_pr__pfet_01v8
        m.xcore.xintb.x203.msky130_fd_pr__pfet_01v8_lvt
        m.xcore.xbias.x5.msky130_fd_pr__nfet_01v8
        m.xcore.xtune.xnode.xgm.xmb1.msky130_fd_pr__pfet_01v8
        m.xcore.xt3buf.x1.msky130_fd_pr__nfet_01v8
        m.xbuf_pd.x1.msky130_fd_pr__nfet_01v8
    } {list [datasheet::block $device] [datasheet::device_type $device]}
} -result {{{thesk_integ_a (extracted)} res_high_po} {{thesk_integ_b (extracted)} pfet_01v8} {{thesk_integ_b (extracted)} pfet_01v8_lvt} {{thesk_bias (extracted)} nfet_01v8} {thesk_tune pfet_01v8} {{control buffers} nfet_01v8} {{testbench drivers} nfet_01v8}}

# ----------------------------------------------------------------------------
# Figures printed more than once
# ----------------------------------------------------------------------------

test printed-all {every value under a name, in order, and no other name} -body {
    datasheet::printed_all [write model.log "fc_error_pct = 0.3\nq_error_pct = 0.4\nfc_error_pct = -0.7\nfc_error_pct = 0.05\n"] fc_error_pct
} -result {0.3 -0.7 0.05}

test printed-all-missing {a name never printed is an error} -body {
    datasheet::printed_all [write model.log "q_error_pct = 0.4\n"] fc_error_pct
} -returnCodes error -match glob -result {*prints no fc_error_pct}

test printed-all-garbled {a value that is not a number is an error} -body {
    datasheet::printed_all [write model.log "fc_error_pct = n/a\n"] fc_error_pct
} -returnCodes error -match glob -result {*not a number}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

test command-missing-run {a run folder that is not there exits 1} -body {
    set status [catch {exec [info nameofexecutable] $tool -run "test" \
        [file join $work nothing] [write crossings.rst $report] [file join $work out.md] 2>@1} message]
    list $status [file exists [file join $work out.md]]
} -result {1 0}

test command-no-name {a run with no name exits 1} -body {
    catch {exec [info nameofexecutable] $tool $work $work [file join $work out.md] 2>@1}
} -result 1

file delete -force $work
cleanupTests
