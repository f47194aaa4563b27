# ============================================================================
# sequencer_reset.tcl            Sequencer reset from X states in Icarus
# ============================================================================

source [file join [file dirname [info script]] testbench.tcl]

set dir     [tb::env SIGNOFF_DIR]
# the testbench goes first, so that its timescale also covers the sequencer
set sources [list $tb::root/rtl/tb/thesk_seq_reset_tb.sv $tb::root/rtl/thesk_seq.sv]
set cases   {clock_running clock_stopped_low clock_stopped_high pd_at_power_up auto_low}

# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------
set image [file join $dir thesk_seq_reset.vvp]
set build_log [file join $dir icarus_build.log]
set log       [file join $dir icarus_run.log]
file delete -force $image
if {[catch {
    exec iverilog -g2012 -Wall -s thesk_seq_reset_tb -o $image {*}$sources > $build_log 2>@1
} message] || ![file exists $image]} {
    puts stderr "sequencer_reset: iverilog failed, see $build_log"
    exit 1
}
if {[catch {exec vvp -n $image > $log 2>@1} message]} {
    puts stderr "sequencer_reset: vvp failed ($message), see $log"
    exit 1
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
# Every case must report its samples. The registers must also have been
# unknown before PD in the cases with PD low at the start, or the run did not
# begin from X and shows nothing. A register still unknown after PD fails the
# bench even where no output shows it yet.
set in [open $log]
set text [read $in]
close $in

set found [dict create]
set total ""
foreach line [split [string trimright $text \n] \n] {
    if {[regexp {^case (\S+) samples (\d+) unknown (\d+) unknown_before_pd (\d+) unknown_registers (\d+)$} \
            $line -> name samples unknown early registers]} {
        if {$name ni $cases || [dict exists $found $name]} {
            puts stderr "sequencer_reset: unexpected line: $line"
            exit 1
        }
        dict set found $name [list $samples $unknown $early $registers]
    } elseif {[regexp {^unknown_outputs = (\d+)$} $line -> total]} {
    } elseif {[regexp {\$finish called at} $line]} {
    } else {
        puts stderr "sequencer_reset: unparsed line: $line"
        exit 1
    }
}

set sum 0
set early_total 0
set register_total 0
foreach name $cases {
    if {![dict exists $found $name]} {
        puts stderr "sequencer_reset: no result for case $name"
        exit 1
    }
    lassign [dict get $found $name] samples unknown early registers
    if {$samples == 0} {
        puts stderr "sequencer_reset: case $name took no samples after PD"
        exit 1
    }
    incr sum $unknown
    incr early_total $early
    incr register_total $registers
    puts [format "%-20s %5d samples after PD, %d unknown outputs (%d unknown before PD),\
        %d with an unknown register" $name $samples $unknown $early $registers]
}
if {$total eq "" || $total != $sum} {
    puts stderr "sequencer_reset: total '$total' disagrees with the cases ($sum)"
    exit 1
}
if {$early_total == 0} {
    puts stderr "sequencer_reset: no output was unknown before PD, so the run did not start from X"
    exit 1
}
if {$register_total > 0} {
    puts stderr "sequencer_reset: $register_total samples after PD held an unknown register"
    exit 1
}
puts "unknown_outputs = $total"
