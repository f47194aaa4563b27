# ============================================================================
# integ_a.tcl                    Unity-gain frequency of the drawn integrator
# ============================================================================

source [file join [file dirname [info script]] testbench.tcl]

set dir  [tb::env SIGNOFF_DIR]
set code $tb::code_nominal

# gm1 drives the node open loop, with gm2's inputs held at the common mode
# and the common-mode loop closed as in the core. The node is loaded by its
# next stage.
set deck "* unity-gain frequency of gm1 into its node at code $code
.include [tb::env SIGNOFF_HEADER]
.include [tb::env SIGNOFF_NETLIST]

* ----------------------------------------------------------------------------
* Supplies, references and a differential input on gm1, 1 kOhm a side
* ----------------------------------------------------------------------------
[tb::supplies]
[tb::input_source]
rin_p    inp_src inap 1k
rin_n    inn_src inan 1k
rfb_p    vcm_src inbp 1k
rfb_n    vcm_src inbn 1k

* ----------------------------------------------------------------------------
* Trim code and control through kit cells
* ----------------------------------------------------------------------------
[tb::running_controls $code]

* ----------------------------------------------------------------------------
* Nominal bias currents and the integrator
* ----------------------------------------------------------------------------
* The bench sinks the bias cell's nominal 2.5 uA outputs, so that the row
* judges this block alone; the bias cell has its own configuration.
[tb::integrator_on_sinks dut thesk_integ_a {vdd 0 inap inan inbp inbn outp outn vcm cm cm}]

* ----------------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------------
* gm4 is the same cell as gm1, so a second copy of the block, its outputs
* held at the common mode, loads the node as the next integrator does.
[tb::integrator_on_sinks next thesk_integ_a {vdd 0 outp outn vcm_src vcm_src nextp nextn vcm nextcm nextcm}]
vnextp   nextp vcm_src 0
vnextn   nextn vcm_src 0

.control
ac dec 100 1k 10meg
let hdb = db(v(outp)-v(outn))
meas ac gain_low find hdb at=1k
meas ac fu when hdb=0 fall=1
print gain_low fu
.endc
.end
"
set log [tb::ngspice [tb::write [file join $dir integ_a.sp] $deck]]

puts "trim_code = $code"
puts [format "gain_low_db = %.4g" [tb::value $log gain_low]]
puts [format "fu_khz = %.4g" [expr {[tb::value $log fu] / 1e3}]]
