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
set code [tb::trim_search $dir]

# frequencies of the block runs
set f_gm       1e3
set f_node     100e3
set f_flicker  1e3
set f_white    50e3
set noise_grid "dec 100 10 100k"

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
xbias    vdd 0 pd pdb rst ib_gm1 ib_gm2 ib_gm4 ib_gm3 ib_cmfb_a ib_cmfb_b thesk_bias
xinta    vdd 0 in1p in1n in2p in2n v1p v1n vcm cm_a cm_a
+        ib_gm1 ib_gm2 ib_cmfb_a pd pdb rst rstb [tb::trim_pins] thesk_integ_a
xintb    vdd 0 in4p in4n in3p in3n v2p v2n vcm cm_b cm_b
+        ib_gm4 ib_gm3 ib_cmfb_b pd pdb rst rstb [tb::trim_pins] thesk_integ_b
vhold1p  v1p vcm_src dc 0 ac 0
vhold1n  v1n vcm_src dc 0 ac 0
vhold2p  v2p vcm_src dc 0 ac 0
vhold2n  v2n vcm_src dc 0 ac 0

.control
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

# ----------------------------------------------------------------------------
# Transistor filter at the code
# ----------------------------------------------------------------------------
# A copy of thesk_core brings V1 out on two more ports, so that a current can
# be injected there. The node admittances come from one injection at V1 and
# one at OUT, so the loop through the other integrator drops out and each
# node's own capacitance remains: banks, fan-out gates, CMFB inputs,
# switches, wiring and, at OUT, the 1 pF load.
set in [open [file join $tb::root spice thesk_core.spice]]
set core [read $in]
close $in
set hits [regsub -line {^\.subckt thesk_core (.*)$} $core {.subckt thesk_core_probe \1 v1p v1n} core]
incr hits [regsub -line {^\.ends thesk_core\s*$} $core {.ends thesk_core_probe} core]
if {$hits != 2} {
    error "spice/thesk_core.spice has no .subckt and .ends line to copy"
}
set probe [tb::write [file join $dir thesk_core_probe.spice] $core]

set fixture [tb::fixture -code $code]
set pins [tb::trim_pins]
if {![regsub "$pins thesk_core\n" $fixture "$pins v1p v1n thesk_core_probe\n" fixture]} {
    error "the fixture has no thesk_core instance to replace"
}

# Node impedances from an injection at V1 (node 1) and one at OUT (node 2),
# with the trim code optionally moved first
proc node_control {{code ""} {suffix ""}} {
    global f_node
    set text ""
    if {$code ne ""} {
        append text "alter vin_dm acmag=0\n[tb::code_alters $code]"
    }
    foreach node {1 2} {
        append text "alter iinj$node acmag=1u
ac lin 1 $f_node $f_node
let z1${node}_re$suffix = real(v(v1p) - v(v1n)) / 2u
let z1${node}_im$suffix = imag(v(v1p) - v(v1n)) / 2u
let z2${node}_re$suffix = real(v(outp) - v(outn)) / 2u
let z2${node}_im$suffix = imag(v(outp) - v(outn)) / 2u
print z1${node}_re$suffix z1${node}_im$suffix z2${node}_re$suffix z2${node}_im$suffix
alter iinj$node acmag=0
"
    }
    return $text
}

# The next code up, or down from the top, gives the capacitance of one step
set neighbour [expr {$code < (1 << $tb::code_bits) - 1 ? $code + 1 : $code - 1}]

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

set deck "* transistor filter at code $code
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

alter vin_dm acmag=0
[node_control]
alter iinj2 acmag=0
alter vin_dm acmag=1
[noise_control]
[node_control $neighbour _next]
.endc
.end
"
set log [tb::ngspice [tb::write [file join $dir filter.sp] $deck]]

foreach name {gain fc q} {
    set transistor($name) [tb::value $log $name$code]
}
set transistor(noise) [tb::value $log noise_total]
foreach suffix {"" _next} {
    foreach name {z11 z12 z21 z22} {
        set $name [list [tb::value $log ${name}_re$suffix] [tb::value $log ${name}_im$suffix]]
    }
    lassign [modelfit::admittance $z11 $z12 $z21 $z22] y11 y12 y21 y22
    set node(c1$suffix) [modelfit::capacitance $y11 $f_node]
    set node(c2$suffix) [modelfit::capacitance $y22 $f_node]
}
set block(c1) $node(c1)
set block(c2) $node(c2)
set block(code_ref) $code
foreach name {c1 c2} {
    set block(${name}_step) [expr {($node(${name}_next) - $node($name)) / ($neighbour - $code)}]
    if {$block(${name}_step) <= 0} {
        error "$name does not grow with the trim code: $block(${name}_step) F a step"
    }
}

set density_flicker [tb::value $log density_flicker]
set density_white   [tb::value $log density_white]
lassign [modelfit::noise_fit $f_flicker $density_flicker $f_white $density_white] \
    block(white) block(flicker)

# the output offset referred to the input through the DC gain
set block(offset) [expr {[tb::value $log out_offset] / pow(10, $transistor(gain) / 20.0)}]

# ----------------------------------------------------------------------------
# Model at the same corner
# ----------------------------------------------------------------------------
# The model runs the transistors' measuring lines unchanged, its trim pins
# driven by the same sources.
set parameters ""
foreach name {gm1 gm2 gm3 gm4 c1 c2 g1 g2 code_ref c1_step c2_step offset white flicker} {
    append parameters [format "+ %-8s = %.6e\n" $name $block($name)]
}

set deck "* Verilog-A model with the block figures of code $code
vin_dm   in_dm   0 dc 0 ac 1
vcm      vcm     0 0.6
ein_p    inp     vcm in_dm 0  0.5
ein_n    inn     vcm in_dm 0 -0.5
vpd      pd      0 0
vt0      t0      0 0
vt1      t1      0 0
vt2      t2      0 0
vt3      t3      0 0
nfilter  inp inn outp outn vcm pd t0 t1 t2 t3 0 thesk_filter
.model thesk_filter thesk
$parameters
.control
pre_osdi $osdi
[tb::ac_control $code]
[noise_control 1]
print inoise_total_nfilter_white inoise_total_nfilter_flicker
.endc
.end
"
set log [tb::ngspice [tb::write [file join $dir model.sp] $deck]]
foreach name {gain fc q} {
    set model($name) [tb::value $log $name$code]
}
set model(noise) [tb::value $log noise_total]

# the model's own sources, under their names
tb::value $log inoise_total_nfilter_white
tb::value $log inoise_total_nfilter_flicker

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
puts "trim_code = $code"
puts [format "fc_error_pct = %.4g"    [modelfit::error_pct $model(fc) $transistor(fc)]]
puts [format "q_error_pct = %.4g"     [modelfit::error_pct $model(q) $transistor(q)]]
puts [format "gain_error_db = %.4g"   [expr {abs($model(gain) - $transistor(gain))}]]
puts [format "noise_error_pct = %.4g" [modelfit::error_pct $model(noise) $transistor(noise)]]

puts [format "fc_model_khz = %.5g"           [expr {$model(fc) / 1e3}]]
puts [format "fc_transistor_khz = %.5g"      [expr {$transistor(fc) / 1e3}]]
puts [format "q_model = %.4g"                $model(q)]
puts [format "q_transistor = %.4g"           $transistor(q)]
puts [format "gain_model_db = %.4g"          $model(gain)]
puts [format "gain_transistor_db = %.4g"     $transistor(gain)]
puts [format "noise_model_uvrms = %.4g"      [expr {$model(noise) * 1e6}]]
puts [format "noise_transistor_uvrms = %.4g" [expr {$transistor(noise) * 1e6}]]

foreach name {gm1 gm2 gm3 gm4} {
    puts [format "${name}_us = %.5g" [expr {$block($name) * 1e6}]]
}
puts [format "g1_ns = %.4g"            [expr {$block(g1) * 1e9}]]
puts [format "g2_ns = %.4g"            [expr {$block(g2) * 1e9}]]
puts [format "c1_pf = %.5g"            [expr {$block(c1) * 1e12}]]
puts [format "c2_pf = %.5g"            [expr {$block(c2) * 1e12}]]
puts [format "c1_step_pf = %.4g"       [expr {$block(c1_step) * 1e12}]]
puts [format "c2_step_pf = %.4g"       [expr {$block(c2_step) * 1e12}]]
puts [format "offset_uv = %.4g"        [expr {$block(offset) * 1e6}]]
puts [format "density_1khz_nv = %.4g"  [expr {$density_flicker * 1e9}]]
puts [format "density_50khz_nv = %.4g" [expr {$density_white * 1e9}]]
puts [format "white_nv = %.4g"         [expr {sqrt($block(white)) * 1e9}]]
puts [format "flicker_nv_1hz = %.4g"   [expr {sqrt($block(flicker)) * 1e9}]]
