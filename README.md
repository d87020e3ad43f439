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

The chain now simulates the drawn core's extraction. The figures below come from the CI run (`bash .ci/run`) on a clean clone of commit 0f44007 with an empty HOME, on 8 cores in 38.2 min, which ended SIGNOFF OPEN for amalock (every failure on signoff/pending) and SIGNOFF PASS for the core. That run also gave wake-up after EN-low pulses of 14.5 to 32.7 ns (32.7 ns at ss_cold) and a phase error of 1.53 to 3.11 degrees over the four tt supply and temperature conditions. The earlier schematic table (CI on commit 2cdc30e) no longer describes the design and was removed.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Phase error (deg) | at most 3 | 1.90 | 2.90 | 2.36 | extracted |
| Even/odd split (deg) | -1 to +1 | +3.40 | -5.21 | +4.60 | extracted |
| Drift, locked (deg) | at most 1 | 0.086 | 0.68 | 0.017 | extracted |
| Duty cycle (%) | 47 to 53 | 49.0 to 49.7 | 48.9 to 51.4 | 49.2 to 49.4 | extracted |
| INJ duty cycle (%) | 49 to 51 | 50.9 to 51.0 | 49.2 to 49.3 | 50.6 to 50.7 | extracted |
| Supply current (mA) | at most 5 | 4.75 | | | extracted |
| Wake-up over eight EN offsets (ns) | at most 30 | 22.9 to 23.1 | 35.0 to 58.7 | from 14.5 | extracted |
| Lock drift at 0.92 and 1.08 GHz (deg) | at most 1 | 0.022 | 0.14 | 0.007 | extracted |
| Power-down current (uA) | at most 5 | | | 2.20 | extracted |
| Phase error with mismatch, worst of 10 (deg) | at most 6 | 4.77 | | | extracted |
| Driver loop phase margin (deg) | at least 45 | 64.7, 94.7 | | | schematic driver |

The latch breaker fired once, in the lock run at tt and 1.08 GHz, and in none of the phase runs. At ss_cold the start-up bench gave a ring start of 8.0 ns before the output buffer change (hand run, extracted). The core's own configuration (signoff/core.toml) passes DRC, LVS, extraction and the match rows, and its planted layout fault is caught. In its extraction every ring node carries 20.8 fF of wiring (spread under 1%), every INJ net 12.4 fF, and the core covers 54,103 um2 (doc/amalock_core_layout.png). One extracted phase run at tt took 3 min 10 s of CPU on a shared machine.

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
