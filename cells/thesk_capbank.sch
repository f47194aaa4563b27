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
and wiring add about 0.65 pF at tt).} -420 -560 0 0 0.25 0.25 {}

C {iopin.sym} -400 -440 0 0 {name=p1 lab=top}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -370 0 0 {name=p3 lab=t0}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=t1}
C {ipin.sym} -400 -310 0 0 {name=p5 lab=t2}

T {Fixed part, 13.5 pF} -20 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=CF1 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=top}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -400 0 0 {name=CF2 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -430 0 0 {name=l3 lab=top}
C {lab_pin.sym} 100 -370 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -400 0 0 {name=CF3 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -430 0 0 {name=l5 lab=top}
C {lab_pin.sym} 200 -370 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -400 0 0 {name=CF4 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 0 {name=l7 lab=top}
C {lab_pin.sym} 300 -370 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -400 0 0 {name=CF5 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -430 0 0 {name=l9 lab=top}
C {lab_pin.sym} 400 -370 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -400 0 0 {name=CF6 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -430 0 0 {name=l11 lab=top}
C {lab_pin.sym} 500 -370 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=CF7 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 0 {name=l13 lab=top}
C {lab_pin.sym} 600 -370 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -400 0 0 {name=CF8 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -430 0 0 {name=l15 lab=top}
C {lab_pin.sym} 700 -370 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -400 0 0 {name=CF9 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -430 0 0 {name=l17 lab=top}
C {lab_pin.sym} 800 -370 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -400 0 0 {name=CF10 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 0 {name=l19 lab=top}
C {lab_pin.sym} 900 -370 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -400 0 0 {name=CF11 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -430 0 0 {name=l21 lab=top}
C {lab_pin.sym} 1000 -370 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -400 0 0 {name=CF12 model=cap_mim_m3_1 W=23.6 L=23.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -430 0 0 {name=l23 lab=top}
C {lab_pin.sym} 1100 -370 0 0 {name=l24 lab=vss}
T {12 units, W=L=23.6, 1.13 pF each} 1200 -420 0 0 0.2 0.2 {}

T {Bit 2, 8 pF} -20 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=C21 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l25 lab=top}
C {lab_pin.sym} 0 -170 0 0 {name=l26 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -200 0 0 {name=C22 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -230 0 0 {name=l27 lab=top}
C {lab_pin.sym} 100 -170 0 0 {name=l28 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=C23 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l29 lab=top}
C {lab_pin.sym} 200 -170 0 0 {name=l30 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=C24 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l31 lab=top}
C {lab_pin.sym} 300 -170 0 0 {name=l32 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=C25 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l33 lab=top}
C {lab_pin.sym} 400 -170 0 0 {name=l34 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -200 0 0 {name=C26 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l35 lab=top}
C {lab_pin.sym} 500 -170 0 0 {name=l36 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=C27 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l37 lab=top}
C {lab_pin.sym} 600 -170 0 0 {name=l38 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -200 0 0 {name=C28 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 0 {name=l39 lab=top}
C {lab_pin.sym} 700 -170 0 0 {name=l40 lab=bottom2}
T {8 units, W=L=22.21} 760 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -140 0 0 {name=MN3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -140 0 0 {name=l41 lab=t2}
C {lab_pin.sym} 920 -170 0 1 {name=l42 lab=bottom2}
C {lab_pin.sym} 920 -140 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 -110 0 1 {name=l44 lab=vss}
T {W/L 2/0.15, Ron x 8 pF near 2 ns} 1010 -180 0 0 0.2 0.2 {}

T {Bit 1, 4 pF} -20 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C11 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l45 lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l46 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C12 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l47 lab=top}
C {lab_pin.sym} 100 30 0 0 {name=l48 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C13 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l49 lab=top}
C {lab_pin.sym} 200 30 0 0 {name=l50 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C14 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l51 lab=top}
C {lab_pin.sym} 300 30 0 0 {name=l52 lab=bottom1}
T {4 units, W=L=22.21} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 60 0 0 {name=l53 lab=t1}
C {lab_pin.sym} 520 30 0 1 {name=l54 lab=bottom1}
C {lab_pin.sym} 520 60 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 520 90 0 1 {name=l56 lab=vss}
T {W/L 1/0.15, half of MN3} 610 20 0 0 0.2 0.2 {}

T {Bit 0, 2 pF} -20 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C01 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l57 lab=top}
C {lab_pin.sym} 0 230 0 0 {name=l58 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=C02 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 0 {name=l59 lab=top}
C {lab_pin.sym} 100 230 0 0 {name=l60 lab=bottom0}
T {2 units, W=L=22.21} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 260 0 0 {name=l61 lab=t0}
C {lab_pin.sym} 320 230 0 1 {name=l62 lab=bottom0}
C {lab_pin.sym} 320 260 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 320 290 0 1 {name=l64 lab=vss}
T {W/L 0.5/0.15, a quarter of MN3} 410 220 0 0 0.2 0.2 {}
