# ============================================================================
# margins.tcl                    Saturation margins of the gm cells in a tone
# ============================================================================

source [file join [file dirname [info script]] testbench.tcl]

# gm cells in the filter and their leaf netlists
set cells {
    xinta.xgm1 thesk_gm
    xinta.xgm2 thesk_gm
    xintb.xgm4 thesk_gm
    xintb.xgm3 thesk_gm_q
}

# Instance prefixes by role; the power-down switches are not listed.
set roles {
    pair {xm1 xm2}
    tail {xmt*}
    load {xml* xmc* xmk*}
}

proc role {instance} {
    foreach {role patterns} $::roles {
        foreach pattern $patterns {
            if {[string match $pattern $instance]} {
                return $role
            }
        }
    }
    return ""
}

# MOS instances of a leaf netlist with their model
proc devices {cell} {
    set path [file join $tb::root build netlist $cell.spice]
    set in [open $path]
    set text [read $in]
    close $in
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(xm\S*)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__[np]fet\S*)} \
                $line -> instance model]} {
            set instance [string tolower $instance]
            if {[role $instance] ne ""} {
                lappend found $instance $model
            }
        }
    }
    if {![llength $found]} {
        error "no pair, tail or load devices found in $path"
    }
    return $found
}

set dir  [tb::env SIGNOFF_DIR]
set code [tb::trim_search $dir]

# Vds minus Vdsat, lowest over the analysed period
set saves {v(ready)}
set control ""
set names {}
foreach {path cell} $cells {
    set label [lindex [split $path .] end]
    foreach {instance model} [devices $cell] {
        set device "@m.xcore.$path.$instance.m$model"
        set name [string map {x ""} $label]_[role $instance]_[string range $instance 1 end]
        lappend saves "$device\[vds\]" "$device\[vdsat\]"
        append control "let m_$name = abs($device\[vds\]) - abs($device\[vdsat\])\n"
        append control "meas tran margin_$name min m_$name from=50u to=150u\n"
        lappend names $name
    }
}

set deck [tb::tone_deck $code [join $saves] $control]
set log [tb::ngspice [tb::write [file join $dir margins.sp] $deck]]

puts "trim_code = $code"
foreach name $names {
    puts [format "margin_%s_v = %.4f" $name [tb::value $log margin_$name]]
}
