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
any current it cannot balance reaches the vcm pin through a few MOhm.
In power-down NMOS switches on pd hold the outputs at vcm as well: the weak
PMOS switches, their wells at vdd, barely conduct near 0.6 V, and the supply
ramp leaves the nodes up to 0.3 V high.} -140 -560 0 0 0.25 0.25 {}
T {outp to outn} 60 -80 0 0 0.3 0.3 {}
T {W/L 2/0.5, about 2 kOhm at 0.6 V} 40 200 0 0 0.2 0.2 {}
T {W/L 2/0.5, lvt for the 0.6 V level} 300 200 0 0 0.2 0.2 {}
T {outp and outn to vcm} 500 -340 0 0 0.3 0.3 {}
T {0.6 V of gate drive, 2 MOhm at ff_hot and more elsewhere} 620 -260 0 0 0.2 0.2 {}
T {matches MP2} 640 440 0 0 0.2 0.2 {}
T {hold in power-down} 300 -250 0 0 0.3 0.3 {}
T {W/L 0.42/0.5, about 6 kOhm: 20 pF at vcm in 0.2 us} 250 -220 0 0 0.2 0.2 {}
T {matches MNH2} 250 460 0 0 0.2 0.2 {}
T {Charge dummies on vcm} 590 25 0 0 0.3 0.3 {}
T {half of MP2, takes up the charge that MP2 releases.
thesk_core makes rstb rise after rst falls} 840 60 0 0 0.2 0.2 {}
T {half of MP3} 840 230 0 0 0.2 0.2 {}
T {Decoupling of vcm} 900 -180 0 0 0.3 0.3 {}
T {4 x 1.25 pF, four plates because the MIM is drawn at most 30 um wide.
The CMFB reference pair's gates take a charge from their tail node
when the CMFB tails turn on, and this spreads it before it reaches
the pin. With the tail nodes clamped to vss in power-down the charge
is larger, and 2.5 pF let the pin move by 12.4 mV at ff_hot.} 1580 -100 0 0 0.2 0.2 {}
C {iopin.sym} -100 0 0 1 {name=p1 lab=outp}
C {iopin.sym} -100 300 0 1 {name=p2 lab=outn}
C {iopin.sym} 1200 -200 0 0 {name=p3 lab=vcm}
C {ipin.sym} -100 420 0 0 {name=p4 lab=rst}
C {ipin.sym} -100 460 0 0 {name=p5 lab=rstb}
C {ipin.sym} -100 490 0 0 {name=p8 lab=pd}
C {iopin.sym} -100 520 0 1 {name=p6 lab=vdd}
C {iopin.sym} 1200 0 0 0 {name=p7 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MN1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 150 0 0 {name=MP1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -100 2 1 {name=MP2 L=16 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 400 0 0 {name=MP3 L=16 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 110 0 0 {name=MDP2 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 230 0 0 {name=MDP3 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 -100 0 0 {name=MNH2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 400 0 0 {name=MNH3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -60 0 0 {name=CDEC1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -60 0 0 {name=CDEC2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -60 0 0 {name=CDEC3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 -60 0 0 {name=CDEC4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}

C {lab_pin.sym} 80 150 0 0 {name=l1 lab=rst}
C {lab_pin.sym} 120 150 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 340 150 0 0 {name=l3 lab=rstb}
C {lab_pin.sym} 380 150 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 540 -100 0 0 {name=l5 lab=rstb}
C {lab_pin.sym} 580 -100 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l7 lab=rstb}
C {lab_pin.sym} 580 400 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 420 -100 0 0 {name=l13 lab=pd}
C {lab_pin.sym} 460 -100 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l15 lab=pd}
C {lab_pin.sym} 460 400 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 660 110 0 0 {name=l9 lab=rst}
C {lab_pin.sym} 700 110 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 660 230 0 0 {name=l11 lab=rst}
C {lab_pin.sym} 700 230 0 1 {name=l12 lab=vdd}

N -100 0 580 0 {lab=outp}
N -100 300 580 300 {lab=outn}
N 120 120 120 0 {lab=outp}
N 120 180 120 300 {lab=outn}
N 380 120 380 0 {lab=outp}
N 380 180 380 300 {lab=outn}
N 580 -70 580 0 {lab=outp}
N 580 -130 580 -200 {lab=vcm}
N 580 370 580 300 {lab=outn}
N 580 430 580 500 {lab=vcm}
N 580 -200 1200 -200 {lab=vcm}
N 580 500 800 500 {lab=vcm}
N 800 -200 800 500 {lab=vcm}
N 700 80 800 80 {lab=vcm}
N 700 140 800 140 {lab=vcm}
N 700 200 800 200 {lab=vcm}
N 700 260 800 260 {lab=vcm}
N 800 -120 1100 -120 {lab=vcm}
N 940 -120 940 -90 {lab=vcm}
N 940 -30 940 0 {lab=vss}
N 1100 -120 1100 -90 {lab=vcm}
N 1100 -30 1100 0 {lab=vss}
N 940 0 1200 0 {lab=vss}
N 460 -70 460 0 {lab=outp}
N 460 -130 460 -200 {lab=vcm}
N 460 -200 580 -200 {lab=vcm}
N 460 370 460 300 {lab=outn}
N 460 430 460 500 {lab=vcm}
N 460 500 580 500 {lab=vcm}
N 1100 -120 1420 -120 {lab=vcm}
N 1260 -120 1260 -90 {lab=vcm}
N 1420 -120 1420 -90 {lab=vcm}
N 1260 -30 1260 0 {lab=vss}
N 1420 -30 1420 0 {lab=vss}
N 1200 0 1420 0 {lab=vss}
