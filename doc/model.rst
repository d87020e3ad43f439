Real-number model
=================

``model/amalock_model.sv`` is a real-number SystemVerilog model of Amalock's eight phases
and of its lock transient. It generates its own input clock, carries the ring's phase
against that clock with an Adler equation, and places the eight outputs around it with the
node pattern of the injected ring. Its parameters come from short block runs of the
transistor netlist at one corner, and the model bench compares it with the full chain on
transistors. It runs in Icarus Verilog (``iverilog -g2012``), and the READY sequencer's
testbench instantiates it.

Ports
-----

============ ========= ====================================================================
Port         Direction Function
============ ========= ====================================================================
``en``       input     high runs the model; low resets the ring and drops ``locked`` at once
``ph[7:0]``  output    square waves, ``ph[k]`` lags ``ph[0]`` by about 45k degrees
``locked``   output    asserted from the last instant that any output is more than 5 degrees
                       from its final phase, computed ahead from the lock equations
============ ========= ====================================================================

With ``en`` low, ``ph`` holds the reset state of the ring (``ph[3:0]`` low, ``ph[7:4]``
high). The timescale is 1 ps / 1 fs, and every edge is placed to the femtosecond, so the
measured phases carry no step quantisation.

Equations
---------

The model follows the signal path of the design.

Input and filter
   The input is a clock at ``fin`` whose rising zero crossings fall at n / fin. The filter
   is three ideal RC stages with poles f1, f2 and f3. A differential input splits into a
   positive and a negative sequence of equal size, and stage s passes them with
   (1 + f/fs) / (1 + j f/fs) and (1 - f/fs) / (1 + j f/fs). Output k is the sum of both,
   so its lag and amplitude follow from the poles. The .ac run of the real filter at
   ``ppf_ac_hz`` adds its own residual, the difference between the measured and the ideal
   lag and gain of each output, which the model keeps at every frequency.

Drivers
   Each driver adds its delay, so a change of ``fin`` from the core run's frequency moves
   every output by 360 (fin - core_hz) driver_delay. A common INJ duty error delays the
   injected nodes' rising edges, which follow INJ's fall, and advances the odd nodes', which
   follow INJ's rise. The model moves the even outputs by +s and the odd ones by -s, with
   s = (D - D_core) 180 g / (1 + c + g), where D is the drivers' duty and D_core the duty
   in the core run. The bench sets D to D_core, so the term acts only when you set
   ``driver_duty_pct`` apart.

Ring frequency and band code
   The node capacitance is C0 (1 + r code), so the free-running frequency at a code is
   free_hz (1 + r free_code) / (1 + r code), and the odd stage's locked delay scales the
   other way. r is the band step ratio C_unit / C0.

Lock (Adler)
   The ring's lead ``a`` over its injection obeys da/dt = 2 pi (f0 - fin) before the
   injection and da/dt = 2 pi (f0 - fin) - 2 pi f_L sin a after it. It locks where
   sin a = (f0 - fin) / f_L, and its small-signal time constant is
   1 / (2 pi f_L cos a). f_L is scaled by the coherence of the four injections, the length
   of their weighted phasor sum over the sum of their weights, against its value in the
   core run. Two injections turned by 180 degrees cancel, so f_L falls to zero.

Node pattern (interpolation)
   In lock each node takes the weighted mean of its ring driver's phase plus that stage's
   lag beyond 45 degrees (weight 1), its cross partner's (weight c, the cross inverter's
   size ratio), and on the injected nodes the injection's (weight g = (pi/2) f_L / f0).
   g follows from matching the common shift of this pattern under detuning to the Adler
   lead. The odd stages lag by their locked delay d_odd, the even ones take up the rest of
   the turn, and the eight linear equations are solved at once. With equal injections the
   solution is a pure even/odd split of 45 - 360 fin d_odd degrees. The model starts from
   the core run's measured deviations and adds the change of this pattern between the core
   run's frequency and code and the ones asked for.

Start-up
   The ring leaves reset ``start_delay_s`` after EN with PH0 rising, and runs free until the
   injection comes on ``inj_delay_s`` after EN. The node pattern then comes in with the
   lock time constant.

Measurement
   At the end of a run the model prints each output's phase and its fitted error as the
   transistor phase bench does: rising edges against the input's rising zero crossings,
   averaged over the last 16 cycles by a circular mean, the grid fitted by the circular
   mean of (phase k - 45k), and error_deg the largest deviation from it. It also prints
   each deviation, the even/odd split, ``wake_ns`` (EN to ``locked``) and ``locked``.

Parameters
----------

The model reads a text file named by ``+amalock_params=FILE``, one ``name value`` a line,
with ``#`` starting a comment line. An unknown name, a line that is not a name and a number,
or a file that cannot be read stops the model with ``$fatal``. Without the plusarg the
model uses its built-in defaults, which are the parameter file of the model bench run at tt
listed under Agreement. ``scripts/model_bench.tcl`` writes the file.

======================== ====================================================================
Parameter                Source
======================== ====================================================================
``fin_hz``               1.0 GHz, the phase bench's input
``band_code``            the corner's code from ``spice/band_table.spice``, read in the core run
``free_hz``              core free-running at that code, PH0 over its last 8 ns
``free_code``            the code of that run
``band_step_ratio``      C_unit / C0 from f(0)/f(7) of the ring-alone band sweep
                         (doc/band_sweep.rst): 0.0794 (tt), 0.1054 (ss_cold), 0.0611 (ff_hot)
``ppf_pole1_hz`` to 3    1 / (2 pi R C) of each stage, R and C from an .ac run of each of the
                         filter's own resistors and capacitors
``ppf_lagN_deg``,        lag and gain of each filter output behind CKP - CKN, .ac run of input
``ppf_gainN``            buffer and filter loaded by the four drivers
``driver_delay_s``       front-end transient: the drivers' input mean crossing to INJ at VDD/2,
                         last 5 cycles of 40 ns
``core_hz``,             core run with the filter waveforms of the front-end run and the
``core_lag_deg``,        injection stepping on: grid offset, each output's deviation and the
``core_deviationN_deg``, INJ duty over its last 8 cycles
``core_duty_pct``
``driver_duty_pct``      the core run's INJ duty, because the duty depends on the real load;
                         set it apart to study a duty error
``odd_delay_s``          (45 - split) / (360 core_hz) from that run's split
``lock_hz``              f_L from the lock transient of that run: a straight line through
                         log of the common phase error from 40 down to 0.3 degrees gives tau,
                         and f_L = sqrt((1 / (2 pi tau))^2 + (f0 - fin)^2)
``start_delay_s``        EN to the first PH0 edge in that run
``inj_delay_s``          EN to NBIAS_INJ at half its final value in that run
``cross_ratio``          1/6, the cross inverters' size in amalock_ring
``start_deg``            0, the ring's phase when it leaves reset
``step_s``               10 ps, the integration step
======================== ====================================================================

Other plusargs are ``+fin_hz=``, ``+band_code=`` and ``+start_deg=``. The testbench
``model/amalock_model_tb.sv`` adds ``+en_ps=`` (EN rise, 5000 by default) and ``+stop_ns=``
(100 by default).

Model bench
-----------

The bench ``model`` in ``signoff/amalock.toml`` runs ``scripts/model_bench.tcl`` at each
corner. Each deck includes the corner's header and the bench's netlist, in which the core
is its extraction. The bench starts the transistor phase deck (``benches/phase.sp`` as it
stands) first, because it is the long run, and runs the block decks beside it:

1. ``benches/model_ppf.sp``, the input buffer and filter in .ac, loaded by the four drivers
   with their injection gates and the extracted wiring of the drivers' nets, and one .ac run
   of every resistor and capacitor of the filter;
2. ``benches/model_front.sp``, the same front end in transient for 40 ns, for the drivers'
   delay and INJ duty and for one period of each filter output;
3. ``benches/model_core.sp``, the extracted core with the bias cell, the corner's band code
   and the output buffers, first free-running for 15 ns with its inputs at their mean, then
   with the recorded filter waveforms repeated on its inputs and the injection bias held
   off until 25 ns (36 ns at ss_cold, where the bias cell releases it about 29 ns after
   EN), and for 30 ns beyond.

It then writes ``amalock_model.params``, runs the model, measures the transistor deck with
``scripts/amalock_measure.tcl phase``, and compares each output's deviation from its own
fitted grid. It prints ``agreement_deg`` (the largest difference), ``model_error_deg``,
``model_split_deg``, ``transistor_error_deg`` and ``transistor_split_deg``, and exits with
status 1 when any run, measurement or the model fails. The decks' own copies of the cells
are dropped in favour of the bench's netlist, as signoff does for a deck bench.

To run it at one corner, enter::

    signoff sim signoff/amalock.toml model --corner tt --samples 0 --out build/signoff/model_tt

Agreement
---------

The figures below come from the model bench in the CI run on a clean clone of commit
a5d6a18, on the extracted core, one run for each corner (tt and ss_cold gave the figures of
the run on 7a06405, and ff_hot now runs at code 6). The paragraph after the table
comes from earlier hand runs of the bench (``signoff sim signoff/amalock.toml model --corner
CORNER --samples 0``) on the design before the bias cell's enables were resized. The limit is 1.0 degree at every corner (target
0.5 degrees).

========= ========= ========= ========= ========= ========== ========== ============
Corner    Agreement Model     Chain     Model     Chain      Core run   Lock range
          (deg)     error     error     split     split      split      f_L
========= ========= ========= ========= ========= ========== ========== ============
tt        0.178     1.73      1.89      +3.08     +3.40      +3.08      70.6 MHz
ss_cold   0.051     2.94      2.90      -5.31     -5.22      -5.31      126.1 MHz
ff_hot    0.052     1.18      1.21      +2.24     +2.33      +2.24      91.5 MHz
========= ========= ========= ========= ========= ========== ========== ============

Errors and splits are in degrees, the chain's from ``scripts/amalock_measure.tcl phase``
on ``benches/phase.sp``. At tt the code is 2, the extracted core runs free at 0.992 GHz,
the odd stage's locked delay is 116.5 ps, and the model puts PH0 at 307.30 degrees against
306.43 on transistors. At ss_cold (code 0) the core runs free at 0.917 GHz, and at ff_hot
(code 5) at 1.066 GHz. The model wakes 24.7 ns (tt), 39.2 ns (ss_cold) and 19.4 ns
(ff_hot) after EN at 5 ns. One tt bench run took 7 min 45 s (the core run 6 min, the phase
deck 7 min 35 s beside it).

At the corner's own code and at 1.0 GHz the model gives back the core run's deviations, so
the agreement shows how well the front-end waveforms replayed into the extracted core stand
for the whole chain. An earlier form of the bench drove the core from ideal quadrature sines
through 100 ohms. Its core run split by only +1.74 degrees at tt against +3.40 in the chain,
because the drivers' input then lacked the filter's harmonics and wiring, and its INJ duty
was 49.9% against 50.9%. Replaying the filter's own waveforms with the extracted wiring of
the drivers' nets brought the core run to +3.08 degrees.

Sweeps
------

``make model-sweep`` runs the model over the input frequency (0.85 to 1.15 GHz in 25 MHz
steps) at every band code, and over 16 EN times within one input period, and writes
``build/model_sweep/sweep_tt.csv``. It runs on the built-in tt parameters. To add a corner,
give its parameter file from a model bench run, for example::

    make model-sweep MODEL_PARAMS="ss_cold=build/signoff/model_ss_cold/spec/model/ss_cold/amalock_model.params"

The tt tables below come from ``make model-sweep`` on the model's built-in defaults, the
tt bench run above (4 min 30 s). Phase error in degrees, or no lock where the detuning
exceeds the model's lock range:

======== ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= =======
Code     0.850   0.900   0.925   0.950   0.975   1.000   1.025   1.050   1.075   1.100   1.150
======== ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= =======
0        no lock no lock no lock no lock no lock no lock no lock no lock no lock 2.81    1.90
1        no lock no lock no lock no lock no lock 3.17    2.69    2.20    1.71    1.23    no lock
2        no lock no lock 3.31    2.78    2.26    1.74    1.22    0.69    no lock no lock no lock
3        no lock 2.54    1.98    1.42    0.86    no lock no lock no lock no lock no lock no lock
4        2.43    1.24    0.65    no lock no lock no lock no lock no lock no lock no lock no lock
5        1.21    no lock no lock no lock no lock no lock no lock no lock no lock no lock no lock
6        no lock no lock no lock no lock no lock no lock no lock no lock no lock no lock no lock
7        no lock no lock no lock no lock no lock no lock no lock no lock no lock no lock no lock
======== ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= =======

The columns at 0.875 and 1.125 GHz are in ``build/model_sweep/sweep_tt.csv``. With EN at
16 times across one input period (5.0 to 5.9375 ns), the model wakes in 20.7 to 34.3 ns
at tt, code 2, against 22.9 to 23.1 ns in the wakeup row on transistors. The latest
wake-up comes with EN at 5.3125 ns, where the ring leaves reset about 180 degrees from
its locked phase.

Limitations
-----------

These are known misses of the model, each from the runs above.

- The lock range f_L comes from the small-signal time constant of the core run's lock
  transient. At tt it is 69.6 MHz, so the model locks code 2 from 0.925 to 1.050 GHz only,
  while the transistors hold lock at 0.92 and 1.08 GHz (row lock_range). The model's lock
  range, and every "no lock" above, are therefore narrower than the circuit's.
- The model's split changes with the detuning by the scaling of the odd stage's delay,
  about 0.45 degrees per percent. The transistors' split moves by about 1.4 degrees per
  percent across corners. The sweep's errors away from the corner's own code are not
  checked against transistors.
- The injection counts from NBIAS_INJ's half point. In the core run at tt the ring is
  already pulled from about 11 ns after EN by the pfet half of the stacks, which the model
  leaves out, so its wake-up spread (20.7 to 34.3 ns) is wider than the transistors'.
- The band step ratio r comes from the ring-alone band sweep on the schematic, not from
  the extracted core.
- The front-end run's INJ duty at 40 ns is not settled at ss_cold (47.2% against 48.9% in
  the core run), so the model's drivers take the core run's duty.
- At tt the injection gates alone lock the ring before the injection bias comes on, so the
  core run starts the filter waveforms with the step there. At ss_cold they run from the
  start, so that the ring, 8% slow, locks within the run.
