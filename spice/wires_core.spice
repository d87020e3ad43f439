* Amalock estimated core wiring
* Planned routes at 0.1 fF/um: each ring node runs about 60 um (its inverters, cross pair,
* injection or dummy stack, band bank and the tap to its output buffer); each INJ net
* runs about 30 um from its driver to the injection pair.

.subckt amalock_wires_core VSS R0 R1 R2 R3 R4 R5 R6 R7 INJ0 INJ2 INJ4 INJ6
cr0 R0 VSS 6f
cr1 R1 VSS 6f
cr2 R2 VSS 6f
cr3 R3 VSS 6f
cr4 R4 VSS 6f
cr5 R5 VSS 6f
cr6 R6 VSS 6f
cr7 R7 VSS 6f
cinj0 INJ0 VSS 3f
cinj2 INJ2 VSS 3f
cinj4 INJ4 VSS 3f
cinj6 INJ6 VSS 3f
.ends
