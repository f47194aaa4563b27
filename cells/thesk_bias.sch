v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
thesk_bias.sch                 Constant-gm bias with start-up
============================================================================} -720 -1000 0 0 0.3 0.3 {font=monospace}
T {Resistor unit is res_high_po_1p41 L=28.65 (6.9 kOhm at 27 C, tt).
The gm degeneration repeats the same unit, so Gm tracks 1/R.} -720 -860 0 0 0.25 0.25 {}
T {rst is left unconnected. The start-up does not need it,
and the outputs are not raised above nominal while rst is high.} 800 -860 0 0 0.25 0.25 {}
T {MP5 pulls x up whenever the loop carries no current (vcn low), in power-down
and also after a supply dip with PD low, and MN8 clears x once vbn rises. In
steady state MP5 is off and the start-up path carries no current. CX lifts x
during a supply ramp.} 1600 -580 0 0 0.2 0.2 {}

C {iopin.sym} -700 -760 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -730 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -690 0 0 {name=p3 lab=pd}
C {ipin.sym} -700 -660 0 0 {name=p4 lab=pdb}
C {ipin.sym} -700 -630 0 0 {name=p5 lab=rst}
C {opin.sym} -700 -590 0 0 {name=p6 lab=ib0}
C {opin.sym} -700 -560 0 0 {name=p7 lab=ib1}
C {opin.sym} -700 -530 0 0 {name=p8 lab=ib2}
C {opin.sym} -700 -500 0 0 {name=p9 lab=ib3}
C {opin.sym} -700 -470 0 0 {name=p10 lab=ib4}
C {opin.sym} -700 -440 0 0 {name=p11 lab=ib5}
C {opin.sym} -700 -410 0 0 {name=p12 lab=ib6}
C {opin.sym} -700 -380 0 0 {name=p13 lab=ib7}
C {ipin.sym} -700 -340 0 0 {name=p14 lab=tune}
C {ipin.sym} -700 -310 0 0 {name=p15 lab=tuneb}

T {Beta multiplier} -20 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MP1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=vbn}
T {W/L 4/4, Vsg 0.8 V at 2.5 uA} 110 -440 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 20 -230 0 1 {name=l6 lab=vbn}
C {lab_pin.sym} 20 -200 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -170 0 1 {name=l8 lab=vss}
T {W/L 4/2, moderate inversion} 110 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MP2 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 420 -430 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -400 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -370 0 1 {name=l12 lab=vbp}
T {W/L 4/4, diode of the mirror} 510 -440 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MN2 L=2 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 420 -230 0 1 {name=l14 lab=vbp}
C {lab_pin.sym} 420 -200 0 1 {name=l15 lab=vss}
N 420 -170 420 -130 {lab=rs}
C {lab_pin.sym} 420 -170 0 1 {name=l200 lab=rs}
T {8 fingers of MN1, ratio K = 8} 510 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_1p41.sym} 420 -100 0 0 {name=R1 L=28.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -100 0 0 {name=l16 lab=vss}
N 420 -70 420 -30 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 0 0 0 {name=R2 L=28.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 0 0 0 {name=l17 lab=vss}
N 420 30 420 70 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 100 0 0 {name=R3 L=28.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 100 0 0 {name=l18 lab=vss}
N 420 130 420 170 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 200 0 0 {name=R4 L=28.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 200 0 0 {name=l19 lab=vss}
N 420 230 420 270 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 300 0 0 {name=R5 L=28.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 300 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 420 330 0 1 {name=l21 lab=vss}
T {5 units, 34 kOhm, 2.5 uA at tt} 510 80 0 0 0.2 0.2 {}

T {Output reference} 780 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=MP3 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 820 -430 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 820 -400 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 820 -370 0 1 {name=l25 lab=vbo}
T {W/L 4/4, 1:1 copy} 910 -440 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MN3 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l26 lab=vcn}
C {lab_pin.sym} 820 -230 0 1 {name=l27 lab=vbo}
C {lab_pin.sym} 820 -200 0 1 {name=l28 lab=vss}
N 820 -170 820 -90 {lab=nr}
C {lab_pin.sym} 820 -170 0 1 {name=l201 lab=nr}
T {W/L 4/1, same as output cascodes} 910 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=MN4 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -60 0 0 {name=l29 lab=vbo}
C {lab_pin.sym} 820 -60 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 820 -30 0 1 {name=l31 lab=vss}
T {W/L 4/4, same as output sinks} 910 -100 0 0 0.2 0.2 {}

T {Cascode gate} 1180 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=MP4 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 1220 -430 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1220 -400 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1220 -370 0 1 {name=l35 lab=vcn}
T {W/L 4/4, 1:1 copy} 1310 -440 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MN5 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l36 lab=vcn}
C {lab_pin.sym} 1220 -230 0 1 {name=l37 lab=vcn}
C {lab_pin.sym} 1220 -200 0 1 {name=l38 lab=vss}
N 1220 -170 1220 -130 {lab=c1}
C {lab_pin.sym} 1220 -170 0 1 {name=l202 lab=c1}
T {W/L 1/1, quarter width adds 60 mV} 1310 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_1p41.sym} 1220 -100 0 0 {name=R6 L=28.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -100 0 0 {name=l39 lab=vss}
N 1220 -70 1220 -30 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 0 0 0 {name=R7 L=28.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 0 0 0 {name=l40 lab=vss}
N 1220 30 1220 70 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 100 0 0 {name=R8 L=28.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 100 0 0 {name=l41 lab=vss}
N 1220 130 1220 170 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 200 0 0 {name=R9 L=28.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 200 0 0 {name=l42 lab=vss}
N 1220 230 1220 270 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 300 0 0 {name=R10 L=28.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 300 0 0 {name=l43 lab=vss}
N 1220 330 1220 370 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 400 0 0 {name=R11 L=28.65 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 400 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1220 430 0 1 {name=l45 lab=vss}
T {6 units, sink Vds near 0.18 V} 1310 80 0 0 0.2 0.2 {}

T {Start-up} 1580 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MP5 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -400 0 0 {name=l46 lab=vcn}
C {lab_pin.sym} 1620 -430 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1620 -400 0 1 {name=l48 lab=vdd}
N 1620 -370 1620 -230 {lab=x}
C {lab_pin.sym} 1620 -370 0 1 {name=l203 lab=x}
T {long and weak, pulls x up whenever vcn is low} 1710 -440 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MN8 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -200 0 0 {name=l49 lab=vbn}
C {lab_pin.sym} 1620 -200 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1620 -170 0 1 {name=l51 lab=vss}
T {W/L 1/0.5, clears x within 0.1 us} 1710 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -60 0 0 {name=CX model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -90 0 1 {name=l220 lab=x}
C {lab_pin.sym} 1600 -30 0 1 {name=l221 lab=vdd}
T {27 fF, about the gate load on x} 1710 -80 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2100 -400 0 0 {name=MN6 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -400 0 0 {name=l52 lab=x}
C {lab_pin.sym} 2120 -430 0 1 {name=l53 lab=vbp}
C {lab_pin.sym} 2120 -400 0 1 {name=l54 lab=vss}
N 2120 -370 2120 -230 {lab=kick}
C {lab_pin.sym} 2120 -370 0 1 {name=l204 lab=kick}
T {W/L 0.42/8, overshoot under 40 %} 2210 -440 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 0 {name=MN7 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -200 0 0 {name=l55 lab=pdb}
C {lab_pin.sym} 2120 -200 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 2120 -170 0 1 {name=l57 lab=vss}
T {minimum size, opens in power-down} 2210 -240 0 0 0.2 0.2 {}

T {Power-down clamps} 2580 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -400 0 0 {name=MP6 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -400 0 0 {name=l58 lab=pdb}
C {lab_pin.sym} 2620 -430 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2620 -400 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 2620 -370 0 1 {name=l61 lab=vbp}
T {W/L 1/0.5, standard Vth for low leakage} 2710 -440 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2600 -200 0 0 {name=MN9 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -200 0 0 {name=l62 lab=pd}
C {lab_pin.sym} 2620 -230 0 1 {name=l63 lab=vbn}
C {lab_pin.sym} 2620 -200 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 2620 -170 0 1 {name=l65 lab=vss}
T {W/L 1/0.5 clamp} 2710 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2600 -60 0 0 {name=MN10 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -60 0 0 {name=l66 lab=pd}
C {lab_pin.sym} 2620 -90 0 1 {name=l67 lab=vbo}
C {lab_pin.sym} 2620 -60 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 2620 -30 0 1 {name=l69 lab=vss}
T {W/L 1/0.5 clamp} 2710 -100 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2600 80 0 0 {name=MN11 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 80 0 0 {name=l70 lab=pd}
C {lab_pin.sym} 2620 50 0 1 {name=l71 lab=vcn}
C {lab_pin.sym} 2620 80 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 2620 110 0 1 {name=l73 lab=vss}
T {W/L 1/0.5 clamp} 2710 40 0 0 0.2 0.2 {}

T {Outputs, 2.5 uA sinks} -20 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MN18 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 620 0 0 {name=l74 lab=vcn}
C {lab_pin.sym} 20 590 0 1 {name=l75 lab=ib0}
C {lab_pin.sym} 20 620 0 1 {name=l76 lab=vss}
N 20 650 20 730 {lab=sink0}
C {lab_pin.sym} 20 650 0 1 {name=l205 lab=sink0}
T {W/L 4/1 cascode} 110 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=MN12 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 760 0 0 {name=l77 lab=vbo}
C {lab_pin.sym} 20 760 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 20 790 0 1 {name=l79 lab=vss}
T {W/L 4/4, copy of MN4} 110 720 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 620 0 0 {name=MN19 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 620 0 0 {name=l80 lab=vcn}
C {lab_pin.sym} 420 590 0 1 {name=l81 lab=ib1}
C {lab_pin.sym} 420 620 0 1 {name=l82 lab=vss}
N 420 650 420 730 {lab=sink1}
C {lab_pin.sym} 420 650 0 1 {name=l206 lab=sink1}
T {W/L 4/1 cascode} 510 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 760 0 0 {name=MN13 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 760 0 0 {name=l83 lab=vbo}
C {lab_pin.sym} 420 760 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 420 790 0 1 {name=l85 lab=vss}
T {W/L 4/4, copy of MN4} 510 720 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 620 0 0 {name=MN20 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 620 0 0 {name=l86 lab=vcn}
C {lab_pin.sym} 820 590 0 1 {name=l87 lab=ib2}
C {lab_pin.sym} 820 620 0 1 {name=l88 lab=vss}
N 820 650 820 730 {lab=sink2}
C {lab_pin.sym} 820 650 0 1 {name=l207 lab=sink2}
T {W/L 4/1 cascode} 910 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 760 0 0 {name=MN14 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 760 0 0 {name=l89 lab=vbo}
C {lab_pin.sym} 820 760 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 820 790 0 1 {name=l91 lab=vss}
T {W/L 4/4, copy of MN4} 910 720 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 620 0 0 {name=MN21 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 620 0 0 {name=l92 lab=vcn}
C {lab_pin.sym} 1220 590 0 1 {name=l93 lab=ib3}
C {lab_pin.sym} 1220 620 0 1 {name=l94 lab=vss}
N 1220 650 1220 730 {lab=sink3}
C {lab_pin.sym} 1220 650 0 1 {name=l208 lab=sink3}
T {W/L 4/1 cascode} 1310 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 760 0 0 {name=MN15 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 760 0 0 {name=l95 lab=vbo}
C {lab_pin.sym} 1220 760 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1220 790 0 1 {name=l97 lab=vss}
T {W/L 4/4, copy of MN4} 1310 720 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 620 0 0 {name=MN22 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 620 0 0 {name=l98 lab=vcn}
C {lab_pin.sym} 1620 590 0 1 {name=l99 lab=ib4}
C {lab_pin.sym} 1620 620 0 1 {name=l100 lab=vss}
N 1620 650 1620 730 {lab=sink4}
C {lab_pin.sym} 1620 650 0 1 {name=l209 lab=sink4}
T {W/L 4/1 cascode} 1710 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 760 0 0 {name=MN16 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 760 0 0 {name=l101 lab=vbo}
C {lab_pin.sym} 1620 760 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1620 790 0 1 {name=l103 lab=vss}
T {W/L 4/4, copy of MN4} 1710 720 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2000 620 0 0 {name=MN23 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 620 0 0 {name=l104 lab=vcn}
C {lab_pin.sym} 2020 590 0 1 {name=l105 lab=ib5}
C {lab_pin.sym} 2020 620 0 1 {name=l106 lab=vss}
N 2020 650 2020 730 {lab=sink5}
C {lab_pin.sym} 2020 650 0 1 {name=l210 lab=sink5}
T {W/L 4/1 cascode} 2110 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 760 0 0 {name=MN17 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 760 0 0 {name=l107 lab=vbo}
C {lab_pin.sym} 2020 760 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 2020 790 0 1 {name=l109 lab=vss}
T {W/L 4/4, copy of MN4} 2110 720 0 0 0.2 0.2 {}
T {Fast slew of the gm tail lines} 2700 -1000 0 0 0.3 0.3 {}
T {Each gm tail line ibN is pulled down by MBSN as well while its replica MDAN, MDBN
carries less than MRFN, that is until the tails conduct a quarter of their current.
The rest is left to the mirror, so the line never passes its final value.
MDAN and MDBN are ratioed to MB1 and MB2 of the gm cells and must follow them.} 2700 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -800 0 0 {name=MDA0 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 -800 0 0 {name=ls1 lab=ib0}
C {lab_pin.sym} 2740 -830 0 1 {name=ls2 lab=vdd}
C {lab_pin.sym} 2740 -770 0 1 {name=ls3 lab=settled0_mid}
C {lab_pin.sym} 2740 -800 0 1 {name=ls4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -800 0 0 {name=MDB0 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 -800 0 0 {name=ls5 lab=ib0}
C {lab_pin.sym} 2940 -830 0 1 {name=ls6 lab=settled0_mid}
C {lab_pin.sym} 2940 -770 0 1 {name=ls7 lab=settled0}
C {lab_pin.sym} 2940 -800 0 1 {name=ls8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3120 -800 0 0 {name=MRF0 L=8 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 -800 0 0 {name=ls9 lab=vbo}
C {lab_pin.sym} 3140 -830 0 1 {name=ls10 lab=settled0}
C {lab_pin.sym} 3140 -770 0 1 {name=ls11 lab=vss}
C {lab_pin.sym} 3140 -800 0 1 {name=ls12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3320 -800 0 0 {name=MCL0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 -800 0 0 {name=ls13 lab=pd}
C {lab_pin.sym} 3340 -830 0 1 {name=ls14 lab=settled0}
C {lab_pin.sym} 3340 -770 0 1 {name=ls15 lab=vss}
C {lab_pin.sym} 3340 -800 0 1 {name=ls16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3520 -800 0 0 {name=MIP0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3500 -800 0 0 {name=ls17 lab=settled0}
C {lab_pin.sym} 3540 -830 0 1 {name=ls18 lab=vdd}
C {lab_pin.sym} 3540 -770 0 1 {name=ls19 lab=slewing0}
C {lab_pin.sym} 3540 -800 0 1 {name=ls20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3720 -800 0 0 {name=MIN0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 -800 0 0 {name=ls21 lab=settled0}
C {lab_pin.sym} 3740 -830 0 1 {name=ls22 lab=slewing0}
C {lab_pin.sym} 3740 -770 0 1 {name=ls23 lab=vss}
C {lab_pin.sym} 3740 -800 0 1 {name=ls24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3920 -800 0 0 {name=MSW0 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 -800 0 0 {name=ls25 lab=slewing0}
C {lab_pin.sym} 3940 -830 0 1 {name=ls26 lab=ib0}
C {lab_pin.sym} 3940 -770 0 1 {name=ls27 lab=slew0}
C {lab_pin.sym} 3940 -800 0 1 {name=ls28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4120 -800 0 0 {name=MBS0 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4100 -800 0 0 {name=ls29 lab=vbo}
C {lab_pin.sym} 4140 -830 0 1 {name=ls30 lab=slew0}
C {lab_pin.sym} 4140 -770 0 1 {name=ls31 lab=vss}
C {lab_pin.sym} 4140 -800 0 1 {name=ls32 lab=vss}
T {replica stack at a quarter of the gm bias density} 2740 -760 0 0 0.2 0.2 {}
T {gm3 line, a quarter of thesk_gm_q's MB1, MB2} 2740 140 0 0 0.2 0.2 {}
T {1/16 of MN12} 3140 -760 0 0 0.2 0.2 {}
T {clamp} 3340 -760 0 0 0.2 0.2 {}
T {inverter} 3540 -760 0 0 0.2 0.2 {}
T {W/L four times MN12} 4140 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -500 0 0 {name=MDA1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 -500 0 0 {name=ls33 lab=ib1}
C {lab_pin.sym} 2740 -530 0 1 {name=ls34 lab=vdd}
C {lab_pin.sym} 2740 -470 0 1 {name=ls35 lab=settled1_mid}
C {lab_pin.sym} 2740 -500 0 1 {name=ls36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -500 0 0 {name=MDB1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 -500 0 0 {name=ls37 lab=ib1}
C {lab_pin.sym} 2940 -530 0 1 {name=ls38 lab=settled1_mid}
C {lab_pin.sym} 2940 -470 0 1 {name=ls39 lab=settled1}
C {lab_pin.sym} 2940 -500 0 1 {name=ls40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3120 -500 0 0 {name=MRF1 L=8 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 -500 0 0 {name=ls41 lab=vbo}
C {lab_pin.sym} 3140 -530 0 1 {name=ls42 lab=settled1}
C {lab_pin.sym} 3140 -470 0 1 {name=ls43 lab=vss}
C {lab_pin.sym} 3140 -500 0 1 {name=ls44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3320 -500 0 0 {name=MCL1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 -500 0 0 {name=ls45 lab=pd}
C {lab_pin.sym} 3340 -530 0 1 {name=ls46 lab=settled1}
C {lab_pin.sym} 3340 -470 0 1 {name=ls47 lab=vss}
C {lab_pin.sym} 3340 -500 0 1 {name=ls48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3520 -500 0 0 {name=MIP1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3500 -500 0 0 {name=ls49 lab=settled1}
C {lab_pin.sym} 3540 -530 0 1 {name=ls50 lab=vdd}
C {lab_pin.sym} 3540 -470 0 1 {name=ls51 lab=slewing1}
C {lab_pin.sym} 3540 -500 0 1 {name=ls52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3720 -500 0 0 {name=MIN1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 -500 0 0 {name=ls53 lab=settled1}
C {lab_pin.sym} 3740 -530 0 1 {name=ls54 lab=slewing1}
C {lab_pin.sym} 3740 -470 0 1 {name=ls55 lab=vss}
C {lab_pin.sym} 3740 -500 0 1 {name=ls56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3920 -500 0 0 {name=MSW1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 -500 0 0 {name=ls57 lab=slewing1}
C {lab_pin.sym} 3940 -530 0 1 {name=ls58 lab=ib1}
C {lab_pin.sym} 3940 -470 0 1 {name=ls59 lab=slew1}
C {lab_pin.sym} 3940 -500 0 1 {name=ls60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4120 -500 0 0 {name=MBS1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4100 -500 0 0 {name=ls61 lab=vbo}
C {lab_pin.sym} 4140 -530 0 1 {name=ls62 lab=slew1}
C {lab_pin.sym} 4140 -470 0 1 {name=ls63 lab=vss}
C {lab_pin.sym} 4140 -500 0 1 {name=ls64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -200 0 0 {name=MDA2 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 -200 0 0 {name=ls65 lab=ib2}
C {lab_pin.sym} 2740 -230 0 1 {name=ls66 lab=vdd}
C {lab_pin.sym} 2740 -170 0 1 {name=ls67 lab=settled2_mid}
C {lab_pin.sym} 2740 -200 0 1 {name=ls68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -200 0 0 {name=MDB2 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 -200 0 0 {name=ls69 lab=ib2}
C {lab_pin.sym} 2940 -230 0 1 {name=ls70 lab=settled2_mid}
C {lab_pin.sym} 2940 -170 0 1 {name=ls71 lab=settled2}
C {lab_pin.sym} 2940 -200 0 1 {name=ls72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3120 -200 0 0 {name=MRF2 L=8 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 -200 0 0 {name=ls73 lab=vbo}
C {lab_pin.sym} 3140 -230 0 1 {name=ls74 lab=settled2}
C {lab_pin.sym} 3140 -170 0 1 {name=ls75 lab=vss}
C {lab_pin.sym} 3140 -200 0 1 {name=ls76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3320 -200 0 0 {name=MCL2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 -200 0 0 {name=ls77 lab=pd}
C {lab_pin.sym} 3340 -230 0 1 {name=ls78 lab=settled2}
C {lab_pin.sym} 3340 -170 0 1 {name=ls79 lab=vss}
C {lab_pin.sym} 3340 -200 0 1 {name=ls80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3520 -200 0 0 {name=MIP2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3500 -200 0 0 {name=ls81 lab=settled2}
C {lab_pin.sym} 3540 -230 0 1 {name=ls82 lab=vdd}
C {lab_pin.sym} 3540 -170 0 1 {name=ls83 lab=slewing2}
C {lab_pin.sym} 3540 -200 0 1 {name=ls84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3720 -200 0 0 {name=MIN2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 -200 0 0 {name=ls85 lab=settled2}
C {lab_pin.sym} 3740 -230 0 1 {name=ls86 lab=slewing2}
C {lab_pin.sym} 3740 -170 0 1 {name=ls87 lab=vss}
C {lab_pin.sym} 3740 -200 0 1 {name=ls88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3920 -200 0 0 {name=MSW2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 -200 0 0 {name=ls89 lab=slewing2}
C {lab_pin.sym} 3940 -230 0 1 {name=ls90 lab=ib2}
C {lab_pin.sym} 3940 -170 0 1 {name=ls91 lab=slew2}
C {lab_pin.sym} 3940 -200 0 1 {name=ls92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4120 -200 0 0 {name=MBS2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4100 -200 0 0 {name=ls93 lab=vbo}
C {lab_pin.sym} 4140 -230 0 1 {name=ls94 lab=slew2}
C {lab_pin.sym} 4140 -170 0 1 {name=ls95 lab=vss}
C {lab_pin.sym} 4140 -200 0 1 {name=ls96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2720 100 0 0 {name=MDA3 L=3 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 100 0 0 {name=ls97 lab=ib3}
C {lab_pin.sym} 2740 70 0 1 {name=ls98 lab=vdd}
C {lab_pin.sym} 2740 130 0 1 {name=ls99 lab=settled3_mid}
C {lab_pin.sym} 2740 100 0 1 {name=ls100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2920 100 0 0 {name=MDB3 L=3 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 100 0 0 {name=ls101 lab=ib3}
C {lab_pin.sym} 2940 70 0 1 {name=ls102 lab=settled3_mid}
C {lab_pin.sym} 2940 130 0 1 {name=ls103 lab=settled3}
C {lab_pin.sym} 2940 100 0 1 {name=ls104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3120 100 0 0 {name=MRF3 L=8 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 100 0 0 {name=ls105 lab=vbo}
C {lab_pin.sym} 3140 70 0 1 {name=ls106 lab=settled3}
C {lab_pin.sym} 3140 130 0 1 {name=ls107 lab=vss}
C {lab_pin.sym} 3140 100 0 1 {name=ls108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3320 100 0 0 {name=MCL3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 100 0 0 {name=ls109 lab=pd}
C {lab_pin.sym} 3340 70 0 1 {name=ls110 lab=settled3}
C {lab_pin.sym} 3340 130 0 1 {name=ls111 lab=vss}
C {lab_pin.sym} 3340 100 0 1 {name=ls112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3520 100 0 0 {name=MIP3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3500 100 0 0 {name=ls113 lab=settled3}
C {lab_pin.sym} 3540 70 0 1 {name=ls114 lab=vdd}
C {lab_pin.sym} 3540 130 0 1 {name=ls115 lab=slewing3}
C {lab_pin.sym} 3540 100 0 1 {name=ls116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3720 100 0 0 {name=MIN3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 100 0 0 {name=ls117 lab=settled3}
C {lab_pin.sym} 3740 70 0 1 {name=ls118 lab=slewing3}
C {lab_pin.sym} 3740 130 0 1 {name=ls119 lab=vss}
C {lab_pin.sym} 3740 100 0 1 {name=ls120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3920 100 0 0 {name=MSW3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 100 0 0 {name=ls121 lab=slewing3}
C {lab_pin.sym} 3940 70 0 1 {name=ls122 lab=ib3}
C {lab_pin.sym} 3940 130 0 1 {name=ls123 lab=slew3}
C {lab_pin.sym} 3940 100 0 1 {name=ls124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4120 100 0 0 {name=MBS3 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4100 100 0 0 {name=ls125 lab=vbo}
C {lab_pin.sym} 4140 70 0 1 {name=ls126 lab=slew3}
C {lab_pin.sym} 4140 130 0 1 {name=ls127 lab=vss}
C {lab_pin.sym} 4140 100 0 1 {name=ls128 lab=vss}
T {Tuner lines} 2300 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 620 0 0 {name=MN24 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 620 0 0 {name=l301 lab=vcn}
C {lab_pin.sym} 2420 590 0 1 {name=l302 lab=ib6}
C {lab_pin.sym} 2420 620 0 1 {name=l303 lab=vss}
N 2420 650 2420 730 {lab=sink6}
C {lab_pin.sym} 2420 650 0 1 {name=l304 lab=sink6}
T {W/L 4/1 cascode} 2510 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 760 0 0 {name=MN26 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 760 0 0 {name=l305 lab=vbo}
C {lab_pin.sym} 2420 760 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 2420 790 0 1 {name=l307 lab=enable6}
T {W/L 4/4, copy of MN4} 2510 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MEN6 L=0.5 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 900 0 0 {name=l347 lab=tune}
C {lab_pin.sym} 2420 870 0 1 {name=l348 lab=enable6}
C {lab_pin.sym} 2420 930 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 2420 900 0 1 {name=l350 lab=vss}
T {W/L 16/0.5, opens the line while tune is low} 2490 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 620 0 0 {name=MN25 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 620 0 0 {name=l308 lab=vcn}
C {lab_pin.sym} 2820 590 0 1 {name=l309 lab=ib7}
C {lab_pin.sym} 2820 620 0 1 {name=l310 lab=vss}
N 2820 650 2820 730 {lab=sink7}
C {lab_pin.sym} 2820 650 0 1 {name=l311 lab=sink7}
T {W/L 4/1 cascode} 2910 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 760 0 0 {name=MN27 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 760 0 0 {name=l312 lab=vbo}
C {lab_pin.sym} 2820 760 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 2820 790 0 1 {name=l314 lab=enable7}
T {W/L 4/4, copy of MN4} 2910 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MEN7 L=0.5 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 900 0 0 {name=l351 lab=tune}
C {lab_pin.sym} 2820 870 0 1 {name=l352 lab=enable7}
C {lab_pin.sym} 2820 930 0 1 {name=l353 lab=vss}
C {lab_pin.sym} 2820 900 0 1 {name=l354 lab=vss}
T {W/L 16/0.5, opens the line while tune is low} 2890 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 400 0 0 {name=MDA6 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 400 0 0 {name=l315 lab=ib6}
C {lab_pin.sym} 2740 370 0 1 {name=l316 lab=vdd}
C {lab_pin.sym} 2740 430 0 1 {name=l317 lab=settled6_mid}
C {lab_pin.sym} 2740 400 0 1 {name=l318 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2920 400 0 0 {name=MDB6 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 400 0 0 {name=l319 lab=ib6}
C {lab_pin.sym} 2940 370 0 1 {name=l320 lab=settled6_mid}
C {lab_pin.sym} 2940 430 0 1 {name=l321 lab=settled6}
C {lab_pin.sym} 2940 400 0 1 {name=l322 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3120 400 0 0 {name=MRF6 L=8 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 400 0 0 {name=l323 lab=vbo}
C {lab_pin.sym} 3140 370 0 1 {name=l324 lab=settled6}
C {lab_pin.sym} 3140 430 0 1 {name=l325 lab=vss}
C {lab_pin.sym} 3140 400 0 1 {name=l326 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3320 400 0 0 {name=MCL6 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 400 0 0 {name=l327 lab=tuneb}
C {lab_pin.sym} 3340 370 0 1 {name=l328 lab=settled6}
C {lab_pin.sym} 3340 430 0 1 {name=l329 lab=vss}
C {lab_pin.sym} 3340 400 0 1 {name=l330 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3520 400 0 0 {name=MIP6 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3500 400 0 0 {name=l331 lab=settled6}
C {lab_pin.sym} 3540 370 0 1 {name=l332 lab=vdd}
C {lab_pin.sym} 3540 430 0 1 {name=l333 lab=slewing6}
C {lab_pin.sym} 3540 400 0 1 {name=l334 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3720 400 0 0 {name=MIN6 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 400 0 0 {name=l335 lab=settled6}
C {lab_pin.sym} 3740 370 0 1 {name=l336 lab=slewing6}
C {lab_pin.sym} 3740 430 0 1 {name=l337 lab=vss}
C {lab_pin.sym} 3740 400 0 1 {name=l338 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3920 400 0 0 {name=MSW6 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 400 0 0 {name=l339 lab=slewing6}
C {lab_pin.sym} 3940 370 0 1 {name=l340 lab=ib6}
C {lab_pin.sym} 3940 430 0 1 {name=l341 lab=slew6}
C {lab_pin.sym} 3940 400 0 1 {name=l342 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4120 400 0 0 {name=MBS6 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4100 400 0 0 {name=l343 lab=vbo}
C {lab_pin.sym} 4140 370 0 1 {name=l344 lab=slew6}
C {lab_pin.sym} 4140 430 0 1 {name=l345 lab=enable6}
C {lab_pin.sym} 4140 400 0 1 {name=l346 lab=vss}
T {replica stack at a quarter of the gm bias density} 2740 440 0 0 0.2 0.2 {}
