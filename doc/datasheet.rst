Amalock datasheet
=================

Amalock is an eight-phase clock generator, an analog hard macro in SKY130 for the receive path
of a burst-mode optical-link chip. You feed it a 1.0 GHz differential clock, and it gives you
eight phases 45 degrees apart with no phase trim. A resistor-loaded differential pair squares
up the input, and a three-stage RC polyphase filter splits it into rough quadrature. Four
AC-coupled, self-biased inverter drivers inject those four phases into two opposite stages of a
four-stage differential ring. The ring's symmetry places its four uninjected nodes halfway
between the injected ones, so all eight outputs land on the 45-degree grid even where the
filter's phases are a few degrees off. Inverter buffers carry the ring nodes to the outputs. A
3-bit band code sets the ring a few percent below 1.0 GHz at each condition, and EN powers the macro down
between bursts. A small logic block (amalock_ready) raises READY once the phases have had time
to lock.

::

                NBIAS              Q0,Q90,Q180,Q270       INJ0,2,4,6           R0..R7
    CKP,CKN -> inbuf -> BP,BN -> ppf ---------------> injdrv x4 ---------> ring ----------> outbuf x8 -> PH0..PH7
                 ^                                      ^                  ^  ^
    EN -------> bias ---(EN_B, EN_LATE, ring and injection bias)-----------+  bandcap x8 <- BAND[2:0]
                        core = injdrv x4 + ring + bandcap x8 (drawn in Magic)
    CLK_SYS, RST_N, EN -> amalock_ready (SystemVerilog, sky130_fd_sc_hd) -> READY

Pins
----

The analog macro (amalock):

========= ========= ================================================================
Pin       Direction Function
========= ========= ================================================================
VDD, VSS  supply    1.62 to 1.98 V, ground
CKP, CKN  input     1.0 GHz differential clock, DC-coupled
EN        input     CMOS level, high runs the macro, low powers it down
BAND[2:0] input     static band code, BAND[0] switches 1 capacitor unit onto every
                    ring node, BAND[1] 2 units and BAND[2] 4 units
PH0..PH7  output    PHk lags PH0 by 45k degrees
========= ========= ================================================================

The READY sequencer (amalock_ready):

========= ========= ================================================================
Pin       Direction Function
========= ========= ================================================================
CLK_SYS   input     100 MHz system clock
RST_N     input     active-low reset
EN        input     the macro's EN, synchronized inside the sequencer
READY     output    high from the fifth CLK_SYS edge after EN rises, low as soon as EN falls
========= ========= ================================================================

Operating conditions
--------------------

=========================== ==================================================
Condition                   Value
=========================== ==================================================
Supply (VDD)                1.62 to 1.98 V
Temperature                 -40 to 85 C
Input frequency             1.0 GHz, lock shown at 0.92 and 1.08 GHz
Input common mode           VDD - 0.3 V
Input swing                 0.4 V peak-to-peak per side
Input source                100 ohm differential (50 ohm per side)
Output load                 20 fF per output (sampler input)
EN edge                     CMOS, 100 ps, through 1 kohm in the benches
=========================== ==================================================

The results below are given at three corners:

======= ======= ======= =========== ======================== =========
Corner  Process VDD     Temperature Resistors and capacitors Band code
======= ======= ======= =========== ======================== =========
tt      tt      1.8 V   27 C        nominal                  2
ss_cold ss      1.62 V  -40 C       high                     0
ff_hot  ff      1.98 V  85 C        low                      6
======= ======= ======= =========== ======================== =========

SKY130 inverters are slower cold than hot at these supplies, so ss_cold is the slowest ring and
ff_hot the fastest.

Band code
---------

The band code sets the ring's free-running frequency, and you must set it for the process,
supply and temperature at which the chip runs. Compute

    code = round(P + 10.6 dV - 0.021 dT - 0.017 dV dT)

and limit it to 0 to 7. Here dV is VDD - 1.8 V in volts, dT is the temperature less 27 C in
kelvin, and P is 2.3 at typical process, 0.5 at the slow corner and 5.2 at the fast corner.
Round halves up. The testbenches apply the same rule (spice/band_table.spice). The rule comes
from the ring-alone band sweep (Ring-alone band sweep, Choosing the code), and it gives these
codes:

============= ====== ============ ==== ============================
Process       VDD    Temperature  Code Ring alone, free-running
============= ====== ============ ==== ============================
tt            1.8 V  27 C         2    0.958 GHz (-4.2%)
ss            1.62 V -40 C        0    0.922 GHz (-7.8%)
ff            1.98 V 85 C         6    0.929 GHz (-7.1%)
tt            1.62 V 27 C         0    0.959 GHz (-4.1%)
tt            1.98 V 27 C         4    0.943 GHz (-5.8%)
tt            1.8 V  -40 C        4    0.929 GHz (-7.1%)
tt            1.8 V  85 C         1    0.949 GHz (-5.1%)
tt            1.62 V -40 C        2    0.907 GHz (-9.3%)
tt            1.62 V 85 C         0    0.889 GHz (-11.1%)
tt            1.98 V -40 C        6    0.928 GHz (-7.2%)
tt            1.98 V 85 C         3    0.926 GHz (-7.4%)
============= ====== ============ ==== ============================

The frequencies are from the schematic ring with the drawn core's wiring and its injection off,
and the percentages are from 1.0 GHz. The rule aims the ring alone at 0.94 GHz, below the
input, because the full chain's even outputs lead the odd ones by about 3 degrees when the
core runs free at the input frequency, and that gap shrinks only as the ring runs slower.
The band was planned to hold every condition within 4% of 1.0 GHz, and with this aim none is
(see What was not met or not run).

BAND[2:0] is a static input. Every bench holds it constant, so a change of code while EN is
high has not been simulated. Change it while EN is low.

Results
-------

The figures come from the CI run (``bash .ci/run``) on a clean clone of commit a5d6a18, which
ended SIGNOFF OPEN for amalock with every failure on the list of open items and SIGNOFF PASS
for the core. Every bench of the full chain simulates the extracted core (drivers, ring and
band banks, capacitance only) with the bias, input buffer, polyphase filter and output buffers
as schematics. With the core's resistance extracted as well, the phase error fails 3 degrees at
tt and ss_cold. Each bench is named in the table.

================================= =========== ============ ============ ============ ========= ==================
Figure                            Limit       tt           ss_cold      ff_hot       Source    Bench
================================= =========== ============ ============ ============ ========= ==================
Phase error (deg)                 at most 3   1.89         2.90         1.21         extracted phase
Even/odd split (deg)              -1 to +1    +3.40        -5.22        +2.33        extracted phase
Drift when locked (deg)           at most 1   0.024        0.100        0.003        extracted phase
Duty cycle (%)                    47 to 53    49.0 to 49.7 48.9 to 51.4 49.2 to 49.4 extracted phase
INJ duty cycle (%)                49 to 51    50.9 to 51.0 49.2 to 49.3 50.5 to 50.6 extracted phase
Supply current (mA)               at most 5   4.75                                   extracted phase
Wake-up, eight EN offsets (ns)    at most 30  16.2 to 17.1 29.6 to 47.0 5.5 to 11.9  extracted wakeup
Re-wake after EN-low pulse (ns)   at most 30  19.1         27.6 to 27.9 13.7 to 28.3 extracted pulse
Drift at 0.92 and 1.08 GHz (deg)  at most 1   0.017        0.058        0.005        extracted lock
Power-down current (uA)           at most 5                             2.21         extracted powerdown
Phase error, mismatch (deg)       at most 6   4.78                                   extracted phase, 10 samples
Ring start from latch state (ns)  at most 10  4.77         6.01         4.21         extracted startup
Driver start-up (ns)              at most 10  5.33         8.60         1.74         extracted startup
Driver loop phase margin (deg)    at least 45 64.7, 94.7   87.1, 91.9   92.8, 99.1   schematic stability
Model against transistors (deg)   at most 1   0.18         0.05         0.05         model     model
EN to READY (ns)                  at most 60  40.7, 49.7   40.7, 49.7   40.6, 49.6   extracted ready
READY less wake-up (ns)           at least 0  24.3, 33.3   11.1, 20.1   29.4, 38.4   extracted ready
Period jitter, stretch (ps)       at most 1   0.63         0.37         0.52         schematic jitter (.noise)
================================= =========== ============ ============ ============ ========= ==================

The two READY figures in each cell are for the first CLK_SYS edge 0.5 ns and 9.5 ns after EN,
with the sequencer in Icarus Verilog inside the transistor run. The same run gave a phase
error of 1.12 to 1.53 degrees at typical process over the four combinations of 1.62 V, 1.98 V,
-40 C and 85 C, each with its own code. In the ten mismatch samples the sigma of each output's
deviation from the fitted grid is 0.67 to 2.02 degrees. The two driver margins belong to the
driver's two self-bias loops (its first inverter and its INJ stage), simulated on the
schematic injdrv. The latch breaker fired once in each lock run at 1.08 GHz at tt and ss_cold,
once in the phase run at 1.98 V and -40 C and once in the first mismatch sample, and in none
of the other phase runs. After the 10 ns EN-low pulse at ff_hot the ring fell into its latch
state twice before it locked (hand run of the same deck). The READY sequencer's Icarus bench around the model found no
failure, its reset test no unknown output, and the routed sequencer has a worst setup slack of
6.16 ns and hold slack of 0.21 ns over the slow and fast corners with a 5% derate, with no
routing violation. The CI run took 58.8 min on 8 cores. The band rule of that commit moved
ff_hot from code 5 to code 6, and the tt and ss_cold figures equal those of the CI run on
7a06405.

Power-down, wake-up and READY
-----------------------------

With EN low, the input buffer's tail, the drivers and the ring are off and no DC path is left
open. The ring is held at R0 to R3 low and R4 to R7 high, so PH0 to PH3 sit low and PH4 to PH7
sit high. ff_hot is the leakage corner, so the power-down current is given there.

When EN rises, the bias and the ring are released at once. EN_LATE, EN delayed by an RC, then
opens the drivers' shorting gates (about 6 ns after EN at ss_cold), and the injection bias
follows after a second RC, gated by EN_LATE so that it can never come first, and ramps up
over a few nanoseconds, so the ring never sees a railed injection. Wake-up is timed
from EN's 50% point to the last instant that any output's phase differs from its final value by
more than 5 degrees, with EN at eight offsets within one input period. EN may fall at any
moment and stay low for any time. After a low pulse of 3 or 10 ns the macro wakes up again within
30 ns at every corner (pulse bench). After a 2 ns pulse at ss_cold the outputs stop for about
25 ns before the ring restarts, and the re-wake takes 26.7 ns (hand run).

The READY sequencer synchronizes EN to CLK_SYS in two flops and counts LOCK_CYCLES = 3 cycles
before it sets READY. Its synchronizer and counter are cleared asynchronously while EN is low,
so READY falls within one gate delay of EN. READY rises 40 to 51 ns after EN, depending on
where EN falls in the CLK_SYS period.

Note that READY is timed by its count, not by the phases. It rises after any wake-up that meets
the 30 ns limit, with 10 ns to spare, but at ss_cold with EN at one of the eight offsets the
wake-up (47.0 ns) ends after READY has risen. The ready bench drives EN at another offset and
has 11.1 ns to spare there.

Layout
------

The core (four injection drivers, the ring and eight band banks) is drawn in Magic from the
kit's device generators and covers 232.6 um by 232.6 um (54,103 um2). The four stage pairs sit
round a square with equal pitch, and each driver sits by its injected stage pair. In the CI run
the core passed DRC, LVS and the match of its extracted capacitances, which give every ring
node 20.8 fF of wiring (spread under 1%) and every INJ net 12.4 fF. The bias, input buffer,
polyphase filter and output buffers are not drawn.

.. figure:: amalock_core_layout.png
   :width: 400

   Core layout, rendered from build/layout/amalock_core.gds by ``make layout-plot``.

Plots
-----

The plots below are written by ``make plots`` (scripts/plots.tcl, with gnuplot from Debian's
gnuplot-nox). It runs each bench at one corner through ``signoff sim`` with no mismatch
samples, in build/plots/, on the extracted core, and draws the waveforms and figures that the
benches write. Each plot names its bench, corner and commit. The three plots below come
from ``make plots`` on commit a5d6a18 (with uncommitted document edits), whose circuits,
band rule and benches are those of the CI run.

.. figure:: amalock_phases_tt.png

   The eight outputs and the input difference over the last 3 ns of the phase bench at tt.

.. figure:: amalock_wakeup_tt.png

   Wake-up from EN at tt (wakeup bench, EN offset 0). Each point is one output's phase in one
   input cycle against its mean over the last 8 cycles. wake_ns is the last instant that any
   output is more than 5 degrees off.

.. figure:: amalock_phase_error.png

   Deviation of each output from the fitted 45-degree grid (phase bench) at the three
   corners, from the phases that scripts/amalock_measure.tcl prints. The phase error is the
   largest deviation, and the split is the even outputs' mean deviation less the odd
   outputs'.

The next two plots are written by the same script. ``make plots-model`` runs the model's
frequency sweep (Real-number model, Sweeps) on its built-in tt parameters in Icarus Verilog,
and ``make plots-ready`` runs the ready bench at tt on the extracted core with the first
CLK_SYS edge 0.5 ns and 9.5 ns after EN. The plots here come from commit 470ffcc (3.7 min
for the sweep, and 3.9 min for the two ready runs at once).

.. figure:: amalock_model_error.png

   Phase error of the real-number model against input frequency at each band code. The
   crosses at the top mark the codes that do not lock at that frequency. The model's lock
   range is narrower than the circuit's (Real-number model, Limitations), so a cross does not
   show that the transistors fail to lock there.

.. figure:: amalock_ready_tt.png

   EN, READY and the largest deviation of the eight outputs from their final phases (ready
   bench at tt, first CLK_SYS edge 9.5 ns after EN). The dashed lines mark wake_ns and
   ready_ns. This run gave a wake_ns of 16.3 ns and a ready_ns of 49.7 ns, and the run with
   the edge 0.5 ns after EN gave a ready_ns of 40.7 ns with the same wake-up.

What was not met or not run
---------------------------

These items are open. Where the project has run them, the list of open items and Design
failures name the runs.

- Wake-up at ss_cold misses 30 ns at one of the eight EN offsets (47.0 ns), where the ring
  slips a cycle. When the injection comes on, the drivers' INJ duty cycle is still 60 to 82%,
  which kicks the ring into its latch state, and it settles only about 31 ns after EN. A
  faster first stage with a later injection enable met the row but took the INJ duty cycle at
  ss_cold below 49% (Design failures, Injection turn-on kicks the ring into its latch state).
- The even/odd split misses its limit of 1 degree at all three corners. It follows the ring's
  detuning, the band steps are 6 to 9%, and it is about +3 degrees with the core running free
  at the input frequency.
- The band range f(0)/f(7) at ff_hot is 1.04 times the code-0 spread of the seven conditions,
  against 1.1 times, because 2.05 um units are the largest that the drawn bank holds.
- The rule aims the ring alone at 0.94 GHz, so it runs 4.1 to 11.1% below 1.0 GHz at every
  condition, outside the 4% window that the band was planned for.
- The ring is faster cold than hot, so slow transistors at 85 C and fast transistors at -40 C
  fall outside the band (Crossed-corner runs): the phase error reaches 8.46 degrees at slow
  transistors, 1.62 V and 85 C, and 8.98 degrees at fast transistors, 1.98 V and -40 C, and at
  ss_cold with low passives the outputs still drift by 8.9 degrees after one breaker firing.
- The mismatch sigma per output (0.67 to 2.02 degrees) is over its budget of 0.8 degrees.
- The model's lock range is narrower than the circuit's, and its split moves about 0.45
  degrees per percent of detuning against 1.4 on transistors (Real-number model).
- With mismatch, the phase error at ss_cold fails the 6-degree limit. CI runs the mismatch
  samples at tt only, and the lock range at its two ends only.
- The extraction holds capacitance only. Wide node drains in the drawn core carry metal1 over
  only the middle 30% of their contacts, and with the resistance that this and the gate poly
  add, the phase error fails 3 degrees at tt and ss_cold, because the ring runs slow and the
  band code leaves it detuned.
