* Amalock estimated top-level wiring
* Planned routes at 0.1 fF/um: buffer to filter 40 um, filter to each driver 80 um,
* each ring node to its output buffer 40 um beyond the core edge, each output 50 um.

.subckt amalock_wires_top VSS BP BN Q0 Q90 Q180 Q270 R0 R1 R2 R3 R4 R5 R6 R7
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
cbp BP VSS 4f
cbn BN VSS 4f
cq0 Q0 VSS 8f
cq90 Q90 VSS 8f
cq180 Q180 VSS 8f
cq270 Q270 VSS 8f
cr0 R0 VSS 4f
cr1 R1 VSS 4f
cr2 R2 VSS 4f
cr3 R3 VSS 4f
cr4 R4 VSS 4f
cr5 R5 VSS 4f
cr6 R6 VSS 4f
cr7 R7 VSS 4f
cph0 PH0 VSS 5f
cph1 PH1 VSS 5f
cph2 PH2 VSS 5f
cph3 PH3 VSS 5f
cph4 PH4 VSS 5f
cph5 PH5 VSS 5f
cph6 PH6 VSS 5f
cph7 PH7 VSS 5f
.ends
