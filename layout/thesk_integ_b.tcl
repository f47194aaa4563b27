# ============================================================================
# thesk_integ_b.tcl              Magic layout of the second integrator
# ============================================================================

source [file join [file dirname [info script]] common.tcl]
layout_start thesk_integ_b

# ----------------------------------------------------------------------------
# Placement tables
# ----------------------------------------------------------------------------
# Rows run from top to bottom. "tap" is a well or substrate tap, "dummy:X" is
# one dummy finger shaped like device X with every terminal on its rail,
# "res:A,B,..." is one array of resistor bars in chain order, "bars:A,B,..."
# is an array whose bars each leave on their own tracks, and
# "chains:A,B,.../C,D,..." interleaves chains bar by bar in one array with a
# dummy bar at each end. Both transconductors use the same table; their
# degeneration bars are drawn in one array with the CMFB.

set gm_rows {
    {tap dummy:XMTPA XMTPA XMTNA XMB1 XMBLA XMTNA XMTPA dummy:XMTPA XMQP tap}
    {tap dummy:XMTPB XMTPB XMTNB XMB2 XMBLB XMTNB XMTPB dummy:XMTPB XMPU tap}
    {tap dummy:XM1 XM1 XM2 XM2 XM1 dummy:XM1 tap}
    {tap dummy:XM1 XM2 XM1 XM1 XM2 dummy:XM1 tap}
    {tap dummy:XMKP XMKP XMKN XMKN XMKP dummy:XMKP tap}
    {tap dummy:XMLPA XMLPA XMLNA XMLNA XMLPA dummy:XMLPA tap}
    {tap dummy:XMCPA XMCNA XMCPA XMCPA XMCNA dummy:XMCPA tap}
    {tap dummy:XMNBA XMNBA dummy:XMNBA XMPD XMQN XMSW XMQC tap}
    {tap res:XRSH1,XRSH2,XRSH3 res:XRNB1,XRNB2,XRNB3,XRNB4 tap}
    {tap bars:XRLP1,XRLN1,XRLN2,XRLP2 tap}
}

# the CMFB (c.) and the reset switch (r.) between the transconductors
source [file join $::root layout integ_center.tcl]

# gm4's seven degeneration bars and gm3's five are spread evenly along one
# array, so that a gradient moves both chains alike and Gm3/Gm4 holds.
set degeneration [list \
    [lmap bar {1 2 3 4 5 6 7} {string cat g4.XRS $bar}] \
    [lmap bar {1 2 3 4 5} {string cat g3.XRS $bar}]]
lappend center_rows [list tap chains:[join [lmap chain $degeneration {join $chain ,}] /] tap]

# bank switches, one a bit, mirrored between the P and N banks
set bank_bits {XMN0 XMN1 XMN2 XMN3}
set bank_switches [concat tap [lmap bit $bank_bits {string cat p. $bit}] \
    [lmap bit [lreverse $bank_bits] {string cat n. $bit}] tap]

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

# The two source nodes of each pair take the first and the last track of
# every channel and the outermost spines of the block, so that no wiring
# runs beside both and bridges the degeneration between them.
set net_rank {src_p -1 src_n 1}

read_top thesk_integ_b

# transconductors in their own nets, without their degeneration; the source
# nodes leave as ports to reach the array
set links {}
set gm_spines [dict create]
foreach {instance prefix block} {xgm4 g4. integ_gm4 xgm3 g3. integ_gm3} {
    set cell [lindex $by_name($instance) 1]
    set devices [read_cell $cell "" {}]
    foreach name [lsearch -all -inline -regexp [dict keys $devices] {^XRS[0-9]+$}] {
        dict unset devices $name
    }
    set ports [concat [cell_ports $cell] src_p src_n]
    lassign [build_block $block $gm_rows $devices $ports bottom] bounds spines
    set gm_block($instance) $block
    set gm_bounds($instance) $bounds
    dict set gm_spines $block $spines
    set map [instance_map $by_name($instance)]
    foreach net {src_p src_n} {
        dict set map $net $prefix$net
        lappend links $prefix$net
    }
    set gm_map($instance) $map
}

# CMFB, reset switch and the shared degeneration array
lassign [block_devices {xcmfb c. xrst r.}] center_devices center_ports
lassign [block_devices {xgm4 g4. xgm3 g3.}] pair_devices
foreach name [lsearch -all -inline -regexp [dict keys $pair_devices] {^g[34]\.XRS[0-9]+$}] {
    dict set center_devices $name [dict get $pair_devices $name]
}
lappend center_ports {*}$links
lassign [build_block integ_center $center_rows $center_devices $center_ports bottom] \
    center_bounds center_spines

# both capacitor banks, interleaved
lassign [build_banks $bank_switches] bank_bounds bank_spines

if {[info exists ::env(LAYOUT_BLOCK)]} {
    write_block_alone $::env(LAYOUT_BLOCK) [dict merge $gm_spines [dict create \
        integ_center $center_spines integ_banks $bank_spines]]
}

# ----------------------------------------------------------------------------
# Integrator
# ----------------------------------------------------------------------------
# gm4 and gm3 sit mirrored about the CMFB column, over a channel of source
# links and a channel of port tracks; the banks hang below. Each port track
# carries its label at the left end.

load thesk_integ_b

# Port tracks, top first. Each input pair is flanked by VSS, and VSS lies
# between the two integrator nodes to keep their coupling low. VDD lies
# between the bias lines and the switched lines.
set track_order {
    vdd vcm vdd cmo cmc ib1 ib2 ibc vdd pd pdb rst rstb
    vss inap inan vss inbp inbn vss outp vss outn vss t0 t1 t2 t3
}
set track_y [track_rows $track_order]
set channel_height [track_height $track_order]

# source links between the transconductors and the array
set link_y {}
foreach row [track_rows $links] {
    lassign $row net y
    lappend link_y [list $net [expr {$y + $channel_height}]]
}
set link_height [track_height $links]

# upper row: gm4, CMFB column, gm3 mirrored
set upper_y [expr {$channel_height + $link_height + $block_gap}]
set x 0.0
set placed {}
set transform [place_block $gm_block(xgm4) $gm_bounds(xgm4) $x $upper_y 0]
lappend placed {*}[placed_spines [dict get $gm_spines $gm_block(xgm4)] $transform $gm_map(xgm4)]
set x [expr {$x + [lindex $gm_bounds(xgm4) 2] - [lindex $gm_bounds(xgm4) 0] + $block_gap}]
set transform [place_block integ_center $center_bounds $x $upper_y 0]
lappend placed {*}[placed_spines $center_spines $transform {}]
set x [expr {$x + [lindex $center_bounds 2] - [lindex $center_bounds 0] + $block_gap}]
set transform [place_block $gm_block(xgm3) $gm_bounds(xgm3) $x $upper_y 1]
lappend placed {*}[placed_spines [dict get $gm_spines $gm_block(xgm3)] $transform $gm_map(xgm3)]
set upper_x1 [expr {$x + [lindex $gm_bounds(xgm3) 2] - [lindex $gm_bounds(xgm3) 0]}]

# banks centred below, moved aside until no spine meets one from above
lassign [place_banks $bank_bounds $bank_spines $upper_x1 $placed] bank_x1 lower

# source links, then port tracks, each spine reaching down or up to its own
set port_spines {}
set link_spines {}
foreach spine [concat $placed $lower] {
    if {[lindex $spine 0] in $links} {
        lappend link_spines $spine
    } else {
        lappend port_spines $spine
    }
}
draw_link_tracks $link_y $link_spines
draw_port_tracks $track_y $port_spines -4.0 \
    [expr {max($upper_x1, $bank_x1) + 4.0}]

write_layout thesk_integ_b
