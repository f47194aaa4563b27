# ============================================================================
# testbench.tcl                  Shared fixture, trim search and ngspice runs
# ============================================================================

namespace eval tb {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # nominal trim code and the cutoff the search aims at
    variable code_nominal 3
    variable fc_target    100e3
}

# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

# Hand-written levels above the leaf cells. Decks run by signoff get $ROOT,
# which it replaces; command benches pass the absolute root.
proc tb::levels {{root {$ROOT}}} {
    set supplied ""
    if {$root ne {$ROOT} && [info exists ::env(SIGNOFF_NETLIST)]} {
        set in [open $::env(SIGNOFF_NETLIST)]
        set supplied [read $in]
        close $in
    }
    set text ""
    foreach level {thesk_integ_a thesk_integ_b thesk_core} {
        # a drawn level comes extracted from signoff
        if {[regexp -line -nocase "^\\.subckt\\s+$level\\s" $supplied]} continue
        append text ".include $root/spice/$level.spice\n"
    }
    return $text
}

proc tb::sequencer {{root {$ROOT}}} {
    return [join [list \
        ".model thesk_seq_cosim d_cosim simulation=\"$root/build/seq/thesk_seq_cosim.so\"" \
        ".include $root/spice/thesk_seq_io.spice" ""] "\n"]
}

# The flow's synthesised netlist as kit cells, so that the flip-flops draw
# their own current
proc tb::sequencer_gates {{root {$ROOT}}} {
    return [join [list \
        ".include $root/build/gates/thesk_seq_gates.spice" \
        ".include $root/spice/thesk_seq_gates_io.spice" ""] "\n"]
}

# Bits of a trim code as supply-referred source levels
proc tb::code_levels {code {high {{vdd}}}} {
    set levels {}
    foreach bit {0 1 2} {
        lappend levels [expr {(($code >> $bit) & 1) ? $high : 0}]
    }
    return $levels
}

# Trim code lines driven through kit buffers from vddio
proc tb::trim_inputs {code} {
    lassign [code_levels $code] t0 t1 t2
    return "vt0      t0_src  0 $t0
vt1      t1_src  0 $t1
vt2      t2_src  0 $t2
xbuf_t0  t0_src  0 0 vddio vddio t0 sky130_fd_sc_hd__buf_1
xbuf_t1  t1_src  0 0 vddio vddio t1 sky130_fd_sc_hd__buf_1
xbuf_t2  t2_src  0 0 vddio vddio t2 sky130_fd_sc_hd__buf_1"
}

# Trim code, PD and RST held low, with both senses of PD and RST, for
# benches that drive blocks below thesk_core; PD may be given a source value
proc tb::running_controls {code {pd 0}} {
    return "[trim_inputs $code]
vpd      pd_src  0 $pd
xinv_pd  pd_src  0 0 vddio vddio pdb sky130_fd_sc_hd__inv_2
xbuf_pd  pd_src  0 0 vddio vddio pd  sky130_fd_sc_hd__buf_2
vrst     rst_src 0 0
xinv_rst rst_src 0 0 vddio vddio rstb sky130_fd_sc_hd__inv_2
xbuf_rst rst_src 0 0 vddio vddio rst  sky130_fd_sc_hd__buf_2"
}

# The fixture around thesk_core. Options:
#   -code N        trim code (default 3)
#   -input SPEC    value of the differential input source (default "dc 0 ac 1")
#   -pd SPEC       PD source value (default: low)
#   -rst SPEC      RST source value (default: low); "sequencer" lets the
#                  co-simulated sequencer drive RST from PD and the clock,
#                  and "gates" its synthesised kit cells
#   -supply SPEC   core supply value (default {vdd})
#   -io SPEC       bench driver supply value (default {vdd})
proc tb::fixture {args} {
    array set opt {-code 3 -input {dc 0 ac 1} -pd 0 -rst 0 -supply {{vdd}} -io {{vdd}}}
    array set opt $args
    set text "
* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* The bench drivers run from their own supply, so that vdd carries only the
* macro's current.
vdd      vdd     0 $opt(-supply)
vddio    vddio   0 $opt(-io)
vcmref   vcm_src 0 0.6
rvcm     vcm_src vcm 10k

* ----------------------------------------------------------------------------
* Differential input, 1 kOhm a side
* ----------------------------------------------------------------------------
vin_dm   in_dm   0 $opt(-input)
ein_p    inp_src vcm_src in_dm 0  0.5
ein_n    inn_src vcm_src in_dm 0 -0.5
rin_p    inp_src inp 1k
rin_n    inn_src inn 1k

* ----------------------------------------------------------------------------
* Trim code and control through kit buffers
* ----------------------------------------------------------------------------
[trim_inputs $opt(-code)]
vpd      pd_src  0 $opt(-pd)
rpd      pd_src  pd_in 1k
xbuf_pd  pd_in   0 0 vddio vddio pd sky130_fd_sc_hd__buf_2
"
    if {$opt(-rst) in {sequencer gates}} {
        set sequencer [expr {$opt(-rst) eq "gates" ? "thesk_seq_gates_io" : "thesk_seq_io"}]
        append text "
* ----------------------------------------------------------------------------
* Wake-up sequencer on a 2 MHz clock
* ----------------------------------------------------------------------------
vclk     clk_src 0 pulse(0 {vdd} 250n 3n 3n 247n 500n)
rclk     clk_src clk 1k
xseq     vdd     0 clk pd_in rst ready $sequencer
cready   ready   0 20f
"
    } else {
        append text "
vrst     rst_src 0 $opt(-rst)
rrst     rst_src rst_in 1k
xbuf_rst rst_in  0 0 vddio vddio rst sky130_fd_sc_hd__buf_2
"
    }
    append text "
* ----------------------------------------------------------------------------
* Macro and its loads
* ----------------------------------------------------------------------------
xcore    vdd 0 inp inn outp outn vcm pd rst t0 t1 t2 thesk_core
cload_p  outp 0 1p
cload_n  outn 0 1p
"
    return $text
}

# ----------------------------------------------------------------------------
# Command-bench plumbing
# ----------------------------------------------------------------------------

proc tb::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# The header with its temperature and supply replaced, for the trim search
# that runs at 27 C and 1.8 V on the corner's own process and passives.
proc tb::header_at {header temp vdd target} {
    set in [open $header]
    set text [read $in]
    close $in
    set hits [regsub -all -line {^\.temp .*$} $text ".temp $temp" text]
    incr hits [regsub -all -line {^\.param vdd=.*$} $text ".param vdd=$vdd" text]
    if {$hits < 2} {
        error "header $header has no .temp or .param vdd line to replace"
    }
    set out [open $target w]
    puts -nonewline $out $text
    close $out
    return $target
}

proc tb::write {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# Runs one deck in its folder with one thread. Any ngspice error, or a
# measure that failed, ends the bench with an error. A gmin-stepping warning
# that ngspice recovers from is not one.
proc tb::ngspice {deck} {
    set dir [file dirname $deck]
    write [file join $dir .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    set log [file rootname $deck].log
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b [file tail $deck] > [file tail $log] 2>@1} message]
    cd $here
    set in [open $log]
    set text [read $in]
    close $in
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    foreach pattern {{^Error} {^ERROR} {failed!} {timestep too small} {Simulation interrupted} {fatal error}} {
        if {[regexp -line -nocase -- $pattern $text line]} {
            error "ngspice reported a fault in $deck: [lindex [split $line \n] 0]"
        }
    }
    return $text
}

# Value of "name = number" in a log; an absent or non-numeric value fails.
proc tb::value {log name} {
    if {![regexp -line -- "^\\s*$name\\s*=\\s*(\[-+0-9.eE\]+)" $log -> value]} {
        error "no value of $name in the ngspice log"
    }
    if {![string is double -strict $value]} {
        error "value of $name is not a number: $value"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------
# A part is trimmed once at test, at 27 C and 1.8 V, so the code is searched
# on the corner's process there and reused at the corner's own supply and
# temperature. PD and RST are held low, so the filter runs in AC.
proc tb::ac_control {code} {
    lassign [code_levels $code 1.8] t0 t1 t2
    return "
alter vt0 dc=$t0
alter vt1 dc=$t1
alter vt2 dc=$t2
ac dec 100 1k 1meg
let hdb$code = db(v(outp)-v(outn))
let hph$code = cph(v(outp)-v(outn))*180/pi
meas ac gain$code find hdb$code at=1k
let rel$code = hdb$code - gain$code
meas ac fc$code when rel$code=-3.0103
meas ac fp$code when hph$code=-90
meas ac hp$code find hdb$code at=fp$code
let q$code = 10^((hp$code - gain$code)/20)
print gain$code fc$code fp$code q$code
"
}

proc tb::trim_search {dir} {
    variable root
    variable fc_target
    set header [header_at [env SIGNOFF_HEADER] 27 1.8 [file join $dir search_header.spice]]
    set deck "* trim search at 27 C and 1.8 V
.include $header
.include [env SIGNOFF_NETLIST]
[levels $root][fixture]
.control
"
    for {set code 0} {$code < 8} {incr code} {
        append deck [ac_control $code]
    }
    append deck ".endc\n.end\n"
    set log [ngspice [write [file join $dir search.sp] $deck]]

    set best -1
    set best_error 1e99
    for {set code 0} {$code < 8} {incr code} {
        set fc [value $log fc$code]
        set error [expr {abs($fc - $fc_target)}]
        if {$error < $best_error} {
            set best $code
            set best_error $error
        }
    }
    return $best
}

# ----------------------------------------------------------------------------
# Tone record
# ----------------------------------------------------------------------------
# 400 mVpp differential (0.2 V peak) at 10 kHz. PD is released at 1 us and
# the sequencer runs the wake-up as in use. The record holds 1.5 periods,
# and the last one (100 us) starts 49 us after the release, after READY.
namespace eval tb {
    variable tone_frequency 10e3
    variable tone_amplitude 0.2
    variable tone_stop      150e-6
}

proc tb::tone_deck {code saves control} {
    variable root
    variable tone_frequency
    variable tone_amplitude
    variable tone_stop
    return "* 10 kHz tone at code $code, sequencer acting
.include [env SIGNOFF_HEADER]
.include [env SIGNOFF_NETLIST]
[levels $root][sequencer $root]
[fixture -code $code -input "sin(0 $tone_amplitude $tone_frequency)" \
    -pd "pwl(0 {vdd} 1u {vdd} 1.005u 0)" -rst sequencer]
.options fourgridsize=4096
.save $saves
.control
tran 20n $tone_stop 0 20n
meas tran ready_end find v(ready) at=[expr {$tone_stop - 1e-6}]
$control
.endc
.end
"
}

