v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference: I = (VDD - Vgs) / R1, about 100 uA at tt} 0 -150 0 0 0.2 0.2 {}
T {opens the reference while EN is low} 60 -45 0 0 0.2 0.2 {}
T {about 8 kohm: 100 uA at tt} 40 155 0 0 0.2 0.2 {}
T {NBIAS diode, 1/11 of the buffer tail} 60 355 0 0 0.2 0.2 {}
T {tail off while EN is low} 460 355 0 0 0.2 0.2 {}
T {ring headers on: about 2 pF of gates down within about 1 ns at ss_cold} 960 355 0 0 0.2 0.2 {}
T {ring footers on, to VDD} 1360 -45 0 0 0.2 0.2 {}
T {ring off fast} 1760 355 0 0 0.2 0.2 {}
T {ring off fast: about 2 pF of header gates up before RST pulls the nodes} 1760 -45 0 0 0.2 0.2 {}
T {pass gate} 2260 355 0 0 0.2 0.2 {}
T {pass gate} 2560 355 0 0 0.2 0.2 {}
T {injection off until drivers settle} 2860 355 0 0 0.2 0.2 {}
T {pass gate} 2260 -45 0 0 0.2 0.2 {}
T {pass gate} 2560 -45 0 0 0.2 0.2 {}
T {injection off until drivers settle} 2860 -45 0 0 0.2 0.2 {}
T {EN_B drives the reset gates} 60 655 0 0 0.2 0.2 {}
T {EN_B drives the reset gates} 60 805 0 0 0.2 0.2 {}
T {about 20 kohm, delay resistor} 440 705 0 0 0.2 0.2 {}
T {about 100 fF: RC near 2 ns} 740 705 0 0 0.2 0.2 {}
T {late enable NOR, falls with EN} 1160 505 0 0 0.2 0.2 {}
T {late enable NOR} 1160 655 0 0 0.2 0.2 {}
T {late enable NOR} 1160 805 0 0 0.2 0.2 {}
T {late enable NOR} 1160 955 0 0 0.2 0.2 {}
T {late enable, inverted} 1560 655 0 0 0.2 0.2 {}
T {late enable, inverted} 1560 805 0 0 0.2 0.2 {}
T {about 20 kohm, second delay} 1940 705 0 0 0.2 0.2 {}
T {about 400 fF: driver bias settles first} 2240 705 0 0 0.2 0.2 {}
T {injection enable NOR, falls with EN} 2660 505 0 0 0.2 0.2 {}
T {injection enable NOR} 2660 655 0 0 0.2 0.2 {}
T {injection enable NOR} 2660 805 0 0 0.2 0.2 {}
T {injection enable NOR} 2660 955 0 0 0.2 0.2 {}
T {injection enable, inverted} 3060 655 0 0 0.2 0.2 {}
T {injection enable, inverted} 3060 805 0 0 0.2 0.2 {}
T {8/4 um: EN_B falls within 1 ns at ss_cold} 60 725 0 0 0.2 0.2 {}
T {6 um: a sharp EN_LATE edge} 1160 575 0 0 0.2 0.2 {}
T {8/4 um: about 50 um of driver gates} 1560 725 0 0 0.2 0.2 {}
T {EN_LATE_B, not EN_B: after a short EN-low pulse EN_INJ can never rise ahead of EN_LATE} 2660 1025 0 0 0.2 0.2 {}
T {1 um: the injection bias ramps over a few ns, which kicks the ring into its latch state less often than a 4 um gate} 2260 375 0 0 0.2 0.2 {}
T {1.5 um, a quarter of the series pfets} 1160 875 0 0 0.2 0.2 {}
T {1.5 um, as ME4} 1160 1025 0 0 0.2 0.2 {}
T {4 um: EN_INJ drives only the pass and pull-off gates} 2660 575 0 0 0.2 0.2 {}
T {1 um, a quarter of the series pfets} 2660 875 0 0 0.2 0.2 {}
T {4/2 um: pass-gate pfets and MG3} 3060 725 0 0 0.2 0.2 {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -480 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -460 0 0 {name=p3 lab=EN}
C {opin.sym} -700 -440 0 0 {name=p4 lab=EN_B}
C {opin.sym} -700 -420 0 0 {name=p5 lab=EN_LATE}
C {opin.sym} -700 -400 0 0 {name=p6 lab=EN_LATE_B}
C {opin.sym} -700 -380 0 0 {name=p7 lab=NBIAS}
C {opin.sym} -700 -360 0 0 {name=p8 lab=PBIAS_RING}
C {opin.sym} -700 -340 0 0 {name=p9 lab=NBIAS_RING}
C {opin.sym} -700 -320 0 0 {name=p10 lab=PBIAS_INJ}
C {opin.sym} -700 -300 0 0 {name=p11 lab=NBIAS_INJ}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=RT}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=EN_B}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R1 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l5 lab=RT}
C {lab_pin.sym} 0 230 0 1 {name=l6 lab=NBIAS}
C {lab_pin.sym} -20 200 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l8 lab=NBIAS}
C {lab_pin.sym} -20 400 0 1 {name=l9 lab=NBIAS}
C {lab_pin.sym} 20 430 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MC1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l12 lab=NBIAS}
C {lab_pin.sym} 380 400 0 1 {name=l13 lab=EN_B}
C {lab_pin.sym} 420 430 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MN2 L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l16 lab=PBIAS_RING}
C {lab_pin.sym} 880 400 0 1 {name=l17 lab=EN}
C {lab_pin.sym} 920 430 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MP3 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l24 lab=NBIAS_RING}
C {lab_pin.sym} 1280 0 0 1 {name=l25 lab=EN_B}
C {lab_pin.sym} 1320 -30 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1320 0 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=MC2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l32 lab=NBIAS_RING}
C {lab_pin.sym} 1680 400 0 1 {name=l33 lab=EN_B}
C {lab_pin.sym} 1720 430 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1720 400 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MC3 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 30 0 1 {name=l36 lab=PBIAS_RING}
C {lab_pin.sym} 1680 0 0 1 {name=l37 lab=EN}
C {lab_pin.sym} 1720 -30 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1720 0 0 1 {name=l39 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MG1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l40 lab=NBIAS_INJ}
C {lab_pin.sym} 2180 400 0 1 {name=l41 lab=EN_INJ}
C {lab_pin.sym} 2220 430 0 1 {name=l42 lab=NBIAS_RING}
C {lab_pin.sym} 2220 400 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 400 0 0 {name=MG2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 430 0 1 {name=l44 lab=NBIAS_INJ}
C {lab_pin.sym} 2480 400 0 1 {name=l45 lab=EN_INJ_B}
C {lab_pin.sym} 2520 370 0 1 {name=l46 lab=NBIAS_RING}
C {lab_pin.sym} 2520 400 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MG3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l48 lab=NBIAS_INJ}
C {lab_pin.sym} 2780 400 0 1 {name=l49 lab=EN_INJ_B}
C {lab_pin.sym} 2820 430 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 2820 400 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MG4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l52 lab=PBIAS_INJ}
C {lab_pin.sym} 2180 0 0 1 {name=l53 lab=EN_INJ}
C {lab_pin.sym} 2220 30 0 1 {name=l54 lab=PBIAS_RING}
C {lab_pin.sym} 2220 0 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MG5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 30 0 1 {name=l56 lab=PBIAS_INJ}
C {lab_pin.sym} 2480 0 0 1 {name=l57 lab=EN_INJ_B}
C {lab_pin.sym} 2520 -30 0 1 {name=l58 lab=PBIAS_RING}
C {lab_pin.sym} 2520 0 0 1 {name=l59 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MG6 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l60 lab=PBIAS_INJ}
C {lab_pin.sym} 2780 0 0 1 {name=l61 lab=EN_INJ}
C {lab_pin.sym} 2820 -30 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 2820 0 0 1 {name=l63 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=ME1 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l64 lab=EN_B}
C {lab_pin.sym} -20 700 0 1 {name=l65 lab=EN}
C {lab_pin.sym} 20 670 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 20 700 0 1 {name=l67 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=ME2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l68 lab=EN_B}
C {lab_pin.sym} -20 850 0 1 {name=l69 lab=EN}
C {lab_pin.sym} 20 880 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 20 850 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 750 0 0 {name=R2 W=0.69 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 720 0 1 {name=l72 lab=EN_B}
C {lab_pin.sym} 400 780 0 1 {name=l73 lab=ED}
C {lab_pin.sym} 380 750 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 750 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 720 0 1 {name=l75 lab=ED}
C {lab_pin.sym} 700 780 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 550 0 0 {name=ME3 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 580 0 1 {name=l77 lab=EL}
C {lab_pin.sym} 1080 550 0 1 {name=l78 lab=EN_B}
C {lab_pin.sym} 1120 520 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1120 550 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 700 0 0 {name=ME3B L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 730 0 1 {name=l81 lab=EN_LATE}
C {lab_pin.sym} 1080 700 0 1 {name=l82 lab=ED}
C {lab_pin.sym} 1120 670 0 1 {name=l83 lab=EL}
C {lab_pin.sym} 1120 700 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 850 0 0 {name=ME4 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 820 0 1 {name=l85 lab=EN_LATE}
C {lab_pin.sym} 1080 850 0 1 {name=l86 lab=ED}
C {lab_pin.sym} 1120 880 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1120 850 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1000 0 0 {name=ME4B L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 970 0 1 {name=l89 lab=EN_LATE}
C {lab_pin.sym} 1080 1000 0 1 {name=l90 lab=EN_B}
C {lab_pin.sym} 1120 1030 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1120 1000 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=ME5 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 730 0 1 {name=l93 lab=EN_LATE_B}
C {lab_pin.sym} 1480 700 0 1 {name=l94 lab=EN_LATE}
C {lab_pin.sym} 1520 670 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1520 700 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 850 0 0 {name=ME6 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 820 0 1 {name=l97 lab=EN_LATE_B}
C {lab_pin.sym} 1480 850 0 1 {name=l98 lab=EN_LATE}
C {lab_pin.sym} 1520 880 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1520 850 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1900 750 0 0 {name=R3 W=0.69 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 720 0 1 {name=l101 lab=EN_LATE_B}
C {lab_pin.sym} 1900 780 0 1 {name=l102 lab=EJ}
C {lab_pin.sym} 1880 750 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 750 0 0 {name=C2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 720 0 1 {name=l104 lab=EJ}
C {lab_pin.sym} 2200 780 0 1 {name=l105 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 550 0 0 {name=ME7 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 580 0 1 {name=l106 lab=EI}
C {lab_pin.sym} 2580 550 0 1 {name=l107 lab=EN_LATE_B}
C {lab_pin.sym} 2620 520 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 2620 550 0 1 {name=l109 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 700 0 0 {name=ME7B L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 730 0 1 {name=l110 lab=EN_INJ}
C {lab_pin.sym} 2580 700 0 1 {name=l111 lab=EJ}
C {lab_pin.sym} 2620 670 0 1 {name=l112 lab=EI}
C {lab_pin.sym} 2620 700 0 1 {name=l113 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 850 0 0 {name=ME8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 820 0 1 {name=l114 lab=EN_INJ}
C {lab_pin.sym} 2580 850 0 1 {name=l115 lab=EJ}
C {lab_pin.sym} 2620 880 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 2620 850 0 1 {name=l117 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1000 0 0 {name=ME8B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=l118 lab=EN_INJ}
C {lab_pin.sym} 2580 1000 0 1 {name=l119 lab=EN_LATE_B}
C {lab_pin.sym} 2620 1030 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 2620 1000 0 1 {name=l121 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 700 0 0 {name=ME9 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 730 0 1 {name=l122 lab=EN_INJ_B}
C {lab_pin.sym} 2980 700 0 1 {name=l123 lab=EN_INJ}
C {lab_pin.sym} 3020 670 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 3020 700 0 1 {name=l125 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 850 0 0 {name=ME10 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 820 0 1 {name=l126 lab=EN_INJ_B}
C {lab_pin.sym} 2980 850 0 1 {name=l127 lab=EN_INJ}
C {lab_pin.sym} 3020 880 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 3020 850 0 1 {name=l129 lab=VSS}
