# ============================================================================
# sequencer_flow.tcl             Sequencer through the stock OpenROAD flow
# ============================================================================

source [file join [file dirname [info script]] testbench.tcl]

set dir       [tb::env SIGNOFF_DIR]
set flow_home [tb::env FLOW_HOME]
set kit_lib   [file join [tb::env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd lib]
set corners [dict create \
    slow [file join $kit_lib sky130_fd_sc_hd__ss_100C_1v60.lib] \
    fast [file join $kit_lib sky130_fd_sc_hd__ff_n40C_1v95.lib]]

foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        error "$tool is not on PATH"
    }
}

proc require {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        error "the flow left no $path"
    }
    return $path
}

proc read_text {path} {
    set in [open [require $path]]
    set text [read $in]
    close $in
    return $text
}

# ----------------------------------------------------------------------------
# Stock flow, synthesis to final
# ----------------------------------------------------------------------------
# A make above this bench would pass its flags and jobserver down to the
# flow's make, so they are cleared.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain ::env($name)
}
set work [file join $dir orfs]
file delete -force $work
set start [clock seconds]
set status [catch {
    exec make -C $flow_home \
        DESIGN_CONFIG=[file join $tb::root flow config.mk] \
        WORK_HOME=$work FLOW_VARIANT=signoff NUM_CORES=2 finish \
        > [file join $dir flow.log] 2>@1
} message]
puts "flow run took [expr {[clock seconds] - $start}] s"
if {$status} {
    puts [exec tail -n 30 [file join $dir flow.log]]
    error "the flow failed: $message"
}

set results [file join $work results sky130hd thesk_seq signoff]
set logs    [file join $work logs sky130hd thesk_seq signoff]
set reports [file join $work reports sky130hd thesk_seq signoff]

# ----------------------------------------------------------------------------
# Detailed-route violations
# ----------------------------------------------------------------------------
# The router's last count must agree with its report, which lists each
# remaining violation.
set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\d+)} \
    [read_text [file join $logs 5_2_route.log]]]
if {$counts eq ""} {
    error "the detailed-route log holds no violation count"
}
set route_violations [lindex $counts end]
set report [file join $reports 5_route_drc.rpt]
if {![file isfile $report]} {
    error "the flow left no $report"
}
set in [open $report]
set listed [regexp -all -line {^\s*violation type:} [read $in]]
close $in
if {$listed != $route_violations} {
    error "the route report lists $listed violations and its log $route_violations"
}

# ----------------------------------------------------------------------------
# Timing, one corner at a time
# ----------------------------------------------------------------------------
# The flow's final SDC carries the derate that its repairs saw. The derate is
# measured, not read back: the worst paths launched by a register are timed
# again without it. A path from an input port would start at its input
# delay, which no derate scales.
set sta_script {
read_liberty $liberty
read_db      $results/6_final.odb
read_spef    $results/6_final.spef
read_sdc     $results/6_final.sdc

foreach delay {max min} {
    set path_end [lindex [find_timing_paths -path_delay $delay -group_path_count 1] 0]
    if {$path_end eq ""} {
        error "no $delay path is timed"
    }
    set slack($delay) [get_property $path_end slack]

    set path_end [lindex [find_timing_paths -from [all_registers -clock_pins] \
        -path_delay $delay -group_path_count 1] 0]
    if {$path_end eq ""} {
        error "no $delay path from a register is timed"
    }
    set endpoint($delay) [get_property $path_end endpoint]
    set arrival($delay)  [get_property [lindex [get_property $path_end points] end] arrival]
}
puts "setup_slack = $slack(max)"
puts "hold_slack = $slack(min)"

unset_timing_derate
foreach delay {max min} {
    set path_end [lindex [find_timing_paths -from [all_registers -clock_pins] \
        -path_delay $delay -to $endpoint($delay)] 0]
    set plain [get_property [lindex [get_property $path_end points] end] arrival]
    puts "${delay}_derate_pct = [expr {100.0 * abs($arrival($delay) / $plain - 1.0)}]"
}
}

proc sta_value {log name} {
    if {![regexp -line -- "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        error "no number for $name in the timing log"
    }
    if {abs($value) > 1e6} {
        error "$name is $value, so nothing was timed"
    }
    return $value
}

set derates {}
dict for {corner liberty} $corners {
    set script [tb::write [file join $dir sta_$corner.tcl] \
        "set liberty $liberty\nset results $results\n$sta_script"]
    set log_path [file join $dir sta_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit $script > $log_path 2>@1} message]} {
        error "timing at the $corner corner failed: $message"
    }
    set log [read_text $log_path]
    if {[regexp -line {^(\[ERROR.*|Error:.*)$} $log line]} {
        error "timing at the $corner corner: $line"
    }
    set setup($corner) [sta_value $log setup_slack]
    set hold($corner)  [sta_value $log hold_slack]
    lappend derates [sta_value $log max_derate_pct] [sta_value $log min_derate_pct]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
puts "route_violations = $route_violations"
puts [format "derate_pct = %.3f" [tcl::mathfunc::min {*}$derates]]
foreach corner {slow fast} {
    puts [format "setup_slack_%s_ns = %.4f" $corner $setup($corner)]
    puts [format "hold_slack_%s_ns = %.4f" $corner $hold($corner)]
}
