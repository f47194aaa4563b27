# ============================================================================
# model.tcl                      Verilog-A model against the transistor filter
# ============================================================================

source [file join [file dirname [info script]] testbench.tcl]
source [file join $tb::root tools modelfit.tcl]

set dir  [tb::env SIGNOFF_DIR]
set osdi [file join $tb::root build model thesk.osdi]
if {![file readable $osdi]} {
    error "no compiled model at $osdi; run make model"
}

# codes compared; Q, gain and noise at the nominal one
set code  $tb::code_nominal
set top   [expr {(1 << $tb::code_bits) - 1}]
set codes [list 0 $code $top]

# frequencies of the block runs
set f_gm       1e3
set f_node     100e3
set f_flicker  1e3
set f_white    50e3
set noise_grid "dec 100 10 100k"

# DC inputs and lowest sharpness of the limit fit, mismatch seeds and
# integrators a seed
set clip_input       1.2
set knee_input       0.5
set lowest_sharpness 4
set seeds            {1 2}
set copies           15

# clock of the automatic tuning
set block(fclk) 2e6

# Ports of a subcircuit in the bench's netlist
proc subckt_ports {name} {
    set in [open [tb::env SIGNOFF_NETLIST]]
    set text [read $in]
    close $in
    regsub -all {\n\+} $text { } text
    if {![regexp -line -nocase "^\\.subckt\\s+$name\\s+(.*)$" $text -> ports]} {
        error "the bench's netlist has no subcircuit $name"
    }
    return $ports
}

# ----------------------------------------------------------------------------
# Gm cells in their integrators
# ----------------------------------------------------------------------------
# Both integrators run from one bias cell with their common-mode loops
# closed, and every output is held at the common mode by a source whose
# current is read. The first run drives gm1 and gm4, the second gm2 and gm3,
# the third drives the outputs with every input held.
proc drive {name plus minus} {
    return "v$name    ${name}_dm 0 dc 0 ac 0
e${name}_p  $plus  vcm_src ${name}_dm 0  0.5
e${name}_n  $minus vcm_src ${name}_dm 0 -0.5"
}

# Bias pins by name. The tuner's lines sink nothing while tune is low, so
# they are tied to vdd. The first integrator's lines pass through ammeters,
# because its mismatch copies below run on sinks of the same current.
array set bias_nets {
    vdd vdd  vss 0  pd pd  pdb pdb  rst rst
    ib0 bias_gm1  ib1 bias_gm2  ib2 ib_gm4  ib3 ib_gm3  ib4 bias_cmfb_a  ib5 ib_cmfb_b
    ib6 vdd  ib7 vdd  tune 0  tuneb vdd
}
set bias_pins {}
foreach port [subckt_ports thesk_bias] {
    if {![info exists bias_nets([string tolower $port])]} {
        error "thesk_bias has a port $port that the bench does not know"
    }
    lappend bias_pins $bias_nets([string tolower $port])
}

set deck "* gm cells and output conductance at code $code
.include [tb::env SIGNOFF_HEADER]
.include [tb::env SIGNOFF_NETLIST]
[tb::levels $tb::root]

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
[tb::supplies]

* ----------------------------------------------------------------------------
* Trim code and control through kit cells
* ----------------------------------------------------------------------------
[tb::running_controls $code]

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
[drive gm1 in1p in1n]
[drive gm2 in2p in2n]
[drive gm4 in4p in4n]
[drive gm3 in3p in3n]

* ----------------------------------------------------------------------------
* Bias and integrators, outputs held
* ----------------------------------------------------------------------------
xbias    $bias_pins thesk_bias
vline1   ib_gm1    bias_gm1    0
vline2   ib_gm2    bias_gm2    0
vlinec   ib_cmfb_a bias_cmfb_a 0
xinta    vdd 0 in1p in1n in2p in2n v1p v1n vcm cm_a cm_a
+        ib_gm1 ib_gm2 ib_cmfb_a pd pdb rst rstb [tb::trim_pins] thesk_integ_a
xintb    vdd 0 in4p in4n in3p in3n v2p v2n vcm cm_b cm_b
+        ib_gm4 ib_gm3 ib_cmfb_b pd pdb rst rstb [tb::trim_pins] thesk_integ_b
vhold1p  v1p vcm_src dc 0 ac 0
vhold1n  v1n vcm_src dc 0 ac 0
vhold2p  v2p vcm_src dc 0 ac 0
vhold2n  v2n vcm_src dc 0 ac 0

.control
op
let line_gm1 = i(vline1)
let line_gm2 = i(vline2)
let line_cmfb_a = i(vlinec)
print line_gm1 line_gm2 line_cmfb_a

alter vgm1 acmag=1
alter vgm4 acmag=1
ac lin 1 $f_gm $f_gm
let gm1 = real(i(vhold1p) - i(vhold1n))
let gm4 = real(i(vhold2p) - i(vhold2n))
print gm1 gm4

alter vgm1 acmag=0
alter vgm4 acmag=0
alter vgm2 acmag=1
alter vgm3 acmag=1
ac lin 1 $f_gm $f_gm
let gm2 = real(i(vhold1p) - i(vhold1n))
let gm3 = real(i(vhold2p) - i(vhold2n))
print gm2 gm3

alter vgm2 acmag=0
alter vgm3 acmag=0
alter vhold1p acmag=0.5
alter vhold1n acmag=-0.5
alter vhold2p acmag=0.5
alter vhold2n acmag=-0.5
ac lin 1 $f_gm $f_gm
let g1 = -real(i(vhold1p) - i(vhold1n))
let g2 = -real(i(vhold2p) - i(vhold2n))
print g1 g2
.endc
.end
"
set log [tb::ngspice [tb::write [file join $dir cells.sp] $deck]]
foreach name {gm1 gm2 gm3 gm4 g1 g2} {
    set block($name) [tb::value $log $name]
    if {$block($name) <= 0} {
        error "$name is $block($name) S; a gm cell or its sign is wrong"
    }
}
foreach name {line_gm1 line_gm2 line_cmfb_a} {
    set line($name) [tb::value $log $name]
    if {$line($name) <= 0} {
        error "bias line $name sinks $line($name) A"
    }
}

# the model's own DC gain, to which its output limit applies
set model_gain [expr {$block(gm1) / ($block(gm2) + $block(g1) * ($block(gm3) + $block(g2)) / $block(gm4))}]

# ----------------------------------------------------------------------------
# Transistor filter
# ----------------------------------------------------------------------------
# A copy of thesk_core brings V1 out on two more ports, so that a current can
# be injected there. The node admittances come from one injection at V1 and
# one at OUT, so the loop through the other integrator drops out and each
# node's own capacitance remains: banks, fan-out gates, CMFB inputs,
# switches, wiring and, at OUT, the 1 pF load.
set in [open [file join $tb::root spice thesk_core.spice]]
set core [read $in]
close $in
regsub -all {\n\+} $core { } core
set hits [regsub -line {^\.subckt thesk_core (.*)$} $core {.subckt thesk_core_probe \1 v1p v1n} core]
incr hits [regsub -line {^\.ends thesk_core\s*$} $core {.ends thesk_core_probe} core]
if {$hits != 2} {
    error "spice/thesk_core.spice has no .subckt and .ends line to copy"
}
set probe [tb::write [file join $dir thesk_core_probe.spice] $core]

set fixture [tb::fixture -code $code]
if {[regsub -all {\sthesk_core\n} $fixture " v1p v1n thesk_core_probe\n" fixture] != 1} {
    error "the fixture has no single thesk_core instance to replace"
}

# Node impedances from an injection at V1 (node 1) and one at OUT (node 2)
# at a trim code
proc node_control {code} {
    global f_node
    set text "alter vin_dm acmag=0\n[tb::code_alters $code]"
    foreach node {1 2} {
        append text "alter iinj$node acmag=1u
ac lin 1 $f_node $f_node
let z1${node}_re_$code = real(v(v1p) - v(v1n)) / 2u
let z1${node}_im_$code = imag(v(v1p) - v(v1n)) / 2u
let z2${node}_re_$code = real(v(outp) - v(outn)) / 2u
let z2${node}_im_$code = imag(v(outp) - v(outn)) / 2u
print z1${node}_re_$code z1${node}_im_$code z2${node}_re_$code z2${node}_im_$code
alter iinj$node acmag=0
"
    }
    return $text
}

# Noise at two frequencies, and integrated over the band on one grid for
# both, because ngspice's integral on a coarse grid is off by up to 1 %.
proc noise_control {{sources ""}} {
    global f_flicker f_white noise_grid
    return "
noise v(outp,outn) vin_dm lin 1 $f_flicker $f_flicker
let density_flicker = inoise_spectrum
print density_flicker
noise v(outp,outn) vin_dm lin 1 $f_white $f_white
let density_white = inoise_spectrum
print density_white
noise v(outp,outn) vin_dm $noise_grid $sources
let noise_total = inoise_total
print noise_total
"
}

set deck "* transistor filter at codes [join $codes {, }]
.include [tb::env SIGNOFF_HEADER]
.include [tb::env SIGNOFF_NETLIST]
[tb::levels $tb::root].include $probe
$fixture
iinj1    v1n  v1p  dc 0 ac 0
iinj2    outn outp dc 0 ac 0

.control
op
let out_offset = v(outp) - v(outn)
print out_offset
[tb::ac_control $code]
[noise_control]
alter vin_dm dc=$knee_input
op
let out_knee = v(outp) - v(outn)
print out_knee
alter vin_dm dc=$clip_input
op
let out_clip = v(outp) - v(outn)
print out_clip
alter vin_dm dc=0
[tb::ac_control 0]
[node_control 0]
alter vin_dm acmag=1
[tb::ac_control $top]
[node_control $top]
.endc
.end
"
set log [tb::ngspice [tb::write [file join $dir filter.sp] $deck]]

foreach id $codes {
    foreach name {gain fc q} {
        set transistor($name$id) [tb::value $log $name$id]
    }
}
set transistor(noise) [tb::value $log noise_total]
set transistor(knee)  [tb::value $log out_knee]
set transistor(clip)  [tb::value $log out_clip]

# The bank's units are alike, so each node is a fixed part plus one unit a
# code, taken from the two ends of the range. The bits interact a little
# through the off units' bottom plates, so a code in between sits up to
# 0.2 pF off that line (0.18 pF at code 4, tt).
foreach id [list 0 $top] {
    foreach name {z11 z12 z21 z22} {
        set $name [list [tb::value $log ${name}_re_$id] [tb::value $log ${name}_im_$id]]
    }
    lassign [modelfit::admittance $z11 $z12 $z21 $z22] y11 y12 y21 y22
    set node(c1_$id) [modelfit::capacitance $y11 $f_node]
    set node(c2_$id) [modelfit::capacitance $y22 $f_node]
}
foreach name {c1 c2} {
    set block(${name}_fixed) $node(${name}_0)
    set block(${name}_unit) [expr {($node(${name}_$top) - $node(${name}_0)) / $top}]
    if {$block(${name}_unit) <= 0} {
        error "$name does not grow with the trim code: $block(${name}_unit) F a code"
    }
}

set density_flicker [tb::value $log density_flicker]
set density_white   [tb::value $log density_white]
lassign [modelfit::noise_fit $f_flicker $density_flicker $f_white $density_white] \
    block(white) block(flicker)

# the output offset referred to the input through the DC gain
set block(offset) [expr {[tb::value $log out_offset] / pow(10, $transistor(gain$code) / 20.0)}]

# The hot corners bend early and softly. The knee fitted there (sharpness
# 2.6 at ff_hot) would bend the curve inside the linear range and put the
# output for a full-scale 0.2 V input 1.9 % below the transistors', so the
# sharpness is held at 4 or more.
lassign [modelfit::limit_fit [expr {$clip_input * $model_gain}] $transistor(clip) \
    [expr {$knee_input * $model_gain}] $transistor(knee) $lowest_sharpness] \
    block(limit) block(sharpness)

# ----------------------------------------------------------------------------
# Offset spread
# ----------------------------------------------------------------------------
# The filter's offset is the first integrator's: at DC its loop through gm2
# balances gm1, and the second integrator enters only through V1's small
# conductance. Copies of that integrator with their loop closed through
# gm2, on sinks of the bias lines' measured current, each draw their own
# mismatch from the kit's statistical models. The capacitor banks carry no
# DC current and are left out to shorten the parse.
set in [open [file join $tb::root spice thesk_integ_a.spice]]
set integrator [read $in]
close $in
set hits [regsub -line {^\.subckt thesk_integ_a\M} $integrator {.subckt thesk_integ_a_dc} integrator]
incr hits [regsub -line {^\.ends thesk_integ_a\s*$} $integrator {.ends thesk_integ_a_dc} integrator]
if {$hits != 2} {
    error "spice/thesk_integ_a.spice has no .subckt and .ends line to copy"
}
regsub -all -line {^x\S+\s.*\sthesk_capbank\s*$} $integrator {} integrator
set integrator [tb::write [file join $dir thesk_integ_a_dc.spice] $integrator]

# The header with the statistical models switched on and its own seed
proc mismatch_header {seed target} {
    set in [open [tb::env SIGNOFF_HEADER]]
    set text [read $in]
    close $in
    set hits [regsub -all -line {^\.param MC_MM_SWITCH=0\s*$} $text {.param MC_MM_SWITCH=1} text]
    incr hits [regsub -all -line {^\.option seed=\d+} $text ".option seed=$seed" text]
    if {$hits != 2} {
        error "header has no single mismatch switch and seed line to set"
    }
    return [tb::write $target $text]
}

set integrator_gain [expr {$block(gm1) / ($block(gm2) + $block(g1))}]
set samples {}
foreach seed $seeds {
    set instances ""
    set measures ""
    for {set copy 0} {$copy < $copies} {incr copy} {
        append instances [format "%-10s %-10s 0 %.6e\n%-10s %-10s 0 %.6e\n%-10s %-10s 0 %.6e\n" \
            iline1_$copy ib1_$copy $line(line_gm1) iline2_$copy ib2_$copy $line(line_gm2) \
            ilinec_$copy ibc_$copy $line(line_cmfb_a)]
        append instances "x$copy vdd 0 vcm vcm outn_$copy outp_$copy outp_$copy outn_$copy vcm cm_$copy cm_$copy
+ ib1_$copy ib2_$copy ibc_$copy pd pdb rst rstb 0 0 0 0 thesk_integ_a_dc\n"
        append measures "let out$copy = v(outp_$copy) - v(outn_$copy)\nprint out$copy\n"
    }
    set deck "* first integrators with mismatch, seed $seed
.include [mismatch_header $seed [file join $dir mismatch_header_$seed.spice]]
.include [tb::env SIGNOFF_NETLIST]
.include $integrator

vdd      vdd     0 {vdd}
vcm      vcm     0 0.6
vpd      pd      0 0
vpdb     pdb     0 {vdd}
vrst     rst     0 0
vrstb    rstb    0 {vdd}

$instances
.control
op
$measures.endc
.end
"
    set log [tb::ngspice [tb::write [file join $dir mismatch_$seed.sp] $deck]]
    for {set copy 0} {$copy < $copies} {incr copy} {
        lappend samples [expr {[tb::value $log out$copy] / $integrator_gain}]
    }
}
set block(offset_sigma) [modelfit::sigma $samples]

# ----------------------------------------------------------------------------
# Model at the same corner
# ----------------------------------------------------------------------------
# The model runs the transistors' measuring lines unchanged, its trim pins
# driven by the same sources. The code that AUTO picks is also run on TRIM,
# so that the two runs can be compared.
set auto_code [modelfit::tuned_code $block(gm1) $block(c1_fixed) $block(c1_unit) $block(fclk) $top]
set model_codes [lsort -integer -unique [list {*}$codes $auto_code]]

set parameters ""
foreach name {gm1 gm2 gm3 gm4 c1_fixed c1_unit c2_fixed c2_unit g1 g2 offset offset_sigma
              white flicker limit sharpness fclk} {
    append parameters [format "+ %-12s = %.6e\n" $name $block($name)]
}

proc model_deck {title auto body control} {
    global osdi parameters
    return "* $title
vin_dm   in_dm   0 dc 0 ac 1
vcm      vcm     0 0.6
ein_p    inp     vcm in_dm 0  0.5
ein_n    inn     vcm in_dm 0 -0.5
vpd      pd      0 0
vt0      t0      0 0
vt1      t1      0 0
vt2      t2      0 0
vt3      t3      0 0
vauto    auto    0 $auto
nfilter  inp inn outp outn vcm pd t0 t1 t2 t3 auto 0 thesk_filter
$body
.model thesk_filter thesk
$parameters
.control
pre_osdi $osdi
$control
.endc
.end
"
}

set control ""
foreach id $model_codes {
    append control [tb::ac_control $id]
}
append control "[noise_control 1]
print inoise_total_nfilter_white inoise_total_nfilter_flicker
"
set log [tb::ngspice [tb::write [file join $dir model.sp] \
    [model_deck "Verilog-A model on TRIM" 0 "" $control]]]
foreach id $model_codes {
    foreach name {gain fc q} {
        set model($name$id) [tb::value $log $name$id]
    }
}
set model(noise) [tb::value $log noise_total]

# the model's own sources, under their names
tb::value $log inoise_total_nfilter_white
tb::value $log inoise_total_nfilter_flicker

# AUTO high, one sigma of offset, and the DC inputs of the limit fit
set body "ndraw    vcm vcm drawp drawn vcm pd t0 t1 t2 t3 0 0 thesk_draw
.model thesk_draw thesk
$parameters+ offset_draw  = 1

vclip    clip_dm 0 dc $clip_input
eclip_p  clipinp vcm clip_dm 0  0.5
eclip_n  clipinn vcm clip_dm 0 -0.5
nclip    clipinp clipinn clipp clipn vcm pd t0 t1 t2 t3 0 0 thesk_filter"
set control "op
let out_draw = v(drawp) - v(drawn)
let out_clip = v(clipp) - v(clipn)
print out_draw out_clip
alter vclip dc=$knee_input
op
let out_knee = v(clipp) - v(clipn)
print out_knee
[tb::code_alters 0][tb::ac_measures auto 1meg]"
set log [tb::ngspice [tb::write [file join $dir model_checks.sp] \
    [model_deck "Verilog-A model with AUTO high, offset drawn and DC inputs" 1.8 $body $control]]]
set model(fcauto) [tb::value $log fcauto]
set model(offset) [expr {[tb::value $log out_draw] / $model_gain}]
set model(clip)   [tb::value $log out_clip]
set model(knee)   [tb::value $log out_knee]

if {abs($model(fcauto) - $model(fc$auto_code)) > 1e-4 * $model(fc$auto_code)} {
    error "with AUTO high the model gives $model(fcauto) Hz, not the $model(fc$auto_code) Hz of code $auto_code"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
puts "trim_code = $code"
foreach id $codes {
    puts [format "fc_error_pct = %.4g" [modelfit::error_pct $model(fc$id) $transistor(fc$id)]]
}
puts [format "q_error_pct = %.4g"     [modelfit::error_pct $model(q$code) $transistor(q$code)]]
puts [format "gain_error_db = %.4g"   [expr {abs($model(gain$code) - $transistor(gain$code))}]]
puts [format "noise_error_pct = %.4g" [modelfit::error_pct $model(noise) $transistor(noise)]]

puts [format "fc_model_khz = %.5g"           [expr {$model(fc$code) / 1e3}]]
puts [format "fc_transistor_khz = %.5g"      [expr {$transistor(fc$code) / 1e3}]]
foreach id [list 0 $top] {
    puts [format "fc${id}_model_khz = %.5g"      [expr {$model(fc$id) / 1e3}]]
    puts [format "fc${id}_transistor_khz = %.5g" [expr {$transistor(fc$id) / 1e3}]]
}
puts [format "q_model = %.4g"                $model(q$code)]
puts [format "q_transistor = %.4g"           $transistor(q$code)]
puts [format "gain_model_db = %.4g"          $model(gain$code)]
puts [format "gain_transistor_db = %.4g"     $transistor(gain$code)]
puts [format "noise_model_uvrms = %.4g"      [expr {$model(noise) * 1e6}]]
puts [format "noise_transistor_uvrms = %.4g" [expr {$transistor(noise) * 1e6}]]

puts [format "clip_model_mv = %.4g"          [expr {$model(clip) * 1e3}]]
puts [format "clip_transistor_mv = %.4g"     [expr {$transistor(clip) * 1e3}]]
puts [format "knee_model_mv = %.4g"          [expr {$model(knee) * 1e3}]]
puts [format "knee_transistor_mv = %.4g"     [expr {$transistor(knee) * 1e3}]]
puts [format "limit_mv = %.4g"               [expr {$block(limit) * 1e3}]]
puts [format "sharpness = %.4g"              $block(sharpness)]

puts [format "offset_uv = %.4g"              [expr {$block(offset) * 1e6}]]
puts [format "offset_sigma_mv = %.4g"        [expr {$block(offset_sigma) * 1e3}]]
puts [format "offset_samples = %d"           [llength $samples]]
puts [format "offset_model_mv = %.4g"        [expr {$model(offset) * 1e3}]]

puts "auto_code = $auto_code"
puts [format "fc_auto_model_khz = %.5g"      [expr {$model(fcauto) / 1e3}]]

foreach name {gm1 gm2 gm3 gm4} {
    puts [format "${name}_us = %.5g" [expr {$block($name) * 1e6}]]
}
puts [format "g1_ns = %.4g"            [expr {$block(g1) * 1e9}]]
puts [format "g2_ns = %.4g"            [expr {$block(g2) * 1e9}]]
puts [format "c1_pf = %.5g"            [expr {($block(c1_fixed) + $code * $block(c1_unit)) * 1e12}]]
puts [format "c2_pf = %.5g"            [expr {($block(c2_fixed) + $code * $block(c2_unit)) * 1e12}]]
puts [format "c1_fixed_pf = %.5g"      [expr {$block(c1_fixed) * 1e12}]]
puts [format "c2_fixed_pf = %.5g"      [expr {$block(c2_fixed) * 1e12}]]
puts [format "c1_unit_pf = %.4g"       [expr {$block(c1_unit) * 1e12}]]
puts [format "c2_unit_pf = %.4g"       [expr {$block(c2_unit) * 1e12}]]
puts [format "density_1khz_nv = %.4g"  [expr {$density_flicker * 1e9}]]
puts [format "density_50khz_nv = %.4g" [expr {$density_white * 1e9}]]
puts [format "white_nv = %.4g"         [expr {sqrt($block(white)) * 1e9}]]
puts [format "flicker_nv_1hz = %.4g"   [expr {sqrt($block(flicker)) * 1e9}]]
