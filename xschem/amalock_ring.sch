v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -480 0 0 {name=p2 lab=VSS}
C {iopin.sym} -700 -460 0 0 {name=p3 lab=R0}
C {iopin.sym} -700 -440 0 0 {name=p4 lab=R1}
C {iopin.sym} -700 -420 0 0 {name=p5 lab=R2}
C {iopin.sym} -700 -400 0 0 {name=p6 lab=R3}
C {iopin.sym} -700 -380 0 0 {name=p7 lab=R4}
C {iopin.sym} -700 -360 0 0 {name=p8 lab=R5}
C {iopin.sym} -700 -340 0 0 {name=p9 lab=R6}
C {iopin.sym} -700 -320 0 0 {name=p10 lab=R7}
C {ipin.sym} -700 -300 0 0 {name=p11 lab=INJ0}
C {ipin.sym} -700 -280 0 0 {name=p12 lab=INJ2}
C {ipin.sym} -700 -260 0 0 {name=p13 lab=INJ4}
C {ipin.sym} -700 -240 0 0 {name=p14 lab=INJ6}
C {ipin.sym} -700 -220 0 0 {name=p15 lab=EN}
C {ipin.sym} -700 -200 0 0 {name=p16 lab=EN_B}
C {ipin.sym} -700 -180 0 0 {name=p17 lab=PBIAS_RING}
C {ipin.sym} -700 -160 0 0 {name=p18 lab=NBIAS_RING}
C {ipin.sym} -700 -140 0 0 {name=p19 lab=PBIAS_INJ}
C {ipin.sym} -700 -120 0 0 {name=p20 lab=NBIAS_INJ}
T {node R0} 0 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MM0PS L=0.25 W=72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=PM0}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=PBIAS_RING}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {starving source, wide: little drop at ss_cold} 60 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=MM0P L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=R0}
C {lab_pin.sym} -20 120 0 1 {name=l6 lab=R3}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=PM0}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=VDD}
T {low-Vt pull-up, strong at ss_cold} 60 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MM0N L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l9 lab=R0}
C {lab_pin.sym} -20 240 0 1 {name=l10 lab=R3}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=NM0}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=VSS}
T {pull-down, R(s) from R(s+3)} 60 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MM0NS L=0.25 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=NM0}
C {lab_pin.sym} -20 360 0 1 {name=l14 lab=NBIAS_RING}
C {lab_pin.sym} 20 390 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 360 0 1 {name=l16 lab=VSS}
T {starving sink, wide: little drop at ss_cold} 60 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=MX0PS L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l17 lab=PX0}
C {lab_pin.sym} -20 560 0 1 {name=l18 lab=PBIAS_RING}
C {lab_pin.sym} 20 530 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 560 0 1 {name=l20 lab=VDD}
T {cross-pair source} 60 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 680 0 0 {name=MX0P L=0.35 W=1.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l21 lab=R0}
C {lab_pin.sym} -20 680 0 1 {name=l22 lab=R4}
C {lab_pin.sym} 20 650 0 1 {name=l23 lab=PX0}
C {lab_pin.sym} 20 680 0 1 {name=l24 lab=VDD}
T {cross-pair pull-up, a sixth of main} 60 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MX0N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l25 lab=R0}
C {lab_pin.sym} -20 800 0 1 {name=l26 lab=R4}
C {lab_pin.sym} 20 830 0 1 {name=l27 lab=NX0}
C {lab_pin.sym} 20 800 0 1 {name=l28 lab=VSS}
T {cross-pair pull-down, a sixth of main} 60 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=MX0NS L=0.25 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l29 lab=NX0}
C {lab_pin.sym} -20 920 0 1 {name=l30 lab=NBIAS_RING}
C {lab_pin.sym} 20 950 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 920 0 1 {name=l32 lab=VSS}
T {cross-pair sink} 60 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MI0PS L=0.25 W=36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l33 lab=PI0}
C {lab_pin.sym} -20 1120 0 1 {name=l34 lab=PBIAS_INJ}
C {lab_pin.sym} 20 1090 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 1120 0 1 {name=l36 lab=VDD}
T {injection source, off until EN_LATE} 60 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1240 0 0 {name=MI0P L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l37 lab=R0}
C {lab_pin.sym} -20 1240 0 1 {name=l38 lab=INJ0}
C {lab_pin.sym} 20 1210 0 1 {name=l39 lab=PI0}
C {lab_pin.sym} 20 1240 0 1 {name=l40 lab=VDD}
T {injection pull-up, half of main} 60 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1360 0 0 {name=MI0N L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l41 lab=R0}
C {lab_pin.sym} -20 1360 0 1 {name=l42 lab=INJ0}
C {lab_pin.sym} 20 1390 0 1 {name=l43 lab=NI0}
C {lab_pin.sym} 20 1360 0 1 {name=l44 lab=VSS}
T {injection pull-down, half of main} 60 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1480 0 0 {name=MI0NS L=0.25 W=9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1450 0 1 {name=l45 lab=NI0}
C {lab_pin.sym} -20 1480 0 1 {name=l46 lab=NBIAS_INJ}
C {lab_pin.sym} 20 1510 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 1480 0 1 {name=l48 lab=VSS}
T {injection sink, off until EN_LATE} 60 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=MR0N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l49 lab=R0}
C {lab_pin.sym} -20 1680 0 1 {name=l50 lab=EN_B}
C {lab_pin.sym} 20 1710 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 1680 0 1 {name=l52 lab=VSS}
T {reset low, minimum} 60 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MR0P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l53 lab=R0}
C {lab_pin.sym} -20 1800 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 20 1770 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 20 1800 0 1 {name=l56 lab=VDD}
T {dummy, matches R(s+4) reset} 60 1755 0 0 0.2 0.2 {}
T {node R1} 700 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MM1PS L=0.25 W=72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l57 lab=PM1}
C {lab_pin.sym} 680 0 0 1 {name=l58 lab=PBIAS_RING}
C {lab_pin.sym} 720 -30 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 720 0 0 1 {name=l60 lab=VDD}
T {starving source, wide: little drop at ss_cold} 760 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 120 0 0 {name=MM1P L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 150 0 1 {name=l61 lab=R1}
C {lab_pin.sym} 680 120 0 1 {name=l62 lab=R4}
C {lab_pin.sym} 720 90 0 1 {name=l63 lab=PM1}
C {lab_pin.sym} 720 120 0 1 {name=l64 lab=VDD}
T {low-Vt pull-up, strong at ss_cold} 760 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 240 0 0 {name=MM1N L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 210 0 1 {name=l65 lab=R1}
C {lab_pin.sym} 680 240 0 1 {name=l66 lab=R4}
C {lab_pin.sym} 720 270 0 1 {name=l67 lab=NM1}
C {lab_pin.sym} 720 240 0 1 {name=l68 lab=VSS}
T {pull-down, R(s) from R(s+3)} 760 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 360 0 0 {name=MM1NS L=0.25 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l69 lab=NM1}
C {lab_pin.sym} 680 360 0 1 {name=l70 lab=NBIAS_RING}
C {lab_pin.sym} 720 390 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 720 360 0 1 {name=l72 lab=VSS}
T {starving sink, wide: little drop at ss_cold} 760 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 560 0 0 {name=MX1PS L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 590 0 1 {name=l73 lab=PX1}
C {lab_pin.sym} 680 560 0 1 {name=l74 lab=PBIAS_RING}
C {lab_pin.sym} 720 530 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 720 560 0 1 {name=l76 lab=VDD}
T {cross-pair source} 760 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 680 0 0 {name=MX1P L=0.35 W=1.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 710 0 1 {name=l77 lab=R1}
C {lab_pin.sym} 680 680 0 1 {name=l78 lab=R5}
C {lab_pin.sym} 720 650 0 1 {name=l79 lab=PX1}
C {lab_pin.sym} 720 680 0 1 {name=l80 lab=VDD}
T {cross-pair pull-up, a sixth of main} 760 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MX1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l81 lab=R1}
C {lab_pin.sym} 680 800 0 1 {name=l82 lab=R5}
C {lab_pin.sym} 720 830 0 1 {name=l83 lab=NX1}
C {lab_pin.sym} 720 800 0 1 {name=l84 lab=VSS}
T {cross-pair pull-down, a sixth of main} 760 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 920 0 0 {name=MX1NS L=0.25 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 890 0 1 {name=l85 lab=NX1}
C {lab_pin.sym} 680 920 0 1 {name=l86 lab=NBIAS_RING}
C {lab_pin.sym} 720 950 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 720 920 0 1 {name=l88 lab=VSS}
T {cross-pair sink} 760 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1120 0 0 {name=MD1PS L=0.25 W=36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1150 0 1 {name=l89 lab=PD1}
C {lab_pin.sym} 680 1120 0 1 {name=l90 lab=PBIAS_INJ}
C {lab_pin.sym} 720 1090 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 720 1120 0 1 {name=l92 lab=VDD}
T {dummy source, loads like injection} 760 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1240 0 0 {name=MD1P L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1270 0 1 {name=l93 lab=R1}
C {lab_pin.sym} 680 1240 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 720 1210 0 1 {name=l95 lab=PD1}
C {lab_pin.sym} 720 1240 0 1 {name=l96 lab=VDD}
T {dummy pull-up, gate off} 760 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1360 0 0 {name=MD1N L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1330 0 1 {name=l97 lab=R1}
C {lab_pin.sym} 680 1360 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 720 1390 0 1 {name=l99 lab=ND1}
C {lab_pin.sym} 720 1360 0 1 {name=l100 lab=VSS}
T {dummy pull-down, gate off} 760 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1480 0 0 {name=MD1NS L=0.25 W=9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1450 0 1 {name=l101 lab=ND1}
C {lab_pin.sym} 680 1480 0 1 {name=l102 lab=NBIAS_INJ}
C {lab_pin.sym} 720 1510 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 720 1480 0 1 {name=l104 lab=VSS}
T {dummy sink} 760 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1680 0 0 {name=MR1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1650 0 1 {name=l105 lab=R1}
C {lab_pin.sym} 680 1680 0 1 {name=l106 lab=EN_B}
C {lab_pin.sym} 720 1710 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 720 1680 0 1 {name=l108 lab=VSS}
T {reset low, minimum} 760 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1800 0 0 {name=MR1P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1830 0 1 {name=l109 lab=R1}
C {lab_pin.sym} 680 1800 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 720 1770 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 720 1800 0 1 {name=l112 lab=VDD}
T {dummy, matches R(s+4) reset} 760 1755 0 0 0.2 0.2 {}
T {node R2} 1400 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MM2PS L=0.25 W=72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l113 lab=PM2}
C {lab_pin.sym} 1380 0 0 1 {name=l114 lab=PBIAS_RING}
C {lab_pin.sym} 1420 -30 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l116 lab=VDD}
T {starving source, wide: little drop at ss_cold} 1460 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 120 0 0 {name=MM2P L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 150 0 1 {name=l117 lab=R2}
C {lab_pin.sym} 1380 120 0 1 {name=l118 lab=R5}
C {lab_pin.sym} 1420 90 0 1 {name=l119 lab=PM2}
C {lab_pin.sym} 1420 120 0 1 {name=l120 lab=VDD}
T {low-Vt pull-up, strong at ss_cold} 1460 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 240 0 0 {name=MM2N L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 210 0 1 {name=l121 lab=R2}
C {lab_pin.sym} 1380 240 0 1 {name=l122 lab=R5}
C {lab_pin.sym} 1420 270 0 1 {name=l123 lab=NM2}
C {lab_pin.sym} 1420 240 0 1 {name=l124 lab=VSS}
T {pull-down, R(s) from R(s+3)} 1460 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 360 0 0 {name=MM2NS L=0.25 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=l125 lab=NM2}
C {lab_pin.sym} 1380 360 0 1 {name=l126 lab=NBIAS_RING}
C {lab_pin.sym} 1420 390 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1420 360 0 1 {name=l128 lab=VSS}
T {starving sink, wide: little drop at ss_cold} 1460 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 560 0 0 {name=MX2PS L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 590 0 1 {name=l129 lab=PX2}
C {lab_pin.sym} 1380 560 0 1 {name=l130 lab=PBIAS_RING}
C {lab_pin.sym} 1420 530 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 1420 560 0 1 {name=l132 lab=VDD}
T {cross-pair source} 1460 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 680 0 0 {name=MX2P L=0.35 W=1.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 710 0 1 {name=l133 lab=R2}
C {lab_pin.sym} 1380 680 0 1 {name=l134 lab=R6}
C {lab_pin.sym} 1420 650 0 1 {name=l135 lab=PX2}
C {lab_pin.sym} 1420 680 0 1 {name=l136 lab=VDD}
T {cross-pair pull-up, a sixth of main} 1460 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MX2N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l137 lab=R2}
C {lab_pin.sym} 1380 800 0 1 {name=l138 lab=R6}
C {lab_pin.sym} 1420 830 0 1 {name=l139 lab=NX2}
C {lab_pin.sym} 1420 800 0 1 {name=l140 lab=VSS}
T {cross-pair pull-down, a sixth of main} 1460 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 920 0 0 {name=MX2NS L=0.25 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 890 0 1 {name=l141 lab=NX2}
C {lab_pin.sym} 1380 920 0 1 {name=l142 lab=NBIAS_RING}
C {lab_pin.sym} 1420 950 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1420 920 0 1 {name=l144 lab=VSS}
T {cross-pair sink} 1460 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1120 0 0 {name=MI2PS L=0.25 W=36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1150 0 1 {name=l145 lab=PI2}
C {lab_pin.sym} 1380 1120 0 1 {name=l146 lab=PBIAS_INJ}
C {lab_pin.sym} 1420 1090 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 1420 1120 0 1 {name=l148 lab=VDD}
T {injection source, off until EN_LATE} 1460 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1240 0 0 {name=MI2P L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 1 {name=l149 lab=R2}
C {lab_pin.sym} 1380 1240 0 1 {name=l150 lab=INJ2}
C {lab_pin.sym} 1420 1210 0 1 {name=l151 lab=PI2}
C {lab_pin.sym} 1420 1240 0 1 {name=l152 lab=VDD}
T {injection pull-up, half of main} 1460 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1360 0 0 {name=MI2N L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1330 0 1 {name=l153 lab=R2}
C {lab_pin.sym} 1380 1360 0 1 {name=l154 lab=INJ2}
C {lab_pin.sym} 1420 1390 0 1 {name=l155 lab=NI2}
C {lab_pin.sym} 1420 1360 0 1 {name=l156 lab=VSS}
T {injection pull-down, half of main} 1460 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1480 0 0 {name=MI2NS L=0.25 W=9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1450 0 1 {name=l157 lab=NI2}
C {lab_pin.sym} 1380 1480 0 1 {name=l158 lab=NBIAS_INJ}
C {lab_pin.sym} 1420 1510 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1420 1480 0 1 {name=l160 lab=VSS}
T {injection sink, off until EN_LATE} 1460 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1680 0 0 {name=MR2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1650 0 1 {name=l161 lab=R2}
C {lab_pin.sym} 1380 1680 0 1 {name=l162 lab=EN_B}
C {lab_pin.sym} 1420 1710 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1420 1680 0 1 {name=l164 lab=VSS}
T {reset low, minimum} 1460 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1800 0 0 {name=MR2P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1830 0 1 {name=l165 lab=R2}
C {lab_pin.sym} 1380 1800 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 1420 1770 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 1420 1800 0 1 {name=l168 lab=VDD}
T {dummy, matches R(s+4) reset} 1460 1755 0 0 0.2 0.2 {}
T {node R3} 2100 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MM3PS L=0.25 W=72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l169 lab=PM3}
C {lab_pin.sym} 2080 0 0 1 {name=l170 lab=PBIAS_RING}
C {lab_pin.sym} 2120 -30 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 2120 0 0 1 {name=l172 lab=VDD}
T {starving source, wide: little drop at ss_cold} 2160 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 120 0 0 {name=MM3P L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 150 0 1 {name=l173 lab=R3}
C {lab_pin.sym} 2080 120 0 1 {name=l174 lab=R6}
C {lab_pin.sym} 2120 90 0 1 {name=l175 lab=PM3}
C {lab_pin.sym} 2120 120 0 1 {name=l176 lab=VDD}
T {low-Vt pull-up, strong at ss_cold} 2160 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 240 0 0 {name=MM3N L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 210 0 1 {name=l177 lab=R3}
C {lab_pin.sym} 2080 240 0 1 {name=l178 lab=R6}
C {lab_pin.sym} 2120 270 0 1 {name=l179 lab=NM3}
C {lab_pin.sym} 2120 240 0 1 {name=l180 lab=VSS}
T {pull-down, R(s) from R(s+3)} 2160 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 360 0 0 {name=MM3NS L=0.25 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 330 0 1 {name=l181 lab=NM3}
C {lab_pin.sym} 2080 360 0 1 {name=l182 lab=NBIAS_RING}
C {lab_pin.sym} 2120 390 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 2120 360 0 1 {name=l184 lab=VSS}
T {starving sink, wide: little drop at ss_cold} 2160 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 560 0 0 {name=MX3PS L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 590 0 1 {name=l185 lab=PX3}
C {lab_pin.sym} 2080 560 0 1 {name=l186 lab=PBIAS_RING}
C {lab_pin.sym} 2120 530 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 2120 560 0 1 {name=l188 lab=VDD}
T {cross-pair source} 2160 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 680 0 0 {name=MX3P L=0.35 W=1.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 710 0 1 {name=l189 lab=R3}
C {lab_pin.sym} 2080 680 0 1 {name=l190 lab=R7}
C {lab_pin.sym} 2120 650 0 1 {name=l191 lab=PX3}
C {lab_pin.sym} 2120 680 0 1 {name=l192 lab=VDD}
T {cross-pair pull-up, a sixth of main} 2160 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MX3N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l193 lab=R3}
C {lab_pin.sym} 2080 800 0 1 {name=l194 lab=R7}
C {lab_pin.sym} 2120 830 0 1 {name=l195 lab=NX3}
C {lab_pin.sym} 2120 800 0 1 {name=l196 lab=VSS}
T {cross-pair pull-down, a sixth of main} 2160 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 920 0 0 {name=MX3NS L=0.25 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 890 0 1 {name=l197 lab=NX3}
C {lab_pin.sym} 2080 920 0 1 {name=l198 lab=NBIAS_RING}
C {lab_pin.sym} 2120 950 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 2120 920 0 1 {name=l200 lab=VSS}
T {cross-pair sink} 2160 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1120 0 0 {name=MD3PS L=0.25 W=36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1150 0 1 {name=l201 lab=PD3}
C {lab_pin.sym} 2080 1120 0 1 {name=l202 lab=PBIAS_INJ}
C {lab_pin.sym} 2120 1090 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 2120 1120 0 1 {name=l204 lab=VDD}
T {dummy source, loads like injection} 2160 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1240 0 0 {name=MD3P L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=l205 lab=R3}
C {lab_pin.sym} 2080 1240 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} 2120 1210 0 1 {name=l207 lab=PD3}
C {lab_pin.sym} 2120 1240 0 1 {name=l208 lab=VDD}
T {dummy pull-up, gate off} 2160 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1360 0 0 {name=MD3N L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1330 0 1 {name=l209 lab=R3}
C {lab_pin.sym} 2080 1360 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 2120 1390 0 1 {name=l211 lab=ND3}
C {lab_pin.sym} 2120 1360 0 1 {name=l212 lab=VSS}
T {dummy pull-down, gate off} 2160 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1480 0 0 {name=MD3NS L=0.25 W=9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1450 0 1 {name=l213 lab=ND3}
C {lab_pin.sym} 2080 1480 0 1 {name=l214 lab=NBIAS_INJ}
C {lab_pin.sym} 2120 1510 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 2120 1480 0 1 {name=l216 lab=VSS}
T {dummy sink} 2160 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1680 0 0 {name=MR3N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1650 0 1 {name=l217 lab=R3}
C {lab_pin.sym} 2080 1680 0 1 {name=l218 lab=EN_B}
C {lab_pin.sym} 2120 1710 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 2120 1680 0 1 {name=l220 lab=VSS}
T {reset low, minimum} 2160 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1800 0 0 {name=MR3P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1830 0 1 {name=l221 lab=R3}
C {lab_pin.sym} 2080 1800 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} 2120 1770 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 2120 1800 0 1 {name=l224 lab=VDD}
T {dummy, matches R(s+4) reset} 2160 1755 0 0 0.2 0.2 {}
T {node R4} 2800 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MM4PS L=0.25 W=72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l225 lab=PM4}
C {lab_pin.sym} 2780 0 0 1 {name=l226 lab=PBIAS_RING}
C {lab_pin.sym} 2820 -30 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 2820 0 0 1 {name=l228 lab=VDD}
T {starving source, wide: little drop at ss_cold} 2860 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 120 0 0 {name=MM4P L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 150 0 1 {name=l229 lab=R4}
C {lab_pin.sym} 2780 120 0 1 {name=l230 lab=R7}
C {lab_pin.sym} 2820 90 0 1 {name=l231 lab=PM4}
C {lab_pin.sym} 2820 120 0 1 {name=l232 lab=VDD}
T {low-Vt pull-up, strong at ss_cold} 2860 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 240 0 0 {name=MM4N L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 210 0 1 {name=l233 lab=R4}
C {lab_pin.sym} 2780 240 0 1 {name=l234 lab=R7}
C {lab_pin.sym} 2820 270 0 1 {name=l235 lab=NM4}
C {lab_pin.sym} 2820 240 0 1 {name=l236 lab=VSS}
T {pull-down, R(s) from R(s+3)} 2860 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 360 0 0 {name=MM4NS L=0.25 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 330 0 1 {name=l237 lab=NM4}
C {lab_pin.sym} 2780 360 0 1 {name=l238 lab=NBIAS_RING}
C {lab_pin.sym} 2820 390 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 2820 360 0 1 {name=l240 lab=VSS}
T {starving sink, wide: little drop at ss_cold} 2860 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 560 0 0 {name=MX4PS L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 590 0 1 {name=l241 lab=PX4}
C {lab_pin.sym} 2780 560 0 1 {name=l242 lab=PBIAS_RING}
C {lab_pin.sym} 2820 530 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 2820 560 0 1 {name=l244 lab=VDD}
T {cross-pair source} 2860 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 680 0 0 {name=MX4P L=0.35 W=1.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 710 0 1 {name=l245 lab=R4}
C {lab_pin.sym} 2780 680 0 1 {name=l246 lab=R0}
C {lab_pin.sym} 2820 650 0 1 {name=l247 lab=PX4}
C {lab_pin.sym} 2820 680 0 1 {name=l248 lab=VDD}
T {cross-pair pull-up, a sixth of main} 2860 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=MX4N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=l249 lab=R4}
C {lab_pin.sym} 2780 800 0 1 {name=l250 lab=R0}
C {lab_pin.sym} 2820 830 0 1 {name=l251 lab=NX4}
C {lab_pin.sym} 2820 800 0 1 {name=l252 lab=VSS}
T {cross-pair pull-down, a sixth of main} 2860 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 920 0 0 {name=MX4NS L=0.25 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 890 0 1 {name=l253 lab=NX4}
C {lab_pin.sym} 2780 920 0 1 {name=l254 lab=NBIAS_RING}
C {lab_pin.sym} 2820 950 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 2820 920 0 1 {name=l256 lab=VSS}
T {cross-pair sink} 2860 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1120 0 0 {name=MI4PS L=0.25 W=36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1150 0 1 {name=l257 lab=PI4}
C {lab_pin.sym} 2780 1120 0 1 {name=l258 lab=PBIAS_INJ}
C {lab_pin.sym} 2820 1090 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 2820 1120 0 1 {name=l260 lab=VDD}
T {injection source, off until EN_LATE} 2860 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1240 0 0 {name=MI4P L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1270 0 1 {name=l261 lab=R4}
C {lab_pin.sym} 2780 1240 0 1 {name=l262 lab=INJ4}
C {lab_pin.sym} 2820 1210 0 1 {name=l263 lab=PI4}
C {lab_pin.sym} 2820 1240 0 1 {name=l264 lab=VDD}
T {injection pull-up, half of main} 2860 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1360 0 0 {name=MI4N L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1330 0 1 {name=l265 lab=R4}
C {lab_pin.sym} 2780 1360 0 1 {name=l266 lab=INJ4}
C {lab_pin.sym} 2820 1390 0 1 {name=l267 lab=NI4}
C {lab_pin.sym} 2820 1360 0 1 {name=l268 lab=VSS}
T {injection pull-down, half of main} 2860 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1480 0 0 {name=MI4NS L=0.25 W=9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1450 0 1 {name=l269 lab=NI4}
C {lab_pin.sym} 2780 1480 0 1 {name=l270 lab=NBIAS_INJ}
C {lab_pin.sym} 2820 1510 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 2820 1480 0 1 {name=l272 lab=VSS}
T {injection sink, off until EN_LATE} 2860 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1680 0 0 {name=MR4P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1710 0 1 {name=l273 lab=R4}
C {lab_pin.sym} 2780 1680 0 1 {name=l274 lab=EN}
C {lab_pin.sym} 2820 1650 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 2820 1680 0 1 {name=l276 lab=VDD}
T {reset high, minimum} 2860 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1800 0 0 {name=MR4N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 1 {name=l277 lab=R4}
C {lab_pin.sym} 2780 1800 0 1 {name=l278 lab=VSS}
C {lab_pin.sym} 2820 1830 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 2820 1800 0 1 {name=l280 lab=VSS}
T {dummy, matches R(s-4) reset} 2860 1755 0 0 0.2 0.2 {}
T {node R5} 3500 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MM5PS L=0.25 W=72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 30 0 1 {name=l281 lab=PM5}
C {lab_pin.sym} 3480 0 0 1 {name=l282 lab=PBIAS_RING}
C {lab_pin.sym} 3520 -30 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 3520 0 0 1 {name=l284 lab=VDD}
T {starving source, wide: little drop at ss_cold} 3560 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 120 0 0 {name=MM5P L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 150 0 1 {name=l285 lab=R5}
C {lab_pin.sym} 3480 120 0 1 {name=l286 lab=R0}
C {lab_pin.sym} 3520 90 0 1 {name=l287 lab=PM5}
C {lab_pin.sym} 3520 120 0 1 {name=l288 lab=VDD}
T {low-Vt pull-up, strong at ss_cold} 3560 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 240 0 0 {name=MM5N L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 210 0 1 {name=l289 lab=R5}
C {lab_pin.sym} 3480 240 0 1 {name=l290 lab=R0}
C {lab_pin.sym} 3520 270 0 1 {name=l291 lab=NM5}
C {lab_pin.sym} 3520 240 0 1 {name=l292 lab=VSS}
T {pull-down, R(s) from R(s+3)} 3560 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 360 0 0 {name=MM5NS L=0.25 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 330 0 1 {name=l293 lab=NM5}
C {lab_pin.sym} 3480 360 0 1 {name=l294 lab=NBIAS_RING}
C {lab_pin.sym} 3520 390 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 3520 360 0 1 {name=l296 lab=VSS}
T {starving sink, wide: little drop at ss_cold} 3560 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 560 0 0 {name=MX5PS L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 590 0 1 {name=l297 lab=PX5}
C {lab_pin.sym} 3480 560 0 1 {name=l298 lab=PBIAS_RING}
C {lab_pin.sym} 3520 530 0 1 {name=l299 lab=VDD}
C {lab_pin.sym} 3520 560 0 1 {name=l300 lab=VDD}
T {cross-pair source} 3560 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 680 0 0 {name=MX5P L=0.35 W=1.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 710 0 1 {name=l301 lab=R5}
C {lab_pin.sym} 3480 680 0 1 {name=l302 lab=R1}
C {lab_pin.sym} 3520 650 0 1 {name=l303 lab=PX5}
C {lab_pin.sym} 3520 680 0 1 {name=l304 lab=VDD}
T {cross-pair pull-up, a sixth of main} 3560 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 800 0 0 {name=MX5N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 770 0 1 {name=l305 lab=R5}
C {lab_pin.sym} 3480 800 0 1 {name=l306 lab=R1}
C {lab_pin.sym} 3520 830 0 1 {name=l307 lab=NX5}
C {lab_pin.sym} 3520 800 0 1 {name=l308 lab=VSS}
T {cross-pair pull-down, a sixth of main} 3560 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 920 0 0 {name=MX5NS L=0.25 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 890 0 1 {name=l309 lab=NX5}
C {lab_pin.sym} 3480 920 0 1 {name=l310 lab=NBIAS_RING}
C {lab_pin.sym} 3520 950 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 3520 920 0 1 {name=l312 lab=VSS}
T {cross-pair sink} 3560 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1120 0 0 {name=MD5PS L=0.25 W=36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1150 0 1 {name=l313 lab=PD5}
C {lab_pin.sym} 3480 1120 0 1 {name=l314 lab=PBIAS_INJ}
C {lab_pin.sym} 3520 1090 0 1 {name=l315 lab=VDD}
C {lab_pin.sym} 3520 1120 0 1 {name=l316 lab=VDD}
T {dummy source, loads like injection} 3560 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 1240 0 0 {name=MD5P L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 1270 0 1 {name=l317 lab=R5}
C {lab_pin.sym} 3480 1240 0 1 {name=l318 lab=VDD}
C {lab_pin.sym} 3520 1210 0 1 {name=l319 lab=PD5}
C {lab_pin.sym} 3520 1240 0 1 {name=l320 lab=VDD}
T {dummy pull-up, gate off} 3560 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1360 0 0 {name=MD5N L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1330 0 1 {name=l321 lab=R5}
C {lab_pin.sym} 3480 1360 0 1 {name=l322 lab=VSS}
C {lab_pin.sym} 3520 1390 0 1 {name=l323 lab=ND5}
C {lab_pin.sym} 3520 1360 0 1 {name=l324 lab=VSS}
T {dummy pull-down, gate off} 3560 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1480 0 0 {name=MD5NS L=0.25 W=9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1450 0 1 {name=l325 lab=ND5}
C {lab_pin.sym} 3480 1480 0 1 {name=l326 lab=NBIAS_INJ}
C {lab_pin.sym} 3520 1510 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 3520 1480 0 1 {name=l328 lab=VSS}
T {dummy sink} 3560 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1680 0 0 {name=MR5P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1710 0 1 {name=l329 lab=R5}
C {lab_pin.sym} 3480 1680 0 1 {name=l330 lab=EN}
C {lab_pin.sym} 3520 1650 0 1 {name=l331 lab=VDD}
C {lab_pin.sym} 3520 1680 0 1 {name=l332 lab=VDD}
T {reset high, minimum} 3560 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1800 0 0 {name=MR5N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1770 0 1 {name=l333 lab=R5}
C {lab_pin.sym} 3480 1800 0 1 {name=l334 lab=VSS}
C {lab_pin.sym} 3520 1830 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 3520 1800 0 1 {name=l336 lab=VSS}
T {dummy, matches R(s-4) reset} 3560 1755 0 0 0.2 0.2 {}
T {node R6} 4200 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=MM6PS L=0.25 W=72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 30 0 1 {name=l337 lab=PM6}
C {lab_pin.sym} 4180 0 0 1 {name=l338 lab=PBIAS_RING}
C {lab_pin.sym} 4220 -30 0 1 {name=l339 lab=VDD}
C {lab_pin.sym} 4220 0 0 1 {name=l340 lab=VDD}
T {starving source, wide: little drop at ss_cold} 4260 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 120 0 0 {name=MM6P L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 150 0 1 {name=l341 lab=R6}
C {lab_pin.sym} 4180 120 0 1 {name=l342 lab=R1}
C {lab_pin.sym} 4220 90 0 1 {name=l343 lab=PM6}
C {lab_pin.sym} 4220 120 0 1 {name=l344 lab=VDD}
T {low-Vt pull-up, strong at ss_cold} 4260 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 240 0 0 {name=MM6N L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 210 0 1 {name=l345 lab=R6}
C {lab_pin.sym} 4180 240 0 1 {name=l346 lab=R1}
C {lab_pin.sym} 4220 270 0 1 {name=l347 lab=NM6}
C {lab_pin.sym} 4220 240 0 1 {name=l348 lab=VSS}
T {pull-down, R(s) from R(s+3)} 4260 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 360 0 0 {name=MM6NS L=0.25 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 330 0 1 {name=l349 lab=NM6}
C {lab_pin.sym} 4180 360 0 1 {name=l350 lab=NBIAS_RING}
C {lab_pin.sym} 4220 390 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 4220 360 0 1 {name=l352 lab=VSS}
T {starving sink, wide: little drop at ss_cold} 4260 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 560 0 0 {name=MX6PS L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 590 0 1 {name=l353 lab=PX6}
C {lab_pin.sym} 4180 560 0 1 {name=l354 lab=PBIAS_RING}
C {lab_pin.sym} 4220 530 0 1 {name=l355 lab=VDD}
C {lab_pin.sym} 4220 560 0 1 {name=l356 lab=VDD}
T {cross-pair source} 4260 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 680 0 0 {name=MX6P L=0.35 W=1.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 710 0 1 {name=l357 lab=R6}
C {lab_pin.sym} 4180 680 0 1 {name=l358 lab=R2}
C {lab_pin.sym} 4220 650 0 1 {name=l359 lab=PX6}
C {lab_pin.sym} 4220 680 0 1 {name=l360 lab=VDD}
T {cross-pair pull-up, a sixth of main} 4260 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 800 0 0 {name=MX6N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 770 0 1 {name=l361 lab=R6}
C {lab_pin.sym} 4180 800 0 1 {name=l362 lab=R2}
C {lab_pin.sym} 4220 830 0 1 {name=l363 lab=NX6}
C {lab_pin.sym} 4220 800 0 1 {name=l364 lab=VSS}
T {cross-pair pull-down, a sixth of main} 4260 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 920 0 0 {name=MX6NS L=0.25 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 890 0 1 {name=l365 lab=NX6}
C {lab_pin.sym} 4180 920 0 1 {name=l366 lab=NBIAS_RING}
C {lab_pin.sym} 4220 950 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 4220 920 0 1 {name=l368 lab=VSS}
T {cross-pair sink} 4260 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1120 0 0 {name=MI6PS L=0.25 W=36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1150 0 1 {name=l369 lab=PI6}
C {lab_pin.sym} 4180 1120 0 1 {name=l370 lab=PBIAS_INJ}
C {lab_pin.sym} 4220 1090 0 1 {name=l371 lab=VDD}
C {lab_pin.sym} 4220 1120 0 1 {name=l372 lab=VDD}
T {injection source, off until EN_LATE} 4260 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 1240 0 0 {name=MI6P L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 1270 0 1 {name=l373 lab=R6}
C {lab_pin.sym} 4180 1240 0 1 {name=l374 lab=INJ6}
C {lab_pin.sym} 4220 1210 0 1 {name=l375 lab=PI6}
C {lab_pin.sym} 4220 1240 0 1 {name=l376 lab=VDD}
T {injection pull-up, half of main} 4260 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1360 0 0 {name=MI6N L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1330 0 1 {name=l377 lab=R6}
C {lab_pin.sym} 4180 1360 0 1 {name=l378 lab=INJ6}
C {lab_pin.sym} 4220 1390 0 1 {name=l379 lab=NI6}
C {lab_pin.sym} 4220 1360 0 1 {name=l380 lab=VSS}
T {injection pull-down, half of main} 4260 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1480 0 0 {name=MI6NS L=0.25 W=9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1450 0 1 {name=l381 lab=NI6}
C {lab_pin.sym} 4180 1480 0 1 {name=l382 lab=NBIAS_INJ}
C {lab_pin.sym} 4220 1510 0 1 {name=l383 lab=VSS}
C {lab_pin.sym} 4220 1480 0 1 {name=l384 lab=VSS}
T {injection sink, off until EN_LATE} 4260 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1680 0 0 {name=MR6P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1710 0 1 {name=l385 lab=R6}
C {lab_pin.sym} 4180 1680 0 1 {name=l386 lab=EN}
C {lab_pin.sym} 4220 1650 0 1 {name=l387 lab=VDD}
C {lab_pin.sym} 4220 1680 0 1 {name=l388 lab=VDD}
T {reset high, minimum} 4260 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1800 0 0 {name=MR6N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1770 0 1 {name=l389 lab=R6}
C {lab_pin.sym} 4180 1800 0 1 {name=l390 lab=VSS}
C {lab_pin.sym} 4220 1830 0 1 {name=l391 lab=VSS}
C {lab_pin.sym} 4220 1800 0 1 {name=l392 lab=VSS}
T {dummy, matches R(s-4) reset} 4260 1755 0 0 0.2 0.2 {}
T {node R7} 4900 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 0 0 0 {name=MM7PS L=0.25 W=72 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 30 0 1 {name=l393 lab=PM7}
C {lab_pin.sym} 4880 0 0 1 {name=l394 lab=PBIAS_RING}
C {lab_pin.sym} 4920 -30 0 1 {name=l395 lab=VDD}
C {lab_pin.sym} 4920 0 0 1 {name=l396 lab=VDD}
T {starving source, wide: little drop at ss_cold} 4960 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 120 0 0 {name=MM7P L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4920 150 0 1 {name=l397 lab=R7}
C {lab_pin.sym} 4880 120 0 1 {name=l398 lab=R2}
C {lab_pin.sym} 4920 90 0 1 {name=l399 lab=PM7}
C {lab_pin.sym} 4920 120 0 1 {name=l400 lab=VDD}
T {low-Vt pull-up, strong at ss_cold} 4960 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 240 0 0 {name=MM7N L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 210 0 1 {name=l401 lab=R7}
C {lab_pin.sym} 4880 240 0 1 {name=l402 lab=R2}
C {lab_pin.sym} 4920 270 0 1 {name=l403 lab=NM7}
C {lab_pin.sym} 4920 240 0 1 {name=l404 lab=VSS}
T {pull-down, R(s) from R(s+3)} 4960 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 360 0 0 {name=MM7NS L=0.25 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 330 0 1 {name=l405 lab=NM7}
C {lab_pin.sym} 4880 360 0 1 {name=l406 lab=NBIAS_RING}
C {lab_pin.sym} 4920 390 0 1 {name=l407 lab=VSS}
C {lab_pin.sym} 4920 360 0 1 {name=l408 lab=VSS}
T {starving sink, wide: little drop at ss_cold} 4960 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 560 0 0 {name=MX7PS L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 590 0 1 {name=l409 lab=PX7}
C {lab_pin.sym} 4880 560 0 1 {name=l410 lab=PBIAS_RING}
C {lab_pin.sym} 4920 530 0 1 {name=l411 lab=VDD}
C {lab_pin.sym} 4920 560 0 1 {name=l412 lab=VDD}
T {cross-pair source} 4960 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 680 0 0 {name=MX7P L=0.35 W=1.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4920 710 0 1 {name=l413 lab=R7}
C {lab_pin.sym} 4880 680 0 1 {name=l414 lab=R3}
C {lab_pin.sym} 4920 650 0 1 {name=l415 lab=PX7}
C {lab_pin.sym} 4920 680 0 1 {name=l416 lab=VDD}
T {cross-pair pull-up, a sixth of main} 4960 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 800 0 0 {name=MX7N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 770 0 1 {name=l417 lab=R7}
C {lab_pin.sym} 4880 800 0 1 {name=l418 lab=R3}
C {lab_pin.sym} 4920 830 0 1 {name=l419 lab=NX7}
C {lab_pin.sym} 4920 800 0 1 {name=l420 lab=VSS}
T {cross-pair pull-down, a sixth of main} 4960 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 920 0 0 {name=MX7NS L=0.25 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 890 0 1 {name=l421 lab=NX7}
C {lab_pin.sym} 4880 920 0 1 {name=l422 lab=NBIAS_RING}
C {lab_pin.sym} 4920 950 0 1 {name=l423 lab=VSS}
C {lab_pin.sym} 4920 920 0 1 {name=l424 lab=VSS}
T {cross-pair sink} 4960 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 1120 0 0 {name=MD7PS L=0.25 W=36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 1150 0 1 {name=l425 lab=PD7}
C {lab_pin.sym} 4880 1120 0 1 {name=l426 lab=PBIAS_INJ}
C {lab_pin.sym} 4920 1090 0 1 {name=l427 lab=VDD}
C {lab_pin.sym} 4920 1120 0 1 {name=l428 lab=VDD}
T {dummy source, loads like injection} 4960 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 1240 0 0 {name=MD7P L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4920 1270 0 1 {name=l429 lab=R7}
C {lab_pin.sym} 4880 1240 0 1 {name=l430 lab=VDD}
C {lab_pin.sym} 4920 1210 0 1 {name=l431 lab=PD7}
C {lab_pin.sym} 4920 1240 0 1 {name=l432 lab=VDD}
T {dummy pull-up, gate off} 4960 1195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 1360 0 0 {name=MD7N L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 1330 0 1 {name=l433 lab=R7}
C {lab_pin.sym} 4880 1360 0 1 {name=l434 lab=VSS}
C {lab_pin.sym} 4920 1390 0 1 {name=l435 lab=ND7}
C {lab_pin.sym} 4920 1360 0 1 {name=l436 lab=VSS}
T {dummy pull-down, gate off} 4960 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 1480 0 0 {name=MD7NS L=0.25 W=9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 1450 0 1 {name=l437 lab=ND7}
C {lab_pin.sym} 4880 1480 0 1 {name=l438 lab=NBIAS_INJ}
C {lab_pin.sym} 4920 1510 0 1 {name=l439 lab=VSS}
C {lab_pin.sym} 4920 1480 0 1 {name=l440 lab=VSS}
T {dummy sink} 4960 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 1680 0 0 {name=MR7P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 1710 0 1 {name=l441 lab=R7}
C {lab_pin.sym} 4880 1680 0 1 {name=l442 lab=EN}
C {lab_pin.sym} 4920 1650 0 1 {name=l443 lab=VDD}
C {lab_pin.sym} 4920 1680 0 1 {name=l444 lab=VDD}
T {reset high, minimum} 4960 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 1800 0 0 {name=MR7N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 1770 0 1 {name=l445 lab=R7}
C {lab_pin.sym} 4880 1800 0 1 {name=l446 lab=VSS}
C {lab_pin.sym} 4920 1830 0 1 {name=l447 lab=VSS}
C {lab_pin.sym} 4920 1800 0 1 {name=l448 lab=VSS}
T {dummy, matches R(s-4) reset} 4960 1755 0 0 0.2 0.2 {}
