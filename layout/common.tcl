# ============================================================================
# common.tcl                     Shared Magic procedures for the drawn blocks
# ============================================================================
# Each block script sets its placement tables and its top-level wiring, and
# sources this file for the device rows, tracks and netlist reading. Device
# sizes, nets and unit counts are read from the xschem netlists in
# build/netlist, so a resized schematic needs no edit in a block script. A
# row lists devices by instance name, and a device named n times gets nf/n
# fingers in each place.

set root   [file normalize [file join [file dirname [info script]] ..]]
set netdir $root/build/netlist

# Each block draws in a folder of its own, so that two blocks can be built at
# once; stale device cells there would be reused by the generator under other
# names.
proc layout_start {block} {
    set ::block  $block
    set ::outdir $::root/build/layout/$block
    file mkdir $::outdir
    cd $::outdir
    foreach stale [glob -nocomplain *.mag] {file delete $stale}
    drc off
}

# ----------------------------------------------------------------------------
# Drawing rules
# ----------------------------------------------------------------------------

set grid          0.005
set device_gap    0.6
set diffusion_gap 0.3
set well_margin   0.18
set track_pitch   0.8
set track_width   0.4
set stub_width    0.26
set channel_edge  0.6
set spine_pitch   1.0
set spine_width   0.4
set tap_height    2.0
set strip_reach   12.0
set strip_room    1.0
set head_pitch    0.46
set cap_gap       2.0

# generator geometry: gate contact above the diffusion, finger pitch beyond
# the gate length, resistor bar pitch and head, MIM plate offset
array set gate_bar {pfet 0.32 nfet 0.275}
set finger_extra  0.29
set res_pitch     1.89
set res_head      1.08
set cap_offset    0.73

# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

proc parse_value {line key} {
    if {[regexp -nocase "\\s${key}=(\[0-9.eE+-\]+)" $line -> value]} {return $value}
    return ""
}

# Devices of CELL as a dict, nets renamed through MAP and names prefixed.
proc read_cell {cell prefix map} {
    set handle [open $::netdir/$cell.spice]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set devices [dict create]
    set ports {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            set ports [regexp -all -inline {\S+} $rest]
            continue
        }
        if {![regexp {^[Xx](\S*)} $line]} continue
        set tokens [regexp -all -inline {\S+} $line]
        set index [lsearch -glob $tokens sky130_fd_pr__*]
        set model [lindex $tokens $index]
        set nets {}
        foreach net [lrange $tokens 1 [expr {$index - 1}]] {
            if {[dict exists $map $net]} {
                lappend nets [dict get $map $net]
            } elseif {[lsearch $ports $net] >= 0 && [dict size $map] == 0} {
                lappend nets $net
            } else {
                lappend nets $prefix$net
            }
        }
        set device [dict create model $model nets $nets \
            w [parse_value $line W] l [parse_value $line L] \
            nf [parse_value $line nf]]
        if {[dict get $device nf] eq ""} {dict set device nf 1}
        dict set devices $prefix[lindex $tokens 0] $device
    }
    return $devices
}

proc cell_ports {cell} {
    set handle [open $::netdir/$cell.spice]
    set text [read $handle]
    close $handle
    regexp -line {^\.subckt\s+\S+\s+(.*)$} $text -> ports
    return [regexp -all -inline {\S+} $ports]
}

# Instances of a hand-written level as {name cell nets}; its ports go into
# ::top_ports.
proc read_top {level} {
    set handle [open $::root/spice/$level.spice]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set instances {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+\S+\s+(.*)$} $line -> ports]} {
            set ::top_ports [regexp -all -inline {\S+} $ports]
        }
        if {![regexp {^[Xx]} $line]} continue
        set tokens [regexp -all -inline {\S+} $line]
        lappend instances [list [lindex $tokens 0] [lindex $tokens end] \
            [lrange $tokens 1 end-1]]
    }
    foreach instance $instances {
        set ::by_name([lindex $instance 0]) $instance
    }
    return $instances
}

proc instance_map {instance} {
    lassign $instance name cell nets
    set map [dict create]
    foreach port [cell_ports $cell] net $nets {dict set map $port $net}
    return $map
}

proc family {model} {
    if {[string match *pfet* $model]} {return pfet}
    if {[string match *nfet* $model]} {return nfet}
    if {[string match *res_* $model]} {return res}
    if {[string match *cap_mim* $model]} {return cap}
    error "no layout for model $model"
}

# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

proc on_grid {value} {
    return [format %.3f [expr {round($value / $::grid) * $::grid}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [on_grid [expr {min($x0, $x1)}]]um [on_grid [expr {min($y0, $y1)}]]um \
        [on_grid [expr {max($x0, $x1)}]]um [on_grid [expr {max($y0, $y1)}]]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

array set via_size {via1 0.26 via2 0.28 via3 0.32}

# ----------------------------------------------------------------------------
# Row elements
# ----------------------------------------------------------------------------
# Each element is placed with its lower left corner at (x, y) and returns its
# outline and terminals. A terminal {net x y layer side} is a landing point on
# metal 1 (or metal 3 for a capacitor plate) that a stub joins to a track in
# the channel above (up) or below (down) its row.

set instance_count 0

proc new_name {} {
    return "d[incr ::instance_count]"
}

# The generator places a device by its own outline, which can be smaller than
# what it paints; move it so that the painted outline starts at (x, y).
proc settle {name x y} {
    select cell $name
    lassign [lmap value [select bbox] {expr {$value / 200.0}}] x0 y0 x1 y1
    set dx [on_grid [expr {$x - $x0}]]
    set dy [on_grid [expr {$y - $y0}]]
    if {$dx != 0} {move e ${dx}um}
    if {$dy != 0} {move n ${dy}um}
    set bounds [lmap value [select bbox] {expr {$value / 200.0}}]
    select clear
    return $bounds
}

proc place_mos {model w l nf nets x y} {
    lassign $nets drain gate source
    set name [new_name]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$model $name w $w l $l nf $nf guard 0
    lassign [settle $name $x $y] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    set pitch [expr {$l + $::finger_extra}]
    set terminals {}
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        set net [expr {$i % 2 ? $source : $drain}]
        lappend terminals [list $net $sx [expr {$cy - $w / 2.0 + 0.19}] m1 down]
    }
    set bar [expr {$cy + $w / 2.0 + $::gate_bar([family $model])}]
    set lower_bar [expr {$cy - $w / 2.0 - $::gate_bar([family $model])}]
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$cx + ($i - ($nf - 1) / 2.0) * $pitch}]
        lappend terminals [list $gate $gx $bar m1 up]
        # the unused lower contact of a short gate is below the metal 1 area rule
        if {$l < 0.5} {
            rect metal1 [expr {$gx - 0.145}] [expr {$lower_bar - 0.215}] \
                [expr {$gx + 0.145}] [expr {$lower_bar + 0.115}]
        }
    }
    return [list $x0 $y0 $x1 $y1 $terminals]
}

proc place_tap {kind net x y} {
    set x0 $x
    set x1 [expr {$x + 0.5}]
    set y1 [expr {$y + $::tap_height}]
    set cx [expr {$x + 0.25}]
    if {$kind eq "pfet"} {
        rect nsubdiff $x0 $y $x1 $y1
        rect nsubdiffcont [expr {$cx - 0.085}] [expr {$y + 0.12}] \
            [expr {$cx + 0.085}] [expr {$y1 - 0.12}]
    } else {
        rect psubdiff $x0 $y $x1 $y1
        rect psubdiffcont [expr {$cx - 0.085}] [expr {$y + 0.12}] \
            [expr {$cx + 0.085}] [expr {$y1 - 0.12}]
    }
    rect locali [expr {$cx - 0.085}] [expr {$y + 0.04}] \
        [expr {$cx + 0.085}] [expr {$y1 - 0.04}]
    rect mcon [expr {$cx - 0.085}] [expr {$y + 0.12}] \
        [expr {$cx + 0.085}] [expr {$y1 - 0.12}]
    rect metal1 [expr {$cx - 0.115}] [expr {$y + 0.06}] \
        [expr {$cx + 0.115}] [expr {$y1 - 0.06}]
    return [list $x0 $y $x1 $y1 [list [list $net $cx [expr {$y + 0.2}] m1 down]]]
}

# Contacted substrate strip, 0.41 um high from y0, from the first tap to x1;
# returns its diffusion layer
proc strip_body {kind taps x1 y0} {
    set diffusion [expr {$kind eq "pfet" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$kind eq "pfet" ? "nsubdiffcont" : "psubdiffcont"}]
    set y1 [expr {$y0 + 0.41}]
    set x0 [tcl::mathfunc::min {*}$taps]
    rect $diffusion $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect locali $x0 [expr {$y0 + 0.04}] $x1 [expr {$y1 - 0.04}]
    return $diffusion
}

# A tap strip along the top of a row keeps every diffusion near a tap, and
# joins the taps at the row ends in local interconnect.
proc tap_strip {kind taps x1 y top} {
    set y0 [expr {$top + 0.3}]
    set y1 [expr {$y0 + 0.41}]
    set diffusion [strip_body $kind $taps $x1 $y0]
    foreach tx $taps {
        rect $diffusion $tx [expr {$y + $::tap_height - 0.2}] [expr {$tx + 0.5}] $y1
        rect locali [expr {$tx + 0.165}] [expr {$y + $::tap_height - 0.2}] \
            [expr {$tx + 0.335}] [expr {$y1 - 0.04}]
    }
    return $y1
}

# A p-channel finger wider than the strip's reach leaves its far end out of
# latch-up distance (LU.3) of the strip above, so such a row gets a second
# strip below it, joined to the same end taps.
proc needs_lower_strip {elements kind} {
    if {$kind ne "pfet"} {return 0}
    foreach element $elements {
        if {[lindex $element 0] eq "mos" && [lindex $element 2] > $::strip_reach} {
            return 1
        }
    }
    return 0
}

proc lower_tap_strip {kind taps x1 y row_y} {
    set diffusion [strip_body $kind $taps $x1 $y]
    foreach tx $taps {
        rect $diffusion $tx $y [expr {$tx + 0.5}] [expr {$row_y + 0.2}]
        rect locali [expr {$tx + 0.165}] [expr {$y + 0.04}] \
            [expr {$tx + 0.335}] [expr {$row_y + 0.2}]
    }
}

# Sides of each resistor bar as {right left}: the net a bar shares with the
# next one sits on the same side in both, where a jumper joins them.
proc res_chain {names devices} {
    set sides {}
    set count [llength $names]
    for {set i 0} {$i < $count} {incr i} {
        lassign [dict get $devices [lindex $names $i] nets] a b
        if {$i == 0} {
            set next [expr {$count > 1 ? [dict get $devices [lindex $names 1] nets] : {}}]
            lappend sides [expr {$a in $next ? [list $a $b] : [list $b $a]}]
        } else {
            set shared [lindex $sides end [expr {($i - 1) % 2 ? 1 : 0}]]
            set other [expr {$a eq $shared ? $b : $a}]
            lappend sides [expr {$i % 2 ? [list $shared $other] : [list $other $shared]}]
        }
    }
    return $sides
}

# Resistor bars of one cell laid across at x, y, as its box, its middle and
# the x of its right and left heads
proc bar_cell {names devices x y} {
    set first [dict get $devices [lindex $names 0]]
    set name [new_name]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::[dict get $first model] $name \
        l [dict get $first l] nx [llength $names] guard 0
    select cell $name
    clockwise 90
    select clear
    lassign [settle $name $x $y] x0 y0 x1 y1
    return [list $x0 $y0 $x1 $y1 [expr {($y0 + $y1) / 2.0}] \
        [expr {$x1 - $::res_head}] [expr {$x0 + $::res_head}]]
}

# Resistor bars laid across, first bar on top, joined in a meander on metal 1;
# only the two ends of the chain leave the array.
proc place_res {names devices x y} {
    set count [llength $names]
    lassign [bar_cell $names $devices $x $y] x0 y0 x1 y1 cy head(0) head(1)
    set sides [res_chain $names $devices]
    for {set i 0} {$i < $count - 1} {incr i} {
        set side [expr {$i % 2 ? 1 : 0}]
        set hx $head($side)
        rect metal1 [expr {$hx - 0.13}] [expr {$cy + (($count - 1) / 2.0 - $i - 1) * $::res_pitch}] \
            [expr {$hx + 0.13}] [expr {$cy + (($count - 1) / 2.0 - $i) * $::res_pitch}]
    }
    set top_side 1
    set bottom_side [expr {$count % 2 ? 0 : 1}]
    set top_y [expr {$cy + ($count - 1) / 2.0 * $::res_pitch}]
    set bottom_y [expr {$cy - ($count - 1) / 2.0 * $::res_pitch}]
    set terminals [list \
        [list [lindex $sides 0 $top_side] $head($top_side) $top_y m1 up] \
        [list [lindex $sides end $bottom_side] $head($bottom_side) $bottom_y m1 down]]
    return [list $x0 $y0 $x1 $y1 $terminals]
}

# Heads of interleaved bars as {net bar side offset direction}. Every head
# leaves on its own metal 2 stub, the upper half of the bars upwards and the
# lower half downwards, each bar at its own offset along the head so that no
# two stubs meet where they pass over other heads.
proc bar_heads {names devices} {
    set count [llength $names]
    if {$count > 4} {error "bars:[join $names ,] has more than four bars"}
    set heads {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [dict get $devices [lindex $names $i] nets] a b
        set offset [expr {($i - ($count - 1) / 2.0) * $::head_pitch}]
        set direction [expr {$i < $count / 2.0 ? "up" : "down"}]
        lappend heads [list $a $i 0 $offset $direction] [list $b $i 1 $offset $direction]
    }
    return $heads
}

proc place_bars {names devices x y} {
    set count [llength $names]
    lassign [bar_cell $names $devices $x $y] x0 y0 x1 y1 cy head(0) head(1)
    set terminals {}
    foreach bar_head [bar_heads $names $devices] {
        lassign $bar_head net i side offset direction
        set by [expr {$cy + (($count - 1) / 2.0 - $i) * $::res_pitch}]
        lappend terminals [list $net [expr {$head($side) + $offset}] $by m1 $direction]
    }
    return [list $x0 $y0 $x1 $y1 $terminals]
}

# Chains interleaved bar by bar in one array, each spread evenly along it,
# with a dummy bar on the bars' body net at each end. Returns the array as
# {chain bar} pairs from the top, with {-1 -1} for a dummy.
proc chain_order {chains} {
    set keyed {}
    set index 0
    foreach chain $chains {
        set count [llength $chain]
        for {set bar 0} {$bar < $count} {incr bar} {
            lappend keyed [list [expr {($bar + 0.5) / $count}] $index $bar]
        }
        incr index
    }
    set order [list {-1 -1}]
    foreach item [lsort -real -index 0 [lsort -integer -index 1 $keyed]] {
        lappend order [lrange $item 1 2]
    }
    lappend order {-1 -1}
    return $order
}

# Joints and free heads of interleaved chains. A chain's joints alternate
# sides as in a meander and run on metal 2 in a column of their own along
# the heads, so that they pass over the bars of the other chains; its free
# ends leave up and down in the same column, and the dummies in the last
# one. Joints are {net position position side column}, ends are
# {net position side column direction}.
proc chain_plan {chains devices} {
    set chain_count [llength $chains]
    if {$chain_count > 3} {error "chains:[join $chains /] has more than three chains"}
    set order [chain_order $chains]
    set position [dict create]
    set index 0
    foreach item $order {
        dict set position $item $index
        incr index
    }
    set joints {}
    set ends {}
    set chain 0
    foreach names $chains {
        set count [llength $names]
        set sides [res_chain $names $devices]
        for {set bar 0} {$bar < $count - 1} {incr bar} {
            set side [expr {$bar % 2}]
            lappend joints [list [lindex $sides $bar $side] \
                [dict get $position [list $chain $bar]] \
                [dict get $position [list $chain [expr {$bar + 1}]]] $side $chain]
        }
        set last_side [expr {$count == 1 ? 0 : 1 - ($count - 2) % 2}]
        lappend ends [list [lindex $sides 0 1] [dict get $position [list $chain 0]] \
            1 $chain up]
        lappend ends [list [lindex $sides end $last_side] \
            [dict get $position [list $chain [expr {$count - 1}]]] $last_side $chain down]
        incr chain
    }
    set rail [lindex [dict get $devices [lindex $chains 0 0] nets] 2]
    foreach side {0 1} {
        lappend ends [list $rail 0 $side $chain_count up]
        lappend ends [list $rail [expr {[llength $order] - 1}] $side $chain_count down]
    }
    return [list [llength $order] $joints $ends]
}

proc place_chains {chains devices x y} {
    lassign [chain_plan $chains $devices] count joints ends
    set names [lrepeat $count [lindex $chains 0 0]]
    lassign [bar_cell $names $devices $x $y] x0 y0 x1 y1 cy head(0) head(1)
    set middle [expr {[llength $chains] / 2.0}]
    foreach joint $joints {
        lassign $joint net first second side column
        set jx [expr {$head($side) + ($column - $middle) * $::head_pitch}]
        set ya [expr {$cy + (($count - 1) / 2.0 - $first) * $::res_pitch}]
        set yb [expr {$cy + (($count - 1) / 2.0 - $second) * $::res_pitch}]
        foreach jy [list $ya $yb] {
            square via1 $jx $jy $::via_size(via1)
            rect metal2 [expr {$jx - 0.16}] [expr {$jy - 0.19}] \
                [expr {$jx + 0.16}] [expr {$jy + 0.19}]
        }
        rect metal2 [expr {$jx - $::stub_width / 2.0}] [expr {min($ya, $yb)}] \
            [expr {$jx + $::stub_width / 2.0}] [expr {max($ya, $yb)}]
    }
    set terminals {}
    foreach end $ends {
        lassign $end net bar side column direction
        lappend terminals [list $net \
            [expr {$head($side) + ($column - $middle) * $::head_pitch}] \
            [expr {$cy + (($count - 1) / 2.0 - $bar) * $::res_pitch}] m1 $direction]
    }
    return [list $x0 $y0 $x1 $y1 $terminals]
}

# MIM unit turned a quarter, so that its bottom-plate contact strip lies along
# its lower edge and the top plates of a row can be joined straight across.
# The tab that reaches the bottom plate stays clear of the tracks below, which
# must keep 1.2 um from the plate and 1.34 um from the MIM layer. A lone unit
# (JOINED 0) takes its top plate up to a track on metal 4 instead.
proc place_cap {device x y {joined 1}} {
    set name [new_name]
    set base [expr {$y + 3.0}]
    box ${x}um ${base}um ${x}um ${base}um
    magic::gencell sky130::[dict get $device model] $name \
        w [dict get $device w] l [dict get $device l]
    select cell $name
    clockwise 90
    select clear
    lassign [settle $name $x $base] x0 y0 x1 y1
    lassign [dict get $device nets] top bottom
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    rect metal3 [expr {$cx - 0.3}] [expr {$y + 1.4}] [expr {$cx + 0.3}] [expr {$y0 + 0.1}]
    set terminals [list [list $bottom $cx [expr {$y + 1.7}] m3 down]]
    if {$joined} {
        lappend ::plates [list $top $cx [expr {$cy + $::cap_offset}] $x0 $x1]
    } else {
        lappend terminals [list $top $cx [expr {$cy + $::cap_offset}] m4 up]
    }
    return [list $x0 $y $x1 [expr {$y1 + 1.4}] $terminals]
}

# ----------------------------------------------------------------------------
# Block builder
# ----------------------------------------------------------------------------
# Rows are stacked from the bottom up with a channel of metal 3 tracks below
# and above each row. Stubs on metal 2 join terminals to tracks, and nets on
# more than one track, or ports, get a metal 2 spine beside the rows.

proc expand_row {row devices} {
    set elements {}
    foreach item $row {
        if {$item eq "tap"} {
            lappend elements [list tap]
        } elseif {[string match dummy:* $item]} {
            set like [dict get $devices [string range $item 6 end]]
            set rail [lindex [dict get $like nets] 3]
            lappend elements [list mos [dict get $like model] \
                [expr {[dict get $like w] / double([dict get $like nf])}] \
                [dict get $like l] 1 [list $rail $rail $rail]]
        } elseif {[string match res:* $item]} {
            lappend elements [list res [split [string range $item 4 end] ,]]
        } elseif {[string match bars:* $item]} {
            lappend elements [list bars [split [string range $item 5 end] ,]]
        } elseif {[string match chains:* $item]} {
            lappend elements [list chains [lmap chain [split [string range $item 7 end] /] {
                split $chain ,}]]
        } elseif {[string match plate:* $item]} {
            lappend elements [list plate [string range $item 6 end]]
        } elseif {[family [dict get $devices $item model]] eq "cap"} {
            lappend elements [list cap $item]
        } else {
            set device [dict get $devices $item]
            set share [dict get $::shares $item]
            set nf [dict get $device nf]
            if {$nf % $share} {error "$item has $nf fingers, not a multiple of $share"}
            set last [lindex $elements end]
            if {[lindex $last 0] eq "mos" && [lindex $last 6] eq $item} {
                # neighbours of one device share their diffusion
                lset elements end 4 [expr {[lindex $last 4] + $nf / $share}]
                continue
            }
            lappend elements [list mos [dict get $device model] \
                [expr {[dict get $device w] / double($nf)}] [dict get $device l] \
                [expr {$nf / $share}] [lrange [dict get $device nets] 0 2] $item]
        }
    }
    return $elements
}

# Space between outlines. A p-channel outline includes its own n-well, so
# neighbouring p-channel devices overlap outlines to sit at diffusion spacing.
proc element_gap {left right kind} {
    if {$left in {cap plate} || $right in {cap plate}} {return $::cap_gap}
    if {$left eq "mos" && $right eq "mos"} {
        return [expr {$kind eq "pfet" ? $::diffusion_gap - 2 * $::well_margin \
            : $::diffusion_gap}]
    }
    return $::device_gap
}

proc row_family {row devices} {
    foreach item $row {
        if {$item eq "tap" || [regexp {^(res|bars|chains):} $item]} continue
        regexp {^(?:dummy|plate):(.*)$} $item -> item
        return [family [dict get $devices $item model]]
    }
    return nfet
}

# Devices that ROWS name, dummies aside
proc named_devices {rows} {
    set named {}
    foreach row $rows {
        foreach item $row {
            if {[regexp {^(res|bars|chains):(.*)$} $item -> - names]} {
                lappend named {*}[split $names ,/]
            } elseif {[regexp {^plate:(.*)$} $item -> name]} {
                lappend named $name
            } elseif {![string match dummy:* $item] && $item ne "tap"} {
                lappend named $item
            }
        }
    }
    return $named
}

# Devices that no row names go into rows of their own, so that a device added
# to a schematic is drawn before its placement is chosen.
proc complete_rows {rows devices} {
    set named [named_devices $rows]
    foreach kind {pfet nfet res cap} {
        set extra {}
        foreach name [dict keys $devices] {
            if {[lsearch $named $name] < 0 && \
                [family [dict get $devices $name model]] eq $kind} {
                lappend extra $name
            }
        }
        if {$extra eq ""} continue
        puts "note: placing $extra in a row of their own"
        if {$kind eq "res"} {
            set extra [list res:[join $extra ,]]
        }
        set index [expr {$kind eq "pfet" ? 0 : [llength $rows]}]
        set rows [linsert $rows $index [list tap {*}$extra tap]]
    }
    return $rows
}

proc row_nets {elements devices side kind} {
    set nets {}
    foreach element $elements {
        switch [lindex $element 0] {
            tap {
                if {$side eq "down"} {lappend nets [rail $kind]}
            }
            mos {
                lassign [lindex $element 5] drain gate source
                if {$side eq "down"} {
                    lappend nets $drain $source
                } else {
                    lappend nets $gate
                }
            }
            res {
                set names [lindex $element 1]
                set sides [res_chain $names $devices]
                set last [expr {[llength $names] % 2 ? 0 : 1}]
                lappend nets [expr {$side eq "up" ? [lindex $sides 0 1] \
                    : [lindex $sides end $last]}]
            }
            bars {
                foreach head [bar_heads [lindex $element 1] $devices] {
                    if {[lindex $head 4] eq $side} {lappend nets [lindex $head 0]}
                }
            }
            chains {
                foreach end [lindex [chain_plan [lindex $element 1] $devices] 2] {
                    if {[lindex $end 4] eq $side} {lappend nets [lindex $end 0]}
                }
            }
            cap {
                if {$side eq "down"} {
                    lappend nets [lindex [dict get $devices [lindex $element 1] nets] 1]
                }
            }
            plate {
                set index [expr {$side eq "down" ? 1 : 0}]
                lappend nets [lindex [dict get $devices [lindex $element 1] nets] $index]
            }
        }
    }
    return [net_sort $nets]
}

# Nets in name order, except that a block script may rank some of them in
# ::net_rank (net, then an integer): lower ranks first, unranked nets at 0.
# The rank orders the tracks of every channel and the spines of a block.
proc net_sort {nets} {
    set ranked {}
    foreach net [lsort -unique $nets] {
        set rank 0
        if {[info exists ::net_rank] && [dict exists $::net_rank $net]} {
            set rank [dict get $::net_rank $net]
        }
        lappend ranked [list $rank $net]
    }
    return [lmap item [lsort -integer -index 0 $ranked] {lindex $item 1}]
}

# metal 2 around a via2 reaches 0.09 past it along the stub
proc via2_pad {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.23}] [expr {$x + 0.14}] [expr {$y + 0.23}]
}

proc rail {kind} {
    return [expr {$kind eq "pfet" ? "vdd" : "vss"}]
}

proc place_element {element devices kind x y} {
    switch [lindex $element 0] {
        tap {return [place_tap $kind [rail $kind] $x $y]}
        mos {
            lassign $element - model w l nf nets
            return [place_mos $model $w $l $nf $nets $x $y]
        }
        res {return [place_res [lindex $element 1] $devices $x $y]}
        bars {return [place_bars [lindex $element 1] $devices $x $y]}
        chains {return [place_chains [lindex $element 1] $devices $x $y]}
        cap {return [place_cap [dict get $devices [lindex $element 1]] $x $y]}
        plate {return [place_cap [dict get $devices [lindex $element 1]] $x $y 0]}
    }
}

proc build_block {cell rows devices ports port_side} {
    load $cell
    set ::plates {}
    set rows [complete_rows $rows $devices]

    # finger shares
    set ::shares [dict create]
    foreach row $rows {
        foreach item $row {
            if {$item ne "tap" && ![regexp {^(dummy|res|bars|chains|plate):} $item]} {
                dict incr ::shares $item
            }
        }
    }

    # rows from the bottom, each above the channel that holds its own down
    # tracks and the up tracks of the row below
    set row_count [llength $rows]
    set placed {}
    set channels {}
    set wells {}
    set y 0.0
    set outline_x1 0
    set below_up {}
    for {set r [expr {$row_count - 1}]} {$r >= 0} {incr r -1} {
        set row [lindex $rows $r]
        set kind [row_family $row $devices]
        set elements [expand_row $row $devices]
        set down_nets [row_nets $elements $devices down $kind]
        set channel_y $y
        set lower $below_up
        set upper $down_nets
        set height [expr {2 * $::channel_edge + \
            ([llength $lower] + [llength $upper]) * $::track_pitch}]
        lappend channels [list $channel_y $lower $upper]
        set y [expr {$channel_y + $height}]

        set x 0.0
        set terminals {}
        set top $y
        set bottom $y
        set lower_strip [needs_lower_strip $elements $kind]
        set pending_y [expr {$lower_strip ? $y + $::strip_room : $y}]
        set taps {}
        set has_mos 0
        set previous ""
        foreach element $elements {
            set type [lindex $element 0]
            if {$previous ne ""} {
                set x [expr {$x + [element_gap $previous $type $kind]}]
            }
            lassign [place_element $element $devices $kind $x $pending_y] \
                x0 y0 x1 y1 element_terminals
            lappend terminals {*}$element_terminals
            set x $x1
            set previous $type
            set top [expr {max($top, $y1)}]
            set bottom [expr {min($bottom, $y0)}]
            switch [lindex $element 0] {
                tap {lappend taps $x0}
                mos {set has_mos 1}
            }
        }
        if {$has_mos && $taps ne ""} {
            set top [tap_strip $kind $taps $x $pending_y $top]
            if {$lower_strip} {lower_tap_strip $kind $taps $x $y $pending_y}
        }
        if {$bottom < $y - 0.001} {
            error "row $r reaches below its channel: $bottom < $y"
        }
        set outline_x1 [expr {max($outline_x1, $x)}]
        if {$kind eq "pfet"} {
            lappend wells [list $y $top $x]
        }
        lappend placed $terminals
        set below_up [row_nets $elements $devices up $kind]
        set y $top
    }

    # top channel
    set height [expr {2 * $::channel_edge + [llength $below_up] * $::track_pitch}]
    lappend channels [list $y $below_up {}]
    set outline_y1 [expr {$y + $height}]

    # placed rows are bottom first; row k has its down channel k and up
    # channel k + 1
    set tracks {}
    set stubs {}
    for {set k 0} {$k < [llength $placed]} {incr k} {
        foreach terminal [lindex $placed $k] {
            lassign $terminal net tx ty layer side
            if {$side eq "down"} {
                lassign [lindex $channels $k] cy lower upper
                set slot [expr {[llength $lower] + [lsearch $upper $net]}]
                set channel $k
            } else {
                lassign [lindex $channels [expr {$k + 1}]] cy lower upper
                set slot [lsearch $lower $net]
                set channel [expr {$k + 1}]
            }
            if {$slot < 0} {error "net $net missing from channel $channel"}
            set track_y [expr {$cy + $::channel_edge + ($slot + 0.5) * $::track_pitch}]
            lappend stubs [list $tx $ty $track_y $layer]
            dict lappend tracks [list $channel $slot $net $track_y] $tx
        }
    }

    # nets needing a spine
    set track_count [dict create]
    dict for {key xs} $tracks {
        dict incr track_count [lindex $key 2]
    }
    set spine_nets {}
    foreach net [net_sort [dict keys $track_count]] {
        if {[dict get $track_count $net] > 1 || [lsearch $ports $net] >= 0} {
            lappend spine_nets $net
        }
    }
    foreach net $ports {
        if {[lsearch $spine_nets $net] < 0} {lappend spine_nets $net}
    }
    set spine_x [dict create]
    set x [expr {$outline_x1 + 2.0}]
    foreach net $spine_nets {
        dict set spine_x $net $x
        set x [expr {$x + $::spine_pitch}]
    }
    set outline_x1 [expr {$x + 1.0}]

    # stubs
    foreach stub $stubs {
        lassign $stub tx ty track_y layer
        set half [expr {$::stub_width / 2.0}]
        if {$layer eq "m4"} {
            rect metal4 [expr {$tx - 0.5}] [expr {min($ty, $track_y) - 0.3}] \
                [expr {$tx + 0.5}] [expr {max($ty, $track_y) + 0.3}]
            square via3 $tx $track_y $::via_size(via3)
            continue
        }
        if {$layer eq "m1"} {
            square via1 $tx $ty $::via_size(via1)
            foreach metal {metal1 metal2} {
                if {$track_y > $ty} {
                    rect $metal [expr {$tx - 0.16}] [expr {$ty - 0.13}] \
                        [expr {$tx + 0.16}] [expr {$ty + 0.19}]
                } else {
                    rect $metal [expr {$tx - 0.13}] [expr {$ty - 0.16}] \
                        [expr {$tx + 0.16}] [expr {$ty + 0.16}]
                }
            }
        } else {
            square via2 $tx $ty $::via_size(via2)
            via2_pad $tx $ty
        }
        via2_pad $tx $track_y
        rect metal2 [expr {$tx - $half}] [expr {min($ty, $track_y) - 0.13}] \
            [expr {$tx + $half}] [expr {max($ty, $track_y) + 0.13}]
        square via2 $tx $track_y $::via_size(via2)
    }

    # tracks
    set spine_span [dict create]
    dict for {key xs} $tracks {
        lassign $key channel slot net track_y
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        if {[dict exists $spine_x $net]} {
            set sx [dict get $spine_x $net]
            set x1 [expr {max($x1, $sx)}]
            square via2 $sx $track_y $::via_size(via2)
            dict lappend spine_span $net $track_y
        }
        set half [expr {$::track_width / 2.0}]
        rect metal3 [expr {$x0 - 0.3}] [expr {$track_y - $half}] \
            [expr {$x1 + 0.3}] [expr {$track_y + $half}]
    }

    # spines
    set spines {}
    foreach net $spine_nets {
        set sx [dict get $spine_x $net]
        set ys {}
        if {[dict exists $spine_span $net]} {set ys [dict get $spine_span $net]}
        if {[lsearch $ports $net] >= 0} {
            lappend ys [expr {$port_side eq "bottom" ? 0.0 : $outline_y1}]
        }
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        set half [expr {$::spine_width / 2.0}]
        rect metal2 [expr {$sx - $half}] $y0 [expr {$sx + $half}] $y1
        if {[lsearch $ports $net] >= 0} {lappend spines [list $net $sx metal2 $y0 $y1]}
    }

    # one n-well over the p-channel rows, which are stacked together
    if {$wells ne ""} {
        set y0 [tcl::mathfunc::min {*}[lmap well $wells {lindex $well 0}]]
        set y1 [tcl::mathfunc::max {*}[lmap well $wells {lindex $well 1}]]
        set x1 [tcl::mathfunc::max {*}[lmap well $wells {lindex $well 2}]]
        rect nwell -0.6 [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
    }

    # top plates, joined along each row and then at the side
    if {$::plates ne ""} {
        lappend spines {*}[join_plates $outline_x1 $outline_y1]
    }

    select top cell
    set bounds [lmap value [select bbox] {expr {$value / 200.0}}]
    select clear
    return [list $bounds $spines]
}

proc join_plates {x_right y_top} {
    set lines [dict create]
    foreach plate $::plates {
        lassign $plate net cx cy x0 x1
        dict lappend lines [list $net $cy] $x0 $x1
    }
    set nets [lsort -unique [lmap plate $::plates {lindex $plate 0}]]
    if {[llength $nets] > 2} {error "more than two top-plate nets: $nets"}
    set spines {}
    foreach net $nets side [lrange {left right} 0 [llength $nets]-1] {
        set sx [expr {$side eq "left" ? -3.0 : $x_right + 1.0}]
        set ys {}
        dict for {key xs} $lines {
            lassign $key line_net cy
            if {$line_net ne $net} continue
            set x0 [expr {min([tcl::mathfunc::min {*}$xs] + 1.0, $sx - 1.0)}]
            set x1 [expr {max([tcl::mathfunc::max {*}$xs] - 1.0, $sx + 1.0)}]
            rect metal4 $x0 [expr {$cy - 1.0}] $x1 [expr {$cy + 1.0}]
            lappend ys $cy
        }
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 1.0}]
        rect metal4 [expr {$sx - 1.0}] $y0 [expr {$sx + 1.0}] $y_top
        lappend spines [list $net $sx metal4 $y0 $y_top]
    }
    return $spines
}

# ----------------------------------------------------------------------------
# Capacitor bank rows
# ----------------------------------------------------------------------------
# Each bank's units are dealt into two rows, fixed units at the ends and the
# switched ones in a symmetric order between them; the rows run P N N P.

proc bank_rows {devices} {
    set rows [dict create]
    foreach side {p n} {
        set groups [dict create]
        foreach name [dict keys $devices $side.*] {
            if {[family [dict get $devices $name model]] ne "cap"} continue
            dict lappend groups [lindex [dict get $devices $name nets] 1] $name
        }
        set fixed {}
        set switched {}
        dict for {net names} $groups {
            if {$net eq "vss"} {
                set fixed $names
            } else {
                lappend switched $names
            }
        }
        set switched [lsort -command {apply {{a b} {
            expr {[llength $a] - [llength $b]}}}} $switched]
        foreach half {0 1} {
            set left {}
            set right {}
            set count 0
            foreach group $switched {
                foreach name $group {
                    if {[incr count] % 2 == $half} continue
                    if {[llength $left] <= [llength $right]} {
                        lappend left $name
                    } else {
                        lappend right $name
                    }
                }
            }
            set ends {}
            set index 0
            foreach name $fixed {
                if {[incr index] % 2 != $half} {lappend ends $name}
            }
            set split [expr {[llength $ends] / 2}]
            dict set rows $side$half [concat [lrange $ends 0 [expr {$split - 1}]] \
                [lreverse $left] $right [lrange $ends $split end]]
        }
    }
    return [list [dict get $rows p0] [dict get $rows n0] [dict get $rows n1] \
        [dict get $rows p1]]
}


# ----------------------------------------------------------------------------
# Blocks of a level
# ----------------------------------------------------------------------------

# Devices of several instances of the level as one block, with prefixes
proc block_devices {members} {
    set devices [dict create]
    set ports {}
    foreach {instance prefix} $members {
        set map [instance_map $::by_name($instance)]
        set devices [dict merge $devices \
            [read_cell [lindex $::by_name($instance) 1] $prefix $map]]
        lappend ports {*}[dict values $map]
    }
    return [list $devices [lsort -unique $ports]]
}

# Both capacitor banks of an integrator (xcapp and xcapn) as the block
# integ_banks, their P and N units interleaved, over the row of their
# switches SWITCH_ROW, with spines for every port but outp and outn, as
# both integrators drew them. Returns the block's bounds and spines.
proc build_banks {switch_row} {
    lassign [block_devices {xcapp p. xcapn n.}] devices ports
    set plan [concat [bank_rows $devices] [list $switch_row]]
    set spine_ports {}
    foreach net $ports {
        if {$net ni {outp outn}} {lappend spine_ports $net}
    }
    return [build_block integ_banks $plan $devices $spine_ports top]
}

# The banks block (BOUNDS, SPINES) placed below an upper row that ends at
# UPPER_X1, centred under it and moved right until clear of the spines
# placed above (PLACED). Returns the banks' right edge and placed spines.
proc place_banks {bounds spines upper_x1 placed} {
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    set x [clear_x [expr {($upper_x1 - $width) / 2.0}] $bounds $spines $placed]
    set transform [place_block integ_banks $bounds $x [expr {-$::block_gap - $height}] 0]
    return [list [expr {$x + $width}] [placed_spines $spines $transform {}]]
}

# Left edge, from X rightwards in 0.5 um steps, at which no spine of a block
# (BOUNDS, SPINES) comes within 2.5 um of a spine placed above it (UPPER).
proc clear_x {x bounds spines upper} {
    set upper_xs [lmap spine $upper {lindex $spine 1}]
    for {set attempt 0} {$attempt < 200} {incr attempt} {
        set clear 1
        foreach spine $spines {
            set sx [expr {$x - [lindex $bounds 0] + [lindex $spine 1]}]
            foreach ux $upper_xs {
                if {abs($sx - $ux) < 2.5} {set clear 0}
            }
        }
        if {$clear} {return $x}
        set x [expr {$x + 0.5}]
    }
    error "no place clear of the spines above within 100 um"
}

# A block alone, with its ports labelled, for checking it apart; SPINES is a
# dict of each built block's spines.
proc write_block_alone {block spines} {
    writeall force
    load $block
    foreach spine [dict get $spines $block] {
        lassign $spine net sx layer y0 y1
        rect $layer [expr {$sx - 0.2}] $y0 [expr {$sx + 0.2}] [expr {$y0 + 0.4}]
        label $net c $layer
    }
    gds write [file normalize $::outdir/../$block.gds]
    quit -noprompt
}

set block_gap   3.0
set port_pitch  1.2
set port_width  0.6
# Places CELL with its lower left corner at (x, y), mirrored or not, and
# returns the offset, sign and shift that carry block coordinates to the top.
proc place_block {cell bounds x y mirrored} {
    lassign $bounds bx0 by0 bx1 by1
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    if {$mirrored} {
        sideways
        return [list [expr {$x + $bx1}] -1 [expr {$y - $by0}]]
    }
    return [list [expr {$x - $bx0}] 1 [expr {$y - $by0}]]
}

# spines of a placed block as {net x layer y0 y1} in the top cell
proc placed_spines {spines transform map} {
    lassign $transform offset sign dy
    set result {}
    foreach spine $spines {
        lassign $spine net sx layer y0 y1
        if {[dict exists $map $net]} {set net [dict get $map $net]}
        lappend result [list $net [expr {$offset + $sign * $sx}] $layer \
            [expr {$y0 + $dy}] [expr {$y1 + $dy}]]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Port tracks
# ----------------------------------------------------------------------------

# Port tracks as a list of {net y}, first of ORDER on top. The order is the
# block's own choice and is never sorted here; a net named more than once
# (a VSS shield) gets a track at each place.
proc track_rows {order} {
    set height [expr {([llength $order] + 1) * $::port_pitch}]
    set rows {}
    set index 0
    foreach net $order {
        lappend rows [list $net [expr {$height - ($index + 1) * $::port_pitch}]]
        incr index
    }
    return $rows
}

proc track_height {order} {
    return [expr {([llength $order] + 1) * $::port_pitch}]
}

# Draws each port track from LEFT to RIGHT with its label at the left end,
# and joins each spine to the nearest track of its net with a via. The
# tracks of a net drawn more than once are strapped together on metal 2 at
# both ends. Nets in INNER only join blocks, so their tracks carry no label.
proc draw_port_tracks {rows spines left right {inner {}}} {
    set half [expr {$::port_width / 2.0}]
    set by_net [dict create]
    foreach row $rows {
        lassign $row net ty
        dict lappend by_net $net $ty
        rect metal3 $left [expr {$ty - $half}] $right [expr {$ty + $half}]
        if {$net in $inner} continue
        box [on_grid $left]um [on_grid [expr {$ty - $half}]]um \
            [on_grid [expr {$left + 1.0}]]um [on_grid [expr {$ty + $half}]]um
        label $net c metal3
    }
    dict for {net ys} $by_net {
        if {[llength $ys] < 2} continue
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [tcl::mathfunc::max {*}$ys]
        foreach sx [list [expr {$left + 1.6}] [expr {$right - 0.6}]] {
            rect metal2 [expr {$sx - 0.2}] [expr {$y0 - 0.3}] [expr {$sx + 0.2}] [expr {$y1 + 0.3}]
            foreach ty $ys {square via2 $sx $ty $::via_size(via2)}
        }
    }
    foreach spine $spines {
        lassign $spine net sx layer y0 y1
        if {![dict exists $by_net $net]} {error "no port track for $net"}
        set ty ""
        foreach candidate [dict get $by_net $net] {
            if {$ty eq "" || abs($candidate - $y0) < abs($ty - $y0)} {set ty $candidate}
        }
        if {$layer eq "metal2"} {
            set width 0.4
            set via via2
        } else {
            set width 2.0
            set via via3
        }
        set hw [expr {$width / 2.0}]
        if {$ty < $y0} {
            rect $layer [expr {$sx - $hw}] [expr {$ty - 0.3}] [expr {$sx + $hw}] [expr {$y0 + 0.5}]
        } else {
            rect $layer [expr {$sx - $hw}] [expr {$y1 - 0.5}] [expr {$sx + $hw}] [expr {$ty + 0.3}]
        }
        square $via $sx $ty $::via_size($via)
    }
}

# Joins the metal 2 spines of a net that runs between blocks of a level but
# is no port of it, on a metal 3 track that spans those spines only and has
# no label. ROWS is a list of {net y}.
proc draw_link_tracks {rows spines} {
    set half [expr {$::port_width / 2.0}]
    foreach row $rows {
        lassign $row net ty
        set xs {}
        foreach spine $spines {
            lassign $spine spine_net sx layer y0 y1
            if {$spine_net ne $net} continue
            if {$layer ne "metal2"} {error "link $net reaches a spine on $layer"}
            if {$ty < $y0} {
                rect metal2 [expr {$sx - 0.2}] [expr {$ty - 0.3}] [expr {$sx + 0.2}] [expr {$y0 + 0.5}]
            } else {
                rect metal2 [expr {$sx - 0.2}] [expr {$y1 - 0.5}] [expr {$sx + 0.2}] [expr {$ty + 0.3}]
            }
            square via2 $sx $ty $::via_size(via2)
            lappend xs $sx
        }
        if {[llength $xs] < 2} {error "link $net joins [llength $xs] spines"}
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ty - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty + $half}]
    }
}

proc write_layout {block} {
    writeall force
    load $block
    gds write [file normalize $::outdir/../$block.gds]
    quit -noprompt
}
