# ============================================================================
# gates_spice.test               Checks of tools/gates_spice.tcl
# ============================================================================

package require tcltest 2.5
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] tools gates_spice.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gates-[pid]]
file delete -force $work
file mkdir $work

proc write {name text} {
    set path [file join $::work $name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# Kit cells whose SPICE pin order differs from their Verilog order
set kit_spice [write kit.spice {.subckt cell_and A B VGND VNB VPB VPWR X
.ends
.subckt cell_ha A B VGND VNB VPB VPWR
+ COUT SUM
.ends
.subckt cell_fill VGND VPWR
.ends
.subckt cell_diode DIODE VGND VPWR
.ends
}]

set kit_lef [write kit.lef [join [list \
    "MACRO cell_and" \
    "  PIN X\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;" \
    "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;" \
    "  PIN B\n    DIRECTION INPUT ;\n    USE SIGNAL ;" \
    "  PIN VGND\n    DIRECTION INOUT ;\n    USE GROUND ;" \
    "  PIN VNB\n    DIRECTION INOUT ;\n    USE GROUND ;" \
    "  PIN VPB\n    DIRECTION INOUT ;\n    USE POWER ;" \
    "  PIN VPWR\n    DIRECTION INOUT ;\n    USE POWER ;" \
    "END cell_and" \
    "MACRO cell_ha" \
    "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;" \
    "  PIN B\n    DIRECTION INPUT ;\n    USE SIGNAL ;" \
    "  PIN COUT\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;" \
    "  PIN SUM\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;" \
    "  PIN VGND\n    DIRECTION INOUT ;\n    USE GROUND ;" \
    "  PIN VNB\n    DIRECTION INOUT ;\n    USE GROUND ;" \
    "  PIN VPB\n    DIRECTION INOUT ;\n    USE POWER ;" \
    "  PIN VPWR\n    DIRECTION INOUT ;\n    USE POWER ;" \
    "END cell_ha" \
    "MACRO cell_fill" \
    "  CLASS CORE SPACER ;" \
    "  PIN VGND\n    DIRECTION INOUT ;\n    USE GROUND ;" \
    "  PIN VPWR\n    DIRECTION INOUT ;\n    USE POWER ;" \
    "END cell_fill" \
    "MACRO cell_diode" \
    "  CLASS CORE ANTENNACELL ;" \
    "  PIN DIODE\n    DIRECTION INPUT ;\n    USE SIGNAL ;" \
    "  PIN VGND\n    DIRECTION INOUT ;\n    USE GROUND ;" \
    "  PIN VPWR\n    DIRECTION INOUT ;\n    USE POWER ;" \
    "END cell_diode" ""] \n]]

proc convert {netlist args} {
    set output [file join $::work out.spice]
    file delete -force $output
    exec tclsh $::tool $::kit_spice $::kit_lef $netlist gates $output {*}$args 2>@1
    set in [open $output]
    set text [read $in]
    close $in
    return [lrange [split [string trim $text] \n] 2 end]
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
test pins_by_name {pins follow the .subckt line, supplies from the LEF} -body {
    convert [write named.v {module top(a, b, y);
  input a; input b; output y;
  (* keep *)
  cell_and u1 (
    .X(y),
    .B(b),
    .A(a)
  );
endmodule
}]
} -result [list ".subckt gates vdd vss a b y" "xu1 a b vss vss vdd vdd y cell_and" ".ends gates"]

test escaped_and_open {escaped names are mapped, an open output gets its own node} -body {
    convert [write escaped.v {module top(a, b, c);
  input a; input b; output c;
  wire \count[0] ;
  cell_ha \sum$reg  (.B(b), .A(a), .COUT(\count[0] ));
  cell_and u2 (.A(\count[0] ), .B(a), .X(c));
endmodule
}]
} -result [list ".subckt gates vdd vss a b c" \
    "xsum_reg a b vss vss vdd vdd count_0_ open_sum_reg_SUM cell_ha" \
    "xu2 count_0_ a vss vss vdd vdd c cell_and" ".ends gates"]

test open_input {an unconnected input fails} -body {
    convert [write open.v {module top(a, y);
  input a; output y;
  cell_and u1 (.A(a), .X(y));
endmodule
}]
} -returnCodes error -match glob -result {*input B of u1*}

test unknown_cell {a cell missing from the kit fails} -body {
    convert [write unknown.v {module top(a, y);
  input a; output y;
  cell_or u1 (.A(a), .B(a), .X(y));
endmodule
}]
} -returnCodes error -match glob -result {*cell_or*not in the kit*}

test name_clash {two nets with one SPICE name fail} -body {
    convert [write clash.v {module top(a, y);
  input a; output y;
  cell_and u1 (.A(a), .B(\n[0] ), .X(n_0_));
  cell_and u2 (.A(n_0_), .B(a), .X(y));
endmodule
}]
} -returnCodes error -match glob -result {*map to n_0_*}

test bus_ports {a bus port stands for its bits, in declared order} -body {
    convert [write bus.v {module top(a, q);
  input a; output [1:0] q;
  cell_and u1 (.A(a), .B(a), .X(q[1]));
  cell_and u2 (.A(q[1]), .B(a), .X(q[0]));
endmodule
}]
} -result [list ".subckt gates vdd vss a q_1_ q_0_" \
    "xu1 a a vss vss vdd vdd q_1_ cell_and" \
    "xu2 q_1_ a vss vss vdd vdd q_0_ cell_and" ".ends gates"]

test port_order {ports follow the order given on the command line} -body {
    convert [file join $work bus.v] {q[0]} a {q[1]}
} -result [list ".subckt gates vdd vss q_0_ a q_1_" \
    "xu1 a a vss vss vdd vdd q_1_ cell_and" \
    "xu2 q_1_ a vss vss vdd vdd q_0_ cell_and" ".ends gates"]

test port_order_wrong {a port missing from the given order fails} -body {
    convert [file join $work bus.v] a {q[1]}
} -returnCodes error -match glob -result {*ports given (a q\[1\]) are not those of top*}

# A routed netlist written with its power pins and physical cells
set routed [write routed.v {module top(a, y, VPWR, VGND);
  input a; output y; inout VPWR; inout VGND;
  cell_and u1 (.A(a), .B(a), .X(y), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
  cell_fill FILLER_0_1 (.VGND(VGND), .VPWR(VPWR));
  cell_diode ANTENNA_u1_A (.DIODE(a), .VGND(VGND), .VPWR(VPWR));
  cell_diode spare_diode (.VGND(VGND), .VPWR(VPWR));
endmodule
}]

test routed_netlist {supply ports drop out, physical cells get supplies only} -body {
    convert $routed
} -result [list ".subckt gates vdd vss a y" \
    "xu1 a a vss vss vdd vdd y cell_and" \
    "xFILLER_0_1 vss vdd cell_fill" \
    "xANTENNA_u1_A a vss vdd cell_diode" \
    "xspare_diode vss vss vdd cell_diode" ".ends gates"]

test routed_count {the header counts cells with and without signal apart} -body {
    convert $routed
    set in [open [file join $work out.spice]]
    set first [gets $in]
    close $in
    set first
} -result "* gates: 3 kit cells and 1 without signal of the gate netlist of top"

test supply_on_signal {a supply net on a signal pin fails} -body {
    convert [write supply_signal.v {module top(a, y, VPWR, VGND);
  input a; output y; inout VPWR; inout VGND;
  cell_and u1 (.A(a), .B(VPWR), .X(y), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
endmodule
}]
} -returnCodes error -match glob -result {*net VPWR is on power pins and on u1.B*}

test supply_swapped {a net on power and ground pins fails} -body {
    convert [write swapped.v {module top(a, y, VPWR, VGND);
  input a; output y; inout VPWR; inout VGND;
  cell_and u1 (.A(a), .B(a), .X(y), .VGND(VPWR), .VPWR(VPWR));
endmodule
}]
} -returnCodes error -match glob -result {*net VPWR is on both power and ground pins*}

test undeclared_port {a port with no direction fails} -body {
    convert [write undeclared.v {module top(a, y);
  input a;
  cell_and u1 (.A(a), .B(a), .X(y));
endmodule
}]
} -returnCodes error -match glob -result {*port y of top has no direction*}

test missing_netlist {a missing netlist fails} -body {
    convert [file join $work absent.v]
} -returnCodes error -match glob -result {*absent.v*}

test garbled_netlist {a file with no module fails} -body {
    convert [write garbled.v "cell_and u1 (.A(a)"]
} -returnCodes error -match glob -result {*no module*}

file delete -force $work
cleanupTests
