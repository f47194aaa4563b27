# ============================================================================
# testbench.tcl                  Shared fixture, trim search and ngspice runs
# ============================================================================

namespace eval tb {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # nominal trim code, the width of the code and the cutoff the search aims at
    variable code_nominal 6
    variable code_bits    4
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
    foreach level {thesk_integ_a thesk_integ_b thesk_tune thesk_core} {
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
    variable code_bits
    set levels {}
    for {set bit 0} {$bit < $code_bits} {incr bit} {
        lappend levels [expr {(($code >> $bit) & 1) ? $high : 0}]
    }
    return $levels
}

# Trim code lines driven through kit buffers from vddio
proc tb::trim_inputs {code} {
    set sources ""
    set buffers ""
    foreach level [code_levels $code] bit [trim_pins] {
        append sources [format "%-8s %-7s 0 %s\n" v$bit ${bit}_src $level]
        append buffers [format "%-8s %-7s 0 0 vddio vddio %s sky130_fd_sc_hd__buf_1\n" \
            xbuf_$bit ${bit}_src $bit]
    }
    return [string trimright "$sources$buffers" \n]
}

# Trim pin names, t0 first
proc tb::trim_pins {} {
    variable code_bits
    set pins {}
    for {set bit 0} {$bit < $code_bits} {incr bit} {lappend pins t$bit}
    return $pins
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

# Delay, edges, width and period of a clock source, in ns: the first rising
# edge half a period in, with 3 ns edges
proc tb::clock_pulse {frequency} {
    set period [expr {1e9 / $frequency}]
    set half [expr {$period / 2}]
    return [format "%gn 3n 3n %gn %gn" $half [expr {$half - 3}] $period]
}

# PD's release 5 ns after the third rising edge of a clock_pulse clock, so
# that the synchroniser waits its longest
proc tb::late_release {frequency} {
    return [expr {2.5 / $frequency + 5e-9}]
}

# Core and bench-driver supplies, and the vcm pin behind 10 kOhm from vcm_src
proc tb::supplies {{supply {{vdd}}} {io {{vdd}}}} {
    return "vdd      vdd     0 $supply
vddio    vddio   0 $io
vcmref   vcm_src 0 0.6
rvcm     vcm_src vcm 10k"
}

# The differential source in_dm, which drives inp_src and inn_src about
# vcm_src
proc tb::input_source {{value {dc 0 ac 1}}} {
    return "vin_dm   in_dm   0 $value
ein_p    inp_src vcm_src in_dm 0  0.5
ein_n    inn_src vcm_src in_dm 0 -0.5"
}

# Instance x$NAME of an integrator block CELL whose three bias inputs sink
# the bias cell's nominal 2.5 uA, so that a row judges the block apart from
# the bias cell; NETS are its nets from inap to cmc
proc tb::integrator_on_sinks {name cell nets} {
    set text ""
    foreach line {ib1 ib2 ibc} {
        append text [format "%-8s %-8s 0 2.5u\n" i${name}_$line ${name}_$line]
    }
    append text "x$name $nets\n+ ${name}_ib1 ${name}_ib2 ${name}_ibc pd pdb rst rstb [trim_pins] $cell"
    return $text
}

# The fixture around thesk_core. Options:
#   -code N        trim code (default code_nominal, 6)
#   -input SPEC    value of the differential input source (default "dc 0 ac 1")
#   -pd SPEC       PD source value (default: low)
#   -rst SPEC      RST source value (default: low); "sequencer" lets the
#                  co-simulated sequencer drive RST from PD and the clock,
#                  and "gates" its synthesised kit cells
#   -supply SPEC   core supply value (default {vdd})
#   -io SPEC       bench driver supply value (default {vdd})
#   -auto SPEC     AUTO source value (default: low); the tuner acts only with
#                  the sequencer, and is held off and in reset otherwise
#   -clock HZ      sequencer clock frequency (default 2 MHz)
#   -sequencer NET supply net of the sequencer and its buffers (default vdd)
proc tb::fixture {args} {
    variable code_nominal
    array set opt {-input {dc 0 ac 1} -pd 0 -rst 0 -supply {{vdd}} -io {{vdd}} -auto 0
        -clock 2e6 -sequencer vdd}
    set opt(-code) $code_nominal
    array set opt $args
    set text "
* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* The bench drivers run from their own supply, so that vdd carries only the
* macro's current.
[supplies $opt(-supply) $opt(-io)]

* ----------------------------------------------------------------------------
* Differential input, 1 kOhm a side
* ----------------------------------------------------------------------------
[input_source $opt(-input)]
rin_p    inp_src inp 1k
rin_n    inn_src inn 1k

* ----------------------------------------------------------------------------
* Trim code and control through kit buffers
* ----------------------------------------------------------------------------
[trim_inputs $opt(-code)]
vpd      pd_src  0 $opt(-pd)
rpd      pd_src  pd_in 1k
xbuf_pd  pd_in   0 0 vddio vddio pd sky130_fd_sc_hd__buf_2
vauto    auto_src 0 $opt(-auto)
xbuf_aut auto_src 0 0 vddio vddio auto sky130_fd_sc_hd__buf_1
"
    if {$opt(-rst) in {sequencer gates}} {
        set sequencer [expr {$opt(-rst) eq "gates" ? "thesk_seq_gates_io" : "thesk_seq_io"}]
        append text "
* ----------------------------------------------------------------------------
* Wake-up sequencer on its clock
* ----------------------------------------------------------------------------
vclk     clk_src 0 pulse(0 {vdd} [clock_pulse $opt(-clock)])
rclk     clk_src clk 1k
xseq     $opt(-sequencer) 0 clk pd_in auto fast rst ready tune trst tclk
+ tuned0 tuned1 tuned2 tuned3 $sequencer
cready   ready   0 20f
"
    } else {
        append text "
vrst     rst_src 0 $opt(-rst)
rrst     rst_src rst_in 1k
xbuf_rst rst_in  0 0 vddio vddio rst sky130_fd_sc_hd__buf_2

* tuner off and its node in reset, as the sequencer leaves them with AUTO low
vtune    tune    0 0
vtrst    trst    0 {vdd}
vtclk    tclk    0 0
vtuned0  tuned0  0 0
vtuned1  tuned1  0 0
vtuned2  tuned2  0 0
vtuned3  tuned3  0 0
"
    }
    append text "
* ----------------------------------------------------------------------------
* Macro and its loads
* ----------------------------------------------------------------------------
xcore    vdd 0 inp inn outp outn vcm pd rst auto tuned0 tuned1 tuned2 tuned3
+ code0 code1 code2 code3 tune trst tclk fast [trim_pins] thesk_core
cload_p  outp 0 1p
cload_n  outn 0 1p
cfast    fast 0 20f
ccode0   code0 0 20f
ccode1   code1 0 20f
ccode2   code2 0 20f
ccode3   code3 0 20f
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
proc tb::ac_control {code {stop 1meg}} {
    return "\n[code_alters $code][ac_measures $code $stop]"
}

# The trim sources set to a code, at 1.8 V
proc tb::code_alters {code} {
    set text ""
    foreach level [code_levels $code 1.8] pin [trim_pins] {
        append text "alter v$pin dc=$level\n"
    }
    return $text
}

proc tb::ac_measures {id stop} {
    return "ac dec 100 1k $stop
let hdb$id = db(v(outp)-v(outn))
let hph$id = cph(v(outp)-v(outn))*180/pi
meas ac gain$id find hdb$id at=1k
let rel$id = hdb$id - gain$id
meas ac fc$id when rel$id=-3.0103
meas ac fp$id when hph$id=-90
meas ac hp$id find hdb$id at=fp$id
let q$id = 10^((hp$id - gain$id)/20)
print gain$id fc$id fp$id q$id
"
}

# One trial of the search at the code held in const.trial: the trim sources
# are set from its bits, and its cutoff goes into const.fc_trial.
proc tb::search_trial {} {
    variable code_bits
    set text ""
    set bit 0
    foreach pin [trim_pins] {
        set weight [expr {1 << $bit}]
        append text "let const.level = 1.8 * (floor(const.trial / $weight) - 2 * floor(const.trial / [expr {2 * $weight}]))
alter v$pin dc = const.level
"
        incr bit
    }
    append text "ac dec 100 1k 1meg
let hdbt = db(v(outp)-v(outn))
meas ac gaint find hdbt at=1k
let relt = hdbt - gaint
meas ac fct when relt=-3.0103
let const.fc_trial = fct
echo trial = \$&const.trial fc = \$&const.fc_trial
"
    return $text
}

# The cutoff falls as the code rises, so the code nearest the target is
# found by bisection: the bracket [lo, hi] keeps fc(lo) above the target and
# fc(hi) below it, and each trial halves it. An end of the range that no
# trial reached is tried at the close, so a part beyond the range ends on
# that end.
proc tb::trim_search {dir} {
    variable root
    variable fc_target
    variable code_bits
    set top [expr {(1 << $code_bits) - 1}]
    set header [header_at [env SIGNOFF_HEADER] 27 1.8 [file join $dir search_header.spice]]
    set trial [search_trial]
    set deck "* trim search at 27 C and 1.8 V, by bisection
.include $header
.include [env SIGNOFF_NETLIST]
[levels $root][fixture]
.control
setplot const
let lo = 0
let hi = $top
let fc_lo = -1
let fc_hi = -1
let trial = 0
let fc_trial = 0
let level = 0
while const.hi - const.lo > 1
let const.trial = floor((const.lo + const.hi) / 2)
$trial
if const.fc_trial > $fc_target
let const.lo = const.trial
let const.fc_lo = const.fc_trial
else
let const.hi = const.trial
let const.fc_hi = const.fc_trial
end
end
if const.fc_lo < 0
let const.trial = const.lo
$trial
let const.fc_lo = const.fc_trial
end
if const.fc_hi < 0
let const.trial = const.hi
$trial
let const.fc_hi = const.fc_trial
end
let code_lo = const.lo
let code_hi = const.hi
let search_fc_lo = const.fc_lo
let search_fc_hi = const.fc_hi
print code_lo code_hi search_fc_lo search_fc_hi
.endc
.end
"
    set log [ngspice [write [file join $dir search.sp] $deck]]
    set lo [expr {int(round([value $log code_lo]))}]
    set hi [expr {int(round([value $log code_hi]))}]
    set fc_lo [value $log search_fc_lo]
    set fc_hi [value $log search_fc_hi]
    return [nearest_code $lo $fc_lo $hi $fc_hi $fc_target]
}

# Of two neighbouring codes, the one whose cutoff is nearer the target
proc tb::nearest_code {lo fc_lo hi fc_hi target} {
    if {abs($fc_lo - $target) <= abs($fc_hi - $target)} {return $lo}
    return $hi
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


# ----------------------------------------------------------------------------
# Wake-up records
# ----------------------------------------------------------------------------
# Columns of a wrdata file with a single time scale, as lists: time first.
# An unreadable line, a wrong column count or a record that stops short of
# STOP fails.
proc tb::read_columns {path count stop} {
    set in [open $path]
    set text [read $in]
    close $in
    set columns [lrepeat $count {}]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != $count || ![string is double -strict [lindex $line 0]]} {
            error "unreadable line in $path: $line"
        }
        for {set column 0} {$column < $count} {incr column} {
            lset columns $column end+1 [lindex $line $column]
        }
    }
    if {![llength [lindex $columns 0]] || [lindex $columns 0 end] < $stop * 0.999} {
        error "the transient record in $path ends before $stop s"
    }
    return $columns
}

# Mean output over the SETTLE window before END
proc tb::settled_mean {times outputs end settle} {
    set sum 0.0
    set count 0
    foreach time $times output $outputs {
        if {$time > $end - $settle && $time <= $end} {
            set sum [expr {$sum + $output}]
            incr count
        }
    }
    if {$count == 0} {
        error "no samples before $end s"
    }
    return [expr {$sum / $count}]
}

# READY's first rise after RELEASE in us, the samples outside the BAND from
# that rise to END, and the settled output
proc tb::wake_phase {times outputs readys release end settle band vdd} {
    set target [settled_mean $times $outputs $end $settle]
    set rise ""
    set exits 0
    foreach time $times output $outputs ready $readys {
        if {$time <= $release || $time > $end} continue
        if {$rise eq "" && $ready > 0.5 * $vdd} {
            set rise $time
        }
        if {$rise ne "" && abs($output - $target) > $band * abs($target)} {
            incr exits
        }
    }
    if {$rise eq ""} {
        error "READY never rose after the release at $release s"
    }
    return [list [expr {($rise - $release) * 1e6}] $exits $target]
}

# ----------------------------------------------------------------------------
# Supply currents
# ----------------------------------------------------------------------------
# The routed sequencer's flip-flops lose counts at the default tolerance and
# at reltol 1e-4, and with the analog core beside them at reltol 1e-5 a run
# takes over half an hour. The current is therefore taken in two runs: the
# macro with the co-simulated sequencer off its supply, averaged over the
# last 5 us of 30 us (10 us in power-down), and the routed gates with their
# kit buffers alone at reltol 1e-5, loaded by the core's control inputs,
# averaged over three periods of CLK at 2 MHz. The gates count through the
# wake-up on a 20 MHz clock before CLK drops to 2 MHz, so that they reach
# READY's state in a tenth of the time, and running they must switch RST
# and READY on the 12th and 44th edges after PD's release, so a lost count
# fails the bench. In power-down they must hold RST high and READY low.
# FIGURE is the sum, in uA.
proc tb::supply_current {dir figure running} {
    variable root
    if {$running} {
        set pd {pwl(0 {vdd} 1u {vdd} 1.005u 0)}
        set stop 30
    } else {
        set pd {{vdd}}
        set stop 10
    }
    set deck "* macro current with the sequencer off its supply
.include [env SIGNOFF_HEADER]
.include [env SIGNOFF_NETLIST]
[levels $root][sequencer $root]
[fixture -pd $pd -rst sequencer -sequencer vddio]
[current_control $stop [expr {$stop - 5}]u 0]"
    set macro [ngspice [write [file join $dir macro.sp] $deck]]

    # 20 MHz until 2.8 us, then 2 MHz; PD released between fast edges, and
    # the current averaged from the second slow period on
    set release 0.0875e-6
    set rises {}
    for {set edge 0} {$edge < 56} {incr edge} {
        lappend rises [expr {($edge + 0.5) * 50e-9}] 25e-9
    }
    set gates_stop 5e-6
    for {set time 3.05e-6} {$time < $gates_stop} {set time [expr {$time + 500e-9}]} {
        lappend rises $time 250e-9
    }
    set points {0 0}
    foreach {rise half} $rises {
        lappend points [format %.4e $rise] 0 [format %.4e [expr {$rise + 3e-9}]] {{vdd}} \
            [format %.4e [expr {$rise + $half}]] {{vdd}} [format %.4e [expr {$rise + $half + 3e-9}]] 0
    }
    set gates_pd [expr {$running ? "pwl(0 {vdd} $release {vdd} [expr {$release + 5e-9}] 0)" : {{vdd}}}]
    set deck "* routed sequencer gates and their buffers alone
.include [env SIGNOFF_HEADER]
.include [env SIGNOFF_NETLIST]
[sequencer_gates $root]
[supplies]
vclk     clk_src 0 pwl([join $points { }])
rclk     clk_src clk 1k
vpd      pd_src  0 $gates_pd
rpd      pd_src  pd_in 1k
vauto    auto_src 0 0
xbuf_aut auto_src 0 0 vddio vddio auto sky130_fd_sc_hd__buf_1
xseq     vdd 0 clk pd_in auto 0 rst ready tune trst tclk code0 code1 code2 code3
+ thesk_seq_gates_io

* loads as in thesk_core
xrst     rst   0 0 vddio vddio rst_load   sky130_fd_sc_hd__inv_2
xtune    tune  0 0 vddio vddio tune_load  sky130_fd_sc_hd__inv_2
xtrst    trst  0 0 vddio vddio trst_load  sky130_fd_sc_hd__inv_2
xtclk    tclk  0 0 vddio vddio tclk_load  sky130_fd_sc_hd__buf_1
[join [lmap bit {0 1 2 3} {format "xcode%s   0 code%s 0 0 0 vddio vddio code%s_load sky130_fd_sc_hd__mux2_1" $bit $bit $bit}] \n]
cready   ready 0 20f
.options reltol=1e-5
[current_control [expr {$gates_stop * 1e6}] 3.5u $running]"
    set gates [ngspice [write [file join $dir gates.sp] $deck]]

    # levels at the end, and the switching edges while running
    set high [expr {0.5 * [env SIGNOFF_VDD]}]
    foreach {name log wanted} [list rst_end $macro [expr {!$running}] ready_end $macro $running \
            rst_end $gates [expr {!$running}] ready_end $gates $running] {
        if {([value $log $name] > $high) != $wanted} {
            error "$name is [value $log $name] V at the end of a run"
        }
    }
    if {$running} {
        set after [lmap {rise half} $rises {expr {$rise > $release ? $rise : [continue]}}]
        foreach {name edge} {rst_fall 12 ready_rise 44} {
            set expected [lindex $after [expr {$edge - 1}]]
            set time [value $gates $name]
            if {$time < $expected || $time > $expected + 20e-9} {
                error "the routed gates give $name at $time s, not on edge $edge at $expected s"
            }
        }
    }
    set macro_ua [expr {-1e6 * [value $macro average]}]
    set gates_ua [expr {-1e6 * [value $gates average]}]
    puts [format "macro_ua = %.4g" $macro_ua]
    puts [format "gates_ua = %.4g" $gates_ua]
    puts [format "%s = %.4g" $figure [expr {$macro_ua + $gates_ua}]]
}

# Transient to STOP us, the supply current averaged from FROM, and RST and
# READY
proc tb::current_control {stop from events} {
    return ".save i(vdd) v(rst) v(ready)
.control
tran 50n ${stop}u
meas tran average avg i(vdd) from=$from to=${stop}u
[edge_measures $stop $events].endc
.end
"
}

# RST and READY at the end and, where the sequence runs, when they switch
proc tb::edge_measures {stop events} {
    set text "meas tran rst_end find v(rst) at=${stop}u
meas tran ready_end find v(ready) at=${stop}u
"
    if {$events} {
        append text "meas tran rst_fall when v(rst)=0.9 fall=1
meas tran ready_rise when v(ready)=0.9 rise=1
"
    }
    return $text
}
