# ============================================================================
# gates_spice.tcl                Gate netlist to a SPICE subcircuit of kit cells
# ============================================================================
# Usage: tclsh tools/gates_spice.tcl KIT.spice KIT.lef NETLIST.v SUBCKT OUTPUT

if {$argc != 5} {
    puts stderr "usage: tclsh gates_spice.tcl KIT.spice KIT.lef NETLIST.v SUBCKT OUTPUT"
    exit 2
}
lassign $argv kit_spice kit_lef netlist subckt output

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
# supply use.
set text [regsub -all {\n\+} [read_file $kit_spice] " "]
foreach {line name pins} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)\s+(.*)$} $text] {
    set order($name) [regexp -all -inline {\S+} $pins]
}

set macro ""
foreach line [split [read_file $kit_lef] \n] {
    if {[regexp {^MACRO\s+(\S+)} $line -> macro]} continue
    if {[regexp {^\s+PIN\s+(\S+)} $line -> pin]} continue
    if {$macro ne "" && [regexp {^\s+DIRECTION\s+(\S+)} $line -> direction]} {
        set pin_direction($macro,$pin) [string tolower $direction]
    }
    if {$macro ne "" && [regexp {^\s+USE\s+(\S+)} $line -> use]} {
        set pin_use($macro,$pin) [string tolower $use]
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
set ports [regexp -all -inline {[^\s,]+} $ports]

# Escaped names end at white space. SPICE names keep letters, digits and
# underscores, and ngspice folds case, so a clash after mapping is an error.
proc spice_name {name} {
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    return [regsub -all {[^A-Za-z0-9_]} $name _]
}

array set owner {vdd vdd vss vss}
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

set lines {}
set cells 0
set pattern {(\S+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(([^;]*)\)\s*;}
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
        if {[regexp {^\d*'[bhd]} $value]} {
            error "$instance.$pin is tied to a constant, which needs a tie cell"
        }
        if {$value ne ""} {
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
                } else {
                    error "input $pin of $instance ($cell) is not connected"
                }
            }
        }
    }
    lappend lines "x[claim instance $instance] [join $nodes] $cell"
    incr cells
}
if {$cells == 0} {
    error "no kit cell instance found in $netlist"
}

# ----------------------------------------------------------------------------
# Subcircuit
# ----------------------------------------------------------------------------
set port_nodes {}
foreach port $ports {
    lappend port_nodes [claim net $port]
}
set out [open $output w]
puts $out "* $subckt: $cells kit cells of the gate netlist of $module
* Generated by tools/gates_spice.tcl from [file tail $netlist]; do not edit.
.subckt $subckt vdd vss [join $port_nodes]
[join $lines \n]
.ends $subckt"
close $out
