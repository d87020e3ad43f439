v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=CKP}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=CKN}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=NBIAS}
C {opin.sym} -300 -200 0 0 {name=p6 lab=BP}
C {opin.sym} -300 -180 0 0 {name=p7 lab=BN}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=R1 W=1.41 L=1.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 200 -170 0 1 {name=l2 lab=BN}
C {lab_pin.sym} 180 -200 0 0 {name=l3 lab=VSS}
T {700 ohm
CM at VDD - 0.35 V} 290 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -200 0 0 {name=R2 W=1.41 L=1.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -230 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 800 -170 0 1 {name=l5 lab=BP}
C {lab_pin.sym} 780 -200 0 0 {name=l6 lab=VSS}
T {700 ohm
matches R1} 890 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 0 0 0 {name=M1 L=0.15 W=10 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l7 lab=BN}
C {lab_pin.sym} 160 0 0 0 {name=l8 lab=CKP}
C {lab_pin.sym} 200 30 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 200 0 0 1 {name=l10 lab=VSS}
T {5 x 2 um, soft switching
keeps PPF harmonics low} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M2 L=0.15 W=10 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l11 lab=BP}
C {lab_pin.sym} 760 0 0 0 {name=l12 lab=CKN}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 800 0 0 1 {name=l14 lab=VSS}
T {matches M1} 940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=M3 L=1 W=22 nf=11 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 460 200 0 0 {name=l16 lab=NBIAS}
C {lab_pin.sym} 500 230 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 500 200 0 1 {name=l18 lab=VSS}
T {11 x 2 um against the NBIAS diode
1.0 mA with Vds near the knee} 640 180 0 0 0.2 0.2 {}
