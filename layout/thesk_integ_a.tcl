# ============================================================================
# thesk_integ_a.tcl              Magic layout of the first integrator
# ============================================================================

source [file join [file dirname [info script]] common.tcl]
layout_start thesk_integ_a

# ----------------------------------------------------------------------------
# Placement tables
# ----------------------------------------------------------------------------
# Rows run from top to bottom. "tap" is a well or substrate tap, "dummy:X" is
# one dummy finger shaped like device X with every terminal on its rail,
# "res:A,B,..." is one array of resistor bars in chain order, and
# "bars:A,B,..." is an array whose bars each leave on their own tracks, for
# chains that are interleaved with one another.

set gm_rows {
    {tap dummy:XMTPA XMTPA XMTNA XMB1 XMBLA XMTNA XMTPA dummy:XMTPA tap}
    {tap dummy:XMTPB XMTPB XMTNB XMB2 XMBLB XMTNB XMTPB dummy:XMTPB XMPU tap}
    {tap dummy:XM1 XM1 XM2 XM2 XM1 dummy:XM1 tap}
    {tap dummy:XM1 XM2 XM1 XM1 XM2 dummy:XM1 tap}
    {tap dummy:XMKP XMKP XMKN XMKN XMKP dummy:XMKP tap}
    {tap dummy:XMLPA XMLPA XMLNA XMLNA XMLPA dummy:XMLPA tap}
    {tap dummy:XMCPA XMCNA XMCPA XMCPA XMCNA dummy:XMCPA tap}
    {tap dummy:XMNBA XMNBA dummy:XMNBA XMPD tap}
    {tap res:XRS1,XRS2,XRS3,XRS4,XRS5,XRS6,XRS7 tap}
    {tap res:XRSH1,XRSH2,XRSH3 res:XRNB1,XRNB2,XRNB3,XRNB4 tap}
    {tap bars:XRLP1,XRLN1,XRLN2,XRLP2 tap}
}

# the CMFB (c.) and the reset switch (r.) between the transconductors
source [file join $::root layout integ_center.tcl]

# the bank rows are dealt from the netlist, P N N P
set bank_switches {tap p.XMN0 p.XMN1 p.XMN2 p.XMN3 n.XMN3 n.XMN2 n.XMN1 n.XMN0 tap}

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

# The two source nodes of each pair take the first and the last track of
# every channel and the outermost spines of the block, so that no wiring
# runs beside both and bridges the degeneration between them.
set net_rank {src_p -1 src_n 1}

read_top thesk_integ_a

# transconductor, drawn once in its own nets and placed twice
set gm_cell [lindex $by_name(xgm1) 1]
set gm_devices [read_cell $gm_cell "" {}]
set gm_ports [cell_ports $gm_cell]
lassign [build_block $gm_cell $gm_rows $gm_devices $gm_ports bottom] \
    gm_bounds gm_spines

# CMFB and reset switch between the transconductors
lassign [block_devices {xcmfb c. xrst r.}] center_devices center_ports
lassign [build_block integ_center $center_rows $center_devices $center_ports bottom] \
    center_bounds center_spines

# both capacitor banks, interleaved
lassign [build_banks $bank_switches] bank_bounds bank_spines

if {[info exists ::env(LAYOUT_BLOCK)]} {
    write_block_alone $::env(LAYOUT_BLOCK) [dict create $gm_cell $gm_spines \
        integ_center $center_spines integ_banks $bank_spines]
}

# ----------------------------------------------------------------------------
# Integrator
# ----------------------------------------------------------------------------
# The transconductors sit mirrored about the CMFB, over one channel of port
# tracks; the banks hang below it. Each track carries its port's label at
# the left end.

load thesk_integ_a

# Port tracks in a hand-set order, top first. No filter input runs beside an
# output or a feedback input: each input pair is flanked by VSS, and the P
# and N tracks of a pair have the same neighbours. VDD lies between the
# switched lines and the bias lines, so that RST's edges do not reach a tail.
set track_order {
    pd pdb rst rstb vdd ib1 ib2 ibc cmc cmo vdd vcm
    vss inbp inbn vss inap inan vss
    outp vss outn vss
    t0 t1 t2 t3
}
set track_y [track_rows $track_order]
set channel_height [track_height $track_order]

# upper row: gm1, CMFB, gm2 mirrored
set upper_y [expr {$channel_height + $block_gap}]
set x 0.0
set placed {}
set transform [place_block $gm_cell $gm_bounds $x $upper_y 0]
lappend placed {*}[placed_spines $gm_spines $transform [instance_map $by_name(xgm1)]]
set x [expr {$x + [lindex $gm_bounds 2] - [lindex $gm_bounds 0] + $block_gap}]
set transform [place_block integ_center $center_bounds $x $upper_y 0]
lappend placed {*}[placed_spines $center_spines $transform {}]
set x [expr {$x + [lindex $center_bounds 2] - [lindex $center_bounds 0] + $block_gap}]
set transform [place_block $gm_cell $gm_bounds $x $upper_y 1]
lappend placed {*}[placed_spines $gm_spines $transform [instance_map $by_name(xgm2)]]
set upper_x1 [expr {$x + [lindex $gm_bounds 2] - [lindex $gm_bounds 0]}]

# banks centred below, moved aside until no spine meets one from above
lassign [place_banks $bank_bounds $bank_spines $upper_x1 $placed] bank_x1 lower

# port tracks, each spine reaching down or up to its own
draw_port_tracks $track_y [concat $placed $lower] -4.0 \
    [expr {max($upper_x1, $bank_x1) + 4.0}]

write_layout thesk_integ_a
