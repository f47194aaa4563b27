# ============================================================================
# sequencer.tcl                  Self-checking sequencer testbench in Verilator
# ============================================================================

source [file join [file dirname [info script]] testbench.tcl]

set dir     [tb::env SIGNOFF_DIR]
set sources [list $tb::root/rtl/thesk_seq.sv $tb::root/rtl/tb/thesk_seq_tb.sv]

# Every run starts from its own random register states, so each seed is a
# separate power-up. Seed 0 would ask Verilator for a seed of its own.
set seeds  {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}
set checks {
    random_initial_state
    normal_wakeup
    ready_edge_count
    pd_before_terminal
    short_pd_pulse
    stopped_clock
    auto_low_wakeup
    tuned_wakeup
    answer_patterns
    pd_during_tuning
    stopped_clock_tuning
    auto_read_at_release
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
set build_dir [file join $dir verilator]
file delete -force $build_dir
set build_log [file join $dir verilator_build.log]
set status [catch {
    exec verilator --binary -j 2 --x-initial unique --timescale 1ns/1ps \
        --sched-zero-delay --top-module thesk_seq_tb --Mdir $build_dir \
        -o thesk_seq_tb {*}$sources > $build_log 2>@1
} message]
set binary [file join $build_dir thesk_seq_tb]
if {$status || ![file executable $binary]} {
    puts stderr "sequencer: Verilator build failed, see $build_log"
    exit 1
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# A run must print every check once and its closing count. Any other line,
# apart from Verilator's own report lines, ends the bench.
proc run_seed {binary seed checks log} {
    set status [catch {
        exec $binary +verilator+rand+reset+2 +verilator+seed+$seed > $log 2>@1
    } message]
    set in [open $log]
    set text [read $in]
    close $in
    if {$status} {
        error "seed $seed: testbench stopped ($message)"
    }

    set result [dict create]
    set initial ""
    set closing ""
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^check (\S+) (pass|fail) (.*)$} $line -> name verdict seen]} {
            if {$name ni $checks || [dict exists $result $name]} {
                error "seed $seed: unexpected check line: $line"
            }
            dict set result $name [list $verdict $seen]
        } elseif {[regexp {^initial state (.*)$} $line -> initial]} {
        } elseif {[regexp {^checks (\d+) failures (\d+)$} $line -> count failed]} {
            set closing [list $count $failed]
        } elseif {[string match {- *} $line]} {
        } else {
            error "seed $seed: unparsed line: $line"
        }
    }
    if {$closing eq "" || $initial eq ""} {
        error "seed $seed: run ended without its initial state or closing count"
    }
    set failed 0
    foreach name $checks {
        if {![dict exists $result $name]} {
            error "seed $seed: no result for check $name"
        }
        if {[lindex [dict get $result $name] 0] eq "fail"} { incr failed }
    }
    if {$closing ne [list [llength $checks] $failed]} {
        error "seed $seed: closing count $closing disagrees with the check lines"
    }
    return [list $initial $result]
}

set states {}
set risky  0
foreach seed $seeds {
    if {[catch {
        run_seed $binary $seed $checks [file join $dir seed_$seed.log]
    } run]} {
        puts stderr "sequencer: $run"
        exit 1
    }
    lassign $run initial result
    lappend states $initial
    regexp {rst (\d) ready (\d)} $initial -> rst ready
    if {$ready || !$rst} { incr risky }
    dict set results $seed $result
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
# One line a check over every seed. The random start proves nothing unless
# the seeds gave different register states, so that is part of its check.
set distinct [llength [lsort -unique $states]]
set failures 0
foreach name $checks {
    set failed_seeds {}
    set seen ""
    foreach seed $seeds {
        lassign [dict get $results $seed $name] verdict text
        if {$verdict eq "fail"} {
            if {$failed_seeds eq ""} { set seen $text }
            lappend failed_seeds $seed
        } elseif {$seen eq "" && $failed_seeds eq ""} {
            set seen $text
        }
    }
    if {$name eq "random_initial_state"} {
        append seen " ([llength $seeds] seeds, $distinct distinct start states,\
            $risky with RST low or READY high)"
        if {$distinct < 2 && $failed_seeds eq ""} {
            set seen "every seed started from the same register state"
            set failed_seeds $seeds
        }
    }
    if {$failed_seeds eq ""} {
        puts [format "%-22s pass  %s" $name $seen]
    } else {
        incr failures
        if {[llength $failed_seeds] == [llength $seeds]} {
            set which "every seed"
        } else {
            set which "seeds [join $failed_seeds {, }]"
        }
        puts [format "%-22s fail  %s (%s)" $name $seen $which]
    }
}
puts "failures = $failures"
