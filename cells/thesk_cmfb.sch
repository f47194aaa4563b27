v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
thesk_cmfb.sch            Differential-difference CMFB amplifier
==========================================================} -300 -760 0 0 0.3 0.3 {}

T {Ports} -250 -110 0 0 0.3 0.3 {}
T {Bias reference} -60 -500 0 0 0.3 0.3 {}
T {diode stack, 2.5 uA from the bias} -130 -165 0 0 0.2 0.2 {}
T {clamp} 200 -290 0 0 0.2 0.2 {}
T {Tails} 380 -500 0 0 0.3 0.3 {}
T {5 uA, low saturation voltage for ss_cold} 480 -460 0 0 0.2 0.2 {}
T {matches MTPA, MTPB} 1080 -460 0 0 0.2 0.2 {}
T {Sense pairs, outputs against vcm} -90 -125 0 0 0.3 0.3 {}
T {moderate inversion, gm sized for loop B at ss, 1.62 V, low resistors} -120 -85 0 0 0.2 0.2 {}
T {matches MSP, MRP} 1250 -85 0 0 0.2 0.2 {}
T {Diode loads} 110 200 0 0 0.3 0.3 {}
T {matches the output diode} 60 240 0 0 0.2 0.2 {}
T {5 uA, replica of two cmc fingers and their resistor} 560 200 0 0 0.2 0.2 {}
T {L 6, not the fingers' 8: with L 8 these diodes and their resistors stall the supply-ramp transient at ss_hot} 510 240 0 0 0.2 0.2 {}
T {clamp} 1340 310 0 0 0.2 0.2 {}
T {W/L 1/0.5, holds tail_p_mid at vdd in power-down} 600 -270 0 0 0.2 0.2 {}
T {matches MPUP} 1200 -270 0 0 0.2 0.2 {}
T {W/L 1/0.5, tail_p to vss in power-down} 60 70 0 0 0.2 0.2 {}
T {matches MPDP} 1270 60 0 0 0.2 0.2 {}
T {The tail nodes are clamped to vss, not vdd. Held at vdd, the pairs
would conduct into the clamped cmo.} 380 -560 0 0 0.2 0.2 {}
C {iopin.sym} -200 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 520 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=outp}
C {ipin.sym} -200 0 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 40 0 0 {name=p5 lab=vcm}
C {opin.sym} 1460 140 0 0 {name=p6 lab=cmo}
C {iopin.sym} -200 -180 0 1 {name=p7 lab=ib}
C {ipin.sym} -200 100 0 0 {name=p8 lab=pd}
C {ipin.sym} -200 140 0 0 {name=p9 lab=pdb}

C {sky130_fd_pr/pfet_01v8.sym} 0 -340 0 0 {name=MB1 L=4 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MB2 L=4 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 -340 0 0 {name=MPU L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -340 0 0 {name=MTPA L=4 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -240 0 0 {name=MTPB L=4 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -340 0 0 {name=MTNA L=4 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -240 0 0 {name=MTNB L=4 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -50 0 0 {name=MSP L=3 W=24 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -50 0 0 {name=MRP L=3 W=24 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -50 0 0 {name=MSN L=3 W=24 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -50 0 0 {name=MRN L=3 W=24 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=MDSA L=6 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 320 0 0 {name=RDS1 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 420 0 0 {name=RDS2 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1060 220 0 0 {name=MDOA L=6 W=48 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 1080 320 0 0 {name=RDO1 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1080 420 0 0 {name=RDO2 L=66.73 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1300 260 0 0 {name=MPD L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -320 0 0 {name=MPUP L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -320 0 0 {name=MPUN L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 230 20 0 0 {name=MPDP L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 20 0 0 {name=MPDN L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {lab_wire.sym} 20 -290 0 1 {name=l1 lab=ib_mid}
C {lab_pin.sym} 20 -340 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -240 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 140 -340 0 0 {name=l4 lab=pdb}
C {lab_pin.sym} 180 -340 0 1 {name=l5 lab=vdd}
C {lab_wire.sym} 420 -290 0 1 {name=l6 lab=tail_p_mid}
C {lab_pin.sym} 420 -340 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 -240 0 1 {name=l8 lab=vdd}
C {lab_wire.sym} 460 -120 0 0 {name=l9 lab=tail_p}
C {lab_wire.sym} 1020 -290 0 1 {name=l10 lab=tail_n_mid}
C {lab_pin.sym} 1020 -340 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1020 -240 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 960 -240 0 0 {name=l13 lab=ib}
C {lab_wire.sym} 1060 -120 0 0 {name=l14 lab=tail_n}
C {lab_pin.sym} 300 -50 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 340 -50 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 500 -50 0 0 {name=l17 lab=vcm}
C {lab_pin.sym} 540 -50 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 900 -50 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 940 -50 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1100 -50 0 0 {name=l21 lab=vcm}
C {lab_pin.sym} 1140 -50 0 1 {name=l22 lab=vdd}
C {lab_wire.sym} 700 60 0 0 {name=l23 lab=sense}
C {lab_pin.sym} 420 220 0 1 {name=l24 lab=vss}
C {lab_wire.sym} 420 270 0 1 {name=l25 lab=sense_mid}
C {lab_wire.sym} 420 370 0 1 {name=l26 lab=ds1}
C {lab_pin.sym} 1080 220 0 1 {name=l27 lab=vss}
C {lab_wire.sym} 1080 270 0 1 {name=l28 lab=cmo_mid}
C {lab_wire.sym} 1080 370 0 1 {name=l29 lab=do1}
C {lab_pin.sym} 1280 260 0 0 {name=l30 lab=pd}
C {lab_pin.sym} 1320 260 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 -320 0 0 {name=l32 lab=pdb}
C {lab_pin.sym} 580 -320 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1140 -320 0 0 {name=l34 lab=pdb}
C {lab_pin.sym} 1180 -320 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 210 20 0 0 {name=l36 lab=pd}
C {lab_pin.sym} 250 20 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1200 20 0 0 {name=l38 lab=pd}
C {lab_pin.sym} 1240 20 0 1 {name=l39 lab=vss}

N -200 -420 1180 -420 {lab=vdd}
N -200 520 1320 520 {lab=vss}
N 20 -370 20 -420 {lab=vdd}
N 20 -310 20 -270 {lab=ib_mid}
N 20 -210 20 -180 {lab=ib}
N -40 -340 -40 -180 {lab=ib}
N -40 -340 -20 -340 {lab=ib}
N -40 -240 -20 -240 {lab=ib}
N -200 -180 360 -180 {lab=ib}
N 180 -370 180 -420 {lab=vdd}
N 180 -310 180 -180 {lab=ib}
N 420 -370 420 -420 {lab=vdd}
N 420 -310 420 -270 {lab=tail_p_mid}
N 360 -340 360 -180 {lab=ib}
N 360 -340 380 -340 {lab=ib}
N 360 -240 380 -240 {lab=ib}
N 420 -210 420 -120 {lab=tail_p}
N 340 -120 540 -120 {lab=tail_p}
N 1020 -370 1020 -420 {lab=vdd}
N 1020 -310 1020 -270 {lab=tail_n_mid}
N 960 -340 960 -240 {lab=ib}
N 960 -340 980 -340 {lab=ib}
N 960 -240 980 -240 {lab=ib}
N 1020 -210 1020 -120 {lab=tail_n}
N 940 -120 1140 -120 {lab=tail_n}
N 340 -80 340 -120 {lab=tail_p}
N 340 -20 340 60 {lab=sense}
N 540 -80 540 -120 {lab=tail_p}
N 540 -20 540 140 {lab=cmo}
N 940 -80 940 -120 {lab=tail_n}
N 940 -20 940 60 {lab=sense}
N 1140 -80 1140 -120 {lab=tail_n}
N 1140 -20 1140 140 {lab=cmo}
N 340 60 940 60 {lab=sense}
N 540 140 1460 140 {lab=cmo}
N 420 190 420 60 {lab=sense}
N 380 220 380 170 {lab=sense}
N 380 170 420 170 {lab=sense}
N 420 250 420 290 {lab=sense_mid}
N 420 350 420 390 {lab=ds1}
N 420 450 420 520 {lab=vss}
N 400 320 380 320 {lab=vss}
N 380 320 380 520 {lab=vss}
N 400 420 380 420 {lab=vss}
N 1080 190 1080 140 {lab=cmo}
N 1040 220 1040 170 {lab=cmo}
N 1040 170 1080 170 {lab=cmo}
N 1080 250 1080 290 {lab=cmo_mid}
N 1080 350 1080 390 {lab=do1}
N 1080 450 1080 520 {lab=vss}
N 1060 320 1040 320 {lab=vss}
N 1040 320 1040 520 {lab=vss}
N 1060 420 1040 420 {lab=vss}
N 1320 230 1320 140 {lab=cmo}
N 1320 290 1320 520 {lab=vss}
N 580 -350 580 -420 {lab=vdd}
N 420 -290 580 -290 {lab=tail_p_mid}
N 1180 -350 1180 -420 {lab=vdd}
N 1020 -290 1180 -290 {lab=tail_n_mid}
N 250 -120 340 -120 {lab=tail_p}
N 250 -120 250 -10 {lab=tail_p}
N 250 50 250 520 {lab=vss}
N 1140 -120 1240 -120 {lab=tail_n}
N 1240 -120 1240 -10 {lab=tail_n}
N 1240 50 1240 520 {lab=vss}
