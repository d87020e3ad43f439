v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=IN}
C {opin.sym} -700 -280 0 0 {name=p4 lab=INJ}
C {ipin.sym} -700 -240 0 0 {name=p5 lab=EN}
C {ipin.sym} -700 -200 0 0 {name=p6 lab=EN_B}
C {ipin.sym} -700 -160 0 0 {name=p7 lab=EN_LATE}
C {ipin.sym} -700 -120 0 0 {name=p8 lab=EN_LATE_B}
C {opin.sym} -700 -80 0 0 {name=p9 lab=A}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 0 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -300 30 0 1 {name=l2 lab=IN}
T {About 100 fF. With the Miller-reduced R1 it sets the high-pass corner
near 110 MHz. It is kept this small so that the shorted first stage
charges it within the 2 ns before EN_LATE. The bottom plate (c1) faces the PPF.} -280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 -300 0 0 {name=R1 W=0.35 L=128 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -330 0 1 {name=l3 lab=B}
C {lab_pin.sym} -300 -270 0 1 {name=l4 lab=A}
C {lab_pin.sym} -320 -300 0 0 {name=l5 lab=VSS}
T {About 120 kohm, Miller-reduced to about 8 kohm at A.
The high-pass corner stays under 150 MHz at ff_hot.} -280 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M3 L=0.15 W=9 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 320 -170 0 1 {name=l7 lab=PH1}
C {lab_pin.sym} 320 -200 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l9 lab=EN_B}
T {Header, twice M2. Regular Vt keeps power-down leakage low.} 430 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -60 0 0 {name=M2 L=0.35 W=4.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l10 lab=PH1}
C {lab_pin.sym} 320 -30 0 1 {name=l11 lab=B}
C {lab_pin.sym} 320 -60 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 280 -60 0 0 {name=l13 lab=A}
T {Low Vt. A regular-Vt pfet is subthreshold at the trip point at ss_cold,
where the stage then has no gain at 1 GHz. Width sets the trip point near mid-rail.} 430 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 60 0 0 {name=M1 L=0.15 W=1.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l14 lab=B}
C {lab_pin.sym} 320 90 0 1 {name=l15 lab=NF1}
C {lab_pin.sym} 320 60 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 280 60 0 0 {name=l17 lab=A}
T {Low Vt, sized for a stage gain of about 3 at 1 GHz at ss_cold
within the current budget at tt.} 430 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M4 L=0.15 W=3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l18 lab=NF1}
C {lab_pin.sym} 320 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l21 lab=EN}
T {Footer, twice M1.} 430 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -60 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -90 0 1 {name=l22 lab=A}
C {lab_pin.sym} 1120 -30 0 1 {name=l23 lab=B}
C {lab_pin.sym} 1120 -60 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1080 -60 0 0 {name=l25 lab=EN_LATE_B}
T {Low Vt and 2 um: a minimum gate left A and B
0.4 V apart at ss_cold while shorted.} 1230 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 60 0 0 {name=M6 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l26 lab=A}
C {lab_pin.sym} 1120 90 0 1 {name=l27 lab=B}
C {lab_pin.sym} 1120 60 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1080 60 0 0 {name=l29 lab=EN_LATE}
T {Low Vt, as M5.} 1230 40 0 0 0.2 0.2 {}
T {First stage} 260 -320 0 0 0.2 0.2 {}
T {Shorting gate} 1060 -180 0 0 0.2 0.2 {}
T {Restoring stages X, Y and INJ} 1860 -320 0 0 0.2 0.2 {}
T {Every restoring stage copies the first stage finger for finger (same
devices, lengths and finger widths, enable devices in both rails), so the
trip points track over the corners. X and Y are DC-coupled, and their gain
of about a hundred can rail Y with the input quiet. The INJ stage is
therefore coupled and self-biased on its own, and INJ sits at its trip point.} 1860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=M9 L=0.15 W=4.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1920 -170 0 1 {name=l31 lab=PH2}
C {lab_pin.sym} 1920 -200 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1880 -200 0 0 {name=l33 lab=EN_B}
T {Half of M3.} 2030 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -60 0 0 {name=M8 L=0.35 W=2.25 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -90 0 1 {name=l34 lab=PH2}
C {lab_pin.sym} 1920 -30 0 1 {name=l35 lab=X}
C {lab_pin.sym} 1920 -60 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1880 -60 0 0 {name=l37 lab=B}
T {Half of the first stage, to leave B its swing.} 2030 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 60 0 0 {name=M7 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 30 0 1 {name=l38 lab=X}
C {lab_pin.sym} 1920 90 0 1 {name=l39 lab=NF2}
C {lab_pin.sym} 1920 60 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 1880 60 0 0 {name=l41 lab=B}
T {Half of M1.} 2030 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l42 lab=NF2}
C {lab_pin.sym} 1920 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1920 200 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1880 200 0 0 {name=l45 lab=EN}
T {Half of M4.} 2030 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -200 0 0 {name=M11 L=0.15 W=4.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 2720 -170 0 1 {name=l47 lab=PH3}
C {lab_pin.sym} 2720 -200 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 2680 -200 0 0 {name=l49 lab=EN_B}
T {Half of M3.} 2830 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -60 0 0 {name=M12 L=0.35 W=2.25 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -90 0 1 {name=l50 lab=PH3}
C {lab_pin.sym} 2720 -30 0 1 {name=l51 lab=Y}
C {lab_pin.sym} 2720 -60 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 2680 -60 0 0 {name=l53 lab=X}
T {Half of the first stage. It drives the INJ stage only.} 2830 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 60 0 0 {name=M13 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 30 0 1 {name=l54 lab=Y}
C {lab_pin.sym} 2720 90 0 1 {name=l55 lab=NF3}
C {lab_pin.sym} 2720 60 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 2680 60 0 0 {name=l57 lab=X}
T {Half of M1.} 2830 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=M14 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 170 0 1 {name=l58 lab=NF3}
C {lab_pin.sym} 2720 230 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2720 200 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 2680 200 0 0 {name=l61 lab=EN}
T {Half of M4.} 2830 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -200 0 0 {name=M15 L=0.15 W=9 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -230 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 3520 -170 0 1 {name=l63 lab=PH4}
C {lab_pin.sym} 3520 -200 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 3480 -200 0 0 {name=l65 lab=EN_LATE_B}
T {As M3. The late enables keep INJ released only after the bias.} 3630 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -60 0 0 {name=M16 L=0.35 W=6 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 -90 0 1 {name=l66 lab=PH4}
C {lab_pin.sym} 3520 -30 0 1 {name=l67 lab=INJ}
C {lab_pin.sym} 3520 -60 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 3480 -60 0 0 {name=l69 lab=D}
T {4/3 of M2, for the real INJ load of about 30 fF: the injection
pfet (5.4/0.35) and nfet (2/0.15) gates and the drawn route.} 3630 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 60 0 0 {name=M17 L=0.15 W=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 30 0 1 {name=l70 lab=INJ}
C {lab_pin.sym} 3520 90 0 1 {name=l71 lab=NF4}
C {lab_pin.sym} 3520 60 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 3480 60 0 0 {name=l73 lab=D}
T {4/3 of M1.} 3630 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=M18 L=0.15 W=3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 170 0 1 {name=l74 lab=NF4}
C {lab_pin.sym} 3520 230 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 3520 200 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 3480 200 0 0 {name=l77 lab=EN_LATE}
T {As M4.} 3630 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 360 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 330 0 1 {name=l78 lab=INJ}
C {lab_pin.sym} 3520 390 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 3520 360 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 3480 360 0 0 {name=l81 lab=EN_LATE_B}
T {Minimum. It holds INJ low while EN_LATE is low.} 3630 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 500 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 470 0 1 {name=l82 lab=D}
C {lab_pin.sym} 3100 530 0 1 {name=l83 lab=Y}
T {As C1. The INJ stage is coupled and self-biased like the first stage,
so with the input quiet INJ sits at its own trip point whatever Y does.} 3120 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3100 700 0 0 {name=R2 W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3100 670 0 1 {name=l84 lab=INJ}
C {lab_pin.sym} 3100 730 0 1 {name=l85 lab=D}
C {lab_pin.sym} 3080 700 0 0 {name=l86 lab=VSS}
T {About 30 kohm. While INJ switches there is no Miller reduction, and
R1's length left a 12 ns settling tail (duty 79% falling to 48%) after EN_LATE.} 3120 700 0 0 0.2 0.2 {}
