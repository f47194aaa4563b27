v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
thesk_gm_q.sch            Damping transconductor, 7/5 of thesk_gm
==========================================================} -300 -760 0 0 0.3 0.3 {}
T {Ports} -300 -620 0 0 0.3 0.3 {}
C {iopin.sym} -260 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -260 -530 0 0 {name=p2 lab=vss}
C {ipin.sym} -240 -500 0 0 {name=p3 lab=inp}
C {ipin.sym} -240 -470 0 0 {name=p4 lab=inn}
C {iopin.sym} -260 -440 0 0 {name=p5 lab=outp}
C {iopin.sym} -260 -410 0 0 {name=p6 lab=outn}
C {ipin.sym} -240 -380 0 0 {name=p7 lab=cmc}
C {iopin.sym} -260 -350 0 0 {name=p8 lab=ib}
C {ipin.sym} -240 -320 0 0 {name=p9 lab=pd}
C {ipin.sym} -240 -290 0 0 {name=p10 lab=pdb}
T {Bias reference} 0 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -540 0 0 {name=MB1 L=3 W=24 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -540 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 80 -510 0 1 {name=l2 lab=ib_mid}
C {lab_pin.sym} 80 -570 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 80 -540 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 -440 0 0 {name=MB2 L=3 W=24 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -440 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 80 -410 0 1 {name=l6 lab=ib}
C {lab_pin.sym} 80 -470 0 1 {name=l7 lab=ib_mid}
C {lab_pin.sym} 80 -440 0 1 {name=l8 lab=vdd}
T {diode stack, 2.5 uA, twice the unit W/L for a lower tail saturation voltage, L 3 to keep the ib line light} 100 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -300 0 0 {name=MPU L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -300 0 0 {name=l9 lab=pdb}
C {lab_pin.sym} 80 -270 0 1 {name=l10 lab=ib}
C {lab_pin.sym} 80 -330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 80 -300 0 1 {name=l12 lab=vdd}
T {clamp, small to keep ib light} 100 -260 0 0 0.2 0.2 {}
T {Split tails} 400 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -540 0 0 {name=MTPA L=3 W=67.2 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -540 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 480 -510 0 1 {name=l14 lab=tail_p_mid}
C {lab_pin.sym} 480 -570 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 480 -540 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 -440 0 0 {name=MTPB L=3 W=67.2 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -440 0 0 {name=l17 lab=ib}
C {lab_pin.sym} 480 -410 0 1 {name=l18 lab=src_p}
C {lab_pin.sym} 480 -470 0 1 {name=l19 lab=tail_p_mid}
C {lab_pin.sym} 480 -440 0 1 {name=l20 lab=vdd}
T {7 uA; its inputs are OUT, so a stiff tail keeps the common-mode loop gain at ss_cold} 500 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -540 0 0 {name=MTNA L=3 W=67.2 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -540 0 0 {name=l21 lab=ib}
C {lab_pin.sym} 880 -510 0 1 {name=l22 lab=tail_n_mid}
C {lab_pin.sym} 880 -570 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 880 -540 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 -440 0 0 {name=MTNB L=3 W=67.2 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -440 0 0 {name=l25 lab=ib}
C {lab_pin.sym} 880 -410 0 1 {name=l26 lab=src_n}
C {lab_pin.sym} 880 -470 0 1 {name=l27 lab=tail_n_mid}
C {lab_pin.sym} 880 -440 0 1 {name=l28 lab=vdd}
T {matches MTPA, MTPB} 900 -400 0 0 0.2 0.2 {}
T {Input pair, well at vdd} 400 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -240 0 0 {name=M1 L=6 W=168 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -240 0 0 {name=l29 lab=inp}
C {lab_pin.sym} 480 -210 0 1 {name=l30 lab=outn}
C {lab_pin.sym} 480 -270 0 1 {name=l31 lab=src_p}
C {lab_pin.sym} 480 -240 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -240 0 0 {name=M2 L=6 W=168 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 -240 0 0 {name=l33 lab=inn}
C {lab_pin.sym} 880 -210 0 1 {name=l34 lab=outp}
C {lab_pin.sym} 880 -270 0 1 {name=l35 lab=src_n}
C {lab_pin.sym} 880 -240 0 1 {name=l36 lab=vdd}
T {7/5 of the unit pair} 500 -200 0 0 0.2 0.2 {}
T {Degeneration, five units} 1200 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1240 -520 0 0 {name=RS1 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 -550 0 1 {name=l37 lab=src_p}
C {lab_pin.sym} 1240 -490 0 1 {name=l38 lab=deg1}
C {lab_pin.sym} 1220 -520 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1340 -520 0 0 {name=RS2 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1340 -550 0 1 {name=l40 lab=deg1}
C {lab_pin.sym} 1340 -490 0 1 {name=l41 lab=deg2}
C {lab_pin.sym} 1320 -520 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1440 -520 0 0 {name=RS3 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 -550 0 1 {name=l43 lab=deg2}
C {lab_pin.sym} 1440 -490 0 1 {name=l44 lab=deg3}
C {lab_pin.sym} 1420 -520 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1540 -520 0 0 {name=RS4 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1540 -550 0 1 {name=l46 lab=deg3}
C {lab_pin.sym} 1540 -490 0 1 {name=l47 lab=deg4}
C {lab_pin.sym} 1520 -520 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1640 -520 0 0 {name=RS5 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 -550 0 1 {name=l49 lab=deg4}
C {lab_pin.sym} 1640 -490 0 1 {name=l50 lab=src_n}
C {lab_pin.sym} 1620 -520 0 0 {name=l51 lab=vss}
T {5 x 15.6 kOhm, 5/7 of the unit cell} 1240 -450 0 0 0.2 0.2 {}
T {Load bias} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -40 0 0 {name=MBLA L=3 W=24 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -40 0 0 {name=l52 lab=ib}
C {lab_pin.sym} 80 -10 0 1 {name=l53 lab=bl_p_mid}
C {lab_pin.sym} 80 -70 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 80 -40 0 1 {name=l55 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 60 0 0 {name=MBLB L=3 W=24 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 60 0 0 {name=l56 lab=ib}
C {lab_pin.sym} 80 90 0 1 {name=l57 lab=bc}
C {lab_pin.sym} 80 30 0 1 {name=l58 lab=bl_p_mid}
C {lab_pin.sym} 80 60 0 1 {name=l59 lab=vdd}
T {copies the reference, 2.5 uA} 100 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 60 170 0 0 {name=RSH1 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 60 140 0 1 {name=l60 lab=bc}
C {lab_pin.sym} 60 200 0 1 {name=l61 lab=sh1}
C {lab_pin.sym} 40 170 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 160 170 0 0 {name=RSH2 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 160 140 0 1 {name=l63 lab=sh1}
C {lab_pin.sym} 160 200 0 1 {name=l64 lab=sh2}
C {lab_pin.sym} 140 170 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 260 170 0 0 {name=RSH3 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 260 140 0 1 {name=l66 lab=sh2}
C {lab_pin.sym} 260 200 0 1 {name=l67 lab=bn}
C {lab_pin.sym} 240 170 0 0 {name=l68 lab=vss}
T {cascode gate 3 units above bn} 20 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 290 0 0 {name=MNBA L=8 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 290 0 0 {name=l69 lab=bn}
C {lab_pin.sym} 80 260 0 1 {name=l70 lab=bn}
C {lab_pin.sym} 80 320 0 1 {name=l71 lab=bn_mid}
C {lab_pin.sym} 80 290 0 1 {name=l72 lab=vss}
T {replica of one load finger at half current} 100 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 440 0 0 {name=MPD L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 440 0 0 {name=l74 lab=pd}
C {lab_pin.sym} 80 410 0 1 {name=l75 lab=bn}
C {lab_pin.sym} 80 470 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 80 440 0 1 {name=l77 lab=vss}
T {clamp} 100 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 60 580 0 0 {name=RNB1 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 60 550 0 1 {name=l73 lab=bn_mid}
C {lab_pin.sym} 60 610 0 1 {name=l78 lab=nb1}
C {lab_pin.sym} 40 580 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 160 580 0 0 {name=RNB2 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 160 550 0 1 {name=l80 lab=nb1}
C {lab_pin.sym} 160 610 0 1 {name=l81 lab=nb2}
C {lab_pin.sym} 140 580 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 260 580 0 0 {name=RNB3 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 260 550 0 1 {name=l83 lab=nb2}
C {lab_pin.sym} 260 610 0 1 {name=l84 lab=nb3}
C {lab_pin.sym} 240 580 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 360 580 0 0 {name=RNB4 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 360 550 0 1 {name=l86 lab=nb3}
C {lab_pin.sym} 360 610 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 340 580 0 0 {name=l88 lab=vss}
T {4 units, twice the load resistor} 20 630 0 0 0.2 0.2 {}
T {Loads, cascode over a fixed and a cmc finger on a shared resistor} 400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MKP L=1 W=89.6 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 0 0 0 {name=l89 lab=bc}
C {lab_pin.sym} 480 -30 0 1 {name=l90 lab=outp}
C {lab_pin.sym} 480 30 0 1 {name=l91 lab=load_p_top}
C {lab_pin.sym} 480 0 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 120 0 0 {name=MLPA L=8 W=44.8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 120 0 0 {name=l93 lab=bn}
C {lab_pin.sym} 480 90 0 1 {name=l94 lab=load_p_top}
C {lab_pin.sym} 480 150 0 1 {name=l95 lab=load_p_mid}
C {lab_pin.sym} 480 120 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 120 0 0 {name=MCPA L=8 W=44.8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 120 0 0 {name=l97 lab=cmc}
C {lab_pin.sym} 680 90 0 1 {name=l98 lab=load_p_top}
C {lab_pin.sym} 680 150 0 1 {name=l99 lab=load_p_mid}
C {lab_pin.sym} 680 120 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 460 260 0 0 {name=RLP1 L=47.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 460 230 0 1 {name=l101 lab=load_p_mid}
C {lab_pin.sym} 460 290 0 1 {name=l102 lab=lp1}
C {lab_pin.sym} 440 260 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 260 0 0 {name=RLP2 L=47.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 560 230 0 1 {name=l104 lab=lp1}
C {lab_pin.sym} 560 290 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 540 260 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 0 0 0 {name=MKN L=1 W=89.6 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 0 0 0 {name=l107 lab=bc}
C {lab_pin.sym} 880 -30 0 1 {name=l108 lab=outn}
C {lab_pin.sym} 880 30 0 1 {name=l109 lab=load_n_top}
C {lab_pin.sym} 880 0 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 120 0 0 {name=MLNA L=8 W=44.8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 120 0 0 {name=l111 lab=bn}
C {lab_pin.sym} 880 90 0 1 {name=l112 lab=load_n_top}
C {lab_pin.sym} 880 150 0 1 {name=l113 lab=load_n_mid}
C {lab_pin.sym} 880 120 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 120 0 0 {name=MCNA L=8 W=44.8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 120 0 0 {name=l115 lab=cmc}
C {lab_pin.sym} 1080 90 0 1 {name=l116 lab=load_n_top}
C {lab_pin.sym} 1080 150 0 1 {name=l117 lab=load_n_mid}
C {lab_pin.sym} 1080 120 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 860 260 0 0 {name=RLN1 L=47.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 860 230 0 1 {name=l119 lab=load_n_mid}
C {lab_pin.sym} 860 290 0 1 {name=l120 lab=ln1}
C {lab_pin.sym} 840 260 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 960 260 0 0 {name=RLN2 L=47.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 960 230 0 1 {name=l122 lab=ln1}
C {lab_pin.sym} 960 290 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 940 260 0 0 {name=l124 lab=vss}
T {7/5 of the unit loads, resistor 5/7 of the unit} 500 40 0 0 0.2 0.2 {}
T {matches the p side} 900 40 0 0 0.2 0.2 {}
T {2 x 11.1 kOhm} 500 310 0 0 0.2 0.2 {}
T {Load-line boost at wake-up} 1460 -20 0 0 0.3 0.3 {}
T {MSW charges bn from vdd while bn_low is high, that is while MQN,
a sixteenth of MNBA without its resistor, carries less than MQP, an eighth
of the line current. It stops 0.1 to 0.15 V short of the final bn, so the diode
settles the rest and the line never passes its final value.} 1460 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MQP L=6 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=lw17 lab=ib}
C {lab_pin.sym} 1520 170 0 1 {name=lw18 lab=vdd}
C {lab_pin.sym} 1520 230 0 1 {name=lw19 lab=bn_low}
C {lab_pin.sym} 1520 200 0 1 {name=lw20 lab=vdd}
T {an eighth of MB1, MB2} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MQN L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=lw21 lab=bn}
C {lab_pin.sym} 1820 170 0 1 {name=lw22 lab=bn_low}
C {lab_pin.sym} 1820 230 0 1 {name=lw23 lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=lw24 lab=vss}
T {a sixteenth of MNBA} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 360 0 0 {name=MSW L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 360 0 0 {name=lw25 lab=bn_low}
C {lab_pin.sym} 1520 330 0 1 {name=lw26 lab=vdd}
C {lab_pin.sym} 1520 390 0 1 {name=lw27 lab=bn}
C {lab_pin.sym} 1520 360 0 1 {name=lw28 lab=vss}
T {follower, off once bn_low falls} 1540 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 360 0 0 {name=MQC L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 360 0 0 {name=lw29 lab=pd}
C {lab_pin.sym} 1820 330 0 1 {name=lw30 lab=bn_low}
C {lab_pin.sym} 1820 390 0 1 {name=lw31 lab=vss}
C {lab_pin.sym} 1820 360 0 1 {name=lw32 lab=vss}
T {clamp} 1840 400 0 0 0.2 0.2 {}
