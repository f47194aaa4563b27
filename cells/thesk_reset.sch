v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
thesk_reset.sch                Integrator reset switches to vcm
============================================================================} -520 -700 0 0 0.3 0.3 {font=monospace}
T {The outputs are shorted together while rst is high, and only weak PMOS switches
tie them to vcm. The CMFB therefore holds the common mode during wake-up, and
any current it cannot balance reaches the vcm pin through a few MOhm.} -520 -560 0 0 0.25 0.25 {}

C {iopin.sym} -500 -440 0 0 {name=p1 lab=outp}
C {iopin.sym} -500 -410 0 0 {name=p2 lab=outn}
C {iopin.sym} -500 -380 0 0 {name=p3 lab=vcm}
C {ipin.sym} -500 -340 0 0 {name=p4 lab=rst}
C {ipin.sym} -500 -310 0 0 {name=p5 lab=rstb}
C {iopin.sym} -500 -270 0 0 {name=p6 lab=vdd}
C {iopin.sym} -500 -240 0 0 {name=p7 lab=vss}

T {outp to outn} -20 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MN1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=rst}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=outp}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=outn}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {W/L 2/0.5, about 2 kOhm at 0.6 V} 110 -340 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MP1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l5 lab=rstb}
C {lab_pin.sym} 20 -180 0 1 {name=l6 lab=outp}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=vdd}
T {W/L 2/0.5, lvt for the 0.6 V level} 110 -190 0 0 0.2 0.2 {}

T {outp and outn to vcm} 380 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MP2 L=16 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l9 lab=rstb}
C {lab_pin.sym} 420 -330 0 1 {name=l10 lab=outp}
C {lab_pin.sym} 420 -270 0 1 {name=l11 lab=vcm}
C {lab_pin.sym} 420 -300 0 1 {name=l12 lab=vdd}
T {0.6 V of gate drive, 2 MOhm at ff_hot and more elsewhere} 510 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -150 0 0 {name=MP3 L=16 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -150 0 0 {name=l13 lab=rstb}
C {lab_pin.sym} 420 -180 0 1 {name=l14 lab=outn}
C {lab_pin.sym} 420 -120 0 1 {name=l15 lab=vcm}
C {lab_pin.sym} 420 -150 0 1 {name=l16 lab=vdd}
T {matches MP2} 510 -190 0 0 0.2 0.2 {}

T {Charge dummies on vcm} 780 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=MDP2 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l17 lab=rst}
C {lab_pin.sym} 820 -330 0 1 {name=l18 lab=vcm}
C {lab_pin.sym} 820 -270 0 1 {name=l19 lab=vcm}
C {lab_pin.sym} 820 -300 0 1 {name=l20 lab=vdd}
T {half of MP2, takes up the charge that MP2 releases.
thesk_core makes rstb rise after rst falls} 910 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -150 0 0 {name=MDP3 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -150 0 0 {name=l21 lab=rst}
C {lab_pin.sym} 820 -180 0 1 {name=l22 lab=vcm}
C {lab_pin.sym} 820 -120 0 1 {name=l23 lab=vcm}
C {lab_pin.sym} 820 -150 0 1 {name=l24 lab=vdd}
T {half of MP3} 910 -190 0 0 0.2 0.2 {}
T {Decoupling of vcm} 1180 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -300 0 0 {name=CDEC1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 1 {name=l25 lab=vcm}
C {lab_pin.sym} 1200 -270 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -150 0 0 {name=CDEC2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -180 0 1 {name=l27 lab=vcm}
C {lab_pin.sym} 1200 -120 0 1 {name=l28 lab=vss}
T {2 x 1.25 pF, two plates because the MIM is drawn at most 30 um wide.
The CMFB reference pair's gates take a charge from their tail node
when the CMFB tails turn on, and this spreads it before it reaches
the pin.} 1310 -340 0 0 0.2 0.2 {}
