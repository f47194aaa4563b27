# ============================================================================
# noise.tcl                      Input-referred noise and its per-device split
# ============================================================================

source [file join [file dirname [info script]] testbench.tcl]

set dir  [tb::env SIGNOFF_DIR]
set code [tb::trim_search $dir]
set raw  [file join $dir noise.raw]

# .noise with the trailing 1 keeps every device's own spectra. KLU breaks
# .noise, so the default solver is kept.
set deck "* noise at code $code
.include [tb::env SIGNOFF_HEADER]
.include [tb::env SIGNOFF_NETLIST]
[tb::levels $tb::root][tb::fixture -code $code]
.control
noise v(outp,outn) vin_dm dec 20 1 1meg 1
setplot noise1
set filetype=ascii
write $raw
.endc
.end
"
tb::ngspice [tb::write [file join $dir noise.sp] $deck]

if {[catch {exec tclsh [file join $tb::root tools noisesplit.tcl] -band 10 100e3 -top 12 \
        -spectra [file join $dir noise_density.txt] $raw} split]} {
    error "noise split failed: $split"
}
puts "trim_code = $code"
puts $split
