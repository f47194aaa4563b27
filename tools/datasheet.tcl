# ============================================================================
# datasheet.tcl                  Writes the Thesk datasheet from a run
# ============================================================================
# Usage: tclsh tools/datasheet.tcl -run TEXT RUN_FOLDER CROSSINGS OUT
#   RUN_FOLDER  folder of signoff run signoff/thesk.toml (build/signoff/thesk)
#   CROSSINGS   doc/crossings.rst, the report of make crossings
#   TEXT        names the run, for example its commit and date

package require json
source [file join [file dirname [info script]] figures.tcl]

namespace eval datasheet {
    variable root    [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable drawn {
        thesk_integ_a {gm1, gm2, CMFB A, banks and reset of V1}
        thesk_integ_b {gm4, gm3, CMFB B, banks and reset of OUT}
        thesk_bias    {constant-gm bias with start-up}
    }
}

proc datasheet::fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

# "name = number" lines of a bench's command log
proc datasheet::printed {path} {
    set figures [dict create]
    foreach line [split [figures::slurp $path] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$path prints $name = $value, which is not a number"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Every value printed under NAME in a bench's command log, in order
proc datasheet::printed_all {path name} {
    set values {}
    foreach line [split [figures::slurp $path] \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            if {![string is double -strict $value]} {
                error "$path prints $name = $value, which is not a number"
            }
            lappend values $value
        }
    }
    if {![llength $values]} {
        error "$path prints no $name"
    }
    return $values
}

proc datasheet::figure {figures name path} {
    if {![dict exists $figures $name]} {
        error "$path prints no $name"
    }
    return [dict get $figures $name]
}

# Rows of the first simple reStructuredText table after a section title,
# cut at the columns of its rules, so that empty cells stay in place
proc datasheet::rst_rows {text title} {
    set start [string first "\n$title\n" $text]
    if {$start < 0} {
        error "the crossings report has no section \"$title\""
    }
    set rules 0
    set rows {}
    foreach line [split [string range $text $start+1 end] \n] {
        if {[regexp {^=+(\s+=+)+\s*$} $line]} {
            if {[incr rules] == 1} {
                set columns [lmap span [regexp -all -indices -inline {=+} $line] {lindex $span 0}]
            }
            if {$rules == 3} break
            continue
        }
        if {$rules >= 1 && [string trim $line] ne ""} {
            set cells {}
            foreach from $columns to [lrange $columns 1 end] {
                set last [expr {$to eq "" ? "end" : $to - 1}]
                lappend cells [string trim [string range $line $from $last]]
            }
            lappend rows $cells
        }
    }
    if {$rules < 3 || [llength $rows] < 2} {
        error "the table of section \"$title\" is not complete"
    }
    return $rows
}

# The worst value of each row over the crossings, with where it fell
proc datasheet::crossing_worst {rows bounds} {
    set heading [lrange [lindex $rows 0] 1 end]
    set worst [dict create]
    foreach line [lrange $rows 1 end] {
        set corner [lindex $line 0]
        foreach name $heading cell [lrange $line 1 end] {
            set row [lindex $name 0]
            set value [string trim $cell *]
            if {![string is double -strict $value]} {
                error "crossing $corner has $cell for $row"
            }
            if {![dict exists $bounds $row]} {
                error "the crossings report names row $row, which no configuration holds"
            }
            set old [expr {[dict exists $worst $row] ? [lindex [dict get $worst $row] 0] : ""}]
            if {[figures::worse $bounds $row $old $value] ne $old || $old eq ""} {
                dict set worst $row [list $value $corner]
            }
        }
    }
    return [list [expr {[llength $rows] - 1}] $worst]
}

# Noise split by block, device and kind from the whole per-device table
proc datasheet::noise_groups {raw} {
    variable root
    if {[catch {exec tclsh [file join $root tools noisesplit.tcl] -band 10 100e3 -top 100000 $raw} split]} {
        error "noise split failed: $split"
    }
    set groups [dict create]
    set kinds [dict create]
    foreach line [lrange [split $split \n] 4 end] {
        lassign $line device kind share referred
        if {![string is double -strict $share] || ![string is double -strict $referred]} {
            error "unreadable noise split line: $line"
        }
        set key [list [block $device] [device_type $device] $kind]
        set power [expr {$referred ** 2}]
        foreach {table index} [list groups $key kinds $kind] {
            if {![dict exists [set $table] $index]} {
                dict set $table $index {0.0 0.0}
            }
            lassign [dict get [set $table] $index] old_share old_power
            dict set $table $index [list [expr {$old_share + $share}] [expr {$old_power + $power}]]
        }
    }
    if {![dict size $groups]} {
        error "the noise split lists no device"
    }
    return [list $groups $kinds]
}

proc datasheet::block {device} {
    set path [split $device .]
    switch -glob -- [join [lrange $path 1 3] .] {
        xcore.xinta.*        { return "thesk_integ_a (extracted)" }
        xcore.xintb.*        { return "thesk_integ_b (extracted)" }
        xcore.xbias.*        { return "thesk_bias (extracted)" }
        xcore.xtune.*        { return "thesk_tune" }
        xcore.*              { return "control buffers" }
        default              { return "testbench drivers" }
    }
}

proc datasheet::device_type {device} {
    if {[string match r.* $device]} {
        return res_high_po
    }
    if {[regexp {msky130_fd_pr__(\w+)$} $device -> type]} {
        return $type
    }
    return other
}

# The procedures above are also sourced by the tests, which run no command.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

set run ""
set files {}
for {set i 0} {$i < $argc} {incr i} {
    set word [lindex $argv $i]
    if {$word eq "-run"} {
        set run [lindex $argv [incr i]]
    } elseif {[string match -* $word]} {
        datasheet::fail "unknown option $word"
    } else {
        lappend files $word
    }
}
if {$run eq "" || [llength $files] != 3} {
    datasheet::fail "usage: datasheet.tcl -run TEXT RUN_FOLDER CROSSINGS OUT"
}
lassign $files folder crossings out
set spec [file join $folder spec]

if {[catch {
    set bounds [figures::bounds [list [file join $datasheet::root signoff thesk.limits.toml] \
        [file join $datasheet::root signoff thesk.toml]]]
    lassign [figures::values [file join $spec values.csv] $bounds] values wheres
    set report [json::json2dict [figures::slurp [file join $folder report.json]]]
    set verdict [dict get $report verdict]
    set crossing_text [figures::slurp $crossings]
    set pending [figures::slurp [file join $datasheet::root signoff pending]]
} message]} {
    datasheet::fail $message
}

# worst value of a row over every corner of the run
proc worst {row} {
    global values bounds
    if {![dict exists $values $row]} {
        error "the run has no value of row $row"
    }
    set result ""
    dict for {where entry} [dict get $values $row] {
        set result [figures::worse $bounds $row $result [lindex $entry 0]]
    }
    return $result
}

proc at {row corner} {
    global values
    foreach where [list $corner "$corner, sigma of 30 samples"] {
        if {[dict exists $values $row $where]} {
            return [lindex [dict get $values $row $where] 0]
        }
    }
    error "the run has no value of row $row at $corner"
}

set text ""
proc put {args} {
    global text
    append text [join $args \n] \n
}

if {[catch {

# ----------------------------------------------------------------------------
# Title and description
# ----------------------------------------------------------------------------
put "# Thesk datasheet" "" \
"Thesk is a fully differential second-order gm-C low-pass filter for SKY130 at 1.8 V, the
anti-alias stage of a bridge-sensor ADC channel. Its response is a 100 kHz Butterworth low
pass with 0 dB passband gain. A 4-bit code sets the cutoff, either held on TRIM\[3:0\] from a
trim at test or tuned by the part itself against CLK at each wake-up with AUTO high. A
power-down input stops it, and a wake-up sequencer raises READY once the output has settled." "" \
"This datasheet is generated by \`tools/datasheet.tcl\` from $run, whose verdict was
SIGNOFF $verdict, and from \`doc/crossings.rst\`, the report of \`make crossings\`. Edit the
generator, not this file." "" \
"## 1 Description" "" \
"Four transconductors and two integrators form a two-integrator loop. Gm1 feeds the first
integrator node V1, gm2 closes the loop from the output, gm4 drives the output node OUT, and
the damping cell gm3 (7/5 of a unit cell) loads OUT. Each node carries 20 pF a side at trim
code 6, and a CMFB amplifier per integrator holds its common mode at VCM. With Gm defined as
twice the current out of one output per volt of differential input, the response is" "" \
"    H(s) = Gm1 Gm4 / (s^2 C1 C2 + s C1 Gm3 + Gm2 Gm4)" "" \
"so f0 = sqrt(Gm2 Gm4 / (C1 C2)) / (2 pi) and Q = sqrt(Gm2 Gm4 C2 / C1) / Gm3. A constant-gm
bias on the same res_high_po as the degeneration makes every Gm track 1/R, so the cutoff
follows 1/(R C), which the trim corrects." ""

# ----------------------------------------------------------------------------
# Pins and wake-up
# ----------------------------------------------------------------------------
put "## 2 Pins" "" "The macro has the pins below." "" \
[figures::markdown_table {Pin Direction Level Timing} {
    {{VDD, VSS} supply {1.62 to 1.98 V} {PD high while VDD ramps}}
    {{INP, INN} input {400 mVpp differential, common mode 0.6 V} {passband to 100 kHz}}
    {{OUTP, OUTN} output {common mode 0.6 V, 1 pF a side, no DC load} {held at VCM while RST is high}}
    {VCM input {0.6 V reference, source up to 10 kOhm} {valid before PD is released}}
    {PD input {CMOS, active high} asynchronous}
    {CLK input {CMOS, 2 MHz} {runs from PD release until READY}}
    {TRIM[3:0] input {CMOS, static} {code found at test (nominal 6), set before PD is released}}
    {AUTO input {CMOS, static} {read as PD's release passes the synchroniser}}
    {READY output CMOS {rises on the 44th CLK edge after PD falls, with AUTO low or high}}
    {CODE[3:0] output CMOS {the banks' code: TRIM with AUTO low, the tuned code from the 34th CLK edge with AUTO high}}
}]
put "## 3 Wake-up timing" "" \
"PD asserts RST and clears READY and the count at once, with or without a clock. Its release
passes a two-stage synchroniser, after which the sequencer holds RST for 10 cycles while the
bias and the common-mode loops settle, then frees the integrators and raises READY 32 cycles
later. With AUTO high the tuner is enabled on the first counted edge, and four trials of six
cycles follow eight cycles of settling. They run while the integrators settle, so RST and
READY keep their edges, and the banks follow each trial's code until the last decision, ten
cycles before READY. The events below are counted in rising CLK edges after PD falls." "" \
[figures::markdown_table {Event {CLK edge, AUTO low} {Time at 2 MHz} {CLK edge, AUTO high} {Time at 2 MHz}} {
    {{PD falls} - 0 - 0}
    {{release leaves the synchroniser} 2 {0.5 to 1.0 us} 2 {0.5 to 1.0 us}}
    {{tuner enabled} - - 3 {1.0 to 1.5 us}}
    {{first trial starts} - - 10 {4.5 to 5.0 us}}
    {{RST falls} 12 {5.5 to 6.0 us} 12 {5.5 to 6.0 us}}
    {{last decision, code final, tuner off} - - 34 {16.5 to 17.0 us}}
    {{READY rises} 44 {21.5 to 22.0 us} 44 {21.5 to 22.0 us}}
    {{PD rises} - {RST high and READY low at once} - {tuning aborted, code back to 8}}
}]
put [format "The wakeup bench measured %.2f us from PD release to READY at worst over the corners, with the
output inside 1 %% of its final value from READY on (row wakeup_settled_at_ready, %.0f late
samples). With AUTO high and PD released 5 ns after a rising CLK edge, the tune bench measured
%.2f us at worst (row auto_wakeup), again with the output inside 1 %% from READY on (row
auto_settled_at_ready, %.0f late samples). Figures 4 and 5 in section 13 show one wake-up with
AUTO low and one with AUTO high." [worst wakeup] [worst wakeup_settled_at_ready] \
    [worst auto_wakeup] [worst auto_settled_at_ready]] ""

# ----------------------------------------------------------------------------
# Corner table
# ----------------------------------------------------------------------------
set corner_rows {
    {tt tt 1.8 27 typical}
    {ss_cold ss 1.62 -40 high}
    {ss_hot ss 1.62 125 high}
    {ff_cold ff 1.98 -40 low}
    {ff_hot ff 1.98 125 low}
}
put "## 4 Electrical characteristics" "" \
"Every row of the specification and of the project is run at the five corners below." "" \
[figures::markdown_table {Corner Process {VDD (V)} {Temperature (C)} {Resistors and capacitors}} $corner_rows]
set analog [dict filter $bounds script {row fields} {expr {![string match sequencer_* $row]}}]
lassign [figures::corner_rows $analog $values $datasheet::corners] rows statistics
put "The table below gives the worst value of each row at each corner. A value in bold misses its
limit, and a stretch row gates nothing. The first integrator is simulated extracted in every
filter bench, with the second integrator and the bias. signoff labels those rows schematic all
the same, and the Netlist column keeps its label." "" \
[figures::markdown_table [list Row Limit {*}$datasheet::corners Netlist] $rows]
if {[llength $statistics]} {
    put "Statistical rows: [join $statistics {; }]." ""
}

# ----------------------------------------------------------------------------
# Trim at test
# ----------------------------------------------------------------------------
set trim_rows {}
foreach corner $datasheet::corners {
    set path [file join $spec ac $corner command.log]
    set printed [datasheet::printed $path]
    lappend trim_rows [list $corner [format %.0f [datasheet::figure $printed trim_code $path]] \
        [format %.4g [datasheet::figure $printed fc_khz $path]] \
        [format %.4g [datasheet::figure $printed fc_nominal_khz $path]]]
}
put "## 5 Trim at test" "" \
"The part is trimmed at test. At 27 C and 1.8 V the cutoff is measured at trial codes, and a
bisection over the 16 codes keeps the code whose cutoff is nearest 100 kHz, which is then held
on TRIM\[3:0\] at every supply and temperature. The ac bench makes the same search on each
corner's process and measures the cutoff at the code found and, untrimmed, at the nominal code
6, both at the corner's own supply and temperature." "" \
[figures::markdown_table {Corner {Code found} {Cutoff at the code (kHz)} {Cutoff at code 6 (kHz)}} $trim_rows]

# ----------------------------------------------------------------------------
# Automatic tuning
# ----------------------------------------------------------------------------
set tune_rows {}
foreach corner $datasheet::corners {
    set path [file join $spec tune $corner command.log]
    set printed [datasheet::printed $path]
    set tuner_path [file join $spec tuner $corner command.log]
    set tuner [datasheet::printed $tuner_path]
    set row [list $corner]
    foreach {figures name path form} [list \
            $printed tuned_code $path %.0f $printed fc_khz $path %.4g \
            $printed fc_clock_error_pct $path %.2f $printed q $path %.4g \
            $printed wake_us $path %.2f $printed vcm_mv $path %.2f \
            $tuner tracking_pct $tuner_path %.2f $tuner vref_mv $tuner_path %.0f \
            $printed tune_current_ua $path %.2g] {
        lappend row [format $form [datasheet::figure $figures $name $path]]
    }
    lappend tune_rows $row
}
set samples {}
foreach sample [glob -nocomplain -directory [file join $spec tuner] tt_sample_*] {
    set path [file join $sample command.log]
    lappend samples [datasheet::figure [datasheet::printed $path] tuned_fc_khz $path]
}
if {[llength $samples] < 2} {
    error "the run holds fewer than two mismatch samples of the tuner"
}
set mean [expr {[tcl::mathop::+ {*}$samples] / double([llength $samples])}]
set sum 0.0
foreach value $samples { set sum [expr {$sum + ($value - $mean) ** 2}] }
set sigma [expr {sqrt($sum / ([llength $samples] - 1))}]
put "## 6 Automatic tuning" "" \
"With AUTO high the part tunes its own code at each wake-up, so it needs no trim at test. A
replica of the first integrator's node, a unit transconductor on bias lines of its own
driving a copy of the node's bank half a 1 pF step lighter, integrates a reference of about
200 mV from reset for four CLK periods, and a clocked comparator with a
differential-difference input decides whether its differential voltage has passed 1.21 times
the reference. That sets the node's unity-gain frequency to CLK/20, and a successive
approximation takes one trial a bit, most significant first. The tuned cutoff therefore
follows CLK: it is CLK/20 within the spread below, and 100 kHz at the 2 MHz clock. CODE\[3:0\]
shows the code found, so a channel can tune once and hold that code on TRIM\[3:0\] with AUTO
low, which keeps the banks still during later wake-ups. The tune bench wakes the filter with
AUTO high and a 200 mV differential input through the co-simulated sequencer at each corner,
then measures the filter in AC at the code found. The tracking column is the replica's
unity-gain frequency against the filter node's at that code, from the tuner bench, and the
current is the tuner's after its last trial." "" \
[figures::markdown_table {Corner Code {Cutoff (kHz)} {Against CLK/20 (%)} Q {READY (us)} {VCM step (mV)} {Tracking (%)} {Vref (mV)} {Tuner current (uA)}} $tune_rows] "" \
[format "Over %d fixed-seed mismatch samples at tt the tuner bench's cutoff at the tuned code is
%.2f kHz mean with a sigma of %.2f kHz, so the mean plus and minus three sigma spans %.1f to
%.1f kHz (row tuner_cutoff_mismatch, 90 to 110 kHz)." [llength $samples] $mean $sigma \
    [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}]] ""

# ----------------------------------------------------------------------------
# Mismatch and crossings
# ----------------------------------------------------------------------------
set mismatch [datasheet::rst_rows $crossing_text "2 Mismatch"]
lassign [datasheet::crossing_worst [datasheet::rst_rows $crossing_text "1 Crossings"] $bounds] count worst_crossing
set crossing_table {}
dict for {row entry} $worst_crossing {
    lassign [dict get $bounds $row] low high about unit stretch
    lassign $entry value corner
    set cell [format %.4g $value]
    if {[figures::misses $bounds $row $value]} {
        set cell "**$cell**"
    }
    lappend crossing_table [list [expr {$stretch ? "$row (stretch)" : $row}] \
        [figures::limit $low $high $unit] $cell $corner]
}
if {![regexp {finished at ([^(]+) \(} $crossing_text -> crossing_time]} {
    error "the crossings report does not name its run"
}
put "## 7 Mismatch and crossings" "" \
[format "The offset row is the sigma of 30 fixed-seed mismatch samples at tt, %.3g mV against a
limit of 5 mV. \`make crossings\` (run outside CI, finished at %s) ran the ac and tone benches
with 30 mismatch samples each at tt, as below." [at offset tt] [string trim $crossing_time]] "" \
[figures::markdown_table [lindex $mismatch 0] [lrange $mismatch 1 end]]
put "The same run took the tone, ac, cmfb, startup and tune benches to $count crossings of
process, supply, temperature and passives. The table below gives the worst value of each row
over them." "" \
[figures::markdown_table {Row Limit Worst Crossing} $crossing_table]
set crossing_rows [datasheet::rst_rows $crossing_text "1 Crossings"]
set column [lsearch -exact [lindex $crossing_rows 0] auto_cutoff]
if {$column < 0} {
    error "the crossings report has no auto_cutoff column"
}
set tuned_rows {}
foreach line [lrange $crossing_rows 1 end] {
    lappend tuned_rows [list [lindex $line 0] [lindex $line $column]]
}
put "The tuned cutoff against CLK/20, in %, at every crossing is below (row auto_cutoff, within
10 %)." "" [figures::markdown_table {Crossing {auto_cutoff (%)}} $tuned_rows]
set clock_rows [datasheet::rst_rows $crossing_text "1.1 Tuned cutoff at other clocks"]
put "At the typical corner with CLK at 1.8 and 2.2 MHz the tuned cutoff follows the clock, as
below (row auto_cutoff, within 10 % of CLK/20)." "" \
[figures::markdown_table [lindex $clock_rows 0] [lrange $clock_rows 1 end]]

# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
lassign [datasheet::noise_groups [file join $spec noise tt noise.raw]] groups kinds
set group_rows {}
foreach {key entry} [lsort -stride 2 -index {1 0} -real -decreasing $groups] {
    lassign $key block type kind
    lassign $entry share power
    lappend group_rows [list $block $type $kind [format %.1f $share] [format %.2f [expr {sqrt($power)}]]]
}
set kind_rows {}
foreach {kind entry} [lsort -stride 2 -index {1 0} -real -decreasing $kinds] {
    lassign $entry share power
    lappend kind_rows [list $kind [format %.1f $share] [format %.2f [expr {sqrt($power)}]]]
}
put "## 8 Noise" "" \
[format "The input-referred noise from 10 Hz to 100 kHz is %.4g uVrms at tt and %.4g uVrms at
ss_hot, and the flicker corner at tt is %.3g kHz. The noise bench runs \`.noise\` with every
device's own spectra, and \`tools/noisesplit.tcl\` splits them. The ten largest groups of
device, block and kind at tt are below, with their share of the output noise power in the
band and their input-referred noise. Devices of the extracted blocks lose their cell names,
so they are grouped under their block." \
    [at noise_typical tt] [at noise_slow_hot ss_hot] [at flicker_corner tt]] "" \
[figures::markdown_table {Block Device Kind {Share (%)} {Input (uVrms)}} [lrange $group_rows 0 9]]
put "By kind, the noise power divides as below." "" \
[figures::markdown_table {Kind {Share (%)} {Input (uVrms)}} $kind_rows]

# ----------------------------------------------------------------------------
# Figure of merit
# ----------------------------------------------------------------------------
set vdd 1.8
set kelvin [expr {27 + 273.15}]
set boltzmann 1.380649e-23
set power [expr {$vdd * [at supply_current tt] * 1e-6}]
set signal [expr {0.2 / sqrt(2)}]
set noise [expr {[at noise_typical tt] * 1e-6}]
set range [expr {$signal / $noise}]
set f0 [expr {[at cutoff tt] * 1e3}]
set limit [expr {2 * 8 * $boltzmann * $kelvin * $f0 * $range ** 2}]
put "## 9 Figure of merit" "" \
"The thermal limit of an active filter is 8kT f0 DR^2 of power per pole. Thesk's distance from
it, at tt with the full-scale sine of 400 mVpp differential, is given below." "" \
[figures::markdown_table {Figure Value} [list \
    [list {Power at 1.8 V} [format "%.1f uW" [expr {$power * 1e6}]]] \
    [list {Full-scale signal} [format "%.1f mVrms" [expr {$signal * 1e3}]]] \
    [list {Noise, 10 Hz to 100 kHz} [format "%.2f uVrms" [expr {$noise * 1e6}]]] \
    [list {Dynamic range} [format "%.1f dB" [expr {20 * log10($range)}]]] \
    [list {Cutoff f0} [format "%.2f kHz" [expr {$f0 / 1e3}]]] \
    [list {Thermal limit, two poles} [format "%.1f nW" [expr {$limit * 1e9}]]] \
    [list {Power over the limit} [format "%.0f (%.1f dB)" [expr {$power / $limit}] \
        [expr {10 * log10($power / $limit)}]]]]]

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
set model_names {
    gm1_us gm2_us gm3_us gm4_us g1_ns g2_ns c1_fixed_pf c1_unit_pf c2_fixed_pf c2_unit_pf
    white_nv flicker_nv_1hz fc0_model_khz fc0_transistor_khz fc_model_khz fc_transistor_khz
    fc15_model_khz fc15_transistor_khz q_model q_transistor noise_model_uvrms
    noise_transistor_uvrms clip_model_mv clip_transistor_mv offset_sigma_mv auto_code
    fc_auto_model_khz q_error_pct gain_error_db noise_error_pct
}
set model_rows [lmap name [linsert $model_names end-3 fc_error_pct] {list $name}]
foreach corner $datasheet::corners {
    set path [file join $spec model $corner command.log]
    set printed [datasheet::printed $path]
    set index 0
    foreach name $model_names {
        if {$name eq "q_error_pct"} {
            set errors [datasheet::printed_all $path fc_error_pct]
            if {[llength $errors] != 3} {
                error "$path prints [llength $errors] cutoff errors, not those of codes 0, 6 and 15"
            }
            lset model_rows $index end+1 [join [lmap value $errors {format %.3g $value}] " / "]
            incr index
        }
        lset model_rows $index end+1 [format %.4g [datasheet::figure $printed $name $path]]
        incr index
    }
}
put "## 10 Verilog-A model" "" \
"\`model/thesk.va\` is the filter as its equations, compiled by OpenVAF, with TRIM\[3:0\] and
AUTO as inputs. The model bench sets its Gm, node conductances, node capacitances per code
(a fixed part and a unit per code, measured in place in the filter at codes 0 and 15), white
and flicker densities and output limit from transistor runs at each corner, and compares the
model's cutoff at codes 0, 6 and 15 and its Q, gain and noise at code 6 with the transistor
filter's. The offset parameter's sigma comes from 30 fixed-seed mismatch copies of the first
integrator, the output limit is fitted to the transistors' outputs for 0.5 V and 1.2 V
differential inputs, and with AUTO high the model takes the code whose C1 puts Gm1/(2 pi C1)
nearest CLK/20 (auto_code). The figures of each corner are below, fc_error_pct for codes 0, 6
and 15. Densities are input-referred, per rtHz." "" \
[figures::markdown_table [list Figure {*}$datasheet::corners] $model_rows]

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
set logic_rows {}
foreach row {sequencer_bench sequencer_reset sequencer_route sequencer_derate
             sequencer_setup_slow sequencer_hold_slow sequencer_setup_fast sequencer_hold_fast} {
    lassign [dict get $bounds $row] low high about unit
    set value [worst $row]
    set cell [format %.4g $value]
    if {[figures::misses $bounds $row $value]} {
        set cell "**$cell**"
    }
    lappend logic_rows [list $row $about [figures::limit $low $high $unit] $cell]
}
put "## 11 Sequencer" "" \
"The sequencer \`rtl/thesk_seq.sv\` runs the wake-up and the successive approximation. It
has a self-checking testbench under Verilator, a reset test under Icarus, and a run of the
stock OpenROAD flow on sky130hd at 2 MHz, timed at the slow and fast corners with a 5 % derate.
The supply and power-down figures count the flow's routed gates. Its figures are below." "" \
[figures::markdown_table {Row About Limit Value} $logic_rows]

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
set block_rows {}
foreach {block about} $datasheet::drawn {
    set path [file join [file dirname $folder] $block report.json]
    set block_report [json::json2dict [figures::slurp $path]]
    set block_figures [dict get $block_report figures]
    if {![dict exists $block_figures $block.area_um2]} {
        error "$path has no area of $block"
    }
    lappend block_rows [list $block $about \
        [format %.0f [dict get $block_figures $block.area_um2]] [dict get $block_report verdict]]
}
put "## 12 Layout" "" \
"Three blocks of the analog core are drawn by short Magic scripts that place the kit's devices,
and each is simulated extracted (capacitance only) in every filter bench. Each has a
configuration of its own with DRC, LVS, C extraction and one row on the block alone, whose
verdict in the same check is below." "" \
[figures::markdown_table {Block Content {Area (um2)} Verdict} $block_rows]

# ----------------------------------------------------------------------------
# Plots and open items
# ----------------------------------------------------------------------------
put "## 13 Plots" "" \
"The plots are made by \`tools/plots.tcl\` from the same run, which each names." "" \
"1. Magnitude response at the five corners" "" \
{   ![Magnitude response](plot_magnitude.png)} "" \
"2. Input-referred noise density at tt, with its thermal and flicker parts" "" \
{   ![Noise density](plot_noise.png)} "" \
"3. Output spectrum of the THD tone at the corner with the worst THD" "" \
{   ![THD spectrum](plot_thd.png)} "" \
"4. Wake-up at tt, differential output and READY" "" \
{   ![Wake-up](plot_wakeup.png)} "" \
"5. Wake-up with AUTO high at tt: the output, the code, and RST, READY and the tuner's controls" "" \
{   ![Wake-up with AUTO high](plot_tuning.png)} "" \
"6. Layouts of thesk_integ_a, thesk_integ_b and thesk_bias" "" \
{   ![Layout of thesk_integ_a](thesk_integ_a_layout.png)} "" \
{   ![Layout of thesk_integ_b](thesk_integ_b_layout.png)} "" \
{   ![Layout of thesk_bias](thesk_bias_layout.png)} "" \
"7. Schematic of the transconductor thesk_gm" "" \
{   ![Schematic of thesk_gm](thesk_gm_schematic.png)} ""

set open_rows {}
foreach line [split $pending \n] {
    if {[string trim $line] eq "" || [string match #* $line]} continue
    if {![regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
        error "unreadable pending line: $line"
    }
    lappend open_rows [list $key $reason]
}
put "## 14 Not met" ""
if {[llength $open_rows]} {
    put "The items below are not met, and \`signoff/pending\` lists them with their reasons." "" \
        [figures::markdown_table {Item Reason} $open_rows]
} else {
    put "Every row and part of the specification is met in this run."
}

} message]} {
    datasheet::fail $message
}

set channel [open $out w]
puts -nonewline $channel $text
close $channel
}
