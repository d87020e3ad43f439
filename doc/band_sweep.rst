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

The results below come from ``make band`` (88 runs, two at once while other simulations
shared the machine, 38.0 min) on the ring scaled for the drawn core, with band units of
2.05 um and 21 fF of wiring per node from spice/wires_core.spice, the value of the drawn
core's extraction. Free-running frequency of PH0 and ring supply current, schematic ring
with the extracted wiring, for the seven conditions:

==== ============ ============ ============ ============ ============ ============ ============
Code tt           ss_cold      ff_hot       tt_1v62      tt_1v98      tt_m40c      tt_85c
==== ============ ============ ============ ============ ============ ============ ============
0    1.1101 GHz   0.9219 GHz   1.2699 GHz   0.9593 GHz   1.2371 GHz   1.2366 GHz   1.0217 GHz
1    1.0287       0.8345       1.1969       0.8878       1.1477       1.1422       0.9493
2    0.9583       0.7619       1.1317       0.8261       1.0701       1.0611       0.8863
3    0.8968       0.7008       1.0733       0.7723       1.0023       0.9906       0.8311
4    0.8427       0.6488       1.0205       0.7251       0.9425       0.9288       0.7823
5    0.7947       0.6038       0.9727       0.6834       0.8893       0.8743       0.7389
6    0.7519       0.5647       0.9292       0.6462       0.8418       0.8258       0.7000
7    0.7134       0.5303       0.8894       0.6128       0.7991       0.7824       0.6650
mA   1.98-1.99    1.33-1.34    2.77-2.78    1.50-1.51    2.49-2.50    2.09-2.11    1.91-1.92
==== ============ ============ ============ ============ ============ ============ ============

Every run oscillated. A rerun of ``make band`` on the present ring (88 runs, four at once,
12.1 min) gave the same figures to within one in the fourth digit (ss_cold code 0, 0.9220
against 0.9219 GHz), and in build/band/table.csv the four corners of supply and temperature
at every code, to which the rule below is fitted.

Spread and range
----------------

The spread of the code-0 frequency over the seven conditions is 1.378:1 (ff_hot over
ss_cold), within the 1.6:1 that the band allows. The band range C(7)/C(0), taken as
f(0)/f(7), must be at least 1.1 times that spread, which is 1.515:

========== ========= ====================
Condition  C(7)/C(0) Ratio to the spread
========== ========= ====================
tt         1.556     1.130
ss_cold    1.738     1.262
ff_hot     1.428     1.037
tt_1v62    1.565     1.136
tt_1v98    1.548     1.124
tt_m40c    1.581     1.147
tt_85c     1.536     1.115
========== ========= ====================

ff_hot, the cap-low corner, has the least range and falls short (1.037 times the spread).
Units of 2.25 um would reach it, but they break the MIM spacing rules in the drawn bank, and
2.05 um is the largest unit that it holds (Design failures, Scaled ring does not fit the
drawn stage). The shortfall is open in signoff/pending.

Choosing the code
-----------------

The chip picks the code once for each condition. Take the code from

    code = round(P + 10.6 dV - 0.021 dT - 0.017 dV dT)

limited to 0 to 7, where dV is VDD - 1.8 V in volts, dT is the temperature less 27 C in
kelvin, and P is 2.3 at typical process, 0.5 at the slow corner and 5.2 at the fast corner.
spice/band_table.spice applies the same rule to the benches' corner parameter (skew),
supply and temperature.

The rule aims the ring alone at 0.94 GHz, 6% below f_set, and not at f_set itself. With the
extracted core running free within 1% of the input (tt, code 2), the full chain's even
outputs lead the odd ones by about 3 degrees, and that gap shrinks only as the ring runs
slower. A rule aimed at f_set therefore left the chain with a large positive split wherever
it landed close to f_set, and at typical process, 1.98 V and -40 C the phase error was
3.11 degrees (Design failures, Phase error at 1.98 V and -40 C). The terms are a
least-squares fit of the fractional code at which the ring alone runs at 0.94 GHz,
interpolated in log frequency between the codes of the table above, over typical process at
the nine combinations of supply and temperature. P at the slow and fast corners comes from
ss_cold and ff_hot. The rule gives these codes:

============= ==== ========== ========== ============
Condition     Code Frequency  From f_set From 0.94 GHz
============= ==== ========== ========== ============
tt            2    0.9583 GHz -4.2%      +1.9%
ss_cold       0    0.9220 GHz -7.8%      -1.9%
ff_hot        6    0.9292 GHz -7.1%      -1.1%
tt_1v62       0    0.9593 GHz -4.1%      +2.1%
tt_1v98       4    0.9425 GHz -5.8%      +0.3%
tt_m40c       4    0.9288 GHz -7.1%      -1.2%
tt_85c        1    0.9493 GHz -5.1%      +1.0%
tt_1v62_m40c  2    0.9066 GHz -9.3%      -3.6%
tt_1v62_85c   0    0.8888 GHz -11.1%     -5.4%
tt_1v98_m40c  6    0.9276 GHz -7.2%      -1.3%
tt_1v98_85c   3    0.9259 GHz -7.4%      -1.5%
============= ==== ========== ========== ============

The rule changes the code from the earlier rule, which aimed at f_set, at ff_hot (5 to 6),
tt_1v98 and tt_m40c (3 to 4), tt_1v62_m40c (1 to 2), tt_1v98_m40c (5 to 6) and tt_1v98_85c
(2 to 3). The chain locks at 0.92 and 1.08 GHz at ff_hot with code 6 (drift 0.004 degrees,
signoff sim on the extracted core). Every condition now runs the ring alone more than 4%
below f_set, outside the window that the band was planned for. That window is open in
signoff/pending, and tt_1v62_85c is also 5.4% below the rule's own aim, because code 0 is the
fastest code. The rule has no term for the passives or for the skewed processes, whose
crossings are in Crossed-corner runs.

The table of the four corners of supply and temperature is in build/band/table.csv after
``make band``. Over all eleven conditions the code-0 spread is 1.553:1 (tt_1v98_m40c over
tt_1v62_85c); the band was sized for the seven conditions above. The script prints, for
each condition, the code nearest f_set, which is not the rule's code.
