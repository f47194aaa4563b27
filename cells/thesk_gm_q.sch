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
C {sky130_fd_pr/pfet_01v8.sym} 60 -540 0 0 {name=MB1 L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -540 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 80 -510 0 1 {name=l2 lab=ib_mid}
C {lab_pin.sym} 80 -570 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 80 -540 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 -440 0 0 {name=MB2 L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -440 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 80 -410 0 1 {name=l6 lab=ib}
C {lab_pin.sym} 80 -470 0 1 {name=l7 lab=ib_mid}
C {lab_pin.sym} 80 -440 0 1 {name=l8 lab=vdd}
T {diode stack, 2.5 uA from the bias} 100 -400 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 460 -540 0 0 {name=MTPA L=8 W=22.4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -540 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 480 -510 0 1 {name=l14 lab=tail_p_mid}
C {lab_pin.sym} 480 -570 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 480 -540 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 -440 0 0 {name=MTPB L=8 W=22.4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -440 0 0 {name=l17 lab=ib}
C {lab_pin.sym} 480 -410 0 1 {name=l18 lab=src_p}
C {lab_pin.sym} 480 -470 0 1 {name=l19 lab=tail_p_mid}
C {lab_pin.sym} 480 -440 0 1 {name=l20 lab=vdd}
T {7 uA, 7/5 of the unit tail} 500 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -540 0 0 {name=MTNA L=8 W=22.4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -540 0 0 {name=l21 lab=ib}
C {lab_pin.sym} 880 -510 0 1 {name=l22 lab=tail_n_mid}
C {lab_pin.sym} 880 -570 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 880 -540 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 -440 0 0 {name=MTNB L=8 W=22.4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -440 0 0 {name=l25 lab=ib}
C {lab_pin.sym} 880 -410 0 1 {name=l26 lab=src_n}
C {lab_pin.sym} 880 -470 0 1 {name=l27 lab=tail_n_mid}
C {lab_pin.sym} 880 -440 0 1 {name=l28 lab=vdd}
T {matches MTPA, MTPB} 900 -400 0 0 0.2 0.2 {}
T {Input pair, well at vdd} 400 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -240 0 0 {name=M1 L=4 W=112 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -240 0 0 {name=l29 lab=inp}
C {lab_pin.sym} 480 -210 0 1 {name=l30 lab=outn}
C {lab_pin.sym} 480 -270 0 1 {name=l31 lab=src_p}
C {lab_pin.sym} 480 -240 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -240 0 0 {name=M2 L=4 W=112 nf=8 mult=1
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
C {sky130_fd_pr/pfet_01v8.sym} 60 -40 0 0 {name=MBLA L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -40 0 0 {name=l58 lab=ib}
C {lab_pin.sym} 80 -10 0 1 {name=l59 lab=bl_p_mid}
C {lab_pin.sym} 80 -70 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 80 -40 0 1 {name=l61 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 60 0 0 {name=MBLB L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 60 0 0 {name=l62 lab=ib}
C {lab_pin.sym} 80 90 0 1 {name=l63 lab=bn}
C {lab_pin.sym} 80 30 0 1 {name=l64 lab=bl_p_mid}
C {lab_pin.sym} 80 60 0 1 {name=l65 lab=vdd}
T {copies the reference, 2.5 uA} 100 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 200 0 0 {name=MNBA L=20 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 200 0 0 {name=l66 lab=bn}
C {lab_pin.sym} 80 170 0 1 {name=l67 lab=bn}
C {lab_pin.sym} 80 230 0 1 {name=l68 lab=bn_mid}
C {lab_pin.sym} 80 200 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 60 300 0 0 {name=MNBB L=20 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 300 0 0 {name=l70 lab=bn}
C {lab_pin.sym} 80 270 0 1 {name=l71 lab=bn_mid}
C {lab_pin.sym} 80 330 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 80 300 0 1 {name=l73 lab=vss}
T {diode stack, two load fingers} 100 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 440 0 0 {name=MPD L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 440 0 0 {name=l74 lab=pd}
C {lab_pin.sym} 80 410 0 1 {name=l75 lab=bn}
C {lab_pin.sym} 80 470 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 80 440 0 1 {name=l77 lab=vss}
T {clamp} 100 480 0 0 0.2 0.2 {}
T {Loads, three fingers fixed and one on cmc} 400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MLPA L=20 W=12.6 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 0 0 0 {name=l78 lab=bn}
C {lab_pin.sym} 480 -30 0 1 {name=l79 lab=outp}
C {lab_pin.sym} 480 30 0 1 {name=l80 lab=load_p_mid}
C {lab_pin.sym} 480 0 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=MLPB L=20 W=12.6 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 100 0 0 {name=l82 lab=bn}
C {lab_pin.sym} 480 70 0 1 {name=l83 lab=load_p_mid}
C {lab_pin.sym} 480 130 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 480 100 0 1 {name=l85 lab=vss}
T {5.25 uA, 7/5 of the unit load} 500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=MCPA L=20 W=4.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 0 0 0 {name=l86 lab=cmc}
C {lab_pin.sym} 680 -30 0 1 {name=l87 lab=outp}
C {lab_pin.sym} 680 30 0 1 {name=l88 lab=cmc_p_mid}
C {lab_pin.sym} 680 0 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 100 0 0 {name=MCPB L=20 W=4.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 100 0 0 {name=l90 lab=cmc}
C {lab_pin.sym} 680 70 0 1 {name=l91 lab=cmc_p_mid}
C {lab_pin.sym} 680 130 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 680 100 0 1 {name=l93 lab=vss}
T {1.75 uA, 7/5 of the unit load} 700 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 0 0 0 {name=MLNA L=20 W=12.6 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 0 0 0 {name=l94 lab=bn}
C {lab_pin.sym} 880 -30 0 1 {name=l95 lab=outn}
C {lab_pin.sym} 880 30 0 1 {name=l96 lab=load_n_mid}
C {lab_pin.sym} 880 0 0 1 {name=l97 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 100 0 0 {name=MLNB L=20 W=12.6 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 100 0 0 {name=l98 lab=bn}
C {lab_pin.sym} 880 70 0 1 {name=l99 lab=load_n_mid}
C {lab_pin.sym} 880 130 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 880 100 0 1 {name=l101 lab=vss}
T {matches MLPA, MLPB} 900 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 0 0 0 {name=MCNA L=20 W=4.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 0 0 0 {name=l102 lab=cmc}
C {lab_pin.sym} 1080 -30 0 1 {name=l103 lab=outn}
C {lab_pin.sym} 1080 30 0 1 {name=l104 lab=cmc_n_mid}
C {lab_pin.sym} 1080 0 0 1 {name=l105 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 100 0 0 {name=MCNB L=20 W=4.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 100 0 0 {name=l106 lab=cmc}
C {lab_pin.sym} 1080 70 0 1 {name=l107 lab=cmc_n_mid}
C {lab_pin.sym} 1080 130 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 1080 100 0 1 {name=l109 lab=vss}
T {matches MCPA, MCPB} 1100 140 0 0 0.2 0.2 {}
T {Load line fast start} 0 620 0 0 0.3 0.3 {}
T {MSW adds the MBS current to bn while bn_low is high, that is until the diode
carries half the line current (MQN against MQP), so the load gates rise with
the tails. MQP and MQN are ratioed to MBLA and MNBA and must be resized with
them, or bn_low stays high and MSW holds bn above its value.} 0 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 780 0 0 {name=MQPA L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 780 0 0 {name=lq1 lab=ib}
C {lab_pin.sym} 80 750 0 1 {name=lq2 lab=vdd}
C {lab_pin.sym} 80 810 0 1 {name=lq3 lab=bn_low_top}
C {lab_pin.sym} 80 780 0 1 {name=lq4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 880 0 0 {name=MQPB L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 880 0 0 {name=lq5 lab=ib}
C {lab_pin.sym} 80 850 0 1 {name=lq6 lab=bn_low_top}
C {lab_pin.sym} 80 910 0 1 {name=lq7 lab=bn_low}
C {lab_pin.sym} 80 880 0 1 {name=lq8 lab=vdd}
T {a quarter of the load line current} 100 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 780 0 0 {name=MQNA L=20 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 780 0 0 {name=lq9 lab=bn}
C {lab_pin.sym} 360 750 0 1 {name=lq10 lab=bn_low}
C {lab_pin.sym} 360 810 0 1 {name=lq11 lab=bn_low_mid}
C {lab_pin.sym} 360 780 0 1 {name=lq12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 880 0 0 {name=MQNB L=20 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 880 0 0 {name=lq13 lab=bn}
C {lab_pin.sym} 360 850 0 1 {name=lq14 lab=bn_low_mid}
C {lab_pin.sym} 360 910 0 1 {name=lq15 lab=vss}
C {lab_pin.sym} 360 880 0 1 {name=lq16 lab=vss}
T {one MNBA finger, half the diode} 380 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 800 0 0 {name=MQC L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 800 0 0 {name=lq17 lab=pd}
C {lab_pin.sym} 640 770 0 1 {name=lq18 lab=bn_low}
C {lab_pin.sym} 640 830 0 1 {name=lq19 lab=vss}
C {lab_pin.sym} 640 800 0 1 {name=lq20 lab=vss}
T {clamp} 660 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 800 0 0 {name=MBS L=2 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 800 0 0 {name=lq21 lab=ib}
C {lab_pin.sym} 880 770 0 1 {name=lq22 lab=vdd}
C {lab_pin.sym} 880 830 0 1 {name=lq23 lab=bn_boost}
C {lab_pin.sym} 880 800 0 1 {name=lq24 lab=vdd}
T {about 12 times the line current} 900 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 800 0 0 {name=MSW L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 800 0 0 {name=lq25 lab=bn_low}
C {lab_pin.sym} 1160 770 0 1 {name=lq26 lab=bn_boost}
C {lab_pin.sym} 1160 830 0 1 {name=lq27 lab=bn}
C {lab_pin.sym} 1160 800 0 1 {name=lq28 lab=vss}
T {lvt for follower headroom at ss_cold} 1180 840 0 0 0.2 0.2 {}
