Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given
only the specification and the plan. Each finding below was worked as a concrete failing
case. The table carries every finding forward with the fix taken and the test or run that
covers it. Present results are from the CI run on commit 2cdc30e (schematic: ngspice on the leaf-cell
netlists with estimated wire loads) unless a row names another run. Later tables name the
runs behind their results.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Present result
   * - 1
     - A plain inverter ring spreads about 2.4:1 between ss_cold and ff_hot, which three
       binary bits in 10% steps cannot cover.
     - high
     - Three corners, a starved ring with low-Vt pull-ups, units sized at the cap-low corner,
       codes from ring-alone runs.
     - doc/band_sweep.rst; startup free_ghz; rows lock_range and phase_error.
     - Spread 1.350:1 at code 0 over seven conditions; C(7)/C(0) at least 1.13 times the
       spread; every condition within 2.7% of 1.0 GHz except tt at 1.62 V and 85 C (6.4%
       slow). The process corners at the other temperature end are outside the band
       (finding 32).
   * - 2
     - A pull-up resistor on an off band plate leaks through every on unit (280 to 475 uA at
       ff_hot) and lifts the plate to 2.8 V.
     - high
     - No resistor. An off plate self-biases through its switch junction.
     - Row powerdown_current at ff_hot with BAND = 7; plate peak and trough from the phase
       bench.
     - 1.73 uA at ff_hot with BAND = 7 (limit 5 uA). The lowest off plate on R0 swings from -0.004 to 1.70 V at tt.
   * - 3
     - With INJ held low in power-down the driver input charges through R_f C_in for 9 to
       16 ns, with INJ railed.
     - high
     - Shorting gate until EN_LATE, INJ low until EN_LATE, high-pass corner at most 150 MHz.
     - Rows driver_startup, ring_startup, wakeup.
     - driver_startup 1.9 to 7.7 ns, ring_startup 7.4 to 9.9 ns (limit 10 each).
   * - 4
     - Single-sided nfet injection skews the even nodes by 4 to 6 degrees.
     - high
     - Push-pull injection ratioed like the ring inverters, matched dummies on the odd nodes.
     - Rows phase_error, duty_cycle; split_deg from the phase bench.
     - Split +3.06 (tt), -0.77 (ss_cold), +2.42 degrees (ff_hot); phase error 2.18, 0.72 and 1.41 degrees, all met; the split row is open (finding 27).
   * - 5
     - Injection strength falls to 0.42 of typical at ss_cold.
     - high
     - A second driver inverter restores rail-to-rail INJ; the injection stacks are starved
       from the ring bias, so their strength tracks the ring's.
     - Row lock_range at ss_cold.
     - Locked within 0.05 degrees at 0.92 and 1.08 GHz at every corner.
   * - 6
     - The latch state (even nodes low, odd high) satisfies all eight main inverters and can
       be stable.
     - high
     - Cross pairs strong enough to make it unstable; INJ held low until the drivers are
       biased.
     - Row ring_startup, which presets the latch state.
     - Met with a latch breaker (finding 20): ring_startup 7.4 to 9.9 ns.
   * - 7
     - Lock time depends on EN's phase against the input; one EN time can read 26 ns where
       the worst takes 32 ns.
     - medium
     - The wake-up rows run EN at eight offsets across one input period.
     - Rows wakeup and wakeup_stretch.
     - 9.1 to 21.5 ns in all 24 runs (limit 30); the 15 ns stretch is missed at ss_cold.
   * - 8
     - Two READY cycles can raise READY just after a 30 ns wake-up.
     - medium
     - LOCK_CYCLES = 3, ready rows at sysclk phases 0.5 and 9.5 ns, bridge delays at cell
       values.
     - Rows ready_latency, ready_after_lock, sequencer_bench.
     - Not built yet (the sequencer is listed in signoff/pending).
   * - 9
     - A ring slipping once in 24 cycles passes a two-window drift test.
     - medium
     - drift_deg is the span of each output's unwrapped per-cycle phase over 32 cycles, and
       a wrong edge count is a slip of 360 degrees.
     - tests/measure.test (lock-2.1 to lock-2.5, phase-6.x); row lock_range.
     - The slipping case reads 360 degrees in both directions; the tests pass.
   * - 10
     - A minimum first buffer inverter alone gives 0.79 degrees of sigma per output.
     - medium
     - First buffer inverter of at least four times minimum area; sigma budget 0.8 degrees.
     - Row phase_error_mismatch.
     - 3.96 degrees, the worst of 10 samples at tt (limit 6). The sigma per output is 0.67
       to 1.31 degrees, over the 0.8 degree budget at six outputs (README).
   * - 11
     - Five corners at 3 min a run take 42 to 52 min of CI.
     - medium
     - Three corners, at most 1.5 min per run, an 80 ns phase bench.
     - CI time and longest run, recorded in each closing note.
     - CI 21.4 min on 8 cores (commit 2cdc30e, with one review simulation sharing the machine) and 24.4 min (commit 4ab1de2). A schematic phase run took 66 s alone at tt; one extracted phase run took 2 min 19 s of CPU (hand run).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Present result
   * - 12
     - INJ held low with EN low makes the injection pfets fight the ring reset (a DC path),
       and after EN the still-low INJ pulls all four even nodes high before EN_LATE.
     - high
     - Series starving devices in every injection stack and dummy, on PBIAS_INJ and
       NBIAS_INJ, which are off until the injection enable (about 2 ns after EN_LATE).
       EN still releases the ring directly.
     - Rows powerdown_current, wakeup, ring_startup.
     - Fixed in the circuit. Latch states from other causes are caught by the breaker (finding 20).
   * - 13
     - The phase deck started with EN high, so it never saw the plate levels that sleep
       leaves on the band units.
     - medium
     - The phase deck, its mismatch runs included, starts from power-down and raises EN at
       5 ns.
     - Rows phase_error, phase_error_mismatch.
     - Fixed in the bench.
   * - 14
     - The start-up bench could pass with a ring that latches, because the reset erased the
       preset, and it never tried the even-high state.
     - high
     - The bench presets both latch states with EN already high, times each start from the
       release plus the EN-to-release delay of the wake case, and prints the slowest.
     - Row ring_startup.
     - Fixed in the bench; the ring now starts from both states (finding 20).

Review of the changed design
----------------------------

The ring, the bias cell and the driver's shorting gate changed from the plan (low-Vt
pull-ups with wide starving devices, a resistor-fed reference, a second delay before the
injection is enabled, a low-Vt shorting gate). A reviewer who had no part in the changes
read them against the specification and ran the project's benches and short decks of
their own on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Present result
   * - 15
     - The drivers' INJ duty cycle is 39% at ss_cold into the real injection load, and the
       injection copies it onto the even nodes (split -14.5 degrees in the review's run).
     - high
     - Drivers that hold 50% into the real load, then a new band centring. A buffered driver
       and quarter-size injection were tried (doc/failures.rst).
     - Rows phase_error, duty_cycle at ss_cold.
     - phase_error and duty_cycle are met at ss_cold (0.72 degrees, 47.2%); the INJ duty at ss_cold is still 46.8 to 47.6% (finding 22).
   * - 16
     - The wake-up at ss_cold latched at three of eight EN offsets.
     - high
     - Injection enabled about 8 ns after EN_LATE at ss_cold (a 400 fF delay capacitor).
     - Row wakeup.
     - All eight offsets wake at ss_cold, in 20.4 to 21.5 ns.
   * - 17
     - An EN-low pulse of 3 to 8 ns leaves the ring latched: INJ falls at once while the
       injection bias and the weak clamps hold the ring bias for 6 to 10 ns.
     - high
     - EN_LATE and the injection enable fall with EN; 4 um clamps; a minimum EN-low time of
       20 ns in the README.
     - Row wakeup_pulse (benches/pulse.sp).
     - Met at every corner, 7.3 to 16.2 ns after 3 ns and 10 ns pulses; no minimum EN-low time is stated.
   * - 18
     - At tt process, 27 C, code 3, the phase error is 6.0 degrees at 1.62 V and at 1.98 V,
       because the reference current and the railed starving devices let VDD set the ring's
       speed.
     - medium
     - A supply-independent reference with starving devices in saturation. The locked
       corners do not include these points.
     - Row phase_error_conditions (the project's own).
     - The band code now follows supply and temperature (finding 23); 1.19 to 2.76 degrees at three of the four conditions, 3.18 degrees at 1.98 V and 85 C (open).
   * - 19
     - The bias cell draws 0.5 mA at tt and releases the ring 6 to 7 ns after EN against a
       2 ns budget, with the ring bias railed.
     - medium
     - Mirror ratios that put the starving devices in saturation, or EN-switched rails with
       a strong driver.
     - Row wakeup; startup prints the release time.
     - Open. The release takes 5.8 ns (tt) and 7.1 ns (ss_cold) in the start-up bench, which leaves ring_startup 0.07 ns of margin at ss_cold; the supply current still meets 5 mA (4.18 mA).

Review of the first cut
-----------------------

The first cut's CI run was repeated on a clean clone, its netlists and waveforms were read,
and the changed plan was read by a reviewer who had only the specification, the plan and
the first cut's results. The findings keep the numbers of that review. Present results are
from the CI run named in the README (commit 2cdc30e, schematic core with estimated wiring)
unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Present result
   * - 20
     - With the cross pairs at a sixth of the main inverters both latch states are stable;
       the chain latched at ss_cold at 0.92 GHz and at one of 24 wake-up offsets, and
       ring_startup gave no figure.
     - high
     - A latch breaker in the ring cell (sense of all-low even or odd nodes, FIRE re-applies
       the reset pull-downs on R0 to R3). The cross-pair sweep showed that cross pairs strong
       enough to remove the latch cannot reach 1.0 GHz at ss_cold (doc/failures.rst, Ring
       trapped in its latch state).
     - Row ring_startup at three corners; the cross-pair sweep; breaker_fires in the phase
       and lock benches; fault_circuit_startup.
     - ring_startup 8.37 (tt), 9.93 (ss_cold) and 7.40 ns (ff_hot), limit 10. breaker_fires is 0 in all 17 phase runs and 6 lock runs of the CI run; in an earlier phase run at tt, 1.62 V, -40 C with code 2 it was 1, when the breaker restarted a ring that had fallen into a latch state during the lock transient. fault_circuit_startup is caught.
   * - 21
     - ss_cold had to take code 1 (5.6% slow) and ff_hot code 7 because codes 0 and 6
       latched.
     - high
     - A latch-free ring and a band rule that gives each condition the code closest to
       1.0 GHz; band units of 1.9 um so that C(7)/C(0) spans the spread at cap low.
     - doc/band_sweep.rst (seven conditions); rows lock_range and phase_error.
     - Every condition within 2.7% of 1.0 GHz except tt at 1.62 V and 85 C; spread 1.350:1; C(7)/C(0) at least 1.13 times
       the spread (ff_hot). lock_range met at every corner (drift at most 0.05 degrees); phase_error 2.18 (tt), 0.72 (ss_cold) and 1.41 degrees (ff_hot).
   * - 22
     - The drivers' INJ duty cycle was 39% at ss_cold (44% in the kit's compatibility mode).
     - high
     - Restoring stages that are copies of the first stage, the INJ stage coupled and
       self-biased; inj_duty_pct printed for each driver.
     - Row inj_duty (the project's own); rows phase_error and duty_cycle.
     - INJ duty 49.8 to 50.2% (tt) and 49.9% (ff_hot), but 46.8 to 47.6% at ss_cold: open, listed in signoff/pending. Output duty 47.2 to 49.4% at ss_cold, so duty_cycle is met.
   * - 23
     - At tt process the phase error reached 6 degrees at 1.62 V and 1.98 V with the tt code.
     - high
     - The band code follows supply and temperature by a fitted rule (spice/band_table.spice).
     - Row phase_error_conditions (tt at 1.62 and 1.98 V, -40 and 85 C).
     - 2.76, 2.67 and 1.19 degrees at (1.62 V, -40 C), (1.98 V, -40 C) and (1.62 V, 85 C), but 3.18 degrees at 1.98 V, 85 C, where the split is +5.4 degrees with the ring 1.2% fast: open, listed in signoff/pending. At 1.62 V and 85 C code 0 runs 6.4% slow.
   * - 24
     - A 3 to 8 ns EN-low pulse left the ring latched.
     - medium
     - The latch breaker, and enables that fall with EN.
     - Row wakeup_pulse (3 ns and 10 ns pulses at every corner).
     - wakeup_pulse 8.6 to 10.6 ns (tt), 13.7 to 16.2 ns (ss_cold) and 7.3 to 8.7 ns (ff_hot) after 3 ns and 10 ns pulses, limit 30. The README no longer states a minimum EN-low time.
   * - 25
     - Cross pairs strong enough to remove the latch cost speed that cannot be won back.
     - high
     - Way (b), the latch breaker, after a ring-alone sweep of the cross-pair strength.
     - doc/failures.rst (Ring trapped in its latch state); rows supply_current and
       ring_startup.
     - Confirmed by the sweep: the latch states vanish between 1/2 and 3/4 of the main
       inverters, and 1/2 already runs at 0.88 GHz at ss_cold. supply_current 4.18 mA at tt.
   * - 26
     - A header or footer shared between inverters gives a DC path through the reset devices
       in power-down.
     - high
     - Every main and cross inverter keeps its own header and footer, also with the breaker.
     - Row powerdown_current at ff_hot with BAND = 7.
     - 1.73 uA at ff_hot with BAND = 7 (limit 5 uA).
   * - 27
     - f_set was measured with half-on injection stacks, a state that never occurs.
     - high
     - f_set is the ring-alone frequency with the injection stacks held off, as the odd
       nodes' stacks are; the split is recorded against the code.
     - split_deg at each corner's code (row even_odd_split), doc/band_sweep.rst; rows
       phase_error and lock_range.
     - split_deg +3.06 (tt, code 2), -0.77 (ss_cold, code 0) and +2.42 degrees (ff_hot, code 5): tt and ff_hot are open, listed in signoff/pending. Three attempts are recorded in doc/failures.rst (Even/odd split at the centre frequency). The split against the code is not recorded (doc/failures.rst, Split sweep outside signoff).
   * - 28
     - A straight two-row floorplan gives unequal ring routes.
     - high
     - Four stage pairs round a square with equal hops, the same vias on every hop, mirrored
       stacks, equal INJ routes.
     - signoff/core.toml rows node_cap_match and inj_cap_match on the extracted core;
       fault_layout.
     - Drawn: node spread 0.16% and INJ spread 0.07% in a run of signoff/core.toml on the compact layout, every hop with the same vias. Each node carries about 19 fF of wiring, and the chain still runs on the schematic core (signoff/pending, amalock_core_extracted).
   * - 29
     - A common INJ duty error of 1.5 points is a 1.2 degree split.
     - medium
     - INJ duty 50 +- 1% at every corner.
     - Row inj_duty; row phase_error.
     - As finding 22.

Review of the changed cells
---------------------------

The latch breaker, the new driver, the band rule and the drawn core were read against the
specification by a reviewer who had no part in them, with hand calculations and ring-alone
and driver-alone runs of the reviewer's own on the schematic (copies of the band-sweep deck
with the stated changes). No full-chain run was made in this review.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Present result
   * - 30
     - The drawn core puts 65.5, 60.3 and 97.4 fF of wiring on SENSE_EVEN, SENSE_ODD and RST,
       against about 3.7 fF on the schematic sense node. With that load the 0.42/6 pull-up
       fires after 31.4 ns at tt, and at ss_cold not within 40 ns (ring alone, preset latch).
     - high
     - One sense node and pull-up per pair, combined by logic at the breaker, or pull-ups
       sized for the drawn nets; sense and RST estimates in spice/wires_core.spice.
     - Row ring_startup once the chain runs on the extracted core.
     - The redrawn core puts 18.1, 17.3 and 21.2 fF on SENSE_EVEN, SENSE_ODD and RST. On the
       extracted core the ring starts from a latch state within 8.0 ns at ss_cold (start-up
       bench), and the breaker stays quiet in the phase runs (README).
   * - 31
     - 48 fF of wiring per drawn ring node: with 42 fF added to every node, code 0 runs at
       0.760 GHz (tt) and 0.618 GHz (ss_cold), far outside the lock range. Buying the speed
       back with drive would take the supply current over 5 mA.
     - high
     - Cut the node wiring toward the plan (shorter exits and hops, node tracks on upper
       metal away from rails and bias lines), then set the wiring estimate to the extracted
       value.
     - signoff/core.toml match rows; the chain on the extracted core.
     - Wiring cut to 20.8 fF per node with the scaled ring (doc/failures.rst, Ring nodes carry 48 fF of wiring in the drawn core), and the ring scaled by 1.35 for it. The chain runs on the extracted core (README).
   * - 32
     - The ring is faster cold than hot, so the process corners at the other temperature end
       fall outside the band: ss, 1.62 V, 85 C runs 17.1% slow at code 0, and ff, 1.98 V,
       -40 C 6.1% fast at code 7. The code-0 spread over these is 2.0:1.
     - high
     - A ring bias whose speed does not fall with temperature, then a resized band; these
       conditions in the band sweep and in rows of the project's own.
     - Not covered by a row yet; the reviewer's ring-alone runs.
     - Open. The locked corners and the row phase_error_conditions do not include these two
       conditions; the README states the covered range.
   * - 33
     - The INJ stage's input D has no shorting gate, so INJ starts skewed after EN_LATE
       (77, 65, 59, 55, 53 and 51% in the first cycles at ss_cold, driver alone); at tt the
       injection enable comes about 2 ns after EN_LATE, while INJ is still off 50%.
     - medium
     - A shorting gate from D to INJ until EN_LATE, with the INJ stage powered from EN.
     - Rows wakeup and wakeup_pulse (a common skew would show as a latch or a slow lock).
     - The wake-up rows are met at every corner (at most 21.5 ns); the shorting gate is not
       added, and the settled INJ duty at ss_cold is still open (finding 22).
   * - 34
     - The plan's wiring estimate of 0.1 fF/um is off by about 8 times on the ring nodes and
       20 times on the breaker nets, and the wake-up and start-up budgets assume the breaker
       fires in 2 to 4 ns.
     - high
     - As findings 30 and 31.
     - As findings 30 and 31.
     - spice/wires_core.spice now holds the extracted wiring for the ring-alone benches, and
       the chain takes the core from its extraction.

Review of the ring bias and the scaled ring
-------------------------------------------

The switched ring bias, the ring scaled by 1.35 for the drawn node load, and the probe ports
were read against the specification by a reviewer who had no part in them. The reviewer ran
the phase, start-up, pulse, lock, power-down and stability benches with ``signoff sim`` on the
schematic (as committed, and in a scratch copy with 20 fF of wiring per ring node), and
ring-alone copies of the band-sweep deck. Present results are from the extracted core in the
runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Present result
   * - 35
     - As committed, the chain ran with no wiring on the core's ring nodes, so the scaled ring
       ran 22% fast at every corner's code: phase error 11.7, 12.2 and 9.4 degrees at tt,
       ss_cold and ff_hot, duty cycle down to 45.5%.
     - high
     - The chain takes the core from its extraction (signoff/amalock.toml), so the drawn wiring
       is in every chain run; the ring-alone benches include the extracted value (21 fF per
       node) from spice/wires_core.spice.
     - Rows phase_error, duty_cycle and phase_error_conditions on the extracted core.
     - See the README's results table.
   * - 36
     - The band units were not scaled with the ring: f(0)/f(7) at ff_hot was 1.371, 1.00 times
       the code-0 spread, against 1.1 times. ss_cold at code 0 was 3.3% slow at 20 fF and has
       no faster code.
     - high
     - Units as large as the drawn bank holds (2.05 um, the next size up breaks the MIM
       spacing rules in the drawn bank), and the band rule checked on the extracted core.
     - doc/band_sweep.rst; rows phase_error and phase_error_conditions.
     - The range rule is short at ff_hot (signoff/pending); ss_cold runs at code 0 about 5%
       slow (ring alone with the extracted wiring).
   * - 37
     - The core layout still drew the old widths, so LVS against the scaled ring would fail.
     - high
     - The drawn sizes follow the schematic; starving devices keep their old widths because
       wider ones do not fit the drawn stage.
     - signoff/core.toml (LVS and DRC).
     - SIGNOFF PASS core.
   * - 38
     - Duty cycle at ss_cold with 20 fF: odd outputs 46.60 to 46.79% against 47%, and INJ duty
       46.2 to 47.0%.
     - medium
     - A 4/3 INJ output stage (M16, M17) for the larger injection gates.
     - Rows duty_cycle and inj_duty at ss_cold on the extracted core.
     - See the README's results table.
   * - 39
     - The jitter bench no longer found amalock_wires_core.
     - low
     - benches/jitter.sp includes spice/wires_core.spice.
     - Row jitter_stretch.
     - See the README's results table.
   * - 40
     - The plate probe shows bit 0's unit, which is on at odd codes (ff_hot code 5, two tt
       conditions), while an off plate reaches 1.84 to 1.86 V at 1.98 V. The new probe nets had
       no labels in the layout.
     - low
     - Only the bit-0 plate is named alike in the schematic and the extraction, so the probe
       stays on it and this review's off-plate figure at 1.98 V stands as the record. The
       extraction names FIRE, A0 to A6 and PLATE0 to PLATE7 from LVS, without labels.
     - Phase bench at tt and ss_cold (even codes).
     - See the README's results table.

   * - 41
     - Output labels Q90 and Q270 of the filter's last stage swapped in its schematic: the
       injections on R2 and R6 turn by 180 degrees and oppose those on R0 and R4.
     - high
     - None needed in the design. The slip is planted as fault_circuit_phase
       (tests/faults/ppf_swapped_outputs.patch), so that CI shows it is caught.
     - fault_circuit_phase (row function_typical); the model bench's filter .ac run.
     - Model: the relabel exchanges the filter's Q90 and Q270 lags (123.82 and 303.82
       degrees in the model bench's .ac run at tt), and the model run on that run's
       parameter file with the two lags exchanged gives an injection coherence of 0.000
       against 1.000, so its lock range falls from 69.6 MHz to zero and the model stops.
       Transistors: ``signoff sim`` of the phase bench at tt on a patched copy of the
       project gave a drift of 607.5 degrees (limit 1) and a phase error of 113.0 degrees,
       so function_typical fails. The fault was not run through ``signoff run``.

Review of the resized bias enables
----------------------------------

The bias cell's enable buffers, resized because they held the injection back for up to 35 ns
at ss_cold (Failures, Enable buffers too weak at ss_cold), were read against the
specification by a reviewer who had no part in the change. The reviewer ran hand decks of the
whole chain with the schematic core (EN-low pulses of 1 to 8 ns at ss_cold, 1 and 1.5 ns at
ff_hot, a quiet-input start-up at tt and power-down at ff_hot, old and new sizes side by side)
and one copy of the pulse bench on the extracted core (2 ns at ss_cold). Power-down current
(2.34 uA against 2.34 uA before) and the load on the EN pin (about 20 ps more behind 1 kohm)
showed no fault.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Present result
   * - 42
     - After an EN-low pulse of 1 to 2 ns, EN_INJ rose before EN_LATE (0.89 against 1.51 ns
       after EN at ss_cold, extracted core), so the injection stacks came on while INJ was
       still held low. The ring latched with its even nodes low and gave no edge for about
       24 ns, and the breaker fired. The sizes before the change did the same.
     - high
     - The injection-enable NOR takes EN_LATE_B instead of EN_B, so EN_INJ can never rise
       ahead of EN_LATE, and the injection-bias gates are back at 1 um, so that the injection
       strength ramps up over a few nanoseconds (Failures, Injection turn-on kicks the ring
       into its latch state).
     - Hand runs of the pulse bench with 2 ns at ss_cold (signoff sim with
       ``--at pulse_width``), outside the row wakeup_pulse, which keeps 3 and 10 ns.
     - Open. After a 2 ns pulse at ss_cold PH0 has no edge for 25.0 ns, and the re-wake takes
       26.7 ns. The row wakeup_pulse is met at every corner (27.9 ns worst, ss_cold).
   * - 43
     - EN_LATE now opens the drivers' shorting gates before the filter's common mode has
       settled (67 mV short at tt against 33 mV before), and driver_startup grew from 2.04 to
       5.33 ns at tt and from 5.68 to 8.59 ns at ss_cold (limit 10, target 5).
     - medium
     - None yet: EN_LATE's RC (R2, C1) would have to follow the input buffer's settling.
     - Row driver_startup.
     - Met, see the README's results table.
   * - 44
     - The injection enable still comes 15 to 21 ns after EN at ss_cold, because R3 and C2
       were kept, and the wake-up there misses at one EN offset (47.0 ns) and holds the other
       seven by 0.3 ns.
     - high
     - Open. Shorter R3 and C2 alone did not move the wake-up at ss_cold (29.7 ns at EN offset
       0.875 ns in hand runs with a third of R3 and half of C2), because the INJ stage's input,
       held at ground until EN_LATE, settles last. A shorting switch on that input, like the
       first stage's, needs a change of the drawn drivers.
     - Row wakeup.
     - Missed at ss_cold (signoff/pending).
   * - 45
     - Outside this review: the documents implied that the phase rows hold with mismatch at
       ss_cold and with the core's wiring resistance. Neither does.
     - medium
     - Both stated as failing.
     - Not run in the project.
     - Open (signoff/pending, mismatch:ss_cold).

Review of the band rule aimed below f_set
-----------------------------------------

The band rule aimed at a ring-alone frequency of 0.94 GHz (Failures, Phase error at 1.98 V
and -40 C) and a breaker with 3 um sense pull-ups were read against the specification by a
reviewer who had no part in either change. The reviewer read the decks and waveforms of the
runs behind both changes and ran copies of the lock bench at 1.08 GHz (ff_hot, code 6, and
tt at 1.62 V and -40 C, code 2) and of the wake-up bench at ss_cold, EN offset 0.875 ns, with
both pull-up lengths. The lock held in both runs (drift 0.0046 and 0.016 degrees) with no
breaker firing, and the sense nets stayed at the rail while the ring ran.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 18 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 46
     - With 3 um sense pull-ups the wake-up at ss_cold grows to 51.7 ns at EN offset 0.75 ns
       and 38.1 ns at 0.875 ns, where the breaker takes 10.4 ns to fire. The pull-up current
       is the breaker's only timer and varies by about 2.3 times over the corners.
     - high
     - The 3 um pull-ups were not taken (Failures, Injection turn-on kicks the ring into its
       latch state, attempt 4).
     - Row wakeup.
     - Withdrawn. The pull-ups stay at 6 um.
   * - 47
     - After a firing the ring can fall straight into a latch again, of either kind (ff_hot,
       code 6, 3 ns EN pulse, two firings; ss_cold, EN offset 0.75 ns), so each kick costs a
       breaker period.
     - medium
     - Open. The kick comes from the INJ duty cycle, which is still off 50% when the
       injection comes on (same entry, attempt 5).
     - Rows wakeup and wakeup_pulse.
     - Missed at ss_cold (signoff/pending). wakeup_pulse is met.
   * - 48
     - At typical process, 1.98 V and -40 C the new code 6 puts the ring into its latch when
       the injection comes on. The phase run records one firing, and the wake-up estimated
       from its waveform is 24.3 ns against 16.2 ns at code 4.
     - medium
     - None yet. The firing is the breaker's rescue, not a false firing, and its cause is
       that of row 47. The phase error is met there (1.26 degrees). No row judges firings.
     - Bench phase (breaker_fires) in phase_error_conditions.
     - Open. Printed by the phase bench.
   * - 49
     - The rule leaves the plan's 4% window of f_set at every condition (tt, 1.62 V and -40 C
       at -9.3%), and the datasheet, the band sweep and the README still described a rule
       aimed at f_set with ff_hot at code 5.
     - medium
     - The documents state the 0.94 GHz aim and its reason, and the window is an open item.
     - ``make band``, row phase_error_conditions and ``make crossed``.
     - Open (signoff/pending, band:window).
   * - 50
     - The pull-up change was argued from about 60 fF of sense wiring, but the drawn core
       carries 18.0 fF on SENSE_EVEN and 17.2 fF on SENSE_ODD.
     - low
     - Corrected in Failures (attempt 4).
     - Extracted netlist of the core.
     - Done.
