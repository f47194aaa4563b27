v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
thesk_tunebank.sch             Capacitor bank of the tuner's replica node
============================================================================} -420 -700 0 0 0.3 0.3 {font=monospace}

T {The node's bank with the same 1 pF units and switches, so that a step of
the replica is a step of V1. CT1 stands in for what V1 carries and the replica
lacks (gm4's input pair and gm2's drains, 1.24 pF at tt), less the comparator's
inputs (0.34 pF) and half a step (0.5 pF): the decision then falls midway
between two codes, and the successive approximation rounds.} -60 -330 0 0 0.25 0.25 {}
T {Fixed part, the node's 12 units and CT1} 380 -90 0 0 0.3 0.3 {}
T {12 units, W=L=20.73, 0.87 pF each} 1450 50 0 0 0.2 0.2 {}
T {CT1, W=L=13.96, 0.40 pF} 1560 270 0 0 0.2 0.2 {}
T {Bit 3, 8 pF} 180 1330 0 0 0.3 0.3 {}
T {8 units, W=L=22.21} 400 1535 0 0 0.2 0.2 {}
T {W/L 2/0.15, Ron x 8 pF near 2 ns} 400 1590 0 0 0.2 0.2 {}
T {Bit 2, 4 pF} 880 880 0 0 0.3 0.3 {}
T {4 units, W=L=22.21} 1100 1085 0 0 0.2 0.2 {}
T {W/L 1/0.15, half of MN3} 1100 1140 0 0 0.2 0.2 {}
T {Bit 1, 2 pF} 180 880 0 0 0.3 0.3 {}
T {2 units, W=L=22.21} 400 1085 0 0 0.2 0.2 {}
T {W/L 0.5/0.15, a quarter of MN3} 400 1140 0 0 0.2 0.2 {}
C {iopin.sym} -60 930 0 1 {name=p1 lab=top}
C {iopin.sym} -60 1700 0 1 {name=p2 lab=vss}
C {ipin.sym} 120 700 0 0 {name=p3 lab=t0}
C {ipin.sym} 120 1150 0 0 {name=p4 lab=t1}
C {ipin.sym} 820 1150 0 0 {name=p5 lab=t2}
C {ipin.sym} 120 1600 0 0 {name=p6 lab=t3}

C {sky130_fd_pr/cap_mim_m3_1.sym} 400 60 0 0 {name=CF1 model=cap_mim_m3_1 W=20.73 L=20.73 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 60 0 0 {name=CF2 model=cap_mim_m3_1 W=20.73 L=20.73 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 60 0 0 {name=CF3 model=cap_mim_m3_1 W=20.73 L=20.73 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 60 0 0 {name=CF4 model=cap_mim_m3_1 W=20.73 L=20.73 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 60 0 0 {name=CF5 model=cap_mim_m3_1 W=20.73 L=20.73 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 60 0 0 {name=CF6 model=cap_mim_m3_1 W=20.73 L=20.73 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 280 0 0 {name=CF7 model=cap_mim_m3_1 W=20.73 L=20.73 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 280 0 0 {name=CF8 model=cap_mim_m3_1 W=20.73 L=20.73 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 280 0 0 {name=CF9 model=cap_mim_m3_1 W=20.73 L=20.73 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 280 0 0 {name=CF10 model=cap_mim_m3_1 W=20.73 L=20.73 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 280 0 0 {name=CF11 model=cap_mim_m3_1 W=20.73 L=20.73 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 280 0 0 {name=CF12 model=cap_mim_m3_1 W=20.73 L=20.73 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 280 0 0 {name=CT1 model=cap_mim_m3_1 W=13.96 L=13.96 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1460 0 0 {name=C31 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 1460 0 0 {name=C32 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 1460 0 0 {name=C33 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 1460 0 0 {name=C34 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 1460 0 0 {name=C35 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1460 0 0 {name=C36 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1460 0 0 {name=C37 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 1460 0 0 {name=C38 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=MN3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1010 0 0 {name=C21 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1010 0 0 {name=C22 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1010 0 0 {name=C23 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1010 0 0 {name=C24 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 1150 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1010 0 0 {name=C11 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 1010 0 0 {name=C12 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1150 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {lab_wire.sym} 300 1070 0 0 {name=l1 lab=bottom1}
C {lab_pin.sym} 220 1150 0 1 {name=l2 lab=vss}
C {lab_wire.sym} 1000 1070 0 0 {name=l3 lab=bottom2}
C {lab_pin.sym} 920 1150 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 300 1520 0 0 {name=l5 lab=bottom3}
C {lab_pin.sym} 220 1600 0 1 {name=l6 lab=vss}

N -60 930 0 930 {lab=top}
N 0 0 0 1400 {lab=top}
N 0 0 1300 0 {lab=top}
N 400 130 1800 130 {lab=vss}
N 400 0 400 30 {lab=top}
N 400 90 400 130 {lab=vss}
N 580 0 580 30 {lab=top}
N 580 90 580 130 {lab=vss}
N 760 0 760 30 {lab=top}
N 760 90 760 130 {lab=vss}
N 940 0 940 30 {lab=top}
N 940 90 940 130 {lab=vss}
N 1120 0 1120 30 {lab=top}
N 1120 90 1120 130 {lab=vss}
N 1300 0 1300 30 {lab=top}
N 1300 90 1300 130 {lab=vss}
N 0 220 1300 220 {lab=top}
N 1300 220 1480 220 {lab=top}
N 1480 220 1480 250 {lab=top}
N 1480 310 1480 350 {lab=vss}
N 400 350 1800 350 {lab=vss}
N 400 220 400 250 {lab=top}
N 400 310 400 350 {lab=vss}
N 580 220 580 250 {lab=top}
N 580 310 580 350 {lab=vss}
N 760 220 760 250 {lab=top}
N 760 310 760 350 {lab=vss}
N 940 220 940 250 {lab=top}
N 940 310 940 350 {lab=vss}
N 1120 220 1120 250 {lab=top}
N 1120 310 1120 350 {lab=vss}
N 1300 220 1300 250 {lab=top}
N 1300 310 1300 350 {lab=vss}
N 400 950 400 980 {lab=top}
N 400 1040 400 1070 {lab=bottom1}
N 580 950 580 980 {lab=top}
N 580 1040 580 1070 {lab=bottom1}
N 220 1070 580 1070 {lab=bottom1}
N 220 1120 220 1070 {lab=bottom1}
N 220 1180 220 1250 {lab=vss}
N 120 1150 180 1150 {lab=t1}
N 1100 950 1100 980 {lab=top}
N 1100 1040 1100 1070 {lab=bottom2}
N 1280 950 1280 980 {lab=top}
N 1280 1040 1280 1070 {lab=bottom2}
N 1460 950 1460 980 {lab=top}
N 1460 1040 1460 1070 {lab=bottom2}
N 1640 950 1640 980 {lab=top}
N 1640 1040 1640 1070 {lab=bottom2}
N 920 1070 1640 1070 {lab=bottom2}
N 920 1120 920 1070 {lab=bottom2}
N 920 1180 920 1250 {lab=vss}
N 820 1150 880 1150 {lab=t2}
N 400 1400 400 1430 {lab=top}
N 400 1490 400 1520 {lab=bottom3}
N 580 1400 580 1430 {lab=top}
N 580 1490 580 1520 {lab=bottom3}
N 760 1400 760 1430 {lab=top}
N 760 1490 760 1520 {lab=bottom3}
N 940 1400 940 1430 {lab=top}
N 940 1490 940 1520 {lab=bottom3}
N 1120 1400 1120 1430 {lab=top}
N 1120 1490 1120 1520 {lab=bottom3}
N 1300 1400 1300 1430 {lab=top}
N 1300 1490 1300 1520 {lab=bottom3}
N 1480 1400 1480 1430 {lab=top}
N 1480 1490 1480 1520 {lab=bottom3}
N 1660 1400 1660 1430 {lab=top}
N 1660 1490 1660 1520 {lab=bottom3}
N 220 1520 1660 1520 {lab=bottom3}
N 220 1570 220 1520 {lab=bottom3}
N 220 1630 220 1700 {lab=vss}
N 120 1600 180 1600 {lab=t3}
N 0 950 1640 950 {lab=top}
N 0 1400 1660 1400 {lab=top}
N 220 1250 1800 1250 {lab=vss}
N -60 1700 1800 1700 {lab=vss}
N 1800 130 1800 1700 {lab=vss}
T {Bit 0, 1 pF} 180 430 0 0 0.3 0.3 {}
T {1 unit, W=L=22.21} 400 635 0 0 0.2 0.2 {}
T {W/L 0.5/0.15, as MN1 on half its load} 400 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 560 0 0 {name=C01 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MN0 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 300 620 0 0 {name=l7 lab=bottom0}
C {lab_pin.sym} 220 700 0 1 {name=l8 lab=vss}
N 400 500 400 530 {lab=top}
N 400 590 400 620 {lab=bottom0}
N 220 620 400 620 {lab=bottom0}
N 220 670 220 620 {lab=bottom0}
N 220 730 220 800 {lab=vss}
N 120 700 180 700 {lab=t0}
N 0 500 400 500 {lab=top}
N 220 800 1800 800 {lab=vss}
