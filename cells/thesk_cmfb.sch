v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
thesk_cmfb.sch            Differential-difference CMFB amplifier
==========================================================} -300 -760 0 0 0.3 0.3 {}
T {Ports} -300 -620 0 0 0.3 0.3 {}
C {iopin.sym} -260 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -260 -530 0 0 {name=p2 lab=vss}
C {ipin.sym} -240 -500 0 0 {name=p3 lab=outp}
C {ipin.sym} -240 -470 0 0 {name=p4 lab=outn}
C {ipin.sym} -240 -440 0 0 {name=p5 lab=vcm}
C {opin.sym} -220 -410 0 0 {name=p6 lab=cmo}
C {iopin.sym} -260 -380 0 0 {name=p7 lab=ib}
C {ipin.sym} -240 -350 0 0 {name=p8 lab=pd}
C {ipin.sym} -240 -320 0 0 {name=p9 lab=pdb}
T {Bias reference} 0 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -540 0 0 {name=MB1 L=4 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -540 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 80 -510 0 1 {name=l2 lab=ib_mid}
C {lab_pin.sym} 80 -570 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 80 -540 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 -440 0 0 {name=MB2 L=4 W=16 nf=2 mult=1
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
T {clamp} 100 -260 0 0 0.2 0.2 {}
T {Tails} 400 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -540 0 0 {name=MTPA L=4 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -540 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 480 -510 0 1 {name=l14 lab=tail_p_mid}
C {lab_pin.sym} 480 -570 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 480 -540 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 -440 0 0 {name=MTPB L=4 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -440 0 0 {name=l17 lab=ib}
C {lab_pin.sym} 480 -410 0 1 {name=l18 lab=tail_p}
C {lab_pin.sym} 480 -470 0 1 {name=l19 lab=tail_p_mid}
C {lab_pin.sym} 480 -440 0 1 {name=l20 lab=vdd}
T {5 uA, low saturation voltage for ss_cold} 500 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -540 0 0 {name=MTNA L=4 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -540 0 0 {name=l21 lab=ib}
C {lab_pin.sym} 880 -510 0 1 {name=l22 lab=tail_n_mid}
C {lab_pin.sym} 880 -570 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 880 -540 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 -440 0 0 {name=MTNB L=4 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -440 0 0 {name=l25 lab=ib}
C {lab_pin.sym} 880 -410 0 1 {name=l26 lab=tail_n}
C {lab_pin.sym} 880 -470 0 1 {name=l27 lab=tail_n_mid}
C {lab_pin.sym} 880 -440 0 1 {name=l28 lab=vdd}
T {matches MTPA, MTPB} 900 -400 0 0 0.2 0.2 {}
T {Sense pairs, outputs against vcm} 400 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -240 0 0 {name=MSP L=3 W=24 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -240 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 480 -210 0 1 {name=l30 lab=sense}
C {lab_pin.sym} 480 -270 0 1 {name=l31 lab=tail_p}
C {lab_pin.sym} 480 -240 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -240 0 0 {name=MRP L=3 W=24 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 -240 0 0 {name=l33 lab=vcm}
C {lab_pin.sym} 680 -210 0 1 {name=l34 lab=cmo}
C {lab_pin.sym} 680 -270 0 1 {name=l35 lab=tail_p}
C {lab_pin.sym} 680 -240 0 1 {name=l36 lab=vdd}
T {moderate inversion, gm sized for loop B at ss, 1.62 V, low resistors} 500 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -240 0 0 {name=MSN L=3 W=24 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 -240 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 880 -210 0 1 {name=l38 lab=sense}
C {lab_pin.sym} 880 -270 0 1 {name=l39 lab=tail_n}
C {lab_pin.sym} 880 -240 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -240 0 0 {name=MRN L=3 W=24 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 -240 0 0 {name=l41 lab=vcm}
C {lab_pin.sym} 1080 -210 0 1 {name=l42 lab=cmo}
C {lab_pin.sym} 1080 -270 0 1 {name=l43 lab=tail_n}
C {lab_pin.sym} 1080 -240 0 1 {name=l44 lab=vdd}
T {matches MSP, MRP} 900 -200 0 0 0.2 0.2 {}
T {Diode loads} 400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MDSA L=6 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 0 0 0 {name=l45 lab=sense}
C {lab_pin.sym} 480 -30 0 1 {name=l46 lab=sense}
C {lab_pin.sym} 480 30 0 1 {name=l47 lab=sense_mid}
C {lab_pin.sym} 480 0 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 460 140 0 0 {name=RDS1 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 460 110 0 1 {name=l49 lab=sense_mid}
C {lab_pin.sym} 460 170 0 1 {name=l50 lab=ds1}
C {lab_pin.sym} 440 140 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 140 0 0 {name=RDS2 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 560 110 0 1 {name=l52 lab=ds1}
C {lab_pin.sym} 560 170 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 540 140 0 0 {name=l54 lab=vss}
T {matches the output diode} 500 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 0 0 0 {name=MDOA L=6 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 0 0 0 {name=l55 lab=cmo}
C {lab_pin.sym} 880 -30 0 1 {name=l56 lab=cmo}
C {lab_pin.sym} 880 30 0 1 {name=l57 lab=cmo_mid}
C {lab_pin.sym} 880 0 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 860 140 0 0 {name=RDO1 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 860 110 0 1 {name=l59 lab=cmo_mid}
C {lab_pin.sym} 860 170 0 1 {name=l60 lab=do1}
C {lab_pin.sym} 840 140 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 960 140 0 0 {name=RDO2 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 960 110 0 1 {name=l66 lab=do1}
C {lab_pin.sym} 960 170 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 940 140 0 0 {name=l68 lab=vss}
T {5 uA, replica of two cmc fingers and their resistor} 900 190 0 0 0.2 0.2 {}
T {L 6, not the fingers' 8: with L 8 these diodes and their resistors stall the supply-ramp transient at ss_hot} 900 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 100 0 0 {name=MPD L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 100 0 0 {name=l61 lab=pd}
C {lab_pin.sym} 1080 70 0 1 {name=l62 lab=cmo}
C {lab_pin.sym} 1080 130 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1080 100 0 1 {name=l64 lab=vss}
T {clamp} 1100 140 0 0 0.2 0.2 {}
