v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -480 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -460 0 0 {name=p3 lab=IN}
C {opin.sym} -700 -440 0 0 {name=p4 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1P L=0.3 W=4.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=MID}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {trip point near VDD/2 for 50% duty} 60 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M1N L=0.3 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=MID}
C {lab_pin.sym} -20 150 0 1 {name=l6 lab=IN}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VSS}
T {4x min area for matching} 60 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M2P L=0.15 W=5.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 480 0 0 1 {name=l10 lab=MID}
C {lab_pin.sym} 520 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VDD}
T {drives 20 fF; a strong pull-up lifts the duty cycle without moving the rising edges apart} 560 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=M2N L=0.15 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 480 150 0 1 {name=l14 lab=MID}
C {lab_pin.sym} 520 180 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 520 150 0 1 {name=l16 lab=VSS}
T {drives 20 fF with sharp edges} 560 105 0 0 0.2 0.2 {}
