Crossed-corner runs
===================

The locked corners pair slow transistors with a cold, low supply and high-resistance,
high-capacitance passives (ss_cold), and fast transistors with a hot, high supply and low
passives (ff_hot). The specification allows any supply from 1.62 to 1.98 V and any
temperature from -40 to 85 C, so the chip can also meet slow transistors at the high supply
or hot, fast transistors at the low supply or cold, and passives from the other end of their
spread. These runs put each block's shortest bench once at each of those crossings. They
are outside CI and gate nothing. ``make crossed`` extracts the core and runs the chain
benches on the extraction, as signoff does, with the other blocks as schematics and the
estimated wiring of the top level.

Conditions
----------

The kit sets resistors and capacitors together, both low or both high. The transistor
crossings keep the passives that go with their process in the locked corners, so that only
supply and temperature cross. The band code comes from the rule in Ring-alone band sweep
(Choosing the code), with the skew of the transistor process (-1 for ss, 0 for tt, sf and
fs, 1 for ff). The full-chain benches compute it themselves from the same rule, and the
ring-alone bench is given it.

============= ======= =================== ====== =========== ==== ==================================
Condition     Process Resistors and caps  VDD    Temperature Code Crossing
============= ======= =================== ====== =========== ==== ==================================
tt            tt      nominal             1.8 V  27 C        2    reference, the CI corner
ss_1v98_m40c  ss      high                1.98 V -40 C       4    slow and cold at the high supply
ss_1v62_85c   ss      high                1.62 V 85 C        0    slow and hot
ff_1v62_85c   ff      low                 1.62 V 85 C        2    fast and hot at the low supply
ff_1v98_m40c  ff      low                 1.98 V -40 C       7    fast and cold
ss_cold_rclow ss      low                 1.62 V -40 C       0    ss_cold with low passives
ff_hot_rchigh ff      high                1.98 V 85 C        6    ff_hot with high passives
sf            sf      nominal             1.8 V  27 C        2    slow nfets, fast pfets
fs            fs      nominal             1.8 V  27 C        2    fast nfets, slow pfets
============= ======= =================== ====== =========== ==== ==================================

The two skewed processes were added because the drivers' self-biased inverters, the output
buffers and the ring's own edges set duty cycle and trip points by the balance of nfet and
pfet, which the locked corners never unbalance.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 18 14 40 28

   * - Block
     - Bench
     - Figures
     - Why this bench
   * - Input buffer and filter
     - front_block.sp
     - quadrature error, least filter swing, buffer swing, common-mode drop and current
     - 20 ns of the two blocks alone
   * - Injection drivers
     - stability.sp
     - phase margin of the first-stage and INJ-stage loops
     - one operating point and one AC sweep
   * - Ring with band banks
     - band_sweep.sp
     - free-running frequency at the condition's code, and its detuning from 1.0 GHz
     - 30 ns of the ring alone, the band's own measure of the code
   * - Ring and drivers
     - startup.sp
     - ring start from both latch states, driver settling after EN
     - the only bench that presets a latch state
   * - Bias, buffers, whole chain
     - phase.sp
     - drift, phase error, even/odd split, duty cycle, INJ duty cycle, supply current, breaker firings
     - 80 ns, the shortest locked full-chain run
   * - Bias in power-down
     - powerdown.sp
     - supply current with EN low and code 7
     - run only with fast devices at 85 C, where the leakage is largest

Running the runs
----------------

Build the netlists and run everything with::

    make crossed

This runs ``tclsh scripts/crossed_corners.tcl``. Each run gets its own folder
``build/crossed/CONDITION_BENCH/`` with its deck (``deck.sp``), a ``.spiceinit`` that sets
one thread and the kit's compatibility mode, the ngspice log and the waveforms. At most
three runs go at once, and every run uses seed 1. The script prints each run as it ends,
writes ``build/crossed/figures.csv`` and ``build/crossed/runs.csv``, and prints the table of
figures. It exits with status 1 if any run crashed, reported an ngspice error or gave no
figure, and lists those runs.

After the ring or the drivers are resized, rerun the whole set, or part of it, with for
example::

    tclsh scripts/crossed_corners.tcl -conditions ss_1v62_85c,ff_1v98_m40c -benches ring,phase

``-jobs N`` sets fewer than three runs at once. A new condition is one line in the table at
the top of the script.

Each deck is the project's bench with a model header in front of it. The header is the
kit's section for the process with the condition's own resistor and capacitor parameter
files and rescap files in place of the nominal ones, as signoff writes for the locked
corners. The cell netlists follow, and then the bench with every ``.include`` inlined. The
figures come from the project's own measurements: the phase and power-down waveform
measurements, the band sweep's frequency measure, the start-up bench's post script, and the
figures that the front-block and stability decks print.

Note that the runner inlines the includes itself to avoid a hazard. If a deck reads a cell
netlist from ``build/netlist`` before ``spice/amalock.spice``, ngspice resolves that file's
relative include of ``amalock_core.spice`` to the reference netlist in ``build/netlist``,
the core without its wiring estimate. A phase run at tt built that way gave an error of
4.75 degrees and a split of +8.13 degrees against 2.18 and +3.06 degrees from signoff. These
are the figures of the withdrawn split sweep in Design failures (Split sweep outside signoff
disagrees with the phase bench), whose cause this is.

Results
-------

The figures below come from one run of ``make crossed`` on commit 89cd422: 47 runs, three at
once, 34.9 min of wall time, every run with its figures. The chain benches ran on the
extracted core with the other blocks as schematics, and the ring-alone bench on the
schematic ring with the 21 fF of extracted wiring per node. The band rule was then aimed at
0.94 GHz (Ring-alone band sweep, Choosing the code), which moves only ff_hot with high
passives from code 5 to code 6, so its ring, phase and start-up benches were run again on
commit a5d6a18 (``-conditions ff_hot_rchigh,tt -benches ring,phase,startup``, 6 runs,
8.1 min). Its column holds those figures, and tt, run again as a check, gave every figure
of the first run to the last digit. At code 5 that condition had given an error of 0.77
degrees, a split of -1.38 degrees and a ring alone at 0.869 GHz. The tt column agrees with
the CI run on 89cd422 (error 1.89 degrees, split +3.40 degrees).

Figures in bold miss their limit. The limits are the rows of the sign-off configuration
named in the table, and the band's window for the detuning. The supply-current row holds at
the typical corner only, and no row judges the front block or the quiet-input frequency, a
figure of the start-up bench.

.. list-table::
   :header-rows: 1
   :widths: 20 11 7 8 8 8 8 8 8 7 7

   * - Figure
     - Limit (row)
     - tt
     - ss 1.98 V -40 C
     - ss 1.62 V 85 C
     - ff 1.62 V 85 C
     - ff 1.98 V -40 C
     - ss_cold, RC low
     - ff_hot, RC high
     - sf
     - fs
   * - Band code
     - 
     - 2
     - 4
     - 0
     - 2
     - 7
     - 0
     - 6
     - 2
     - 2
   * - Ring alone at that code (GHz)
     - 
     - 0.958
     - 0.869
     - 0.786
     - 0.891
     - 1.108
     - 0.923
     - 0.817
     - 0.938
     - 0.954
   * - Detuning from 1.0 GHz (%)
     - within 4 (band window)
     - **-4.2**
     - **-13.1**
     - **-21.4**
     - **-10.9**
     - **+10.8**
     - **-7.7**
     - **-18.3**
     - **-6.2**
     - **-4.6**
   * - Driver loop phase margin, first and INJ stage (deg)
     - at least 45 (driver_stability)
     - 94.7, 64.7
     - 93.7, 96.5
     - 90.2, 92.7
     - 97.0, 91.7
     - 98.4, 90.6
     - 84.2, 86.6
     - 99.5, 101.6
     - 94.4, 90.3
     - 96.0, 101.4
   * - Ring start from a latch state (ns)
     - at most 10 (ring_startup)
     - 4.77
     - 4.93
     - 6.29
     - 4.94
     - 3.72
     - 6.02
     - 4.51
     - 4.93
     - 4.74
   * - Driver settling after EN (ns)
     - at most 10 (driver_startup)
     - 5.33
     - 8.75
     - 2.89
     - 2.03
     - 6.62
     - 6.47
     - 7.99
     - 6.78
     - 1.94
   * - Free-running with the input quiet (GHz)
     - 
     - 1.038
     - 0.941
     - 0.858
     - 1.020
     - 0.537
     - 0.977
     - 0.955
     - 1.012
     - 1.087
   * - Drift, last 32 cycles (deg)
     - at most 1 (function)
     - 0.024
     - 0.049
     - 0.174
     - 0.028
     - 0.001
     - **8.877**
     - 0.085
     - 0.022
     - 0.025
   * - Phase error (deg)
     - at most 3 (phase_error)
     - 1.89
     - 1.77
     - **8.46**
     - 0.73
     - **8.98**
     - 2.17
     - 2.28
     - 1.45
     - **3.46**
   * - Even/odd split (deg)
     - -1 to 1 (even_odd_split)
     - **+3.40**
     - **-3.32**
     - **-16.22**
     - **-1.13**
     - **+17.46**
     - **-3.78**
     - **-4.42**
     - **-2.63**
     - **+6.52**
   * - Output duty cycle (%)
     - 47 to 53 (duty_cycle)
     - 49.0 to 49.7
     - 48.5 to 49.1
     - **46.6** to 51.0
     - 49.7 to 50.0
     - 47.9 to 51.7
     - 49.2 to 51.2
     - 49.3 to 49.8
     - 47.6 to 49.3
     - 49.0 to 51.2
   * - INJ duty cycle (%)
     - 49 to 51 (inj_duty)
     - 50.9 to 51.0
     - 49.8 to 49.9
     - **56.3 to 56.4**
     - **52.0 to 52.2**
     - 50.4 to 50.6
     - 49.3 to 49.5
     - 50.5 to 50.5
     - **47.4 to 47.5**
     - **54.1 to 54.2**
   * - Supply current, locked (mA)
     - at most 5, tt only (supply_current)
     - 4.75
     - 5.38
     - 3.37
     - 4.32
     - 7.26
     - 3.02
     - 6.81
     - 4.49
     - 4.97
   * - Latch breaker firings
     - 
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1
     - 0
     - 0
     - 0
   * - Power-down current (uA)
     - at most 5 (powerdown_current)
     - not run
     - not run
     - not run
     - 1.09
     - not run
     - not run
     - 2.22
     - not run
     - not run
   * - Filter quadrature error (deg)
     - none
     - 0.47
     - 3.56
     - 3.19
     - 2.92
     - 3.91
     - 4.01
     - 3.09
     - 0.52
     - 0.42
   * - Least filter swing (V peak to peak)
     - none
     - 0.194
     - 0.211
     - 0.163
     - 0.175
     - 0.211
     - 0.184
     - 0.201
     - 0.194
     - 0.193
   * - Buffer swing (V peak to peak, differential)
     - none
     - 0.91
     - 1.04
     - 0.80
     - 0.76
     - 0.90
     - 0.78
     - 1.00
     - 0.91
     - 0.90

Every block gave its figures at every crossing. The chain held lock at eight of the nine
conditions and drifted by 8.9 degrees over the last 32 cycles at ss_cold with low passives.

What missed
-----------

The ring alone is outside the band's window at all nine conditions, because the rule now
aims it at 0.94 GHz, and outside 4% of that aim at five: slow transistors at 1.98 V and -40 C
(-7.6%), slow transistors at 1.62 V and 85 C (-16.4%), fast transistors at 1.62 V and 85 C
(-5.2%), fast transistors at 1.98 V and -40 C (+17.9%) and ff_hot with high passives
(-13.1%). The ring is faster cold than hot, so slow transistors at 85 C and fast transistors
at -40 C lie beyond codes 0 and 7. The rule takes its supply and temperature terms from
typical process and has no term for the passives.

- At ss 1.62 V 85 C the chain now holds lock (drift 0.17 degrees, on b09a3e9 it slipped),
  but the phase error is 8.46 degrees with a split of -16.2 degrees. The odd outputs' duty
  cycle falls to 46.6% and the INJ duty cycle rises to 56.3 to 56.4%.
- At ff 1.98 V -40 C the chain locks, but the phase error is 8.98 degrees with a split of
  +17.5 degrees. With the input quiet the start-up bench gives a free-running figure of only
  0.54 GHz there, which was not looked into.
- At ss_cold with low passives the breaker fired once in the phase run and the outputs were
  still drifting by 8.9 degrees over the last 32 cycles (0.21 degrees on b09a3e9). The
  injection turn-on kicks the ring into its latch state as at ss_cold (Design failures,
  Injection turn-on kicks the ring into its latch state).
- At fs the phase error is 3.46 degrees (split +6.52 degrees) and the INJ duty cycle 54.1 to
  54.2%. At sf the INJ duty cycle is 47.4 to 47.5%, so the drivers' duty follows the balance
  of nfet and pfet.
- At ff 1.62 V 85 C the INJ duty cycle is 52.0 to 52.2%.
- The even/odd split is outside 1 degree everywhere. It follows the detuning, from -16.2
  degrees at 21.4% slow to +17.5 degrees at 10.8% fast.
- With the new rule ff_hot with high passives runs the ring alone 18.3% below f_set, and the
  phase error there rose from 0.77 to 2.28 degrees (split -4.42 degrees), still within 3.

The locked supply current reaches 7.26 mA at ff 1.98 V -40 C and 6.81 mA at ff_hot with high
passives. The 5 mA row holds at the typical corner only, so this misses no limit.

The filter's quadrature error follows the passives rather than the transistors. It is 0.4 to
0.5 degrees with nominal passives (tt, sf, fs) and 2.9 to 4.0 degrees at every high or low
pairing. No row sets a limit.

What was not run
----------------

- The wake-up bench (eight EN offsets), the EN pulse bench, the lock range at 0.92 and
  1.08 GHz, the jitter estimate and the mismatch samples.
- Other band codes at the crossings, so the code that would centre each crossing is not
  known.
- The power-down bench at conditions other than fast transistors at 85 C.
- Slow transistors at 1.98 V and 85 C, fast transistors at 1.62 V and -40 C, and the skewed
  processes at the ends of the supply and temperature ranges.
- The locked corners ss_cold and ff_hot themselves, which CI covers for every bench here
  except the front block.
- The other eight conditions on commit a5d6a18. Their codes and circuits are those of
  89cd422.
