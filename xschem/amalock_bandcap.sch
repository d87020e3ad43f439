v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=VSS}
C {iopin.sym} -700 -480 0 0 {name=p2 lab=NODE}
C {ipin.sym} -700 -460 0 0 {name=p3 lab=B0}
C {ipin.sym} -700 -440 0 0 {name=p4 lab=B1}
C {ipin.sym} -700 -420 0 0 {name=p5 lab=B2}
C {opin.sym} -700 -400 0 0 {name=p6 lab=P0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C0 model=cap_mim_m3_1 W=2.05 L=2.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=NODE}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=P0}
T {unit, about 10 fF: the largest that the drawn bank holds} 40 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 150 0 0 {name=M0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 120 0 1 {name=l3 lab=P0}
C {lab_pin.sym} -40 150 0 1 {name=l4 lab=B0}
C {lab_pin.sym} 0 180 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 0 150 0 1 {name=l6 lab=VSS}
T {switch, Ron*C well under a cycle; small off junction} 40 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C1 model=cap_mim_m3_1 W=2.05 L=2.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l7 lab=NODE}
C {lab_pin.sym} 500 30 0 1 {name=l8 lab=P1A}
T {unit} 540 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 150 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 120 0 1 {name=l9 lab=P1A}
C {lab_pin.sym} 460 150 0 1 {name=l10 lab=B1}
C {lab_pin.sym} 500 180 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 500 150 0 1 {name=l12 lab=VSS}
T {switch} 540 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C2 model=cap_mim_m3_1 W=2.05 L=2.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l13 lab=NODE}
C {lab_pin.sym} 1000 30 0 1 {name=l14 lab=P1B}
T {unit} 1040 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 150 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 120 0 1 {name=l15 lab=P1B}
C {lab_pin.sym} 960 150 0 1 {name=l16 lab=B1}
C {lab_pin.sym} 1000 180 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1000 150 0 1 {name=l18 lab=VSS}
T {switch} 1040 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C3 model=cap_mim_m3_1 W=2.05 L=2.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l19 lab=NODE}
C {lab_pin.sym} 1500 30 0 1 {name=l20 lab=P2A}
T {unit} 1540 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 150 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 120 0 1 {name=l21 lab=P2A}
C {lab_pin.sym} 1460 150 0 1 {name=l22 lab=B2}
C {lab_pin.sym} 1500 180 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1500 150 0 1 {name=l24 lab=VSS}
T {switch} 1540 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C4 model=cap_mim_m3_1 W=2.05 L=2.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l25 lab=NODE}
C {lab_pin.sym} 2000 30 0 1 {name=l26 lab=P2B}
T {unit} 2040 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 150 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 120 0 1 {name=l27 lab=P2B}
C {lab_pin.sym} 1960 150 0 1 {name=l28 lab=B2}
C {lab_pin.sym} 2000 180 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 2000 150 0 1 {name=l30 lab=VSS}
T {switch} 2040 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=C5 model=cap_mim_m3_1 W=2.05 L=2.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 1 {name=l31 lab=NODE}
C {lab_pin.sym} 2500 30 0 1 {name=l32 lab=P2C}
T {unit} 2540 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 150 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 120 0 1 {name=l33 lab=P2C}
C {lab_pin.sym} 2460 150 0 1 {name=l34 lab=B2}
C {lab_pin.sym} 2500 180 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 2500 150 0 1 {name=l36 lab=VSS}
T {switch} 2540 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=C6 model=cap_mim_m3_1 W=2.05 L=2.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 1 {name=l37 lab=NODE}
C {lab_pin.sym} 3000 30 0 1 {name=l38 lab=P2D}
T {unit} 3040 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2980 150 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3000 120 0 1 {name=l39 lab=P2D}
C {lab_pin.sym} 2960 150 0 1 {name=l40 lab=B2}
C {lab_pin.sym} 3000 180 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 3000 150 0 1 {name=l42 lab=VSS}
T {switch} 3040 105 0 0 0.2 0.2 {}
