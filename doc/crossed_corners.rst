Crossed-corner runs
===================

The locked corners pair slow transistors with a cold, low supply and high-resistance,
high-capacitance passives (ss_cold), and fast transistors with a hot, high supply and low
passives (ff_hot). The specification allows any supply from 1.62 to 1.98 V and any
temperature from -40 to 85 C, so the chip can also meet slow transistors at the high supply
or hot, fast transistors at the low supply or cold, and passives from the other end of their
spread. These runs put each block's shortest bench once at each of those crossings. They
are outside CI and gate nothing. Every figure comes from the schematic: the leaf-cell
netlists with the estimated wiring of the core and the top level.

The figures below belong to the design before the ring was scaled for the drawn core, its
headers switched by EN and the core redrawn (commit 0f0aed0). Since then ``make crossed``
extracts the core and runs the chain benches on the extraction, as signoff does. A run on
the present design was started and stopped unfinished for lack of time, so none of its
figures are recorded here.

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
ff_hot_rchigh ff      high                1.98 V 85 C        5    ff_hot with high passives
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

The figures below come from one run of ``make crossed`` on commit 0f0aed0: 47 runs, three
at once, 13.8 min of wall time, every run with its figures. The tt column reproduces the CI
run of the README to every printed digit (error 2.1831 degrees, split 3.0623 degrees,
supply current 4.1821 mA, ring start 8.369 ns, phase margins 94.7 and 67.6 degrees), and the
ring-alone 0.9870 GHz of the band sweep. A hand run of the runner's stability deck at
ss_cold gave the CI's 87.08 and 108.94 degrees. Figures in bold miss their limit. The
limits are the rows of the sign-off configuration named in the table, and the band's own
rule for the detuning. The supply-current row holds at the typical corner only, and no row
judges the front block.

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
     - 5
     - 2
     - 2
   * - Ring alone at that code (GHz)
     -
     - 0.987
     - 0.875
     - 0.829
     - 0.910
     - 1.061
     - 0.996
     - 0.848
     - 0.971
     - 0.977
   * - Detuning from 1.0 GHz (%)
     - within 4 (band rule)
     - -1.3
     - **-12.5**
     - **-17.1**
     - **-9.0**
     - **+6.1**
     - -0.4
     - **-15.2**
     - -2.9
     - -2.3
   * - Driver loop phase margin, first and INJ stage (deg)
     - at least 45 (driver_stability)
     - 94.7, 67.6
     - 93.7, 107.8
     - 90.2, 99.3
     - 97.0, 98.0
     - 98.4, 96.6
     - 84.2, 102.5
     - 99.5, 107.1
     - 94.4, 105.2
     - 96.0, 116.7
   * - Ring start from a latch state (ns)
     - at most 10 (ring_startup)
     - 8.37
     - 8.33
     - **10.63**
     - 8.84
     - 6.82
     - 9.37
     - 8.38
     - 8.51
     - 8.36
   * - Driver settling after EN (ns)
     - at most 10 (driver_startup)
     - 2.23
     - 8.48
     - 4.88
     - 2.04
     - 5.75
     - 5.19
     - 7.29
     - 4.92
     - 2.41
   * - Drift, last 32 cycles (deg)
     - at most 1 (function)
     - 0.039
     - 0.027
     - 0.159
     - 0.045
     - 0.001
     - 0.059
     - 0.023
     - 0.038
     - 0.041
   * - Phase error (deg)
     - at most 3 (phase_error)
     - 2.18
     - **3.06**
     - **5.02**
     - 1.94
     - **4.16**
     - 1.06
     - 2.98
     - 1.21
     - 1.92
   * - Even/odd split (deg)
     - -1 to 1 (even_odd_split)
     - **+3.06**
     - **-4.92**
     - **-9.50**
     - **-3.16**
     - **+8.06**
     - -0.87
     - **-5.00**
     - **+1.03**
     - **+2.69**
   * - Output duty cycle (%)
     - 47 to 53 (duty_cycle)
     - 48.3 to 48.6
     - 47.2 to 48.2
     - **45.9** to 48.5
     - 48.2 to 49.8
     - 48.7 to 50.1
     - 47.7 to 49.9
     - 48.2 to 49.2
     - 47.1 to 47.5
     - 49.2 to 49.4
   * - INJ duty cycle (%)
     - 49 to 51 (inj_duty)
     - 49.8 to 50.2
     - 49.4 to 49.8
     - **48.9** to 49.6
     - 49.4
     - 50.0 to 50.2
     - **46.7 to 47.2**
     - 49.7 to 50.1
     - **48.6 to 49.0**
     - 50.7 to **51.1**
   * - Supply current, locked (mA)
     - at most 5, tt only (supply_current)
     - 4.18
     - 4.82
     - 2.95
     - 3.71
     - 5.97
     - 2.91
     - 5.77
     - 3.98
     - 4.35
   * - Latch breaker firings
     -
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Power-down current (uA)
     - at most 5 (powerdown_current)
     - not run
     - not run
     - not run
     - 0.92
     - not run
     - not run
     - 1.75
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
     - 0.185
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

Every crossing locked, with a drift of at most 0.16 degrees, and the latch breaker never
fired. Every run of every bench gave its figures, so no block stopped working.

What missed
-----------

The band code misses its 4% window at five of the eight crossings. At ss 1.62 V 85 C the
code is already 0 and the ring runs 17.1% slow, and at ff 1.98 V -40 C it is already 7 and
the ring runs 6.1% fast, so no code can centre these two. At ss 1.98 V -40 C (code 4,
12.5% slow), ff 1.62 V 85 C (code 2, 9.0% slow) and ff_hot with high passives (code 5,
15.2% slow) the band has faster codes left. The rule takes its supply and temperature terms
from typical process and has no term for the passives, and other codes were not run.

The whole chain still locks at every crossing, but the detuning shows in its phases:

- The phase error is 5.02 degrees at ss 1.62 V 85 C (2.02 over), 4.16 degrees at ff 1.98 V
  -40 C (1.16 over) and 3.06 degrees at ss 1.98 V -40 C (0.06 over).
- The even/odd split is outside 1 degree at seven of the eight crossings. It moves with the
  detuning, from -9.50 degrees where the ring runs 17.1% slow (ss 1.62 V 85 C) to +8.06
  degrees where it runs 6.1% fast (ff 1.98 V -40 C). Only ss_cold with low passives meets
  it, at -0.87 degrees.
- At ss 1.62 V 85 C the odd outputs' duty cycle is 45.9 to 46.0%, 1.1 points under 47%.
- The INJ duty cycle is 46.7 to 47.2% at ss_cold with low passives, 2.3 points under 49%,
  as at ss_cold itself. It is 48.6 to 49.0% at sf (0.4 under), 48.9% at ss 1.62 V 85 C
  (0.1 under) and 51.1% at fs (0.1 over), so the drivers' duty follows the balance of
  nfet and pfet.

The ring starts from its latch state in 10.63 ns at ss 1.62 V 85 C, 0.63 ns over 10 ns. At
the locked corners the slowest start in the CI run is 9.93 ns (ss_cold).

The locked supply current reaches 5.97 mA at ff 1.98 V -40 C and 5.77 mA at ff_hot with high
passives. The 5 mA row holds at the typical corner only, so this misses no limit.

The filter's quadrature error follows the passives rather than the transistors. It is 0.4
to 0.5 degrees with nominal passives (tt, sf, fs) and 2.9 to 4.0 degrees at every high or
low pairing. No row sets a limit, and the filter's figures at the locked corners, which
also use high and low passives, are not recorded.

What was not run
----------------

- The wake-up bench (eight EN offsets), the EN pulse bench, the lock range at 0.92 and
  1.08 GHz, the jitter estimate and the mismatch samples.
- The extracted core. Every figure here is from the schematic core with estimated wiring.
- Other band codes at the crossings, so the code that would centre each crossing is not
  known.
- The power-down bench at conditions other than fast transistors at 85 C.
- Slow transistors at 1.98 V and 85 C, fast transistors at 1.62 V and -40 C, and the skewed
  processes at the ends of the supply and temperature ranges.
- The locked corners ss_cold and ff_hot themselves, which CI covers for every bench here
  except the front block.
