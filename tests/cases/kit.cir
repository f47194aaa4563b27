kit resistor and transistor noise
* ============================================================================
* kit.cir                        Kit device noise, resistor and MOS stage
* ============================================================================

.include models.spice

* ----------------------------------------------------------------------------
* Lone res_high_po
* ----------------------------------------------------------------------------

vsrc in   0   dc 0 ac 1
xr1  in   out 0 sky130_fd_pr__res_high_po_0p35 l=3.5

* twin of xr1 for its resistance, silent at out
vr   bias 0   dc 0.01
xr2  bias 0   0 sky130_fd_pr__res_high_po_0p35 l=3.5

* ----------------------------------------------------------------------------
* Degenerated nfet with a diode pfet load
* ----------------------------------------------------------------------------

.subckt stage gate drain vdd vss
xm1 drain  gate  source vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1
+   ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xm2 drain  drain vdd    vdd sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1
+   ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xr3 source vss   vss        sky130_fd_pr__res_high_po_0p35 l=3.5
.ends

vdd  vdd  0 1.8
vgate gate 0 dc 0.8 ac 1
x1   gate drain vdd 0 stage

.temp 27

.control
set num_threads=1

op
let ohms = 0.01 / abs(i(vr))
print ohms

noise v(out) vsrc dec 20 1 1e6 1
setplot noise1
set filetype=ascii
write res_high_po.raw

noise v(drain) vgate dec 20 1 1e6 1
setplot noise3
write stage.raw
setplot noise4
print onoise_total inoise_total
.endc

.end
