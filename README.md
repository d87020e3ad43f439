# Amalock

Amalock is an eight-phase clock generator for the receive path of a burst-mode optical-link chip, an analog hard macro in SKY130. It takes a 1.0 GHz differential clock and gives eight phases 45 degrees apart, with no phase trim. A resistor-loaded differential pair squares up the input, a three-stage RC polyphase filter splits it into rough quadrature, and four AC-coupled, self-biased inverter drivers inject those phases into two opposite stages of a four-stage differential ring. The ring's symmetry places its four uninjected nodes halfway between the injected ones, so all eight nodes land on the 45-degree grid even where the filter's phases are a few degrees off. Inverter buffers carry the ring nodes to the outputs, a 3-bit band code sets the ring a few percent below 1.0 GHz at each corner, and EN powers the macro down between bursts.

```
            NBIAS                 Q0,Q90,Q180,Q270        INJ0,2,4,6             R0..R7
CKP,CKN -> inbuf -> BP,BN -> ppf ------------------> injdrv x4 ----------> ring -----------> outbuf x8 -> PH0..PH7
             ^                                          ^                 ^  ^
EN -------> bias ----(EN_B, EN_LATE, ring and injection bias)------------+  bandcap x8 <- BAND[2:0]
                    core = injdrv x4 + ring + bandcap x8
CLK_SYS, RST_N, EN -> amalock_ready (SystemVerilog, sky130_fd_sc_hd) -> READY
```

## Results

The figures below come from the CI run (`bash .ci/run`) on a clean clone of commit a5d6a18 with an empty HOME, on 8 cores in 58.8 min. It ended SIGNOFF OPEN for amalock, with every failure on signoff/pending, its three planted faults caught, and SIGNOFF PASS for the core. The band rule of that commit moved ff_hot from code 5 to code 6, and the tt and ss_cold figures are the same as in the earlier CI runs on 7a06405 and 89cd422. Every bench of the full chain simulates the extracted core (drivers, ring and band banks, capacitance only), with the bias, input buffer, polyphase filter and output buffers as schematics. With the core's resistance extracted as well, the phase error fails 3 degrees at tt and ss_cold. CI took longer than its 30-minute aim, because every full-chain run keeps a 5 ps step limit (doc/failures.rst, Coarser time steps abort runs at their last step) and the model bench runs the phase deck and a core run of its own at each corner.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Phase error (deg) | at most 3 | 1.89 | 2.90 | 1.21 | extracted |
| Even/odd split (deg) | -1 to +1 | +3.40 | -5.22 | +2.33 | extracted |
| Drift, locked (deg) | at most 1 | 0.024 | 0.100 | 0.003 | extracted |
| Duty cycle (%) | 47 to 53 | 49.0 to 49.7 | 48.9 to 51.4 | 49.2 to 49.4 | extracted |
| INJ duty cycle (%) | 49 to 51 | 50.9 to 51.0 | 49.2 to 49.3 | 50.5 to 50.6 | extracted |
| Supply current (mA) | at most 5 | 4.75 | | | extracted |
| Wake-up over eight EN offsets (ns) | at most 30 | 16.2 to 17.1 | 29.6 to 47.0 | 5.5 to 11.9 | extracted |
| Wake-up after a 3 and a 10 ns EN-low pulse (ns) | at most 30 | 19.1 | 27.6 to 27.9 | 13.7 to 28.3 | extracted |
| Lock drift at 0.92 and 1.08 GHz (deg) | at most 1 | 0.017 | 0.058 | 0.005 | extracted |
| Power-down current (uA) | at most 5 | | | 2.21 | extracted |
| Phase error with mismatch, worst of 10 (deg) | at most 6 | 4.78 | | | extracted |
| Ring start from the latch state (ns) | at most 10 | 4.77 | 6.01 | 4.21 | extracted |
| Driver start-up (ns) | at most 10 | 5.33 | 8.60 | 1.74 | extracted |
| Driver loop phase margin (deg) | at least 45 | 64.7, 94.7 | 87.1, 91.9 | 92.8, 99.1 | schematic driver |
| Model against transistors (deg) | at most 1 | 0.18 | 0.05 | 0.05 | model and extracted |
| EN to READY, sysclk edge 0.5 and 9.5 ns after EN (ns) | at most 60 | 40.7, 49.7 | 40.7, 49.7 | 40.6, 49.6 | extracted, sequencer in Icarus |
| READY less wake-up (ns) | at least 0 | 24.3, 33.3 | 11.1, 20.1 | 29.4, 38.4 | extracted, sequencer in Icarus |
| Period jitter, stretch (ps) | at most 1 | 0.63 | 0.37 | 0.52 | .noise estimate, schematic ring |

The phase error at typical process over the four combinations of 1.62 V, 1.98 V, -40 C and 85 C, each with its own code, is 1.12 to 1.53 degrees (3.11 at 1.98 V and -40 C before the band rule was aimed at 0.94 GHz). In the ten mismatch samples the sigma of each output's deviation from the fitted grid is 1.00, 1.99, 0.67, 1.23, 0.91, 2.02, 1.10 and 1.14 degrees for PH0 to PH7, against a budget of 0.8 degrees, and the worst sample reaches 4.78 degrees against 6. The wake-up at ss_cold is 29.6 to 29.8 ns at seven EN offsets and 47.0 ns at 0.75 ns, where the ring slips a cycle. The latch breaker fired once in each of the lock runs at 1.08 GHz at tt and ss_cold, once in the phase run at typical process, 1.98 V and -40 C (code 6, where the ring fell into its latch state when the injection came on) and once in the first mismatch sample, and in none of the other phase runs. After the 10 ns EN-low pulse at ff_hot the ring fell into its latch state twice before it locked (28.3 ns, from a hand run of the same deck that wrote the breaker's nets). The READY sequencer's Icarus bench around the model gave no failures and its reset test no unknown output, and the routed sequencer has a worst setup slack of 6.16 ns and hold slack of 0.21 ns over the slow and fast corners with a 5% derate, with no routing violation. In the model bench the model's own phase error is within 0.18 degrees of the chain's at each corner, but at the corner's own code and 1.0 GHz it replays the core's block run, so the agreement mainly shows that the block runs stand in for the chain (doc/model.rst). The core's own configuration (signoff/core.toml) passes DRC, LVS, extraction and the match rows, and its planted layout fault is caught. In its extraction every ring node carries 20.8 fF of wiring (spread under 1%), every INJ net 12.4 fF, and the core covers 54,103 um2 (doc/amalock_core_layout.png). The datasheet is doc/datasheet.rst.

## Known limitations

These are open. Where the project has run them, signoff/pending and doc/failures.rst name the runs.

- Wake-up at ss_cold misses 30 ns at one of eight EN offsets (47.0 ns). When the injection comes on, the drivers' INJ duty cycle is still 60 to 82%, which kicks the ring into its latch state, and at the other offsets the wake-up (29.6 to 29.8 ns) is the time that duty cycle takes to settle. A shorter first-stage feedback resistor with a later injection enable met the row (25.8 to 28.8 ns, signoff sim) but took the INJ duty cycle at ss_cold below 49% (doc/failures.rst, Injection turn-on kicks the ring into its latch state). At that offset READY (from 40.7 ns) can rise before the phases lock.
- After an EN-low pulse of 2 ns at ss_cold, PH0 gives no edge for 25 ns, although the re-wake (26.7 ns) meets 30 ns (hand run, doc/design_review.rst). The pulse row tests 3 and 10 ns.
- The band rule aims the ring alone at 0.94 GHz, where the chain's phase error is least, so every condition runs it 4.1 to 11.1% below f_set, outside the 4% window that the band was planned for (doc/band_sweep.rst). At ss_cold code 0 leaves it 7.8% below f_set, because the starving devices that would win the speed back do not fit the drawn stage.
- The band range f(0)/f(7) at ff_hot is 1.04 times the code-0 spread, against 1.1 times, because 2.05 um units are the largest that the drawn bank holds.
- The even/odd split is -5.2 degrees at ss_cold, +3.4 degrees at tt and +2.3 degrees at ff_hot, against 1 degree. It follows the detuning, the band steps are 6 to 9%, and it is about +3 degrees with the core running free at the input frequency.
- The ring is faster cold than hot. In the crossed-corner runs (doc/crossed_corners.rst, on 89cd422 and for ff_hot with high passives on a5d6a18) the phase error reaches 8.46 degrees at slow transistors, 1.62 V and 85 C, 8.98 degrees at fast transistors, 1.98 V and -40 C, and 3.46 degrees at fs, where the INJ duty cycle is 54.1%, and at ss_cold with low passives the outputs still drift by 8.9 degrees after one breaker firing.
- The mismatch sigma per output (0.67 to 2.02 degrees) is over its budget of 0.8 degrees, though the worst sample at tt meets 6 degrees.
- With mismatch, the phase error at ss_cold fails the 6-degree limit. CI runs the mismatch samples at tt only.
- The model's lock range is narrower than the transistors' (0.925 to 1.05 GHz at tt, code 2), and its split moves about 0.45 degrees per percent of detuning against 1.4 on transistors (doc/model.rst).
- Driver start-up at ss_cold takes 8.60 ns of its 10 ns, because EN_LATE now opens the drivers' shorting gates before the filter's common mode has settled.
- Wide node drains in the drawn core carry metal1 over only the middle 30% of their contacts. The extraction holds capacitance only, and with the resistance that this and the gate poly add, the phase error fails 3 degrees at tt and ss_cold, because the ring runs slow and the band code leaves it detuned.
- CI takes 58.8 min against an aim of 30 min.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, ground |
| CKP, CKN | input | 1.0 GHz clock, common mode VDD - 0.3 V, 0.4 V peak-to-peak per side, from a 100-ohm differential source |
| EN | input | high runs the macro; low powers it down and holds the ring in reset |
| BAND[2:0] | input | static band code, chosen for each process, supply and temperature by the rule in doc/band_sweep.rst |
| PH0..PH7 | output | PHk lags PH0 by 45k degrees, each loaded by 20 fF |
| CLK_SYS | input | 100 MHz system clock of the READY sequencer |
| RST_N | input | active-low reset of the READY sequencer |
| READY | output | high from the fifth CLK_SYS edge after EN rises, 40 to 51 ns after EN; low within one gate delay of EN falling |

## Design

| Cell | File | Content |
|---|---|---|
| amalock_bias | xschem/amalock_bias.sch | EN_B, EN_LATE (EN delayed by an RC), the buffer's tail bias from a resistor-fed diode, the ring's header and footer gates switched by EN, and the injection bias, which follows EN_LATE after a second RC and ramps up through 1 um pass gates; the enable buffers are sized for their loads, and both enables fall with EN |
| amalock_inbuf | xschem/amalock_inbuf.sch | nfet pair with res_high_po loads and a 1 mA tail |
| amalock_ppf | xschem/amalock_ppf.sch | three RC stages of res_high_po and cap_mim_m3_1, poles at 0.70, 1.00 and 1.45 GHz |
| amalock_injdrv | xschem/amalock_injdrv.sch | coupling cap, self-biased low-Vt inverter with a res_high_po feedback resistor and a shorting gate until EN_LATE, two half-size copies of that inverter, and a copy with a 4/3 inverter that is coupled and self-biased in the same way and drives INJ after EN_LATE; with the input quiet INJ sits at its trip point |
| amalock_ring | xschem/amalock_ring.sch | eight main inverters with their own headers and footers (node Rs from R(s+3)), eight cross-coupled inverters of a sixth of their size, push-pull injection on R0, R2, R4, R6 with matching dummies on the odd nodes, the reset devices, and a latch breaker that pulls R0 to R3 low (FIRE) when all even or all odd nodes sit low for about 2 ns; sized for the drawn core's 21 fF of wiring per node |
| amalock_bandcap | xschem/amalock_bandcap.sch | seven cap_mim_m3_1 units of 2.05 um on a ring node, in groups of 1, 2 and 4, each switched to VSS by an nfet; the bit-0 plate is a port for the benches' probe |
| amalock_outbuf | xschem/amalock_outbuf.sch | a first inverter of four times minimum area and a second one for the 20 fF load, with a strong pull-up that centres the duty cycle |
| amalock_core | spice/amalock_core.spice, layout/amalock_core.tcl | drivers, ring and band banks, drawn in Magic from the kit's device generators (doc/amalock_core_layout.png) and checked in signoff/core.toml (DRC, LVS, and the match of its eight node and four INJ capacitances); every chain bench simulates its extraction |
| amalock | spice/amalock.spice | the top, with estimated wiring between blocks (spice/wires_top.spice) |
| amalock_ready | rtl/amalock_ready.sv | READY sequencer on CLK_SYS: a two-flop synchroniser of EN and a counter, both cleared while EN is low, that set READY on the fifth sysclk edge after EN (LOCK_CYCLES = 3); taken through the OpenROAD flow on sky130hd by flow/config.mk and scripts/sequencer_flow.tcl |
| amalock_model | model/amalock_model.sv | real-number SystemVerilog model of the eight phases and the lock transient, with its parameters from block runs at each corner (doc/model.rst) |

The schematics in xschem/ are the sources and are edited in xschem, each device with the reason for its size beside it. The ring-alone band sweep and the choice of codes are recorded in doc/band_sweep.rst, the design failures met so far in doc/failures.rst, and the review findings with the runs that cover them in doc/design_review.rst.

## Use

You need the machine's ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, the OpenROAD flow scripts under FLOW_HOME, Tcl with tcllib and the SKY130 kit under PDK_ROOT, and the `signoff` command, which judges every figure against the specification. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | netlists the schematics and runs the phase bench at tt, printing the eight phases, the phase error, drift, duty cycle and supply current |
| `make test` | netlists, runs the measurement-script tests, then `signoff run` on every configuration in signoff/, and prints signoff/pending |
| `make layout` | draws the core with Magic into build/layout (.mag and GDS) |
| `make layout-plot` | renders doc/amalock_core_layout.png from the core's GDS |
| `make band` | the ring-alone band sweep at eleven conditions with the drawn core's wiring (not part of CI), recorded in doc/band_sweep.rst |
| `make crossed` | extracts the core, then runs each block's shortest bench at the crossed corners of process, supply, temperature and passives (not part of CI), recorded in doc/crossed_corners.rst |
| `make cosim` | compiles the READY sequencer for ngspice's d_cosim (build/cosim), which the ready bench needs |
| `make flow` | takes the READY sequencer through the OpenROAD flow on sky130hd (build/flow) |
| `make model-sweep` | the model's phase error against input frequency at every band code and its lock time against the EN phase (not part of CI), recorded in doc/model.rst |
| `make plots` | the datasheet's plots from transistor runs on the extracted core, with gnuplot from Debian's gnuplot-nox (not part of CI) |

The benches in benches/ are plain ngspice decks. Figures of phase, drift, duty cycle, wake-up, start-up and current come from scripts/amalock_measure.tcl, which reads the waveforms each deck writes; its tests are in tests/ (`tclsh tests/all.tcl`). Three benches are commands. scripts/model_bench.tcl runs short block simulations of the filter, one driver set and the core at each corner, writes the model's parameters, runs the model in Icarus and the transistor phase deck, and prints the largest difference of any output's deviation from the fitted grid (agreement_deg). scripts/sequencer_bench.tcl runs the sequencer's self-checking Icarus testbench around the model (rtl/tb/sequencer_tb.sv) and its reset test (rtl/tb/reset_tb.sv). scripts/sequencer_flow.tcl runs the flow and reads its slack and routing reports. The ready bench (benches/ready.sp) runs the whole chain with the sequencer in d_cosim, with bridge delays of sky130_fd_sc_hd cells, and loads READY with 10 fF, without which ngspice stopped at the first clock edge after READY rose.
