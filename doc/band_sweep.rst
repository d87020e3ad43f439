Ring-alone band sweep
=====================

The band code switches binary cap_mim_m3_1 units (1, 2 and 4 per node) onto every ring
node, and so sets the free-running frequency of the ring. Each condition (process, supply
and temperature) uses the code whose free-running frequency is closest to f_set = 1.0 GHz,
and that code must hold the ring within 4% of it. Free-running here means the ring with its
injection stacks held off, as the odd nodes' stacks are. The sweep below measures the
free-running frequency for codes 0 to 7 at the three corners and at typical process with
each end of the supply and temperature ranges. All figures come from the schematic.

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
Condition Kit library section Resistors and capacitors VDD    Temperature
======== =================== ======================== ======= ===========
tt       tt                  nominal                  1.8 V   27 C
ss_cold  ss                  high                     1.62 V  -40 C
ff_hot   ff                  low                      1.98 V  85 C
tt_1v62  tt                  nominal                  1.62 V  27 C
tt_1v98  tt                  nominal                  1.98 V  27 C
tt_m40c  tt                  nominal                  1.8 V   -40 C
tt_85c   tt                  nominal                  1.8 V   85 C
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

This runs ``tclsh scripts/band_sweep.tcl``. The 88 decks run in ``build/band/CORNER_codeN/``,
each folder with a ``.spiceinit`` that sets one thread, and at most six run at once
(``-jobs N`` sets fewer). The script prints each run as it finishes, writes
``build/band/table.csv``, and prints the table and the figures below. It exits with status 1
if any run gives no frequency.

The breaker's sense gates and the wider reset devices load every node equally and made code 0
3.3% (tt) to 3.7% (ss_cold) slower than in the ring without them (an earlier sweep at the
three corners with 1.7 um units).

Results
-------

The results below come from ``make band`` (88 runs, six at once, 11.9 min) on the ring with
the latch breaker and band units of 1.9 um. Free-running frequency of PH0 and ring supply
current, schematic, for the seven conditions:

==== ============ ============ ============ ============ ============ ============ ============
Code tt           ss_cold      ff_hot       tt_1v62      tt_1v98      tt_m40c      tt_85c
==== ============ ============ ============ ============ ============ ============ ============
0    1.1827 GHz   0.9923 GHz   1.3391 GHz   1.0189 GHz   1.3214 GHz   1.3306 GHz   1.0795 GHz
1    1.0760       0.8758       1.2452       0.9253       1.2039       1.2052       0.9855
2    0.9870       0.7838       1.1637       0.8476       1.1056       1.1016       0.9066
3    0.9117       0.7094       1.0923       0.7821       1.0222       1.0145       0.8395
4    0.8472       0.6479       1.0293       0.7261       0.9506       0.9403       0.7818
5    0.7913       0.5963       0.9733       0.6776       0.8884       0.8763       0.7315
6    0.7423       0.5523       0.9231       0.6353       0.8340       0.8205       0.6873
7    0.6991       0.5144       0.8779       0.5980       0.7858       0.7714       0.6483
mA   1.49-1.51    0.99-1.02    2.07-2.09    1.12-1.14    1.88-1.90    1.58-1.60    1.43-1.45
==== ============ ============ ============ ============ ============ ============ ============

Every run oscillated.

Spread and range
----------------

The spread of the code-0 frequency over the seven conditions is 1.350:1 (ff_hot over
ss_cold), within the 1.6:1 that the band allows. The band range C(7)/C(0), taken as
f(0)/f(7), must be at least 1.1 times that spread, which is 1.485:

========== ========= ====================
Condition  C(7)/C(0) Ratio to the spread
========== ========= ====================
tt         1.692     1.254
ss_cold    1.929     1.429
ff_hot     1.525     1.130
tt_1v62    1.704     1.263
tt_1v98    1.682     1.246
tt_m40c    1.725     1.278
tt_85c     1.665     1.234
========== ========= ====================

ff_hot, the cap-low corner, has the least range. With units of 1.7 um it fell short
(1.417 against the 1.1 times the spread that it needs), which is why the units are 1.9 um.

Choosing the code
-----------------

The chip picks the code once for each condition. Take the code from

    code = round(P + 8.6 dV - 0.019 dT - 0.025 dV dT)

limited to 0 to 7, where dV is VDD - 1.8 V in volts, dT is the temperature less 27 C in
kelvin, and P is 1.9 at typical process, 0.5 at the slow corner and 4.4 at the fast corner.
spice/band_table.spice applies the same rule to the benches' corner parameter (skew),
supply and temperature. The supply term comes from tt_1v62 and tt_1v98, the temperature
term from tt_m40c and tt_85c, the product term from the four corners of supply and
temperature at typical process, and P from each corner's own run. The rule gives these
codes:

============= ==== ========== =========
Condition     Code Frequency  Detuning
============= ==== ========== =========
tt            2    0.9870 GHz -1.3%
ss_cold       0    0.9923 GHz -0.8%
ff_hot        5    0.9733 GHz -2.7%
tt_1v62       0    1.0189 GHz +1.9%
tt_1v98       3    1.0222 GHz +2.2%
tt_m40c       3    1.0145 GHz +1.5%
tt_85c        1    0.9855 GHz -1.4%
tt_1v62_m40c  1    1.0272 GHz +2.7%
tt_1v62_85c   0    0.9364 GHz -6.4%
tt_1v98_m40c  5    0.9869 GHz -1.3%
tt_1v98_85c   2    1.0124 GHz +1.2%
============= ==== ========== =========

Each condition takes the code whose frequency is closest to 1.0 GHz. At ff_hot codes 4
(+2.9%) and 5 (-2.7%) are nearly equally close, and the rule takes 5. Every condition lies within
4% of 1.0 GHz except tt_1v62_85c, where even code 0 runs 6.4% slow: at 1.62 V and 85 C the
band does not reach f_set. That condition is one of the four that the row
phase_error_conditions checks in signoff/amalock.toml.

The table of the four corners of supply and temperature is in build/band/table.csv after
``make band``. Over all eleven conditions the code-0 spread is 1.590:1 (tt_1v98_m40c over
tt_1v62_85c), for which C(7)/C(0) would have to reach 1.75; the band was sized for the seven
conditions above. An earlier sweep without the kit's compatibility mode (doc/failures.rst, Split sweep outside signoff disagrees with the phase bench)
gave the same codes, with frequencies within 0.2%.
