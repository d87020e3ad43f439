* Amalock core: injection drivers, ring and band capacitors

.subckt amalock_core VDD VSS Q0 Q90 Q180 Q270 EN EN_B EN_LATE EN_LATE_B
+ PBIAS_RING NBIAS_RING PBIAS_INJ NBIAS_INJ B0 B1 B2 R0 R1 R2 R3 R4 R5 R6 R7

* Drivers: each injected node takes the filter phase 180 degrees from it
xdrv0 VDD VSS Q180 INJ0 EN EN_B EN_LATE EN_LATE_B A0 amalock_injdrv
xdrv2 VDD VSS Q270 INJ2 EN EN_B EN_LATE EN_LATE_B A2 amalock_injdrv
xdrv4 VDD VSS Q0 INJ4 EN EN_B EN_LATE EN_LATE_B A4 amalock_injdrv
xdrv6 VDD VSS Q90 INJ6 EN EN_B EN_LATE EN_LATE_B A6 amalock_injdrv

* Ring
xring VDD VSS R0 R1 R2 R3 R4 R5 R6 R7 INJ0 INJ2 INJ4 INJ6 EN EN_B
+ PBIAS_RING NBIAS_RING PBIAS_INJ NBIAS_INJ FIRE amalock_ring

* Band capacitors, one bank per node
xband0 VSS R0 B0 B1 B2 PLATE0 amalock_bandcap
xband1 VSS R1 B0 B1 B2 PLATE1 amalock_bandcap
xband2 VSS R2 B0 B1 B2 PLATE2 amalock_bandcap
xband3 VSS R3 B0 B1 B2 PLATE3 amalock_bandcap
xband4 VSS R4 B0 B1 B2 PLATE4 amalock_bandcap
xband5 VSS R5 B0 B1 B2 PLATE5 amalock_bandcap
xband6 VSS R6 B0 B1 B2 PLATE6 amalock_bandcap
xband7 VSS R7 B0 B1 B2 PLATE7 amalock_bandcap

.ends
