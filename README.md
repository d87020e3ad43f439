# Amalock

Amalock is an eight-phase clock generator for the receive path of a burst-mode optical-link chip, an analog hard macro in SKY130. It takes a 1.0 GHz differential clock and gives eight phases 45 degrees apart, with no phase trim. A resistor-loaded differential pair squares up the input, a three-stage RC polyphase filter splits it into rough quadrature, and four AC-coupled, self-biased inverter drivers inject those phases into two opposite stages of a four-stage differential ring. The ring's symmetry places its four uninjected nodes halfway between the injected ones, so all eight nodes land on the 45-degree grid even where the filter's phases are a few degrees off. Inverter buffers carry the ring nodes to the outputs, a 3-bit band code centres the ring near 1.0 GHz at each corner, and EN powers the macro down between bursts.

```
            NBIAS                 Q0,Q90,Q180,Q270        INJ0,2,4,6             R0..R7
CKP,CKN -> inbuf -> BP,BN -> ppf ------------------> injdrv x4 ----------> ring -----------> outbuf x8 -> PH0..PH7
             ^                                          ^                 ^  ^
EN -------> bias ----(EN_B, EN_LATE, ring and injection bias)------------+  bandcap x8 <- BAND[2:0]
                    core = injdrv x4 + ring + bandcap x8
```

## Results

The table is signoff's spec/table.md from the CI run (`bash .ci/run`, which calls `make test`) on a clean clone of commit 2cdc30e, with an empty HOME, on 8 cores in 21.4 min. The same procedure on commit 4ab1de2, which changed only documents and the sweep scripts, took 24.4 min and gave the identical table. Every chain figure comes from the schematic: the leaf-cell netlists with junction areas and the estimated wire loads of spice/wires_core.spice and spice/wires_top.spice. No chain figure comes from the extracted layout, although some rows name the extracted core as their final form (see Known limitations). A row marked not measured gave no figure, and the reason is in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Locked: drift of every output against the input, last 32 cycles, typical corner | at most 1 | 0.038774 | deg | tt | 0.038774 | 0.038774 | met on the schematic |
| Locked: drift of every output against the input, last 32 cycles | at most 1 | 0.09034 | deg | ss_cold | 0.011447 | 0.09034 | met on the schematic |
| Phase error of every output against a fitted 45-degree grid at 1.0 GHz, corner's band code, extracted core | at most 3 | 2.1831 | deg | tt | 0.72281 | 2.1831 | met on the schematic |
| Phase error of every output with mismatch, 10 fixed-seed samples, extracted core | at most 6 | 3.9646 | deg | tt sample 6 | 1.406 | 3.9646 | met on the schematic |
| Duty cycle of each output | at least 47, at most 53 | 47.235 | % | ss_cold | 47.235 | 49.392 | met on the schematic |
| Locked at 0.92 and 1.08 GHz with the corner's band code: drift against the input, last 32 cycles | at most 1 | 0.048671 | deg | ss_cold fin=920000000.0 | 0.0095598 | 0.048671 | met on the schematic |
| Wake-up from EN to all phases within 5 degrees of final, EN at eight offsets within one input period, extracted core | at most 30 | 21.484 | ns | ss_cold en_offset=8.75e-10 | 9.1415 | 21.484 | met on the schematic |
| Wake-up from EN to all phases within 5 degrees of final, EN at eight offsets within one input period, stretch | at most 15 | 21.484 | ns | ss_cold en_offset=8.75e-10 | 9.1415 | 21.484 | missed on the schematic (stretch) |
| Supply current at 1.0 GHz, locked, typical, 1.8 V, 27 C | at most 5 | 4.1821 | mA | tt | 4.1821 | 4.1821 | met on the schematic |
| Analog supply current with EN low, fast, 1.98 V, 85 C | at most 5 | 1.7307 | uA | ff_hot | 1.7307 | 1.7307 | met on the schematic |
| Period jitter, an estimate from .noise of buffer and ring-node noise divided by the slew | at most 1 | 0.58319 | ps | tt | 0.38877 | 0.58319 | met on the schematic (stretch) |
| Phase margin of the self-bias feedback loop of an injection driver | at least 45 | 67.625 | deg | tt | 67.625 | 108.94 | met on the schematic |
| Start-up of the ring from its even-low latch state (R0, R2, R4, R6 low), input quiet: EN to the third full-swing rising edge of PH0 | at most 10 | 9.9338 | ns | ss_cold | 7.3974 | 9.9338 | met on the schematic |
| Start-up of the self-biased injection drivers: EN to every driver input within 10 mV of its final bias, input clock quiet | at most 10 | 7.6798 | ns | ss_cold | 1.8659 | 7.6798 | met on the schematic |
| Model against transistors: largest difference of any output's fitted phase error | at most 1 |  | deg |  |  |  | not measured |
| EN to READY, whole chain with the sequencer, sysclk edge 0.5 ns and 9.5 ns after EN | at most 60 |  | ns |  |  |  | not measured |
| READY time less wake-up time, whole chain with the sequencer, sysclk edge 0.5 ns and 9.5 ns after EN | at least 0 |  | ns |  |  |  | not measured |
| Self-checking bench of the READY sequencer around the model, failures | at most 0 |  |  |  |  |  | not measured |
| Reset test of the READY sequencer in Icarus Verilog, unknown output values after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing violations of the sequencer after detailed routing | at most 0 |  |  |  |  |  | not measured |
| Phase error at typical process at both supply ends and both temperature ends, each condition's own band code | at most 3 | 3.1794 | deg | tt temp=85 vdd=1.98 | 1.1907 | 3.1794 | missed on the schematic |
| Wake-up after EN is held low for 3 ns and for 10 ns while locked: all phases within 5 degrees of final | at most 30 | 16.2 | ns | ss_cold pulse_width=1e-08 | 7.2671 | 16.2 | met on the schematic |
| Duty cycle of each injection driver's INJ into its injection stack, full chain | at least 49, at most 51 | 46.814 | % | ss_cold | 46.814 | 50.16 | missed on the schematic |
| Even outputs' mean deviation from the fitted grid less the odd outputs', corner's band code | at least -1, at most 1 | 3.0623 | deg | tt | -0.77455 | 3.0623 | missed on the schematic |

The drawn core's own configuration (signoff/core.toml) passed in the same run: DRC in KLayout and Magic, LVS against the core without its wiring estimate, extraction, the planted layout fault, and these rows on the extracted layout:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Spread of the eight ring nodes' extracted capacitance, largest deviation from their mean | at most 1 | 0.4959 | % | tt | 0.4959 | 0.4959 | met |
| Spread of the four INJ nets' extracted capacitance, largest deviation from their mean | at most 1 | 0.3116 | % | tt | 0.3116 | 0.3116 | met |

Further figures from the same run, all schematic:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Band code | 2 | 0 | 5 |
| Phase error (deg) | 2.18 | 0.72 | 1.41 |
| Even/odd split (deg) | +3.06 | -0.77 | +2.42 |
| INJ duty cycle (%) | 49.8 to 50.2 | 46.8 to 47.6 | 49.9 |
| Latch breaker firings in the phase and lock runs | 0 | 0 | 0 |
| Start-up from a latch state (ns) | 8.37 | 9.93 | 7.40 |
| Wake-up over eight EN offsets (ns) | 11.1 to 13.7 | 20.4 to 21.5 | 9.1 to 10.9 |
| Wake-up after 3 ns and 10 ns EN-low pulses (ns) | 8.6, 10.6 | 13.7, 16.2 | 7.3, 8.7 |
| Driver loop phase margin, first and INJ stage (deg) | 94.7, 67.6 | 87.1, 108.9 | 99.1, 98.1 |

At typical process the phase error is 2.76 degrees at 1.62 V and -40 C (code 1), 1.19 degrees at 1.62 V and 85 C (code 0), 2.67 degrees at 1.98 V and -40 C (code 5) and 3.18 degrees at 1.98 V and 85 C (code 2). The latch breaker fired in none of the run's 17 phase runs and 6 lock runs.

The mismatch row's ten samples at tt give each output's deviation from the fitted grid as below, computed from the phases that the same run printed for each sample. The sigma per output is over its 0.8 degree budget at six of the eight outputs.

| Output | PH0 | PH1 | PH2 | PH3 | PH4 | PH5 | PH6 | PH7 |
|---|---|---|---|---|---|---|---|---|
| Mean deviation (deg) | 1.11 | -1.80 | 1.87 | -1.23 | 1.06 | -1.74 | 2.11 | -1.38 |
| Sigma (deg) | 1.09 | 0.86 | 1.31 | 1.20 | 0.67 | 0.87 | 1.03 | 0.98 |

The core layout (doc/amalock_core_layout.png, 49,551 um2) turns the four stage pairs a quarter each about the centre and gathers the node devices of every stage at its pair's inner end, so the eight node clusters form a small ring round the latch breaker. Each band bank sits beside its cluster, the starving devices lie outboard, and a driver sits over each injected stage. In the flat extraction of signoff/core.toml each ring node carries 19.0 to 19.1 fF of wiring, and the breaker's sense and reset nets 16.5 to 20.1 fF. The one extracted phase run at tt (2 min 19 s of CPU, error 10.3 degrees) was made on the previous layout, whose nodes carried about 48 fF, and has not been repeated (Known limitations).

## Known limitations

These are open in signoff/pending and in doc/failures.rst, with the runs behind them.

- At ss_cold the ring runs about 8% below f_set at code 0 (ring alone with the drawn wiring, doc/band_sweep.rst), because the starving devices that would win the speed back do not fit the drawn stage. The lock there pulls in slowly: wake-up takes 35 to 59 ns against 30 ns, and the phase error (2.90 degrees) and drift (0.68 degrees) sit near their limits.
- The band range f(0)/f(7) at ff_hot is 1.04 times the code-0 spread, against 1.1 times, because 2.05 um units are the largest that the drawn bank holds. With the present rule, tt at 1.62 V runs 4.1% and tt at 1.62 V and 85 C 11.1% below f_set (ring alone).
- The even/odd split is -5.2 degrees at ss_cold, +3.4 degrees at tt and +4.6 degrees at ff_hot, against 1 degree. It follows the detuning at about 1.4 degrees per percent, and the band steps are 6 to 9%.
- The ring is faster cold than hot, so the slow process at 85 C and the fast process at -40 C fall outside the band. The crossed-corner runs of doc/crossed_corners.rst were made on the design before the ring was scaled, the bias switched and the core redrawn, and have not been repeated on the present design.
- The latch breaker fired once in the lock run at tt and 1.08 GHz, during the lock transient; the chain locked (drift 0.02 degrees).
- Wide node drains in the drawn core carry metal1 over only the middle 30% of their contacts, which the capacitance-only extraction does not charge for in resistance.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, ground |
| CKP, CKN | input | 1.0 GHz clock, common mode VDD - 0.3 V, 0.4 V peak-to-peak per side, from a 100-ohm differential source |
| EN | input | high runs the macro; low powers it down and holds the ring in reset |
| BAND[2:0] | input | static band code, chosen for each process, supply and temperature by the rule in doc/band_sweep.rst |
| PH0..PH7 | output | PHk lags PH0 by 45k degrees, each loaded by 20 fF |

## Design

| Cell | File | Content |
|---|---|---|
| amalock_bias | xschem/amalock_bias.sch | EN_B, EN_LATE (EN delayed by an RC of about 2 ns), the buffer's tail bias from a resistor-fed diode, the ring's header and footer gates switched by EN, and the injection bias, which follows them only after a second delay of about 2 to 8 ns; both enables fall with EN |
| amalock_inbuf | xschem/amalock_inbuf.sch | nfet pair with res_high_po loads and a 1 mA tail |
| amalock_ppf | xschem/amalock_ppf.sch | three RC stages of res_high_po and cap_mim_m3_1, poles at 0.70, 1.00 and 1.45 GHz |
| amalock_injdrv | xschem/amalock_injdrv.sch | coupling cap, self-biased low-Vt inverter with a res_high_po feedback resistor and a shorting gate until EN_LATE, two half-size copies of that inverter, and a copy with a 4/3 inverter that is coupled and self-biased in the same way and drives INJ after EN_LATE; with the input quiet INJ sits at its trip point |
| amalock_ring | xschem/amalock_ring.sch | eight main inverters with their own headers and footers (node Rs from R(s+3)), eight cross-coupled inverters of a sixth of their size, push-pull injection on R0, R2, R4, R6 with matching dummies on the odd nodes, the reset devices, and a latch breaker that pulls R0 to R3 low (FIRE) when all even or all odd nodes sit low for about 2 ns; sized for the drawn core's 21 fF of wiring per node |
| amalock_bandcap | xschem/amalock_bandcap.sch | seven cap_mim_m3_1 units of 2.05 um on a ring node, in groups of 1, 2 and 4, each switched to VSS by an nfet; the bit-0 plate is a port for the benches' probe |
| amalock_outbuf | xschem/amalock_outbuf.sch | a first inverter of four times minimum area and a second one for the 20 fF load, with a strong pull-up that centres the duty cycle |
| amalock_core | spice/amalock_core.spice, layout/amalock_core.tcl | drivers, ring and band banks, drawn in Magic from the kit's device generators (doc/amalock_core_layout.png) and checked in signoff/core.toml (DRC, LVS, and the match of its eight node and four INJ capacitances); every chain bench simulates its extraction |
| amalock | spice/amalock.spice | the top, with estimated wiring between blocks (spice/wires_top.spice) |

The schematics in xschem/ are the sources and are edited in xschem, each device with the reason for its size beside it. The ring-alone band sweep and the choice of codes are recorded in doc/band_sweep.rst, the design failures met so far in doc/failures.rst, and the review findings with the runs that cover them in doc/design_review.rst.

## Use

You need the machine's ngspice, xschem, Magic, Netgen, KLayout, Tcl and the SKY130 kit under PDK_ROOT, and the `signoff` command, which judges every figure against the specification. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | netlists the schematics and runs the phase bench at tt, printing the eight phases, the phase error, drift, duty cycle and supply current |
| `make test` | netlists, runs the measurement-script tests, then `signoff run` on every configuration in signoff/, and prints signoff/pending |
| `make layout` | draws the core with Magic into build/layout (.mag and GDS) |
| `make layout-plot` | renders doc/amalock_core_layout.png from the core's GDS |
| `make band` | the ring-alone band sweep at eleven conditions with the drawn core's wiring (not part of CI), recorded in doc/band_sweep.rst |
| `make crossed` | extracts the core, then runs each block's shortest bench at the crossed corners of process, supply, temperature and passives (not part of CI), recorded in doc/crossed_corners.rst |

The benches in benches/ are plain ngspice decks. Figures of phase, drift, duty cycle, wake-up, start-up and current come from scripts/amalock_measure.tcl, which reads the waveforms each deck writes; its tests are in tests/ (`tclsh tests/all.tcl`).
