v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
thesk_comp.sch                 Clocked comparator of the tuner
============================================================================} -200 -760 0 0 0.3 0.3 {font=monospace}
T {outp rises when inp - inn > refp - refn at the rising edge of clk. Each input pair
sets a node side against a reference side on a tail of its own, so a pair sees only the
small difference near the threshold and the node's common-mode error cancels.
With the four inputs on one clocked tail, 5 mV of common-mode error moved the
threshold by 6.6 mV. The pairs draw their current while pd is low, and clkb holds
their outputs at vss until clk rises; the faster one then releases its side of the latch.} 500 -640 0 0 0.25 0.25 {}
T {Power-down and clock gate} -160 160 0 0 0.3 0.3 {}
T {L 0.5 on every gate here: at L 0.15 the four
inverters leaked 0.84 uA in power-down at ff_hot} -60 530 0 0 0.2 0.2 {}
T {Bias reference} 60 -470 0 0 0.3 0.3 {}
T {W/L 8/4 diode, 2 uA at tt} -80 -300 0 0 0.2 0.2 {}
T {300 um at W 0.35} 250 -200 0 0 0.2 0.2 {}
T {off in power-down} 250 -110 0 0 0.2 0.2 {}
T {vb to vdd in power-down} 380 -335 0 0 0.2 0.2 {}
T {Tails} 840 -330 0 0 0.3 0.3 {}
T {W/L 32/4, 8 uA, four times MR: the comparator then
sees the ramping node within 5 ns of clk} 850 -250 0 0 0.2 0.2 {}
T {matches MTA} 1345 -200 0 0 0.2 0.2 {}
T {Input pairs} 960 -140 0 0 0.3 0.3 {}
T {lvt W/L 40/5, wells on their own tails. 200 um2 gives 2.1 mV offset
sigma (30 samples); each pair adds 0.34 pF to a node side, 0.24
to 0.43 pF over the corners. lvt keeps the tail on the refp side
in saturation at ss_cold.} 1480 -110 0 0 0.2 0.2 {}
T {First stage held at vss} 620 330 0 0 0.3 0.3 {}
T {W/L 0.5/0.15} 760 300 0 0 0.2 0.2 {}
T {Clamps} 1470 330 0 0 0.3 0.3 {}
T {W/L 1/1: the outputs stop near 0.6 V once the latch
has fired, so the pairs keep their current and their
gates are not kicked by a swing to vdd} 1420 370 0 0 0.2 0.2 {}
T {Latch} 1900 40 0 0 0.3 0.3 {}
T {W/L 1/0.5 cross-coupled pair} 1950 90 0 0 0.2 0.2 {}
T {W/L 4/1: their offset is divided by the first stage's gain} 1880 620 0 0 0.2 0.2 {}
T {precharge to vdd} 1700 110 0 0 0.2 0.2 {}
T {Outputs, low in reset and power-down} 2240 60 0 0 0.3 0.3 {}

C {iopin.sym} -200 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 600 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 90 0 0 {name=p4 lab=inn}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=refp}
C {ipin.sym} -200 130 0 0 {name=p6 lab=refn}
C {ipin.sym} -200 200 0 0 {name=p7 lab=clk}
C {opin.sym} 2500 265 0 0 {name=p8 lab=outp}
C {opin.sym} 2500 480 0 0 {name=p9 lab=outn}
C {ipin.sym} -200 300 0 0 {name=p10 lab=pd}

C {sky130_fd_pr/pfet_01v8.sym} 100 250 0 0 {name=MPI L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 220 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 250 0 1 {name=l2 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 350 0 0 {name=MNI L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 350 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 160 300 0 1 {name=l4 lab=pdb}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=MPA L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 250 0 1 {name=l6 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=MPB L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 250 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 380 250 0 0 {name=l9 lab=pdb}
C {sky130_fd_pr/nfet_01v8.sym} 300 350 0 0 {name=MNA L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=MNB L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 280 450 0 0 {name=l12 lab=pdb}
C {lab_pin.sym} 420 280 0 1 {name=l13 lab=clkb}
C {sky130_fd_pr/pfet_01v8.sym} 500 250 0 0 {name=MPC L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 520 250 0 1 {name=l15 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 350 0 0 {name=MNC L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 350 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 520 380 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 560 300 0 1 {name=l18 lab=clki}
C {sky130_fd_pr/pfet_01v8.sym} 200 -330 0 0 {name=MR L=4 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 -220 0 0 {name=RR L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -220 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -130 0 0 {name=MEN L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -130 0 0 {name=l21 lab=pdb}
C {lab_pin.sym} 220 -130 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 -330 0 0 {name=MPU L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l24 lab=pdb}
C {lab_pin.sym} 340 -330 0 1 {name=l25 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=MTA L=4 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -150 0 0 {name=MTB L=4 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -150 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M1 L=5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M2 L=5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M3 L=5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=M4 L=5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=MR1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 250 0 0 {name=l28 lab=clkb}
C {lab_pin.sym} 720 250 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MR2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 250 0 0 {name=l30 lab=clkb}
C {lab_pin.sym} 920 250 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MCA L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 250 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 250 0 0 {name=MCB L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 250 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 200 0 0 {name=ML5 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1920 200 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 330 0 0 {name=ML7 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 330 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 450 0 0 {name=MIA L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 450 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=ML6 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 2120 200 0 1 {name=l39 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 330 0 0 {name=ML8 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 330 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 450 0 0 {name=MIB L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 450 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MR3 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l42 lab=clki}
C {lab_pin.sym} 1820 170 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1820 200 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MR4 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 200 0 0 {name=l45 lab=clki}
C {lab_pin.sym} 2220 170 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 2220 200 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 200 0 0 {name=MB2P L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 2320 200 0 1 {name=l49 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 330 0 0 {name=MB2N L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 330 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 2320 360 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 430 0 0 {name=MB1P L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 400 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 2320 430 0 1 {name=l53 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 530 0 0 {name=MB1N L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 530 0 1 {name=l54 lab=vss}
C {lab_wire.sym} 600 -280 0 0 {name=l55 lab=vb}
C {lab_wire.sym} 220 -175 0 0 {name=l56 lab=rmid}
C {lab_wire.sym} 320 400 0 0 {name=l57 lab=nmid}
C {lab_wire.sym} 870 -80 0 0 {name=l58 lab=sa}
C {lab_wire.sym} 1370 -80 0 0 {name=l59 lab=sb}
C {lab_wire.sym} 1580 120 0 0 {name=l60 lab=pa}
C {lab_wire.sym} 1580 160 0 0 {name=l61 lab=pb}
C {lab_wire.sym} 1990 280 0 0 {name=l62 lab=oa}
C {lab_wire.sym} 1990 250 0 0 {name=l63 lab=ob}
C {lab_wire.sym} 1920 390 0 0 {name=l64 lab=qa}
C {lab_wire.sym} 2120 390 0 0 {name=l65 lab=qb}

N -200 -400 1320 -400 {lab=vdd}
N -200 600 2320 600 {lab=vss}
N -200 300 60 300 {lab=pd}
N 60 250 60 350 {lab=pd}
N 60 250 80 250 {lab=pd}
N 60 350 80 350 {lab=pd}
N 120 280 120 320 {lab=pdb}
N 120 300 160 300 {lab=pdb}
N 120 380 120 600 {lab=vss}
N -200 200 260 200 {lab=clk}
N 260 200 260 350 {lab=clk}
N 260 250 280 250 {lab=clk}
N 260 350 280 350 {lab=clk}
N 320 280 320 320 {lab=clkb}
N 320 280 420 280 {lab=clkb}
N 320 380 320 420 {lab=nmid}
N 320 480 320 600 {lab=vss}
N 460 250 460 350 {lab=clkb}
N 460 250 480 250 {lab=clkb}
N 460 350 480 350 {lab=clkb}
N 320 300 460 300 {lab=clkb}
N 520 280 520 320 {lab=clki}
N 520 300 560 300 {lab=clki}
N 220 -360 220 -400 {lab=vdd}
N 220 -300 220 -280 {lab=vb}
N 180 -330 160 -330 {lab=vb}
N 160 -330 160 -280 {lab=vb}
N 160 -280 220 -280 {lab=vb}
N 220 -280 220 -250 {lab=vb}
N 220 -190 220 -160 {lab=rmid}
N 340 -360 340 -400 {lab=vdd}
N 340 -300 340 -280 {lab=vb}
N 220 -280 340 -280 {lab=vb}
N 340 -280 760 -280 {lab=vb}
N 760 -280 1260 -280 {lab=vb}
N 760 -280 760 -150 {lab=vb}
N 760 -150 780 -150 {lab=vb}
N 1260 -280 1260 -150 {lab=vb}
N 1260 -150 1280 -150 {lab=vb}
N 820 -180 820 -400 {lab=vdd}
N 1320 -180 1320 -400 {lab=vdd}
N 820 -120 820 -80 {lab=sa}
N 1320 -120 1320 -80 {lab=sb}
N 720 -80 820 -80 {lab=sa}
N 820 -80 920 -80 {lab=sa}
N 920 -80 945 -80 {lab=sa}
N 1220 -80 1320 -80 {lab=sb}
N 1320 -80 1420 -80 {lab=sb}
N 1420 -80 1445 -80 {lab=sb}
N 720 -30 720 -80 {lab=sa}
N 720 0 745 0 {lab=sa}
N 745 0 745 -80 {lab=sa}
N 920 -30 920 -80 {lab=sa}
N 920 0 945 0 {lab=sa}
N 945 0 945 -80 {lab=sa}
N 1220 -30 1220 -80 {lab=sb}
N 1220 0 1245 0 {lab=sb}
N 1245 0 1245 -80 {lab=sb}
N 1420 -30 1420 -80 {lab=sb}
N 1420 0 1445 0 {lab=sb}
N 1445 0 1445 -80 {lab=sb}
N -200 0 680 0 {lab=inp}
N -200 -40 860 -40 {lab=refp}
N 860 -40 860 0 {lab=refp}
N 860 0 880 0 {lab=refp}
N -200 90 1160 90 {lab=inn}
N 1160 90 1160 0 {lab=inn}
N 1160 0 1180 0 {lab=inn}
N -200 130 1360 130 {lab=refn}
N 1360 130 1360 0 {lab=refn}
N 1360 0 1380 0 {lab=refn}
N 720 30 720 120 {lab=pa}
N 1420 30 1420 120 {lab=pa}
N 720 120 1420 120 {lab=pa}
N 1420 120 1520 120 {lab=pa}
N 1520 120 1760 120 {lab=pa}
N 920 30 920 160 {lab=pb}
N 1220 30 1220 160 {lab=pb}
N 920 160 1220 160 {lab=pb}
N 1220 160 1660 160 {lab=pb}
N 1660 160 1740 160 {lab=pb}
N 720 220 720 120 {lab=pa}
N 920 220 920 160 {lab=pb}
N 720 280 720 600 {lab=vss}
N 920 280 920 600 {lab=vss}
N 1520 220 1520 200 {lab=pa}
N 1520 200 1520 120 {lab=pa}
N 1480 250 1460 250 {lab=pa}
N 1460 250 1460 200 {lab=pa}
N 1460 200 1520 200 {lab=pa}
N 1660 220 1660 200 {lab=pb}
N 1660 200 1660 160 {lab=pb}
N 1620 250 1600 250 {lab=pb}
N 1600 250 1600 200 {lab=pb}
N 1600 200 1660 200 {lab=pb}
N 1520 280 1520 600 {lab=vss}
N 1660 280 1660 600 {lab=vss}
N 1920 230 1920 280 {lab=oa}
N 1920 280 1920 300 {lab=oa}
N 1920 360 1920 420 {lab=qa}
N 1920 480 1920 600 {lab=vss}
N 2120 230 2120 250 {lab=ob}
N 2120 250 2120 300 {lab=ob}
N 2120 360 2120 420 {lab=qb}
N 2120 480 2120 600 {lab=vss}
N 1860 200 1860 250 {lab=ob}
N 1860 250 1860 330 {lab=ob}
N 1860 200 1880 200 {lab=ob}
N 1860 330 1880 330 {lab=ob}
N 1860 250 2120 250 {lab=ob}
N 2060 200 2060 280 {lab=oa}
N 2060 280 2060 330 {lab=oa}
N 2060 200 2080 200 {lab=oa}
N 2060 330 2080 330 {lab=oa}
N 1920 280 2060 280 {lab=oa}
N 1760 120 1760 450 {lab=pa}
N 1760 450 1880 450 {lab=pa}
N 1740 160 1740 520 {lab=pb}
N 1740 520 2040 520 {lab=pb}
N 2040 520 2040 450 {lab=pb}
N 2040 450 2080 450 {lab=pb}
N 1820 230 1820 280 {lab=oa}
N 1820 280 1920 280 {lab=oa}
N 2220 230 2220 250 {lab=ob}
N 2120 250 2220 250 {lab=ob}
N 2260 200 2260 250 {lab=ob}
N 2260 250 2260 330 {lab=ob}
N 2260 200 2280 200 {lab=ob}
N 2260 330 2280 330 {lab=ob}
N 2220 250 2260 250 {lab=ob}
N 2320 230 2320 265 {lab=outp}
N 2320 265 2320 300 {lab=outp}
N 2320 265 2500 265 {lab=outp}
N 2260 430 2260 480 {lab=oa}
N 2260 480 2260 530 {lab=oa}
N 2260 430 2280 430 {lab=oa}
N 2260 530 2280 530 {lab=oa}
N 2060 330 2060 560 {lab=oa}
N 2060 560 2240 560 {lab=oa}
N 2240 560 2240 480 {lab=oa}
N 2240 480 2260 480 {lab=oa}
N 2320 460 2320 480 {lab=outn}
N 2320 480 2320 500 {lab=outn}
N 2320 480 2500 480 {lab=outn}
N 2320 560 2320 600 {lab=vss}
