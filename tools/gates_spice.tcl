# ============================================================================
# gates_spice.tcl                Gate netlist to a SPICE subcircuit of kit cells
# ============================================================================
# Usage: tclsh tools/gates_spice.tcl KIT.spice KIT.lef NETLIST.v SUBCKT OUTPUT ?PORT ...?

if {$argc < 5} {
    puts stderr "usage: tclsh gates_spice.tcl KIT.spice KIT.lef NETLIST.v SUBCKT OUTPUT ?PORT ...?"
    exit 2
}
set port_order [lassign $argv kit_spice kit_lef netlist subckt output]

proc read_file {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------
# Pin order comes from each .subckt line, because the kit's SPICE lists pins
# in another order than its Verilog. The LEF gives each pin's direction and
# supply use, and each cell's class.
set text [regsub -all {\n\+} [read_file $kit_spice] " "]
foreach {line name pins} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)\s+(.*)$} $text] {
    set order($name) [regexp -all -inline {\S+} $pins]
}

set macro ""
foreach line [split [read_file $kit_lef] \n] {
    if {[regexp {^MACRO\s+(\S+)} $line -> macro]} {
        set signal_pins($macro) {}
        continue
    }
    if {$macro eq ""} continue
    if {[regexp {^\s+PIN\s+(\S+)} $line -> pin]} continue
    if {[regexp {^\s+CLASS\s+([^;]*?)\s*;} $line -> class]} {
        set macro_class($macro) [string tolower $class]
    }
    if {[regexp {^\s+DIRECTION\s+(\S+)} $line -> direction]} {
        set pin_direction($macro,$pin) [string tolower $direction]
    }
    if {[regexp {^\s+USE\s+(\S+)} $line -> use]} {
        set pin_use($macro,$pin) [string tolower $use]
        if {$pin_use($macro,$pin) ni {power ground}} {
            lappend signal_pins($macro) $pin
        }
    }
}

# ----------------------------------------------------------------------------
# Gate netlist
# ----------------------------------------------------------------------------
set text [read_file $netlist]
regsub -all {\(\*.*?\*\)} $text {} text
regsub -all {/\*.*?\*/} $text {} text
regsub -all -line {//.*$} $text {} text

if {![regexp {\mmodule\s+(\S+)\s*\(([^)]*)\)\s*;(.*)\mendmodule\M} $text -> module ports body]} {
    error "no module in $netlist"
}
if {[regexp {\massign\M} $body]} {
    error "$netlist has assign statements, which hold no kit cell"
}
set identifier {\\\S+|[A-Za-z_][\w$]*}

# A bus port stands for its bits, in the order of its declaration
set declared {}
set declaration {\m(input|output|inout)\M\s*(\[\s*\d+\s*:\s*\d+\s*\])?\s*([^;]*);}
foreach {statement direction range names} [regexp -all -inline $declaration $body] {
    foreach name [regexp -all -inline $identifier $names] {
        dict set declared $name $range
    }
}
set module_ports {}
foreach port [regexp -all -inline $identifier $ports] {
    if {![dict exists $declared $port]} {
        error "port $port of $module has no direction"
    }
    set range [dict get $declared $port]
    if {$range eq ""} {
        lappend module_ports $port
        continue
    }
    regexp {(\d+)\s*:\s*(\d+)} $range -> left right
    set step [expr {$left >= $right ? -1 : 1}]
    for {set bit $left} {$bit != $right + $step} {incr bit $step} {
        lappend module_ports "$port\[$bit\]"
    }
}

# Escaped names end at white space. SPICE names keep letters, digits and
# underscores, and ngspice folds case, so a clash after mapping is an error.
proc spice_name {name} {
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    return [regsub -all {[^A-Za-z0-9_]} $name _]
}

array set owner {}
proc claim {kind name} {
    global owner
    set mapped [spice_name $name]
    set key [string tolower $kind:$mapped]
    if {[info exists owner($key)] && $owner($key) ne $name} {
        error "$kind names $owner($key) and $name both map to $mapped"
    }
    set owner($key) $name
    return $mapped
}
foreach name {vdd vss} {
    set owner(net:$name) "the supply $name"
}

# ----------------------------------------------------------------------------
# Instances
# ----------------------------------------------------------------------------
# Supply pins take vdd or vss from the LEF, whatever net the netlist names,
# and a net on them must be a supply everywhere. Fillers, taps and decaps
# have no signal pin and get their supplies only. An antenna diode whose pin
# is left open is tied to vss, where it carries no current.
set lines    {}
set cells    0
set physical 0
set supply   [dict create]
set signal   [dict create]
set pattern  "(\\S+)\\s+($identifier)\\s*\\((\[^;\]*)\\)\\s*;"
foreach {statement cell instance connections} [regexp -all -inline $pattern $body] {
    if {$cell in {input output inout wire reg}} continue
    if {![info exists order($cell)]} {
        error "cell $cell of $instance is not in the kit's SPICE"
    }
    array unset net
    foreach {match pin value} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $connections] {
        set value [string trim $value]
        if {[lsearch -exact $order($cell) $pin] < 0} {
            error "$cell has no pin $pin ($instance)"
        }
        if {![info exists pin_use($cell,$pin)]} {
            error "$cell pin $pin is not in the kit's LEF"
        }
        if {[regexp {^\d*'[bhd]} $value]} {
            error "$instance.$pin is tied to a constant, which needs a tie cell"
        }
        if {[regexp {[{}]} $value]} {
            error "$instance.$pin is a concatenation, which has no single net"
        }
        if {$value eq ""} continue
        set use $pin_use($cell,$pin)
        if {$use in {power ground}} {
            if {[dict exists $supply $value] && [dict get $supply $value] ne $use} {
                error "net $value is on both power and ground pins"
            }
            dict set supply $value $use
        } else {
            dict set signal $value $instance.$pin
            set net($pin) [claim net $value]
        }
    }

    set nodes {}
    foreach pin $order($cell) {
        if {![info exists pin_use($cell,$pin)]} {
            error "$cell pin $pin is not in the kit's LEF"
        }
        switch -- $pin_use($cell,$pin) {
            power  { lappend nodes vdd }
            ground { lappend nodes vss }
            default {
                if {[info exists net($pin)]} {
                    lappend nodes $net($pin)
                } elseif {$pin_direction($cell,$pin) eq "output"} {
                    lappend nodes [claim net "open_[spice_name $instance]_$pin"]
                } elseif {[info exists macro_class($cell)] &&
                          $macro_class($cell) eq "core antennacell"} {
                    lappend nodes vss
                } else {
                    error "input $pin of $instance ($cell) is not connected"
                }
            }
        }
    }
    lappend lines "x[claim instance $instance] [join $nodes] $cell"
    if {[llength $signal_pins($cell)] == 0} {
        incr physical
    } else {
        incr cells
    }
}
if {$cells == 0} {
    error "no kit cell instance found in $netlist"
}
dict for {value use} $supply {
    if {[dict exists $signal $value]} {
        error "net $value is on $use pins and on [dict get $signal $value]"
    }
}

# ----------------------------------------------------------------------------
# Subcircuit ports
# ----------------------------------------------------------------------------
# Supply ports of the netlist become vdd and vss. The others follow the order
# given on the command line, or the netlist's own.
set signal_ports {}
foreach port $module_ports {
    if {![dict exists $supply $port]} {
        lappend signal_ports $port
    }
}
if {[llength $port_order]} {
    if {[lsort $port_order] ne [lsort $signal_ports] ||
        [llength [lsort -unique $port_order]] != [llength $port_order]} {
        error "ports given ([join $port_order]) are not those of $module ([join $signal_ports])"
    }
    set signal_ports $port_order
}
set port_nodes {}
foreach port $signal_ports {
    lappend port_nodes [claim net $port]
}

set count "$cells kit cells"
if {$physical > 0} {
    append count " and $physical without signal"
}
set out [open $output w]
puts $out "* $subckt: $count of the gate netlist of $module
* Generated by tools/gates_spice.tcl from [file tail $netlist]; do not edit.
.subckt $subckt vdd vss [join $port_nodes]
[join $lines \n]
.ends $subckt"
close $out
