v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
thesk_capbank.sch              Trimmed integrator capacitor bank
============================================================================} -420 -700 0 0 0.3 0.3 {font=monospace}

T {Trim units are 1 pF, cap_mim_m3_1 W=L=22.21.
The fixed part is tuned by giving CF1 to CF12 a new common W and L,
so that the node total is 20 pF at code 3 (the node's gates, switches
and wiring add about 0.65 pF at tt).} -60 -330 0 0 0.25 0.25 {}
T {Fixed part, 13.5 pF} 380 -90 0 0 0.3 0.3 {}
T {12 units, W=L=23.6, 1.13 pF each} 1450 50 0 0 0.2 0.2 {}
T {Bit 2, 8 pF} 180 880 0 0 0.3 0.3 {}
T {8 units, W=L=22.21} 400 1085 0 0 0.2 0.2 {}
T {W/L 2/0.15, Ron x 8 pF near 2 ns} 400 1140 0 0 0.2 0.2 {}
T {Bit 1, 4 pF} 880 430 0 0 0.3 0.3 {}
T {4 units, W=L=22.21} 1100 635 0 0 0.2 0.2 {}
T {W/L 1/0.15, half of MN3} 1100 690 0 0 0.2 0.2 {}
T {Bit 0, 2 pF} 180 430 0 0 0.3 0.3 {}
T {2 units, W=L=22.21} 400 635 0 0 0.2 0.2 {}
T {W/L 0.5/0.15, a quarter of MN3} 400 690 0 0 0.2 0.2 {}
C {iopin.sym} -60 480 0 1 {name=p1 lab=top}
C {iopin.sym} -60 1250 0 1 {name=p2 lab=vss}
C {ipin.sym} 120 700 0 0 {name=p3 lab=t0}
C {ipin.sym} 820 700 0 0 {name=p4 lab=t1}
C {ipin.sym} 120 1150 0 0 {name=p5 lab=t2}

C {sky130_fd_pr/cap_mim_m3_1.sym} 400 60 0 0 {name=CF1 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 60 0 0 {name=CF2 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 60 0 0 {name=CF3 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 60 0 0 {name=CF4 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 60 0 0 {name=CF5 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 60 0 0 {name=CF6 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 280 0 0 {name=CF7 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 280 0 0 {name=CF8 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 280 0 0 {name=CF9 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 280 0 0 {name=CF10 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 280 0 0 {name=CF11 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 280 0 0 {name=CF12 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1010 0 0 {name=C21 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 1010 0 0 {name=C22 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 1010 0 0 {name=C23 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 1010 0 0 {name=C24 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 1010 0 0 {name=C25 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1010 0 0 {name=C26 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1010 0 0 {name=C27 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 1010 0 0 {name=C28 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1150 0 0 {name=MN3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 560 0 0 {name=C11 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 560 0 0 {name=C12 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 560 0 0 {name=C13 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 560 0 0 {name=C14 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 560 0 0 {name=C01 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 560 0 0 {name=C02 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {lab_wire.sym} 300 620 0 0 {name=l1 lab=bottom0}
C {lab_pin.sym} 220 700 0 1 {name=l2 lab=vss}
C {lab_wire.sym} 1000 620 0 0 {name=l3 lab=bottom1}
C {lab_pin.sym} 920 700 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 300 1070 0 0 {name=l5 lab=bottom2}
C {lab_pin.sym} 220 1150 0 1 {name=l6 lab=vss}

N -60 480 0 480 {lab=top}
N 0 0 0 950 {lab=top}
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
N 400 500 400 530 {lab=top}
N 400 590 400 620 {lab=bottom0}
N 580 500 580 530 {lab=top}
N 580 590 580 620 {lab=bottom0}
N 220 620 580 620 {lab=bottom0}
N 220 670 220 620 {lab=bottom0}
N 220 730 220 800 {lab=vss}
N 120 700 180 700 {lab=t0}
N 1100 500 1100 530 {lab=top}
N 1100 590 1100 620 {lab=bottom1}
N 1280 500 1280 530 {lab=top}
N 1280 590 1280 620 {lab=bottom1}
N 1460 500 1460 530 {lab=top}
N 1460 590 1460 620 {lab=bottom1}
N 1640 500 1640 530 {lab=top}
N 1640 590 1640 620 {lab=bottom1}
N 920 620 1640 620 {lab=bottom1}
N 920 670 920 620 {lab=bottom1}
N 920 730 920 800 {lab=vss}
N 820 700 880 700 {lab=t1}
N 400 950 400 980 {lab=top}
N 400 1040 400 1070 {lab=bottom2}
N 580 950 580 980 {lab=top}
N 580 1040 580 1070 {lab=bottom2}
N 760 950 760 980 {lab=top}
N 760 1040 760 1070 {lab=bottom2}
N 940 950 940 980 {lab=top}
N 940 1040 940 1070 {lab=bottom2}
N 1120 950 1120 980 {lab=top}
N 1120 1040 1120 1070 {lab=bottom2}
N 1300 950 1300 980 {lab=top}
N 1300 1040 1300 1070 {lab=bottom2}
N 1480 950 1480 980 {lab=top}
N 1480 1040 1480 1070 {lab=bottom2}
N 1660 950 1660 980 {lab=top}
N 1660 1040 1660 1070 {lab=bottom2}
N 220 1070 1660 1070 {lab=bottom2}
N 220 1120 220 1070 {lab=bottom2}
N 220 1180 220 1250 {lab=vss}
N 120 1150 180 1150 {lab=t2}
N 0 500 1640 500 {lab=top}
N 0 950 1660 950 {lab=top}
N 220 800 1800 800 {lab=vss}
N -60 1250 1800 1250 {lab=vss}
N 1800 130 1800 1250 {lab=vss}
