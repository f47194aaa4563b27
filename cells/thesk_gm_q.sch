v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
thesk_gm_q.sch            Damping transconductor, 7/5 of thesk_gm
==========================================================} -420 -980 0 0 0.3 0.3 {}

T {Ports} -420 -300 0 0 0.3 0.3 {}
T {Bias reference} -160 -720 0 0 0.3 0.3 {}
T {diode stack, 2.5 uA, twice the unit W/L for a lower tail saturation voltage, L 3 to keep the ib line light} -300 -350 0 0 0.2 0.2 {}
T {clamp, small to keep ib light} 100 -500 0 0 0.2 0.2 {}
T {Split tails} 1460 -720 0 0 0.3 0.3 {}
T {7 uA; its inputs are OUT, so a stiff tail keeps the common-mode loop gain at ss_cold} 1560 -660 0 0 0.2 0.2 {}
T {matches MTPA, MTPB} 2060 -660 0 0 0.2 0.2 {}
T {Input pair, well at vdd} 1180 -260 0 0 0.3 0.3 {}
T {7/5 of the unit pair} 1560 -200 0 0 0.2 0.2 {}
T {Degeneration, five units} 1700 -305 0 0 0.3 0.3 {}
T {5 x 15.6 kOhm, 5/7 of the unit cell} 1700 -270 0 0 0.2 0.2 {}
T {Load bias} 240 -720 0 0 0.3 0.3 {}
T {copies the reference, 2.5 uA} 420 -460 0 0 0.2 0.2 {}
T {cascode gate 3 units above bn} 40 -290 0 0 0.2 0.2 {}
T {replica of one load finger at half current} -40 -20 0 0 0.2 0.2 {}
T {clamp} 540 110 0 0 0.2 0.2 {}
T {4 units, twice the load resistor} 130 360 0 0 0.2 0.2 {}
T {Loads, cascode over a fixed and a cmc finger on a shared resistor} 1600 -85 0 0 0.3 0.3 {}
T {7/5 of the unit loads, resistor 5/7 of the unit} 1600 -55 0 0 0.2 0.2 {}
T {matches the p side} 1940 -55 0 0 0.2 0.2 {}
T {2 x 11.1 kOhm} 1560 360 0 0 0.2 0.2 {}
T {Load-line boost at wake-up} 700 -720 0 0 0.3 0.3 {}
T {MSW charges bn from vdd while bn_low is high, that is while MQN,
a sixteenth of MNBA without its resistor, carries less than MQP, an eighth
of the line current. It stops 0.1 to 0.15 V short of the final bn, so the diode
settles the rest and the line never passes its final value.} 1020 -610 0 0 0.2 0.2 {}
T {an eighth of MB1, MB2} 555 -250 0 0 0.2 0.2 {}
T {a sixteenth of MNBA} 780 -50 0 0 0.2 0.2 {}
T {follower, off once bn_low falls} 980 -280 0 0 0.2 0.2 {}
T {clamp} 980 -50 0 0 0.2 0.2 {}
C {iopin.sym} -380 -680 0 1 {name=p1 lab=vdd}
C {iopin.sym} -380 420 0 1 {name=p2 lab=vss}
C {ipin.sym} -340 -220 0 0 {name=p3 lab=inp}
C {ipin.sym} -340 -180 0 0 {name=p4 lab=inn}
C {iopin.sym} 2520 -170 0 0 {name=p5 lab=outp}
C {iopin.sym} 2520 -130 0 0 {name=p6 lab=outn}
C {ipin.sym} -340 -140 0 0 {name=p7 lab=cmc}
C {iopin.sym} -380 -380 0 1 {name=p8 lab=ib}
C {ipin.sym} -340 -100 0 0 {name=p9 lab=pd}
C {ipin.sym} -340 -60 0 0 {name=p10 lab=pdb}

C {sky130_fd_pr/pfet_01v8.sym} -100 -560 0 0 {name=MB1 L=3 W=24 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -100 -460 0 0 {name=MB2 L=3 W=24 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 60 -560 0 0 {name=MPU L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=MTPA L=3 W=67.2 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -500 0 0 {name=MTPB L=3 W=67.2 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -600 0 1 {name=MTNA L=3 W=67.2 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -500 0 1 {name=MTNB L=3 W=67.2 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -240 0 0 {name=M1 L=6 W=168 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 -240 0 1 {name=M2 L=6 W=168 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 1580 -360 3 0 {name=RS1 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1670 -360 3 0 {name=RS2 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 -360 3 0 {name=RS3 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1850 -360 3 0 {name=RS4 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1940 -360 3 0 {name=RS5 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 300 -560 0 0 {name=MBLA L=3 W=24 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -460 0 0 {name=MBLB L=3 W=24 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 -360 0 0 {name=RSH1 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 -270 0 0 {name=RSH2 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 -180 0 0 {name=RSH3 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=MNBA L=8 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MPD L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 40 0 0 {name=RNB1 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 130 0 0 {name=RNB2 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 220 0 0 {name=RNB3 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 310 0 0 {name=RNB4 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -60 0 1 {name=MKP L=1 W=89.6 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 70 0 1 {name=MLPA L=8 W=44.8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 70 0 1 {name=MCPA L=8 W=44.8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 2240 210 0 1 {name=RLP1 L=47.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2240 310 0 1 {name=RLP2 L=47.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -60 0 0 {name=MKN L=1 W=89.6 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 70 0 0 {name=MLNA L=8 W=44.8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 70 0 0 {name=MCNA L=8 W=44.8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 210 0 0 {name=RLN1 L=47.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 310 0 0 {name=RLN2 L=47.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 720 -300 0 0 {name=MQP L=6 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 -100 0 0 {name=MQN L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 -330 0 0 {name=MSW L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 -100 0 0 {name=MQC L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {lab_wire.sym} -80 -510 0 1 {name=l1 lab=ib_mid}
C {lab_pin.sym} -80 -560 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -80 -460 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 40 -560 0 0 {name=l4 lab=pdb}
C {lab_pin.sym} 80 -560 0 1 {name=l5 lab=vdd}
C {lab_wire.sym} 320 -510 0 1 {name=l6 lab=bl_p_mid}
C {lab_pin.sym} 320 -560 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -460 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 300 -360 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 300 -270 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 300 -180 0 0 {name=l11 lab=vss}
C {lab_wire.sym} 320 -400 0 1 {name=l12 lab=bc}
C {lab_wire.sym} 320 -315 0 1 {name=l13 lab=sh1}
C {lab_wire.sym} 320 -225 0 1 {name=l14 lab=sh2}
C {lab_wire.sym} 320 -135 0 1 {name=l15 lab=bn}
C {lab_pin.sym} 320 -60 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 480 60 0 0 {name=l17 lab=pd}
C {lab_pin.sym} 520 60 0 1 {name=l18 lab=vss}
C {lab_wire.sym} 320 5 0 1 {name=l19 lab=bn_mid}
C {lab_pin.sym} 300 40 0 0 {name=l20 lab=vss}
C {lab_wire.sym} 320 85 0 1 {name=l21 lab=nb1}
C {lab_pin.sym} 300 130 0 0 {name=l22 lab=vss}
C {lab_wire.sym} 320 175 0 1 {name=l23 lab=nb2}
C {lab_pin.sym} 300 220 0 0 {name=l24 lab=vss}
C {lab_wire.sym} 320 265 0 1 {name=l25 lab=nb3}
C {lab_pin.sym} 300 310 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 700 -300 0 0 {name=l27 lab=ib}
C {lab_pin.sym} 740 -300 0 1 {name=l28 lab=vdd}
C {lab_wire.sym} 740 -240 0 1 {name=l29 lab=bn_low}
C {lab_pin.sym} 700 -100 0 0 {name=l30 lab=bn}
C {lab_pin.sym} 740 -100 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 900 -100 0 0 {name=l32 lab=pd}
C {lab_pin.sym} 940 -100 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 940 -300 0 1 {name=l34 lab=bn}
C {lab_pin.sym} 940 -330 0 1 {name=l35 lab=vss}
C {lab_wire.sym} 1520 -550 0 1 {name=l36 lab=tail_p_mid}
C {lab_pin.sym} 1520 -600 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1520 -500 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1460 -550 0 0 {name=l39 lab=ib}
C {lab_wire.sym} 1520 -420 0 1 {name=l40 lab=src_p}
C {lab_wire.sym} 2240 -550 0 0 {name=l41 lab=tail_n_mid}
C {lab_pin.sym} 2240 -600 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 2240 -500 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2300 -550 0 1 {name=l44 lab=ib}
C {lab_wire.sym} 2240 -420 0 0 {name=l45 lab=src_n}
C {lab_pin.sym} 1480 -240 0 0 {name=l46 lab=inp}
C {lab_pin.sym} 1520 -240 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2280 -240 0 1 {name=l48 lab=inn}
C {lab_pin.sym} 2240 -240 0 0 {name=l49 lab=vdd}
C {lab_wire.sym} 1625 -360 0 0 {name=l50 lab=deg1}
C {lab_wire.sym} 1715 -360 0 0 {name=l51 lab=deg2}
C {lab_wire.sym} 1805 -360 0 0 {name=l52 lab=deg3}
C {lab_wire.sym} 1895 -360 0 0 {name=l53 lab=deg4}
C {lab_pin.sym} 1940 -320 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1480 -60 0 0 {name=l55 lab=bc}
C {lab_pin.sym} 1520 -60 0 1 {name=l56 lab=vss}
C {lab_wire.sym} 1520 -15 0 1 {name=l57 lab=load_n_top}
C {lab_pin.sym} 1480 70 0 0 {name=l58 lab=bn}
C {lab_pin.sym} 1520 70 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1660 70 0 0 {name=l60 lab=cmc}
C {lab_pin.sym} 1700 70 0 1 {name=l61 lab=vss}
C {lab_wire.sym} 1520 160 0 1 {name=l62 lab=load_n_mid}
C {lab_wire.sym} 1520 260 0 1 {name=l63 lab=ln1}
C {lab_pin.sym} 1500 210 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 1500 310 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 2280 -60 0 1 {name=l66 lab=bc}
C {lab_pin.sym} 2240 -60 0 0 {name=l67 lab=vss}
C {lab_wire.sym} 2240 -15 0 0 {name=l68 lab=load_p_top}
C {lab_pin.sym} 2280 70 0 1 {name=l69 lab=bn}
C {lab_pin.sym} 2240 70 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 2100 70 0 1 {name=l71 lab=cmc}
C {lab_pin.sym} 2060 70 0 0 {name=l72 lab=vss}
C {lab_wire.sym} 2240 160 0 0 {name=l73 lab=load_p_mid}
C {lab_wire.sym} 2240 260 0 0 {name=l74 lab=lp1}
C {lab_pin.sym} 2260 210 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2260 310 0 1 {name=l76 lab=vss}

N -380 -680 2240 -680 {lab=vdd}
N -380 420 2240 420 {lab=vss}
N -80 -590 -80 -680 {lab=vdd}
N -80 -530 -80 -490 {lab=ib_mid}
N -80 -430 -80 -380 {lab=ib}
N -140 -560 -140 -380 {lab=ib}
N -140 -560 -120 -560 {lab=ib}
N -140 -460 -120 -460 {lab=ib}
N -380 -380 260 -380 {lab=ib}
N 80 -590 80 -680 {lab=vdd}
N 80 -530 80 -380 {lab=ib}
N 320 -590 320 -680 {lab=vdd}
N 320 -530 320 -490 {lab=bl_p_mid}
N 260 -560 260 -380 {lab=ib}
N 260 -560 280 -560 {lab=ib}
N 260 -460 280 -460 {lab=ib}
N 320 -430 320 -390 {lab=bc}
N 320 -330 320 -300 {lab=sh1}
N 320 -240 320 -210 {lab=sh2}
N 320 -150 320 -90 {lab=bn}
N 280 -60 260 -60 {lab=bn}
N 260 -60 260 -120 {lab=bn}
N 260 -120 320 -120 {lab=bn}
N 320 -120 520 -120 {lab=bn}
N 520 -120 520 30 {lab=bn}
N 520 90 520 420 {lab=vss}
N 320 -30 320 10 {lab=bn_mid}
N 320 70 320 100 {lab=nb1}
N 320 160 320 190 {lab=nb2}
N 320 250 320 280 {lab=nb3}
N 320 340 320 420 {lab=vss}
N 740 -330 740 -680 {lab=vdd}
N 740 -270 740 -130 {lab=bn_low}
N 740 -70 740 420 {lab=vss}
N 740 -200 940 -200 {lab=bn_low}
N 940 -200 940 -130 {lab=bn_low}
N 940 -70 940 420 {lab=vss}
N 940 -360 940 -680 {lab=vdd}
N 900 -330 860 -330 {lab=bn_low}
N 860 -330 860 -200 {lab=bn_low}
N 1520 -630 1520 -680 {lab=vdd}
N 1520 -570 1520 -530 {lab=tail_p_mid}
N 1460 -600 1460 -500 {lab=ib}
N 1460 -600 1480 -600 {lab=ib}
N 1460 -500 1480 -500 {lab=ib}
N 1520 -470 1520 -270 {lab=src_p}
N 2240 -630 2240 -680 {lab=vdd}
N 2240 -570 2240 -530 {lab=tail_n_mid}
N 2300 -600 2300 -500 {lab=ib}
N 2300 -600 2280 -600 {lab=ib}
N 2300 -500 2280 -500 {lab=ib}
N 2240 -470 2240 -270 {lab=src_n}
N 1520 -210 1520 -90 {lab=outn}
N 2240 -210 2240 -90 {lab=outp}
N 2240 -170 2520 -170 {lab=outp}
N 1520 -130 2520 -130 {lab=outn}
N 1520 -360 1550 -360 {lab=src_p}
N 1580 -340 1580 -320 {lab=vss}
N 1610 -360 1640 -360 {lab=deg1}
N 1670 -340 1670 -320 {lab=vss}
N 1700 -360 1730 -360 {lab=deg2}
N 1760 -340 1760 -320 {lab=vss}
N 1790 -360 1820 -360 {lab=deg3}
N 1850 -340 1850 -320 {lab=vss}
N 1880 -360 1910 -360 {lab=deg4}
N 1940 -340 1940 -320 {lab=vss}
N 1970 -360 2240 -360 {lab=src_n}
N 1580 -320 1940 -320 {lab=vss}
N 1520 -30 1520 40 {lab=load_n_top}
N 1520 0 1700 0 {lab=load_n_top}
N 1700 0 1700 40 {lab=load_n_top}
N 1520 100 1520 180 {lab=load_n_mid}
N 1520 140 1700 140 {lab=load_n_mid}
N 1700 140 1700 100 {lab=load_n_mid}
N 1520 240 1520 280 {lab=ln1}
N 1520 340 1520 420 {lab=vss}
N 2240 -30 2240 40 {lab=load_p_top}
N 2240 0 2060 0 {lab=load_p_top}
N 2060 0 2060 40 {lab=load_p_top}
N 2240 100 2240 180 {lab=load_p_mid}
N 2240 140 2060 140 {lab=load_p_mid}
N 2060 140 2060 100 {lab=load_p_mid}
N 2240 240 2240 280 {lab=lp1}
N 2240 340 2240 420 {lab=vss}
