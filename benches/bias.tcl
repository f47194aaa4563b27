# ============================================================================
# bias.tcl                       Output currents of the drawn bias cell
# ============================================================================

source [file join [file dirname [info script]] testbench.tcl]

set dir [tb::env SIGNOFF_DIR]

# output, the cell it feeds in thesk_core; ib6 and ib7 with the tuner on
set outputs {
    ib0 thesk_gm
    ib1 thesk_gm
    ib2 thesk_gm
    ib3 thesk_gm_q
    ib4 thesk_cmfb
    ib5 thesk_cmfb
    ib6 thesk_gm
    ib7 thesk_cmfb
}

# PD release and averaging window
set release 1e-6
set window  {31e-6 41e-6}

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------
# Each output sinks from a copy of the diode stack (XMB1, XMB2) of the cell it
# feeds, taken from that cell's netlist so that a resized mirror is followed.
proc diode_stack {cell line} {
    set path [file join $tb::root build netlist $cell.spice]
    if {![file readable $path]} {
        error "no netlist $path; run make netlists"
    }
    set in [open $path]
    set text [string map {"\n+" " "} [read $in]]
    close $in
    set stack ""
    foreach device {XMB1 XMB2} {
        if {![regexp -line "^$device\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(.*)$" \
                $text -> drain gate source bulk rest]} {
            error "$cell has no $device"
        }
        set nets {}
        foreach net [list $drain $gate $source $bulk] {
            lappend nets [dict get [list ib load_$line ib_mid mid_$line vdd vdd] $net]
        }
        append stack "x[string tolower [string range $device 1 end]]_$line [join $nets] $rest\n"
    }
    return $stack
}

set loads ""
set measures ""
foreach {line cell} $outputs {
    append loads [diode_stack $cell $line]
    append loads "vsense_$line load_$line $line 0\n"
    append measures "meas tran current_$line avg i(vsense_$line)\
        from=[lindex $window 0] to=[lindex $window 1]\n"
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
set pd "pwl(0 {vdd} $release {vdd} [expr {$release + 5e-9}] 0)"
set deck "* bias output currents after release from power-down
.include [tb::env SIGNOFF_HEADER]
.include [tb::env SIGNOFF_NETLIST]

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd      vdd     0 {vdd}
vddio    vddio   0 {vdd}

* ----------------------------------------------------------------------------
* Power-down released through kit cells
* ----------------------------------------------------------------------------
[tb::running_controls $tb::code_nominal $pd]
vtune     tune_src 0 {vdd}
xinv_tune tune_src 0 0 vddio vddio tuneb sky130_fd_sc_hd__inv_2
xbuf_tune tune_src 0 0 vddio vddio tune  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Bias cell and its loads
* ----------------------------------------------------------------------------
xdut     vdd 0 pd pdb rst [dict keys $outputs] tune tuneb thesk_bias
$loads
.save [lmap {line cell} $outputs {string cat i(vsense_$line)}]
.control
tran 10n [lindex $window 1] 0 50n
$measures
print [lmap line [dict keys $outputs] {string cat current_$line}]
.endc
.end
"
set log [tb::ngspice [tb::write [file join $dir bias.sp] $deck]]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
set currents {}
foreach line [dict keys $outputs] {
    set current [expr {[tb::value $log current_$line] * 1e6}]
    lappend currents $current
    puts [format "%s_ua = %.4g" $line $current]
}
set mean [expr {[tcl::mathop::+ {*}$currents] / [llength $currents]}]
set spread [expr {([tcl::mathfunc::max {*}$currents] - [tcl::mathfunc::min {*}$currents]) \
    / $mean * 100}]
puts [format "spread_pct = %.4g" $spread]
