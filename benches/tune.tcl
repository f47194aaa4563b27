# ============================================================================
# tune.tcl                       Wake-up with AUTO high, tuned cutoff
# ============================================================================

source [file join [file dirname [info script]] testbench.tcl]

# READY rises near 23 us, and the record runs to the plotted 40 us.
set stop    40e-6
set settle  3e-6
set band    0.01

set dir  [tb::env SIGNOFF_DIR]
set vdd  [tb::env SIGNOFF_VDD]
set data [file join $dir tune.txt]

# The crossings run other clocks through a corner parameter.
set clock 2e6
if {[info exists ::env(SIGNOFF_CLK_MHZ)]} {
    set clock [expr {$::env(SIGNOFF_CLK_MHZ) * 1e6}]
}
set target [expr {$clock / 20}]

set release [tb::late_release $clock]
set pd_end  [expr {$release + 5e-9}]

# ----------------------------------------------------------------------------
# Wake-up through the sequencer with AUTO high
# ----------------------------------------------------------------------------
set columns {vout ready rst code0 code1 code2 code3 trst tclk fast}
set deck "* wake-up with AUTO high, 200 mV differential DC input
.include [tb::env SIGNOFF_HEADER]
.include [tb::env SIGNOFF_NETLIST]
[tb::levels $tb::root][tb::sequencer $tb::root]
[tb::fixture -auto {{vdd}} -input {dc 0.2} -rst sequencer -clock $clock \
    -pd "pwl(0 {vdd} $release {vdd} $pd_end 0)"]
.save v(outp) v(outn) v(ready) v(rst) v(code0) v(code1) v(code2) v(code3)
+ v(trst) v(tclk) v(fast) v(vcm)
.control
tran 20n $stop 0 20n
meas tran vcm_high max v(vcm) from=$release to=$stop
meas tran vcm_low min v(vcm) from=$release to=$stop
set wr_singlescale
let vout = v(outp)-v(outn)
wrdata $data vout v(ready) v(rst) v(code0) v(code1) v(code2) v(code3) v(trst) v(tclk) v(fast)
.endc
.end
"
set log [tb::ngspice [tb::write [file join $dir tune.sp] $deck]]
set vcm_step [expr {max(abs([tb::value $log vcm_high] - 0.6), abs([tb::value $log vcm_low] - 0.6))}]

set record [tb::read_columns $data [expr {[llength $columns] + 1}] $stop]
set times [lindex $record 0]
foreach name $columns values [lrange $record 1 end] {
    set trace($name) $values
}

lassign [tb::wake_phase $times $trace(vout) $trace(ready) $release $stop $settle $band $vdd] \
    wake late final

# The tuned code as CODE[3:0] shows it once READY is high, read at the end.
set code 0
for {set bit 0} {$bit < $tb::code_bits} {incr bit} {
    if {[lindex $trace(code$bit) end] > 0.5 * $vdd} {
        incr code [expr {1 << $bit}]
    }
}

# RST's fall after the release frees the integrators.
set rst_fall ""
foreach time $times level $trace(rst) {
    if {$time > $release + 1e-6 && $level < 0.5 * $vdd} {
        set rst_fall $time
        break
    }
}
if {$rst_fall eq ""} {
    error "RST never fell after the release"
}

# ----------------------------------------------------------------------------
# Cutoff and Q at the tuned code
# ----------------------------------------------------------------------------
# The banks see the same lines through AUTO's multiplexer, so TRIM set to the
# tuned code with AUTO low gives the same filter in AC.
set deck "* cutoff and Q at the tuned code $code
.include [tb::env SIGNOFF_HEADER]
.include [tb::env SIGNOFF_NETLIST]
[tb::levels $tb::root][tb::fixture -code $code]
.control
[tb::ac_control $code]
.endc
.end
"
set log [tb::ngspice [tb::write [file join $dir tune_ac.sp] $deck]]
set fc [expr {[tb::value $log fc$code] / 1e3}]
set q  [tb::value $log q$code]

# ----------------------------------------------------------------------------
# Tuner current after its last trial
# ----------------------------------------------------------------------------
# The tuner runs from a supply of its own, with the bias awake and the
# sequencer's state after the last trial: tune low, the replica in reset, the
# comparator's clock low. Its tuner lines sink from the same supply, so their
# leakage is counted.
set deck "* tuner current after its last trial
.include [tb::env SIGNOFF_HEADER]
.include [tb::env SIGNOFF_NETLIST]
[tb::levels $tb::root]
[tb::supplies]
vtuner   vtuner  0 {vdd}
[tb::running_controls $tb::code_nominal]
vtune    tune_src 0 0
xinv_tun tune_src 0 0 vddio vddio tuneb sky130_fd_sc_hd__inv_2
xbuf_tun tune_src 0 0 vddio vddio tune  sky130_fd_sc_hd__buf_2
vtrst    trst_src 0 {vdd}
xinv_trs trst_src 0 0 vddio vddio trstb sky130_fd_sc_hd__inv_2
xbuf_trs trst_src 0 0 vddio vddio trst  sky130_fd_sc_hd__buf_2
vtclk    tclk_src 0 0
xbuf_tcl tclk_src 0 0 vddio vddio tclk  sky130_fd_sc_hd__buf_1
xbias    vdd 0 pd pdb rst ib_unused0 ib_unused1 ib_unused2 ib_unused3 ib_unused4
+ ib_unused5 ib_tune ib_tune_cmfb tune tuneb thesk_bias
xtune    vtuner 0 vcm ib_tune ib_tune_cmfb tune tuneb trst trstb tclk
+ [tb::trim_pins] fast thesk_tune
cfast    fast 0 20f
[join [lmap line {0 1 2 3 4 5} {format "rload%s   ib_unused%s vdd 100k" $line $line}] \n]
.save i(vtuner)
.control
tran 10n 12u 0 50n
meas tran tuner_current avg i(vtuner) from=8u to=12u
.endc
.end
"
set log [tb::ngspice [tb::write [file join $dir tune_off.sp] $deck]]
set current [expr {-[tb::value $log tuner_current] * 1e6}]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
puts "tuned_code = $code"
puts [format "rst_fall_us = %.3f" [expr {($rst_fall - $release) * 1e6}]]
puts [format "wake_us = %.3f" $wake]
puts [format "final_mv = %.2f" [expr {$final * 1e3}]]
puts "late_samples = $late"
puts [format "vcm_mv = %.4g" [expr {$vcm_step * 1e3}]]
puts [format "clock_mhz = %.4g" [expr {$clock / 1e6}]]
puts [format "fc_khz = %.4g" $fc]
puts [format "fc_clock_error_pct = %.4g" [expr {($fc * 1e3 / $target - 1) * 100}]]
puts [format "q = %.4g" $q]
puts [format "tune_current_ua = %.4g" $current]
