# ============================================================================
# tuner.tcl                      Tuning trials, replica tracking, tuned cutoff
# ============================================================================

source [file join [file dirname [info script]] testbench.tcl]

namespace eval tuner {
    variable period    500e-9
    variable first     5.5e-6
    variable trials    4
    variable trial_len 6
    variable lead      8
}

# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

# A sampled logic level as a bit. A level between 20 % and 80 % of the supply
# is a comparator that had not decided, which fails the run.
proc tuner::bit {level supply} {
    if {![string is double -strict $level] || ![string is double -strict $supply] || $supply <= 0} {
        error "bit: level $level or supply $supply is not a number"
    }
    if {$level > 0.8 * $supply} {return 1}
    if {$level < 0.2 * $supply} {return 0}
    error "bit: level $level V is neither low nor high on a $supply V supply"
}

# The code that the trials leave, most significant decision first. A fast
# replica keeps the bit under trial.
proc tuner::code {decisions} {
    if {![llength $decisions]} {
        error "code: no decisions"
    }
    set code 0
    foreach decision $decisions {
        if {$decision ni {0 1}} {
            error "code: decision $decision is not 0 or 1"
        }
        set code [expr {2 * $code + $decision}]
    }
    return $code
}

# Difference of the replica's unity-gain frequency from the filter node's,
# in percent of the filter's
proc tuner::tracking_pct {replica filter} {
    foreach value [list $replica $filter] {
        if {![string is double -strict $value] || $value <= 0} {
            error "tracking_pct: $value is not a positive frequency"
        }
    }
    return [expr {100.0 * ($replica / $filter - 1.0)}]
}

# Largest distance of a waveform's minimum or maximum from its rest level
proc tuner::excursion {low high rest} {
    foreach value [list $low $high $rest] {
        if {![string is double -strict $value]} {
            error "excursion: $value is not a number"
        }
    }
    if {$low > $high} {
        error "excursion: minimum $low is above maximum $high"
    }
    return [expr {max($rest - $low, $high - $rest)}]
}

# The sinks of tb::integrator_on_sinks set to the bias cell's currents, the
# gm lines ib1 and ib2 and the CMFB line ibc
proc tuner::set_sinks {text ib_gm ib_cmfb} {
    set hits 0
    foreach {line value} [list ib1 $ib_gm ib2 $ib_gm ibc $ib_cmfb] {
        incr hits [regsub -line "^(i\\S+_$line\\s+\\S+\\s+0\\s+)2\\.5u\$" $text "\\1[format %.5e $value]" text]
    }
    if {$hits != 3} {
        error "set_sinks: $hits of the three bias sinks found"
    }
    return $text
}

if {[info script] ne $::argv0} return

# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

# The filter levels, and the tuner's unless the netlist or the filter levels
# already bring it
proc tuner::levels {} {
    set text [tb::levels $tb::root]
    set in [open [tb::env SIGNOFF_NETLIST]]
    set supplied [read $in]
    close $in
    if {![regexp -line -nocase {^\.subckt\s+thesk_tune\s} $supplied]
            && ![string match *thesk_tune.spice* $text]} {
        append text ".include $tb::root/spice/thesk_tune.spice\n"
    }
    return $text
}

# Edge n of the clock, the first trial's first edge being edge 0
proc tuner::edge {n} {
    variable first
    variable period
    return [expr {$first + $n * $period}]
}

# A PWL source value from a list of {time level} steps, each step taking 3 ns
proc tuner::steps {start steps} {
    set points [list 0 $start]
    set level $start
    foreach {time next} $steps {
        lappend points [format %.4e $time] $level [format %.4e [expr {$time + 3e-9}]] $next
        set level $next
    }
    return "pwl([join $points { }])"
}

# ----------------------------------------------------------------------------
# Bias line currents
# ----------------------------------------------------------------------------
# The tuner's lines ib6 and ib7 come from the bias cell, whose current
# follows T/R over the corners, and the trials sink that current from bench
# sources switched by the enable. Each line of the drawn bias cell drives a
# copy of a gm cell's diode stack, and ib6 and ib7 are read with the tuner
# enabled once the cell has started.
proc tuner::bias_deck {} {
    set mos "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1"
    set loads ""
    for {set line 0} {$line < 8} {incr line} {
        append loads "vsense$line vdd top$line 0
xdiode${line}a mid$line line$line top$line vdd sky130_fd_pr__pfet_01v8 L=4 W=16 nf=2 $mos
xdiode${line}b line$line line$line mid$line vdd sky130_fd_pr__pfet_01v8 L=4 W=16 nf=2 $mos
"
    }
    return "* bias line currents
.include [tb::env SIGNOFF_HEADER]
.include [tb::env SIGNOFF_NETLIST]
[tb::supplies]
vpd      pd  0 0
vpdb     pdb 0 {vdd}
vrst     rst 0 0
vtune    tune  0 {vdd}
vtuneb   tuneb 0 0
xbias    vdd 0 pd pdb rst line0 line1 line2 line3 line4 line5 line6 line7 tune tuneb thesk_bias
$loads
.control
tran 20n 10u
meas tran ib_gm avg i(vsense6) from=9u to=10u
meas tran ib_cmfb avg i(vsense7) from=9u to=10u
.endc
.end
"
}

# ----------------------------------------------------------------------------
# Trials
# ----------------------------------------------------------------------------
# The tuner runs alone, driven as the sequencer drives it: in each trial of
# six edges one cycle of reset, four of integration, the comparator's clock
# on the sixth edge and the decision taken on the next. The bench keeps each
# decision on a capacitor sampled, through a buffer that does not load fast,
# just before that edge, and drives the code bits from them through kit
# buffers. The enable and the bias lines rise eight cycles before the first
# trial, as the sequencer's tune does: ibg takes about 1.5 us to come down
# from vdd on a plain sink, and a first trial that started with the enable
# would integrate on a replica at a fraction of its Gm.
proc tuner::trials_deck {ib_gm ib_cmfb} {
    variable trials
    variable trial_len
    variable period
    variable lead
    set last [edge [expr {$trials * $trial_len}]]
    set stop [expr {$last + 2.5e-6}]

    set on   [steps 0 [list [edge -$lead] {{vdd}} $last 0]]
    set rst  {}
    set clk  {}
    for {set trial 0} {$trial < $trials} {incr trial} {
        set start [expr {$trial * $trial_len}]
        lappend rst [edge [expr {$start + 1}]] 0 [edge [expr {$start + $trial_len}]] {{vdd}}
        lappend clk [edge [expr {$start + $trial_len - 1}]] {{vdd}} [edge [expr {$start + $trial_len}]] 0
    }
    set rst [steps {{vdd}} $rst]
    set clk [steps 0 $clk]

    set bits ""
    for {set trial 0} {$trial < $trials} {incr trial} {
        set bit [expr {$trials - 1 - $trial}]
        set set_at  [edge [expr {$trial * $trial_len}]]
        set kept_at [edge [expr {($trial + 1) * $trial_len}]]
        set window  [steps 0 [list [expr {$kept_at - 30e-9}] 1 [expr {$kept_at - 8e-9}] 0]]
        append bits [format "%-8s %-8s 0 %s\n" vwin$bit win$bit $window]
        append bits [format "%-8s fast_copy held%s win%s 0 hold\n" s$bit $bit $bit]
        append bits [format "%-8s held%s  0 1p\n" chold$bit $bit]
        append bits "btrial$bit t${bit}_src 0 v = (time < $set_at) ? 0 : ((time < $kept_at) ? v(vddio) : ((v(held$bit) > 0.5 * v(vddio)) ? v(vddio) : 0))\n"
        append bits [format "%-8s %-7s 0 0 vddio vddio t%s sky130_fd_sc_hd__buf_1\n" xbuf_t$bit t${bit}_src $bit]
    }

    set saves "v(fast) v(vcm) v(xtune.nodep) v(xtune.noden) v(xtune.refp) v(xtune.refn) v(xtune.vrefp) v(xtune.vrefn) i(vddt)"
    for {set bit 0} {$bit < $trials} {incr bit} {append saves " v(held$bit) v(t$bit)"}

    set measures ""
    for {set trial 0} {$trial < $trials} {incr trial} {
        set bit [expr {$trials - 1 - $trial}]
        set decide [edge [expr {$trial * $trial_len + $trial_len - 1}]]
        set kept   [edge [expr {($trial + 1) * $trial_len}]]
        append measures "meas tran node$trial find vnode at=[format %.4e $decide]
meas tran ref$trial find vref at=[format %.4e $decide]
meas tran decision$trial find v(held$bit) at=[format %.4e [expr {$kept + 0.1e-6}]]
"
    }
    set idle_from [expr {$last + 1.5e-6}]
    foreach {name from to} [list on [edge -$lead] [edge 0] trials [edge 0] $last off $last $stop] {
        append measures "meas tran vcm_${name}_low min v(vcm) from=[format %.4e $from] to=[format %.4e $to]
meas tran vcm_${name}_high max v(vcm) from=[format %.4e $from] to=[format %.4e $to]
"
    }
    append measures "meas tran vref_in find vin at=[format %.4e [edge [expr {$trial_len - 1}]]]
meas tran idd_off avg i(vddt) from=[format %.4e $idle_from] to=[format %.4e $stop]
"
    for {set bit 0} {$bit < $trials} {incr bit} {
        append measures "meas tran final$bit find v(t$bit) at=[format %.4e [expr {$stop - 10e-9}]]\n"
    }

    return "* tuning trials of the tuner alone
.include [tb::env SIGNOFF_HEADER]
.include [tb::env SIGNOFF_NETLIST]
[levels]
* ----------------------------------------------------------------------------
* Supplies, references and the bias lines
* ----------------------------------------------------------------------------
* The tuner has a supply of its own, so that its current is read alone. The
* bias lines sink the bias cell's current while the tuner is enabled.
[tb::supplies]
vddt     vddt    vdd 0
gibg     ibg     0 on 0 {[format %.5e $ib_gm]/vdd}
gibc     ibc     0 on 0 {[format %.5e $ib_cmfb]/vdd}

* ----------------------------------------------------------------------------
* Sequencer drive through kit cells
* ----------------------------------------------------------------------------
* rstb is taken after rst, as in the core, so that the reset cell's charge
* dummies take up what its vcm switches release.
von      on_src  0 $on
vrst     rst_src 0 $rst
vclk     clk_src 0 $clk
xbuf_on  on_src  0 0 vddio vddio on   sky130_fd_sc_hd__buf_2
xinv_on  on_src  0 0 vddio vddio onb  sky130_fd_sc_hd__inv_2
xinv_rsa rst_src 0 0 vddio vddio rst_mid sky130_fd_sc_hd__inv_2
xinv_rsb rst_mid 0 0 vddio vddio rst     sky130_fd_sc_hd__inv_2
xinv_rsc rst     0 0 vddio vddio rstb    sky130_fd_sc_hd__inv_2
xbuf_clk clk_src 0 0 vddio vddio clk  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Successive approximation, most significant bit first
* ----------------------------------------------------------------------------
.model hold sw vt=0.5 vh=0.1 ron=1k roff=1e12
efast    fast_copy 0 fast 0 1
${bits}
* ----------------------------------------------------------------------------
* Tuner and its load
* ----------------------------------------------------------------------------
xtune    vddt 0 vcm ibg ibc on onb rst rstb clk [tb::trim_pins] fast thesk_tune
cfast    fast 0 5f

.save $saves
.control
option reltol=1e-4
tran 1n [format %.4e $stop] 0 1n
let vnode = v(xtune.nodep) - v(xtune.noden)
let vref  = v(xtune.refp) - v(xtune.refn)
let vin   = v(xtune.vrefp) - v(xtune.vrefn)
$measures.endc
.end
"
}

# ----------------------------------------------------------------------------
# Replica against the filter node
# ----------------------------------------------------------------------------
# Unity-gain frequencies at the code, each node driven by its own cell. The
# filter node is the drawn first integrator loaded by the drawn second one,
# whose outputs are held at the common mode. The replica carries the
# comparator's inputs and gets back the half step of 0.5 pF that its bank
# lacks, so the two should agree.
proc tuner::tracking_deck {code ib_gm ib_cmfb} {
    return "* replica and filter node at code $code
.include [tb::env SIGNOFF_HEADER]
.include [tb::env SIGNOFF_NETLIST]
[levels]
* ----------------------------------------------------------------------------
* Supplies, references and a differential input on both nodes
* ----------------------------------------------------------------------------
[tb::supplies]
[tb::input_source]
rin_p    inp_src inap 1k
rin_n    inn_src inan 1k
rfb_p    vcm_src inbp 1k
rfb_n    vcm_src inbn 1k
rrep_p   inp_src repp 1k
rrep_n   inn_src repn 1k

* ----------------------------------------------------------------------------
* Trim code and control through kit cells
* ----------------------------------------------------------------------------
[tb::running_controls $code]

* ----------------------------------------------------------------------------
* Filter node on sinks at the bias cell's currents
* ----------------------------------------------------------------------------
[set_sinks [tb::integrator_on_sinks dut thesk_integ_a {vdd 0 inap inan inbp inbn v1p v1n vcm cm cm}] $ib_gm $ib_cmfb]
[set_sinks [tb::integrator_on_sinks next thesk_integ_b {vdd 0 v1p v1n hold_p hold_n hold_p hold_n vcm nextcm nextcm}] $ib_gm $ib_cmfb]
vhold_p  hold_p vcm_src 0
vhold_n  hold_n vcm_src 0
cw_v1p   v1p 0 60f
cw_v1n   v1n 0 60f

* ----------------------------------------------------------------------------
* Replica node with the comparator's inputs and the half step
* ----------------------------------------------------------------------------
irep_g   rep_g  0 [format %.5e $ib_gm]
irep_c   rep_c  0 [format %.5e $ib_cmfb]
xrep     vdd 0 repp repn nodep noden vcm rep_g rep_c pdb pd rst rstb [tb::trim_pins] thesk_tune_node
vrefp    kp vcm_src 0.126
vrefn    vcm_src kn 0.126
xcomp    vdd 0 nodep noden kp kn 0 decp decn 0 thesk_comp
xhalf_p  nodep 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
xhalf_n  noden 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1

.control
ac dec 200 10k 1meg
let hfilter  = db(v(v1p) - v(v1n))
let hreplica = db(v(nodep) - v(noden))
meas ac fu_filter when hfilter=0 fall=1
meas ac fu_replica when hreplica=0 fall=1
.endc
.end
"
}

# ----------------------------------------------------------------------------
# Filter at the tuned code
# ----------------------------------------------------------------------------
proc tuner::cutoff_deck {code} {
    return "* filter cutoff at the tuned code $code
.include [tb::env SIGNOFF_HEADER]
.include [tb::env SIGNOFF_NETLIST]
[levels][tb::fixture -code $code]
.control
[tb::ac_control $code]
.endc
.end
"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
set dir [tb::env SIGNOFF_DIR]
set log_bias [tb::ngspice [tb::write [file join $dir bias.sp] [tuner::bias_deck]]]
set ib_gm   [tb::value $log_bias ib_gm]
set ib_cmfb [tb::value $log_bias ib_cmfb]
foreach current [list $ib_gm $ib_cmfb] {
    if {$current < 1e-6 || $current > 5e-6} {
        error "a bias line carries [expr {$current * 1e6}] uA; the bias cell has not started"
    }
}
set log [tb::ngspice [tb::write [file join $dir trials.sp] [tuner::trials_deck $ib_gm $ib_cmfb]]]

set supply [tb::env SIGNOFF_VDD]
set decisions {}
for {set trial 0} {$trial < $tuner::trials} {incr trial} {
    lappend decisions [tuner::bit [tb::value $log decision$trial] $supply]
}
set code [tuner::code $decisions]

# the code the bench drove after the last trial must be the decisions' code
set driven {}
for {set bit [expr {$tuner::trials - 1}]} {$bit >= 0} {incr bit -1} {
    lappend driven [tuner::bit [tb::value $log final$bit] $supply]
}
if {[tuner::code $driven] != $code} {
    error "the trial code lines end at [tuner::code $driven], the decisions give $code"
}

set log_tracking [tb::ngspice [tb::write [file join $dir tracking.sp] [tuner::tracking_deck $code $ib_gm $ib_cmfb]]]
set fu_filter  [tb::value $log_tracking fu_filter]
set fu_replica [tb::value $log_tracking fu_replica]

set log_cutoff [tb::ngspice [tb::write [file join $dir cutoff.sp] [tuner::cutoff_deck $code]]]

puts "flip_code = $code"
puts [format "tracking_pct = %.3g" [tuner::tracking_pct $fu_replica $fu_filter]]
puts [format "tuned_fc_khz = %.4g" [expr {[tb::value $log_cutoff fc$code] / 1e3}]]
puts [format "tuned_q = %.4g" [tb::value $log_cutoff q$code]]
puts [format "filter_fu_khz = %.4g" [expr {$fu_filter / 1e3}]]
puts [format "replica_fu_khz = %.4g" [expr {$fu_replica / 1e3}]]
puts [format "vref_mv = %.4g" [expr {[tb::value $log vref_in] * 1e3}]]
puts [format "ib_gm_ua = %.4g" [expr {$ib_gm * 1e6}]]
for {set trial 0} {$trial < $tuner::trials} {incr trial} {
    set margin [expr {([tb::value $log node$trial] - [tb::value $log ref$trial]) * 1e3}]
    puts [format "margin${trial}_mv = %.4g" $margin]
}
puts [format "off_current_ua = %.4g" [expr {-[tb::value $log idd_off] * 1e6}]]
foreach phase {on trials off} {
    set excursion [tuner::excursion [tb::value $log vcm_${phase}_low] [tb::value $log vcm_${phase}_high] 0.6]
    puts [format "vcm_${phase}_mv = %.3g" [expr {$excursion * 1e3}]]
}
