# ============================================================================
# startup.tcl                    Bias start-up, supply ramp and supply dip
# ============================================================================

source [file join [file dirname [info script]] testbench.tcl]

# The supply ramps in 10 us with PD high, PD is released at 15 us, asserted
# again at 55 us and released at 60 us. With PD low, the supply then dips to
# 0.8 V and is back at 115 us. The sequencer drives RST, so each tail is
# compared with its current long after RST has fallen.
set supply {pwl(0 0 10u {vdd} 105u {vdd} 107u 0.8 113u 0.8 115u {vdd})}
set pd     {pwl(0 0 10u {vdd} 15u {vdd} 15.005u 0 55u 0 55.005u {vdd} 60u {vdd} 60.005u 0)}

# the saturated lower device of each split tail, by its drain and source nets
set tails {
    xinta.xgm1  src_p  tail_p_mid
    xinta.xgm1  src_n  tail_n_mid
    xinta.xgm2  src_p  tail_p_mid
    xinta.xgm2  src_n  tail_n_mid
    xintb.xgm4  src_p  tail_p_mid
    xintb.xgm4  src_n  tail_n_mid
    xintb.xgm3  src_p  tail_p_mid
    xintb.xgm3  src_n  tail_n_mid
    xinta.xcmfb tail_p tail_p_mid
    xinta.xcmfb tail_n tail_n_mid
    xintb.xcmfb tail_p tail_p_mid
    xintb.xcmfb tail_n tail_n_mid
}

# ----------------------------------------------------------------------------
# Tail currents in the netlist that runs
# ----------------------------------------------------------------------------
# A drawn integrator arrives flat, with its devices renumbered and one device
# for each finger, so a tail is found by its drain and source nets and its
# fingers are summed. BSIM4 reports each finger's channel current in its own
# sense, whichever way round the extraction lists drain and source.
proc subcircuits {path} {
    set in [open $path]
    set text [read $in]
    close $in
    regsub -all {\n\+} $text " " text
    set found [dict create]
    set name ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set name [string tolower $name]
            dict set found $name {}
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set name ""
        } elseif {$name ne "" && [regexp -nocase {^x} $line]} {
            dict lappend found $name [string tolower $line]
        }
    }
    return $found
}

proc tail_current {subcircuits path drain source} {
    lassign [split $path .] level cell
    set level_cell [dict get {xinta thesk_integ_a xintb thesk_integ_b} $level]
    set terms {}
    set flat [dict exists $subcircuits $level_cell]
    if {$flat} {
        foreach line [dict get $subcircuits $level_cell] {
            if {[lindex $line 0] eq $cell} { set flat 0 }
        }
    }
    if {$flat} {
        # drawn and extracted: nets carry the instance as a prefix
        foreach line [dict get $subcircuits $level_cell] {
            lassign $line instance d g s b model
            if {![string match *fet* $model]} continue
            if {[lsort [list $d $s]] eq [lsort [list ${cell}_$drain ${cell}_$source]]} {
                lappend terms + @m.xcore.$level.$instance.m$model\[id\]
            }
        }
    } else {
        # schematic: the leaf cell by name
        set leaf [expr {[string match *cmfb $cell] ? "thesk_cmfb" :
                        $cell eq "xgm3" ? "thesk_gm_q" : "thesk_gm"}]
        foreach line [dict get $subcircuits $leaf] {
            lassign $line instance d g s b model
            if {$d eq $drain && $s eq $source && [string match *fet* $model]} {
                lappend terms + @m.xcore.$path.$instance.m$model\[id\]
            }
        }
    }
    if {![llength $terms]} {
        error "no tail device from $drain to $source in $path"
    }
    return "0 [join $terms]"
}

set dir [tb::env SIGNOFF_DIR]
set cells [subcircuits [tb::env SIGNOFF_NETLIST]]
set currents {}
set saves {}
foreach {path drain source} $tails {
    set current [tail_current $cells $path $drain $source]
    lappend currents $current
    foreach term $current {
        if {[string match @* $term]} { lappend saves $term }
    }
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# The dip is searched from its start, because a tail that is back before the
# supply is at 0 us.
set control "tran 20n 155u\n"
set index 0
set tail 0
foreach current $currents {
    append control "let tail$tail = $current\n"
    foreach {search start end} {15u 15u 55u 60u 60u 100u 105u 115u 155u} {
        append control "meas tran final$index find tail$tail at=$end
let error$index = abs(tail$tail/final$index-1)
meas tran last$index when error$index=0.01 cross=last from=$search to=$end
let start_us = max(0, (last$index-$start)*1e6)
print start_us
"
        incr index
    }
    incr tail
}

# Largest step of the vcm pin behind the bench's 10 kOhm, each wake-up
foreach {release end} {15u 55u 60u 100u} {
    append control "meas tran vcm_high$index max v(vcm) from=$release to=$end
meas tran vcm_low$index min v(vcm) from=$release to=$end
let vcm_mv = 1000*max(abs(vcm_high$index-0.6), abs(vcm_low$index-0.6))
print vcm_mv
"
    incr index
}

set deck "* bias start-up after PD release, a supply ramp and a supply dip
.include [tb::env SIGNOFF_HEADER]
.include [tb::env SIGNOFF_NETLIST]
[tb::levels $tb::root][tb::sequencer $tb::root]
[tb::fixture -rst sequencer -supply $supply -io {pwl(0 0 10u {vdd})} -pd $pd]
.save [join [lsort -unique $saves]] v(vcm) v(ready)
.control
${control}.endc
.end
"
set log [tb::ngspice [tb::write [file join $dir startup.sp] $deck]]

foreach line [split $log \n] {
    if {[regexp {^(start_us|vcm_mv) = (\S+)$} $line -> name value]} {
        puts [format "%s = %.4f" $name $value]
    }
}
