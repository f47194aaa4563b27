# ============================================================================
# integ_b.tcl                    Gm3 to Gm4 ratio of the drawn integrator
# ============================================================================

source [file join [file dirname [info script]] testbench.tcl]

set dir  [tb::env SIGNOFF_DIR]
set code $tb::code_nominal

# Two copies of the block: in xdut4 only gm4 is driven, in xdut3 only gm3, with
# the other pair held at the common mode and the common-mode loop closed as
# in the core. Both drive the block's own node, so the ratio of their
# unity-gain frequencies is Gm3/Gm4 whatever that node's capacitance.
set deck "* unity-gain frequencies of gm4 and gm3 into their node at code $code
.include [tb::env SIGNOFF_HEADER]
.include [tb::env SIGNOFF_NETLIST]

* ----------------------------------------------------------------------------
* Supplies, references and a differential input, 1 kOhm a side
* ----------------------------------------------------------------------------
[tb::supplies]
[tb::input_source]

* gm4 driven
rin4_ap  inp_src g4_inap 1k
rin4_an  inn_src g4_inan 1k
rin4_bp  vcm_src g4_inbp 1k
rin4_bn  vcm_src g4_inbn 1k

* gm3 driven
rin3_ap  vcm_src g3_inap 1k
rin3_an  vcm_src g3_inan 1k
rin3_bp  inp_src g3_inbp 1k
rin3_bn  inn_src g3_inbn 1k

* ----------------------------------------------------------------------------
* Trim code and control through kit cells
* ----------------------------------------------------------------------------
[tb::running_controls $code]

* ----------------------------------------------------------------------------
* Nominal bias currents and the integrators
* ----------------------------------------------------------------------------
* The bench sinks the bias cell's nominal 2.5 uA outputs, so that the row
* judges this block alone; the bias cell has its own configuration.
[tb::integrator_on_sinks dut4 thesk_integ_b {vdd 0 g4_inap g4_inan g4_inbp g4_inbn g4_outp g4_outn vcm g4_cm g4_cm}]
[tb::integrator_on_sinks dut3 thesk_integ_b {vdd 0 g3_inap g3_inan g3_inbp g3_inbn g3_outp g3_outn vcm g3_cm g3_cm}]

.control
ac dec 100 1k 10meg
let h4db = db(v(g4_outp)-v(g4_outn))
let h3db = db(v(g3_outp)-v(g3_outn))
meas ac fu4 when h4db=0 fall=1
meas ac fu3 when h3db=0 fall=1
print fu4 fu3
.endc
.end
"
set log [tb::ngspice [tb::write [file join $dir integ_b.sp] $deck]]

set fu4 [tb::value $log fu4]
set fu3 [tb::value $log fu3]
puts "trim_code = $code"
puts [format "fu4_khz = %.4g" [expr {$fu4 / 1e3}]]
puts [format "fu3_khz = %.4g" [expr {$fu3 / 1e3}]]
puts [format "gm_ratio = %.4g" [expr {$fu3 / $fu4}]]
