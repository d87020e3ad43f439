* Amalock top level

.include amalock_core.spice
.include wires_top.spice

.subckt amalock VDD VSS CKP CKN EN BAND0 BAND1 BAND2 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7

* Bias, input buffer and polyphase filter
xbias VDD VSS EN EN_B EN_LATE EN_LATE_B NBIAS PBIAS_RING NBIAS_RING PBIAS_INJ NBIAS_INJ amalock_bias
xinbuf VDD VSS CKP CKN NBIAS BP BN amalock_inbuf
xppf VSS BP BN Q0 Q90 Q180 Q270 amalock_ppf

* Core
xcore VDD VSS Q0 Q90 Q180 Q270 EN EN_B EN_LATE EN_LATE_B PBIAS_RING NBIAS_RING PBIAS_INJ NBIAS_INJ
+ BAND0 BAND1 BAND2 R0 R1 R2 R3 R4 R5 R6 R7 amalock_core

* Output buffers
xout0 VDD VSS R0 PH0 amalock_outbuf
xout1 VDD VSS R1 PH1 amalock_outbuf
xout2 VDD VSS R2 PH2 amalock_outbuf
xout3 VDD VSS R3 PH3 amalock_outbuf
xout4 VDD VSS R4 PH4 amalock_outbuf
xout5 VDD VSS R5 PH5 amalock_outbuf
xout6 VDD VSS R6 PH6 amalock_outbuf
xout7 VDD VSS R7 PH7 amalock_outbuf

* Estimated wiring between blocks
xwires VSS BP BN Q0 Q90 Q180 Q270 R0 R1 R2 R3 R4 R5 R6 R7 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ amalock_wires_top
.ends
