Ring-alone band sweep
=====================

The band code switches binary cap_mim_m3_1 units (1, 2 and 4 per node) onto every ring
node, and so sets the free-running frequency of the ring. Each corner uses the code whose
free-running frequency is closest to 1.0 GHz, and that code must hold the ring within 5% of
1.0 GHz. The sweep below measures the free-running frequency for codes 0 to 7 at the three
corners. All figures come from the schematic.

Testbench
---------

``benches/band_sweep.sp`` runs the ring without its input path. It contains the bias cell,
the ring, eight band capacitor banks and eight output buffers, each buffer loaded by a 20 fF
cap_mim_m3_1. The estimated wire loads of ``spice/wires_core.spice`` and
``spice/wires_top.spice`` are placed on the ring nodes and outputs as in the top level. The
injection stacks are present but off, with PBIAS_INJ at VDD and NBIAS_INJ and the four INJ
inputs at VSS. The ring has a supply source of its own, so its current is measured alone.
EN rises at 1 ns through 1 kohm and the run lasts 30 ns.

The frequency is taken from the rising VDD/2 crossings of PH0 between 15 and 30 ns, as the
number of whole periods over the time from the first crossing to the last. The ring current
is averaged over the same periods. A run with fewer than four rising crossings in that
window, or whose PH0 does not swing below 10% and above 90% of VDD there, gives no frequency
and is reported as not oscillating.

======== =================== ======================== ======= ===========
Corner   Kit library section Resistors and capacitors VDD     Temperature
======== =================== ======================== ======= ===========
tt       tt                  nominal                  1.8 V   27 C
ss_cold  ss                  high                     1.62 V  -40 C
ff_hot   ff                  low                      1.98 V  85 C
======== =================== ======================== ======= ===========

The script writes the model header of every run itself, because this sweep runs outside
signoff. The kit's ``sky130.lib.spice`` pairs every FET section with nominal resistors and
capacitors, so the header reads the FET section with ``.lib`` and then includes the kit's
resistor and capacitor parameter files of the corner. The later ``.param`` values take
effect. To check this, code 0 was also run at each corner with a header that includes the
kit's parameter and model files one by one. Frequency and ring current agreed to six digits
at all three corners (tt 0.973678 GHz and 1.15974 mA in both).

Running the sweep
-----------------

Build the netlists and run the sweep with::

    make band

This runs ``tclsh scripts/band_sweep.tcl``. The 24 decks run in ``build/band/CORNER_codeN/``,
each folder with a ``.spiceinit`` that sets one thread, and at most six run at once
(``-jobs N`` sets fewer). The script prints each run as it finishes, writes
``build/band/table.csv``, and prints the table and the figures below. It exits with status 1
if any run gives no frequency.

The results below come from ``make band`` (``tclsh scripts/band_sweep.tcl -jobs 3``) on the
ring with its latch breaker, 4.5 um reset pull-downs and 1.7 um band units. The 24 runs took
3.8 min in all. The breaker's sense gates and the wider reset devices load every node
equally and made code 0 3.3% (tt) to 3.7% (ss_cold) slower than in the ring without them.

Results
-------

Free-running frequency of PH0 and ring supply current, schematic:

==== ======== ======= ======== ======= ======== =======
Code tt (GHz) tt (mA) ss_cold  ss_cold ff_hot   ff_hot
                      (GHz)    (mA)    (GHz)    (mA)
==== ======== ======= ======== ======= ======== =======
0    1.2014   1.511   1.0123   1.022   1.3554   2.087
1    1.1112   1.506   0.9117   1.017   1.2777   2.084
2    1.0337   1.503   0.8294   1.013   1.2087   2.080
3    0.9665   1.499   0.7609   1.009   1.1468   2.077
4    0.9076   1.496   0.7028   1.006   1.0911   2.074
5    0.8556   1.493   0.6531   1.003   1.0407   2.071
6    0.8092   1.491   0.6100   1.001   0.9948   2.069
7    0.7677   1.489   0.5723   0.998   0.9529   2.066
==== ======== ======= ======== ======= ======== =======

Every run oscillated.

Band codes
----------

spice/band_table.spice takes the code closest to 1.0 GHz at each corner. The codes that
latched in the full chain before the breaker (ss_cold code 0, ff_hot code 6) now lock.

======== ==== ========== =========
Corner   Code Frequency  Detuning
======== ==== ========== =========
tt       3    0.9665 GHz -3.4%
ss_cold  0    1.0123 GHz +1.2%
ff_hot   6    0.9948 GHz -0.5%
======== ==== ========== =========

At tt, code 2 (1.0337 GHz, +3.4%) is as close as code 3.

Spread and range
----------------

The spread of the free-running frequency at code 0 is 1.339:1 (ff_hot over ss_cold), which
is within 1.6:1. At the chosen codes it is 1.047:1.

The band range C(7)/C(0) is inferred as f(0)/f(7). It must be at least 1.1 times the
code-0 spread, which is 1.473.

======== ========= ==================== ==========
Corner   C(7)/C(0) Ratio to the spread  At least 1.1
======== ========= ==================== ==========
tt       1.565     1.169                yes
ss_cold  1.769     1.321                yes
ff_hot   1.422     1.062                no
======== ========= ==================== ==========

The range falls just short at ff_hot, the cap-low corner, where each unit is smallest
against the fixed node capacitance. Code 7 still brings ff_hot to 0.95 GHz.

What the ring needs
-------------------

To meet both figures with margin, the switched capacitance at ff_hot must grow by about
10% against the fixed node capacitance, and the step at code 0 must shrink at ss_cold. A
unit split that is finer at low codes, or less fixed capacitance per node (the estimated
wiring is 10 fF of each node's load), serves both. The first cut of the ring, with
regular-Vt pull-ups and narrower starving devices, ran 19.5% slow at ss_cold at code 0 and is
recorded in doc/failures.rst.
