v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=BP}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=BN}
C {opin.sym} -300 -240 0 0 {name=p4 lab=Q0}
C {opin.sym} -300 -220 0 0 {name=p5 lab=Q90}
C {opin.sym} -300 -200 0 0 {name=p6 lab=Q180}
C {opin.sym} -300 -180 0 0 {name=p7 lab=Q270}
T {stage 1} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R10 W=1.41 L=16.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=BN}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=N1_0}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {4 kohm
light load on the buffer} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C10 W=5.18 L=5.18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l4 lab=BP}
C {lab_pin.sym} 300 30 0 1 {name=l5 lab=N1_0}
T {57 fF, pole 0.7 GHz} 390 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=R11 W=1.41 L=16.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 130 0 1 {name=l6 lab=BP}
C {lab_pin.sym} 0 190 0 1 {name=l7 lab=N1_90}
C {lab_pin.sym} -20 160 0 0 {name=l8 lab=VSS}
T {4 kohm
light load on the buffer} 90 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 160 0 0 {name=C11 W=5.18 L=5.18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 130 0 1 {name=l9 lab=BP}
C {lab_pin.sym} 300 190 0 1 {name=l10 lab=N1_90}
T {57 fF, pole 0.7 GHz} 390 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=R12 W=1.41 L=16.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 290 0 1 {name=l11 lab=BP}
C {lab_pin.sym} 0 350 0 1 {name=l12 lab=N1_180}
C {lab_pin.sym} -20 320 0 0 {name=l13 lab=VSS}
T {4 kohm
light load on the buffer} 90 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 320 0 0 {name=C12 W=5.18 L=5.18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 290 0 1 {name=l14 lab=BN}
C {lab_pin.sym} 300 350 0 1 {name=l15 lab=N1_180}
T {57 fF, pole 0.7 GHz} 390 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=R13 W=1.41 L=16.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 450 0 1 {name=l16 lab=BN}
C {lab_pin.sym} 0 510 0 1 {name=l17 lab=N1_270}
C {lab_pin.sym} -20 480 0 0 {name=l18 lab=VSS}
T {4 kohm
light load on the buffer} 90 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 480 0 0 {name=C13 W=5.18 L=5.18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 450 0 1 {name=l19 lab=BN}
C {lab_pin.sym} 300 510 0 1 {name=l20 lab=N1_270}
T {57 fF, pole 0.7 GHz} 390 460 0 0 0.2 0.2 {}
T {stage 2} 800 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R20 W=1.41 L=16.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l21 lab=N1_0}
C {lab_pin.sym} 800 30 0 1 {name=l22 lab=N2_0}
C {lab_pin.sym} 780 0 0 0 {name=l23 lab=VSS}
T {4 kohm
same level as stage 1} 890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C20 W=4.31 L=4.31 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l24 lab=N1_90}
C {lab_pin.sym} 1100 30 0 1 {name=l25 lab=N2_0}
T {40 fF, pole 1.0 GHz} 1190 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 160 0 0 {name=R21 W=1.41 L=16.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 130 0 1 {name=l26 lab=N1_90}
C {lab_pin.sym} 800 190 0 1 {name=l27 lab=N2_90}
C {lab_pin.sym} 780 160 0 0 {name=l28 lab=VSS}
T {4 kohm
same level as stage 1} 890 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 160 0 0 {name=C21 W=4.31 L=4.31 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1100 130 0 1 {name=l29 lab=N1_180}
C {lab_pin.sym} 1100 190 0 1 {name=l30 lab=N2_90}
T {40 fF, pole 1.0 GHz} 1190 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 320 0 0 {name=R22 W=1.41 L=16.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 290 0 1 {name=l31 lab=N1_180}
C {lab_pin.sym} 800 350 0 1 {name=l32 lab=N2_180}
C {lab_pin.sym} 780 320 0 0 {name=l33 lab=VSS}
T {4 kohm
same level as stage 1} 890 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 320 0 0 {name=C22 W=4.31 L=4.31 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1100 290 0 1 {name=l34 lab=N1_270}
C {lab_pin.sym} 1100 350 0 1 {name=l35 lab=N2_180}
T {40 fF, pole 1.0 GHz} 1190 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 480 0 0 {name=R23 W=1.41 L=16.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 450 0 1 {name=l36 lab=N1_270}
C {lab_pin.sym} 800 510 0 1 {name=l37 lab=N2_270}
C {lab_pin.sym} 780 480 0 0 {name=l38 lab=VSS}
T {4 kohm
same level as stage 1} 890 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 480 0 0 {name=C23 W=4.31 L=4.31 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1100 450 0 1 {name=l39 lab=N1_0}
C {lab_pin.sym} 1100 510 0 1 {name=l40 lab=N2_270}
T {40 fF, pole 1.0 GHz} 1190 460 0 0 0.2 0.2 {}
T {stage 3} 1600 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R30 W=1.41 L=16.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l41 lab=N2_0}
C {lab_pin.sym} 1600 30 0 1 {name=l42 lab=Q0}
C {lab_pin.sym} 1580 0 0 0 {name=l43 lab=VSS}
T {4 kohm
same level as stage 1} 1690 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=C30 W=3.55 L=3.55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l44 lab=N2_90}
C {lab_pin.sym} 1900 30 0 1 {name=l45 lab=Q0}
T {27 fF, pole 1.45 GHz} 1990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 160 0 0 {name=R31 W=1.41 L=16.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 130 0 1 {name=l46 lab=N2_90}
C {lab_pin.sym} 1600 190 0 1 {name=l47 lab=Q90}
C {lab_pin.sym} 1580 160 0 0 {name=l48 lab=VSS}
T {4 kohm
same level as stage 1} 1690 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 160 0 0 {name=C31 W=3.55 L=3.55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1900 130 0 1 {name=l49 lab=N2_180}
C {lab_pin.sym} 1900 190 0 1 {name=l50 lab=Q90}
T {27 fF, pole 1.45 GHz} 1990 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 320 0 0 {name=R32 W=1.41 L=16.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 290 0 1 {name=l51 lab=N2_180}
C {lab_pin.sym} 1600 350 0 1 {name=l52 lab=Q180}
C {lab_pin.sym} 1580 320 0 0 {name=l53 lab=VSS}
T {4 kohm
same level as stage 1} 1690 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 320 0 0 {name=C32 W=3.55 L=3.55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1900 290 0 1 {name=l54 lab=N2_270}
C {lab_pin.sym} 1900 350 0 1 {name=l55 lab=Q180}
T {27 fF, pole 1.45 GHz} 1990 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 480 0 0 {name=R33 W=1.41 L=16.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 450 0 1 {name=l56 lab=N2_270}
C {lab_pin.sym} 1600 510 0 1 {name=l57 lab=Q270}
C {lab_pin.sym} 1580 480 0 0 {name=l58 lab=VSS}
T {4 kohm
same level as stage 1} 1690 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 480 0 0 {name=C33 W=3.55 L=3.55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1900 450 0 1 {name=l59 lab=N2_0}
C {lab_pin.sym} 1900 510 0 1 {name=l60 lab=Q270}
T {27 fF, pole 1.45 GHz} 1990 460 0 0 0.2 0.2 {}
