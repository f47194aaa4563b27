# ============================================================================
# thesk_bias.tcl                 Magic layout of the bias cell
# ============================================================================

source [file join [file dirname [info script]] common.tcl]
layout_start thesk_bias

set devices [read_cell thesk_bias "" {}]
set ports   [cell_ports thesk_bias]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# Each output is a cascode on vcn over a sink on vbo, found by its nets, so
# that an added output joins the rows without an edit here.
proc device_on {devices drain gate} {
    dict for {name device} $devices {
        lassign [dict get $device nets] d g
        if {$d eq $drain && $g eq $gate} {return $name}
    }
    error "no device from $drain with its gate on $gate"
}

set outputs [lsearch -all -inline -regexp $ports {^ib\d+$}]
set cascodes {}
set sinks {}
set slews {}
foreach line $outputs {
    set cascode [device_on $devices $line vcn]
    lappend cascodes $cascode
    lappend sinks [device_on $devices [lindex [dict get $devices $cascode nets] 2] vbo]
    set index [string range $line 2 end]
    if {[dict exists $devices XMDA$index]} {lappend slews $index}
}

# The tuner's lines open at a switch under their sinks.
set enables [lsort [dict keys [dict filter $devices key XMEN*]]]

# The reference stack (XMN3 over XMN4) sits in the middle of the output rows,
# so that a gradient along a row moves the reference and the outputs alike.
proc around {middle names} {
    set half [expr {[llength $names] / 2}]
    return [concat [lrange $names 0 [expr {$half - 1}]] [list $middle] \
        [lrange $names $half end]]
}

proc slew_devices {prefixes indices} {
    set names {}
    foreach index $indices {
        foreach prefix $prefixes {lappend names $prefix$index}
    }
    return $names
}

# ----------------------------------------------------------------------------
# Placement tables
# ----------------------------------------------------------------------------
# Rows run from top to bottom, the p-channel rows first. "chains:A,B/C,D"
# interleaves the chains A-B and C-D bar by bar in one array, with a dummy
# bar at each end, and "plate:X" is a MIM unit whose top plate leaves on a
# track.

# Beta multiplier, with the start-up in the rows of the loop that it senses.
# XMN1 sits between the two halves of XMN2, and the mirror pair XMP1, XMP2
# between its copies.
set loop_rows {
    {tap dummy:XMP1 XMP3 XMP1 XMP2 XMP4 dummy:XMP1 tap}
    {tap XMP5 XMP6 plate:XCX tap}
    {tap dummy:XMN2 XMN2 XMN1 XMN2 dummy:XMN2 XMN8 XMN6 XMN7 tap}
    {tap XMN5 XMN9 XMN10 XMN11 tap}
    {tap chains:XR1,XR2,XR3,XR4,XR5/XR6,XR7,XR8,XR9,XR10,XR11 tap}
}

# outputs and their slew circuits
set output_rows [list \
    [list tap {*}[slew_devices {XMDA XMDB XMIP} $slews] tap] \
    [list tap dummy:XMN3 {*}[around XMN3 $cascodes] dummy:XMN3 tap] \
    [list tap dummy:XMN4 {*}[around XMN4 $sinks] dummy:XMN4 tap] \
    [list tap {*}[slew_devices {XMRF XMCL XMIN} $slews] tap] \
    [list tap {*}[slew_devices {XMSW XMBS} $slews] {*}$enables tap] \
]

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
# Devices that no row names are drawn with the outputs. The gate lines vbo
# and vcn leave both blocks like ports and are joined below them.
set inner {vbo vcn}

proc block_ports {devices nets} {
    set used {}
    dict for {name device} $devices {lappend used {*}[dict get $device nets]}
    set found {}
    foreach net $nets {
        if {$net in $used} {lappend found $net}
    }
    return $found
}

set loop_names [named_devices $loop_rows]
set loop_devices [dict filter $devices script {name device} {expr {$name in $loop_names}}]
set output_devices [dict filter $devices script {name device} {expr {$name ni $loop_names}}]

set spines [dict create]
set bounds [dict create]
foreach {block rows block_devices} [list bias_loop $loop_rows $loop_devices \
        bias_outputs $output_rows $output_devices] {
    lassign [build_block $block $rows $block_devices \
        [block_ports $block_devices [concat $ports $inner]] bottom] block_bounds block_spines
    dict set bounds $block $block_bounds
    dict set spines $block $block_spines
}

if {[info exists ::env(LAYOUT_BLOCK)]} {
    write_block_alone $::env(LAYOUT_BLOCK) $spines
}

# ----------------------------------------------------------------------------
# Bias cell
# ----------------------------------------------------------------------------
# The blocks stand side by side over one channel of tracks. The outputs are
# grouped at the bottom, and VSS parts them from the gate lines, and the gate
# lines from the supply and control tracks. rst has no device behind it and
# is a labelled track only.

load thesk_bias

set track_order {vdd rst pd pdb tune tuneb vss vcn vbo vss ib0 ib1 ib2 ib3 ib4 ib5 vss ib6 ib7 vss}
set track_y [track_rows $track_order]
set channel_height [track_height $track_order]

set x 0.0
set placed {}
foreach block {bias_loop bias_outputs} {
    set block_bounds [dict get $bounds $block]
    set transform [place_block $block $block_bounds $x \
        [expr {$channel_height + $block_gap}] 0]
    lappend placed {*}[placed_spines [dict get $spines $block] $transform {}]
    set x [expr {$x + [lindex $block_bounds 2] - [lindex $block_bounds 0] + $block_gap}]
}
draw_port_tracks $track_y $placed -4.0 [expr {$x + 1.0}] $inner

write_layout thesk_bias
