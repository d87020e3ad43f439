* Amalock core wiring for the ring-alone benches
* The drawn core's extraction (signoff/core.toml) puts 20.8 fF of wiring on every ring node
* and 12.4 fF on every INJ net. The chain takes the core from its extraction, so only the
* benches that use the leaf cells alone (band sweep, jitter) include this file.

.subckt amalock_wires_core VSS R0 R1 R2 R3 R4 R5 R6 R7 INJ0 INJ2 INJ4 INJ6
cr0 R0 VSS 21f
cr1 R1 VSS 21f
cr2 R2 VSS 21f
cr3 R3 VSS 21f
cr4 R4 VSS 21f
cr5 R5 VSS 21f
cr6 R6 VSS 21f
cr7 R7 VSS 21f
cinj0 INJ0 VSS 12f
cinj2 INJ2 VSS 12f
cinj4 INJ4 VSS 12f
cinj6 INJ6 VSS 12f
.ends
