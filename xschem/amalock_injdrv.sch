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
C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=M9 L=0.15 W=6.75 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1920 -170 0 1 {name=l31 lab=PH2}
C {lab_pin.sym} 1920 -200 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1880 -200 0 0 {name=l33 lab=EN_LATE_B}
T {Header of the second stage, 0.75 times M3.} 2030 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -60 0 0 {name=M8 L=0.35 W=4.25 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -90 0 1 {name=l34 lab=PH2}
C {lab_pin.sym} 1920 -30 0 1 {name=l35 lab=X}
C {lab_pin.sym} 1920 -60 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1880 -60 0 0 {name=l37 lab=B}
T {M7, M9 and M10 copy the first stage at 0.75 times its width, so the
threshold follows the bias at B at every corner. Kept small to leave B
its swing; a wider copy loads B and moved INJ duty away from 50% at ss_cold.
M8 is 0.94 times M2 rather than 0.75: the raised threshold cuts the
duty split between the I and Q drivers at ss_cold from 1.2 to 0.9 points.} 2030 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 60 0 0 {name=M7 L=0.15 W=1.125 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 30 0 1 {name=l38 lab=X}
C {lab_pin.sym} 1920 90 0 1 {name=l39 lab=NF2}
C {lab_pin.sym} 1920 60 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 1880 60 0 0 {name=l41 lab=B}
T {0.75 times M1.} 2030 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=M10 L=0.15 W=2.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l42 lab=NF2}
C {lab_pin.sym} 1920 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1920 200 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1880 200 0 0 {name=l45 lab=EN_LATE}
T {Footer, 0.75 times M4.} 2030 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 360 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 330 0 1 {name=l46 lab=X}
C {lab_pin.sym} 1920 390 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1920 360 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1880 360 0 0 {name=l49 lab=EN_LATE_B}
T {Minimum. It holds X low, and so INJ low, while EN_LATE is low.} 2030 340 0 0 0.2 0.2 {}
T {First stage} 260 -320 0 0 0.2 0.2 {}
T {Shorting gate} 1060 -180 0 0 0.2 0.2 {}
T {Second stage, NOR of B and EN_LATE_B} 1860 -320 0 0 0.2 0.2 {}
T {Output buffer} 2660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -200 0 0 {name=M13 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 2720 -170 0 1 {name=l51 lab=Y}
C {lab_pin.sym} 2720 -200 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 2680 -200 0 0 {name=l53 lab=X}
T {Weak on purpose. Y rises late and INJ falls late, more so at ss_cold,
which lifts ss_cold against ff_hot. 2 um left INJ about 3 points low at ss_cold.} 2830 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -60 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -90 0 1 {name=l54 lab=Y}
C {lab_pin.sym} 2720 -30 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2720 -60 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 2680 -60 0 0 {name=l57 lab=X}
T {Drives the gates of M14 and M15 only.} 2830 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 100 0 0 {name=M15 L=0.15 W=3.2 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 70 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 2720 130 0 1 {name=l59 lab=INJ}
C {lab_pin.sym} 2720 100 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 2680 100 0 0 {name=l61 lab=Y}
T {Sized with M14 for the real INJ load, about 20 fF: the injection pfet
(4/0.35) and nfet (1.5/0.15) gates and 3 fF of wire. The pull-up width
sets INJ duty at ss_cold, 0.2 um for about a point there (3.0 um gave
49.1 and 3.3 um gave 49.6% on the I drivers).} 2830 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 240 0 0 {name=M14 L=0.15 W=12 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 210 0 1 {name=l62 lab=INJ}
C {lab_pin.sym} 2720 270 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2720 240 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 2680 240 0 0 {name=l65 lab=Y}
T {Wide on purpose. A stronger pull-down lowers INJ duty at tt and ff_hot
but hardly at ss_cold, which brings the three corners together
(4.5 um left tt 1.2 points above ss_cold and ff_hot).} 2830 220 0 0 0.2 0.2 {}
