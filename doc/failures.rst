Design failures
===============

Each entry gives what was seen, its cause and the fix. All figures are from schematic
simulations in ngspice, run on the leaf-cell netlists with the kit's models.

Starved ring too slow and too spread with regular-Vt pull-ups
-------------------------------------------------------------
Seen in ring-alone runs with an ideal reference current: with pfet_01v8 pull-ups and the
starving devices mirrored from a fixed current, code 0 ran at 0.45 GHz at ss_cold and
0.88 GHz at ff_hot, a spread of 1.94:1, and at ss_cold the ring could not reach 1.0 GHz
at any code. The regular-Vt pfet is barely on at ss_cold with 1.62 V and a starving device
in series, so the pull-up and not the starving current sets the delay there.
Fix: the ring pull-ups are pfet_01v8_lvt (L = 0.35 um), and the starving devices are wide
(18 um nfet, 72 um pfet, L = 0.25 um). A first version with a third of that width ran 19.5%
slow at ss_cold once the estimated wiring was included. The sweep in doc/band_sweep.rst now
gives 1.05 GHz (ss_cold) to 1.40 GHz (ff_hot) at code 0, a spread of 1.33:1. The starving
devices are close to fully on at this bias, so the spread is set by the low-Vt pull-ups and
the band rather than by the starving current. They still gate the ring in power-down.

Threshold-referenced bias core does not fit the supply
------------------------------------------------------
Seen in the bias cell alone: the core (a follower setting Vgs of a reference device across a
resistor) settled at G = 0.38 V instead of about 0.9 V at tt, and with no current at all at
ss_cold. Its follower needs VDD above two gate-source voltages plus a pfet saturation
voltage, about 2.0 V with this kit's thresholds, and the start-up pull-down then held the
core in a false state.
Fix: a resistor-fed reference diode, I = (VDD - Vgs) / R, switched off by a pfet while EN is
low. It needs no start-up circuit. Its current rises from ss_cold to ff_hot, which widens the
ring spread a little; the band code takes it up.

Output duty cycle of 54.5%
--------------------------
Seen in the phase bench at tt: every output's duty cycle was 54.2 to 54.6%, against 47 to 53%.
The first buffer inverter (pfet 2.1/0.3, nfet 0.84/0.3) switched well below VDD/2 on the
slow ring edges.
Fix: pfet 4.5/0.3, which puts the trip point near VDD/2 at all three corners for a 300 ps
ramp (50.2% tt, 51.0% ss_cold, 49.1% ff_hot in a buffer-alone run); the chain then gives
48.5 to 49.1%.

Ring bias settled in over 5 ns
------------------------------
Seen in the start-up bench at tt: the ring's nfet bias reached 90% of its final value 5.3 ns
after EN, against 2 ns for the bias in the wake-up budget. The ring mirror (W = 12, L = 1)
loaded NBIAS, which charges through the reference resistor, and a 2 um pfet charged the
ring's nfet bias line.
Fix: a shorter ring mirror (W = 8, L = 0.5) and a three-times mirror into the ring's nfet
bias diode. Release now takes 3.4 ns at tt.

Ring trapped in its latch state
-------------------------------
Seen in the start-up bench at tt (input quiet), in the phase bench at ss_cold (clock
running), and at ff_hot with EN at 0.2 ns: the ring settles in a latch state (even nodes
all high or all low, odd nodes the opposite) and stays there. With the cross-coupled pairs
at a sixth of the main inverters, both latch states are stable, so any push that moves the
four even nodes the same way can trap the ring. Two such pushes were found:

- At ss_cold the drivers' outputs sat low for about 10 ns after EN_LATE while their bias
  settled, because the minimum-size shorting gate (regular Vt) barely conducts at mid-rail
  and left A and B 0.4 V apart. With the injection already enabled, the four injection
  pull-ups lifted every even node together. Fix: a low-Vt shorting gate of 2 um, and a
  second RC delay that enables the injection bias about 2 ns after EN_LATE. The chain then
  locks at ss_cold with code 1.
- With the input quiet, the drivers self-bias INJ near mid-rail, all four alike, and the
  injection stacks pull the even nodes to the same level. Not fixed.

The full chain also stayed latched at ss_cold code 0 and ff_hot code 6, the codes at which
the free-running ring is a little faster than the input, and locked one code lower.

Attempts to make the latch states unstable, each a ring-alone run from the preset even-low
state at the three corners:

1. Cross pairs at half of the main inverters: stays latched at every corner.
2. Cross pairs equal to the main inverters: starts at every corner, but code 0 runs at
   0.75 GHz at tt and 0.67 GHz at ss_cold, far below the band.
3. Cross pairs with a strong nfet (3 um, equal to the main nfet) and a weak pfet: starts at
   tt and ss_cold, stays latched at ff_hot, and code 0 runs at 0.75 GHz at ss_cold.
4. Cross pairs equal to the main inverters on the even pairs only, or on one pair only:
   stays latched at every corner.

A ring-alone sweep of the cross-pair strength then settled the choice. It ran the band-sweep
testbench with two more copies of the whole system, each with EN high from the start and the
ring preset to one latch state (``.ic`` at 0 V and VDD), on a copy of the ring netlist in which
all four devices of every cross inverter (pull-up, pull-down, source and sink) were scaled to
the stated fraction of the main inverter's. The first row keeps the cross pairs as they were
drawn (pull-up and pull-down a sixth, source and sink an eighteenth). Every run is 30 ns at
code 0. The frequency and the ring current come from PH0 between 15 and 30 ns of the copy
that wakes from power-down, and the two preset copies ran at the same frequency wherever they
started. Schematic:

============ ============ ======== ======= ============ ======== ======= ============ ======== =======
Cross pair   tt latch     tt       tt      ss_cold      ss_cold  ss_cold ff_hot       ff_hot   ff_hot
             states       (GHz)    (mA)    latch states (GHz)    (mA)    latch states (GHz)    (mA)
============ ============ ======== ======= ============ ======== ======= ============ ======== =======
1/6 (drawn)  both hold    1.2419   1.508   both hold    1.0518   1.022   both hold    1.3954   2.082
1/3          both hold    1.1169   1.588   both hold    0.9593   1.071   both hold    1.2435   2.199
1/2          both hold    1.0100   1.657   both hold    0.8768   1.114   both hold    1.1173   2.299
3/4          none         0.8707   1.754   none         0.7676   1.176   none         0.9557   2.439
1            none         0.7483   1.845   none         0.6701   1.235   none         0.8167   2.570
1.25         none         0.6367   1.932   none         0.5811   1.291   none         0.6920   2.701
============ ============ ======== ======= ============ ======== ======= ============ ======== =======

The latch states vanish somewhere between half and three quarters of the main inverters.
Cross pairs that must still start when 20% weaker than drawn would be drawn at about 0.94 of
the main inverters (0.75 / 0.8), and even at half strength code 0 runs at only 0.88 GHz at
ss_cold. Strong cross pairs therefore cannot reach 1.0 GHz at ss_cold, whatever the current,
which confirms the estimate that the speed lost to their load cannot be won back.

Fix: the cross pairs stay at a sixth, and a latch breaker in the ring cell re-applies the
reset pattern whenever the ring sits in a latch state. Four minimum nfets on the even nodes
pull SENSE_EVEN low, and four on the odd nodes pull SENSE_ODD low, against a weak pfet
(0.42/6 um) that is on while EN is high. A running ring always has at least one even and one
odd node high, so the sense nodes only charge in a latch state (all even or all odd nodes
low). Started from a latch state with the sense nodes low, ring alone, FIRE rises after
2.0 ns (tt), 3.7 ns (ss_cold) and 1.3 ns (ff_hot), and stays high for 0.4 to 0.8 ns. FIRE
drives the existing reset pull-downs on R0 to R3 through the reset gate (RST = EN low or FIRE high), and
falls by itself once an even or odd node rises. Every node carries one sense gate and one
4.5 um reset pull-down (active on R0 to R3, dummy on R4 to R7), so all eight loads stay
equal. The ring-alone code-0 frequency fell by 3.3% (tt) to 3.7% (ss_cold), and the band
codes moved to tt 3, ss_cold 0 and ff_hot 6 (Ring-alone band sweep, Band codes). The start-up bench gives
8.31 ns (tt), 9.72 ns (ss_cold) and 7.27 ns (ff_hot), against 10 ns.

Breaker reset too weak to leave the latch
-----------------------------------------
Seen in ring-alone runs of the first breaker, which drove both reset devices of every node:
with the reset devices at 0.42 um, FIRE stayed high and the ring stayed latched at all three
corners. With 1 um pull-downs and 3 um pull-ups the breaker fired five times in 30 ns at
ss_cold without a start. With EN high, every reset device that moves a node fights a main
inverter at full bias. 2 um pull-downs with 6 um pull-ups started, but slowed code 0 by 6.5%
at ss_cold.
Fix: FIRE drives only the pull-downs on R0 to R3. Pulling those four nodes low turns either
latch state into a pattern in which every pair Rs, Rs+4 differs, so the ring runs once FIRE
falls. Pull-downs of 2 um start at ss_cold and 1.5 um do not; 4.5 um are drawn (next entry).
The pull-ups on R4 to R7 stay minimum and act only while EN is low.

Start-up from a latch state over 10 ns at ss_cold
-------------------------------------------------
Seen in the start-up bench at ss_cold with 3 um pull-downs and FIRE held about 1 ns:
10.54 ns from the even-low state. The bench adds the ring-bias release (6.9 ns after EN at
ss_cold) to the latch cases, which leaves about 3.1 ns for the breaker and three PH0 edges.
In the even-high case a 3 um pull-down held R0 at only 0.45 V against its pull-up, PH0 did not
fall, and the first full-swing edge came a period later.
Fix: FIRE falls as soon as the reset pattern shows (hold device 0.42/0.5 um instead of
0.42/3 um), the pull-downs are 4.5 um, and ss_cold takes code 0, which the slower ring now
centres (+1.2%). The bench gives 9.72 ns at ss_cold. The margin is 0.3 ns, and the ring-bias
release (6.9 ns) is now the larger part of the figure.

Ring stops with the input quiet
-------------------------------
Seen in a hand-run copy of the start-up bench at ss_cold, code 0, with FIRE written out: in
the copy started from the even-low state, the ring ran for about 18 ns and then fell back into
a latch state. The breaker, then with 4 um sense pull-ups, fired 3.7 ns later and the ring
restarted within one period. With
the input quiet the drivers self-bias all four INJ nets near mid-rail, and the half-on
injection stacks pull the even nodes together (see the entry above).
Status: caught by the breaker. FIRE stays low in the phase bench, where INJ switches.

Even/odd split at ss_cold
-------------------------
Seen in the phase bench: the injected (even) outputs sit 3.3 degrees (tt), -7.3 degrees
(ss_cold) and 3.0 degrees (ff_hot) from the odd ones, so the phase error after the grid fit
is 2.1, 4.0 and 1.7 degrees. At ss_cold the duty cycle of the outputs spreads from 46.3 to
51.0%. The injection stacks act on the even nodes only, the drivers' INJ duty cycle is
39% at ss_cold (the NOR drives about 20 fF of injection gates, not the 10 fF it was sized
for), and the chosen code leaves the ring 5.6% slow there.
Attempts, each the phase bench at the three corners:

1. A two-inverter buffer after the driver's NOR, so that INJ is rail-to-rail with sharp
   edges: 2.4 degrees at ss_cold, but 5.1 (tt) and 4.5 degrees (ff_hot), with splits of
   9.3 and 8.2 degrees, because the stronger injection pulls the even nodes harder.
2. The buffer with injection stacks and dummies at a quarter of the main inverters: the
   split depends on the band code by about 4.5 degrees a step. The best codes gave
   1.1 degrees (tt, code 5), 1.5 degrees (ss_cold, code 2) and 4.0 degrees (ff_hot,
   code 7, the last code), and ff_hot lost lock at code 5, so the lock-range rows could not
   hold at the codes that null the split.
3. The present drivers with other codes: ss_cold code 0 stays latched (see above).

Status: open. The split is zero only with the ring about 12% slower than the input, which
the lock range does not allow. Injection that treats the odd nodes alike, or drivers whose
INJ duty cycle holds 50% into the real load, are the candidates.
With the latch breaker, ss_cold can take code 0 (ring 1.2% fast). The phase bench then gives
an error of 1.62 degrees with a split of -2.15 degrees at ss_cold (0.92 degrees at tt, code 3,
and 2.08 degrees at ff_hot, code 6), but two outputs still had a duty cycle of 46.8% at
ss_cold. With the drivers' new restoring chain and the band rule the outputs' duty cycle is
47.2 to 49.4% at ss_cold and duty_cycle is met; the split that remains is taken up in
Even/odd split at the centre frequency.

Even/odd split at the centre frequency
--------------------------------------
Seen in hand-run decks of the ring with its bias, band banks, output buffers and estimated
wiring, the four INJ nets driven by rail-to-rail pulses of exactly 50% duty and 40 ps edges
(so that the drivers play no part), 50 ns at tt: the split was +14.5 degrees at code 1,
+4.7 degrees at code 3 and -1.5 degrees at code 5, so it is zero only with the ring about 11%
slower than the input. At code 3, where the ring runs within 1% of the input, INJ0 switched
9 ps before R0 crossed VDD/2: the injection stack fights the even node until its own input
switches, and the stage into each even node took 147 ps against 103 ps for the stage into
each odd node.
Attempts, each in the same decks:

1. The odd nodes' dummy stacks driven from their partner nodes (R1 from R5 and so on):
   -6.3 degrees at code 3 and -12.8 degrees at code 5, and the lock weakened (drift of
   43 to 83 degrees over the last 32 cycles with matching gate loads on the even nodes).
   The starving devices of those stacks at 0.35 and 0.5 of their width changed nothing
   (-5.6 and -5.9 degrees), because the stack devices and not their starving sources set
   the drive.
2. A small partner-driven inverter on every node, on at the odd nodes with the injection
   bias and held off at the even nodes, so that every node carries the same load. At 0.3,
   0.35 and 0.5 of the injection stack, code 3 gave +0.86, +0.33 and -1.76 degrees at tt.
   At 0.35 the split was -0.21 degrees at ff_hot code 7 and +2.6 degrees at ss_cold code 0,
   where the lock with ideal injection was slow.
3. The same inverters at 0.35 in the full chain, with the latch breaker and the first
   drivers: the split moved by -3.8 to -4.6 degrees at all three corners, to -2.8 (tt),
   -6.7 (ss_cold) and -0.8 degrees (ff_hot). Once the drivers gave a rail-to-rail INJ of 50%
   duty, the chain without these inverters already had a negative split (-2.7, -2.4 and
   -0.8 degrees at tt code 3, ss_cold code 0 and ff_hot code 6), so they were taken out.

Status: the split depends mostly on the detuning, about 0.5 degrees per percent, and the
band table now centres each condition within a few percent (Ring-alone band sweep). The
remaining split at each corner is listed with the phase figures in the README.

INJ duty cycle off 50% at ss_cold
---------------------------------
Seen in a copy of the phase bench that writes the four INJ nets: INJ duty was 44.0% (I
drivers) and 45.4% (Q drivers) at ss_cold, against 50.4 to 51.0% at tt and 51.3 to 51.5%
at ff_hot. B swings only 0.4 to 0.5 V peak to peak at 1 GHz, and the NOR that took it to
INJ drove about 20 fF of injection gates with slow, unequal edges. An earlier figure of 39%
came from a deck run without the kit's compatibility mode (ngbehavior=hsa).
Attempts, in a driver-alone bench and then the full chain:

1. NOR scaled to 2 and 3 times: 41.9% and 36.7% at ss_cold, because the wider input
   loads B and cuts its swing.
2. NOR at half width and an inverter pair: within 2 points, but tt sat 1.2 to 1.5 points
   above ss_cold and ff_hot, and the I and Q drivers differed by 1.2 points at ss_cold,
   where the filter's I and Q amplitudes are 0.111 and 0.136 V peak to peak.
3. The NOR at 0.75 of the first stage and an inverter pair with skewed ratios (Y 1.5/1,
   INJ 3.2/12 um): 49.26 to 50.75% at all three corners. With the input quiet, the skewed
   trip points railed INJ (next entry), so this chain was replaced.

Quiet drivers rail INJ and hold the ring in a latch state
---------------------------------------------------------
Seen in the start-up bench with the skewed chain of attempt 3 above: with the input quiet
all four INJ sat at a rail (VDD at ff_hot), the four injection stacks pushed every even node
the same way, and the ring stayed latched despite the breaker. ring_startup gave no figure
at tt and ss_cold, and the wake case ran at 0.49 GHz at tt. Three DC-coupled copies of the
first stage did no better: their DC gain, of the order of a thousand, rails INJ on
millivolts of offset (11.0 ns at tt, no start at ss_cold).
Fix: the restoring stages are copies of the first stage (X and Y at half size on EN, the
INJ stage full size on EN_LATE), and the INJ stage is coupled from Y through its own
cap_mim_m3_1 and self-biased by its own res_high_po, as the first stage is. With the input
quiet INJ then sits at its own trip point. ring_startup is 8.43 ns (tt), 9.94 ns (ss_cold)
and 7.36 ns (ff_hot) in the driver's own runs, before the band rule changed the codes.

Slow INJ duty settling after EN_LATE
------------------------------------
Seen in the phase bench with the INJ stage's feedback resistor as long as the first
stage's (about 120 kohm): at ss_cold the INJ duty cycle fell from 79% just after EN_LATE
to 48% over about 50 ns, and drift_deg was 2.40 (ss_cold) and 1.13 (tt). The stage
switches rail to rail, so the resistor gets no Miller reduction and the coupling node
settles with about 120 kohm times 120 fF.
Fix: the resistor was cut to about 30 kohm (L = 32 um). drift_deg is now 0.03 (tt),
0.09 (ss_cold) and 0.006 degrees (ff_hot).

INJ duty cycle low at ss_cold with the coupled chain
----------------------------------------------------
Seen in the phase bench: the INJ duty cycle is 49.66 to 50.05% (tt) and 49.90 to 49.94%
(ff_hot), but 46.82 to 47.59% at ss_cold. A narrower regular-Vt footer on the X stage
raises the level at which B is sliced. At 0.5 um it gave 49.4 to 50.1% at ss_cold, but
52.8 to 53.1% (tt) and 54.7 to 55.0% (ff_hot), with phase errors of 4.2 and 6.8 degrees,
so it was withdrawn. A duty loop (a VDD/2 divider, an inverter on INJ averaged by an RC, an
amplifier and an integrating capacitor trimming the Y stage) settled within 0.3 points of
50% at tt and ff_hot in a driver-alone bench, but at ss_cold it slewed for over 40 ns and
overshot to its trim limit. An RC average of INJ itself misreads the duty cycle, because the
stack's gate-drain coupling bends INJ's edges, so any loop must sense INJ through an
inverter.
Status: open, listed as the row inj_duty in signoff/pending.

Extracted core of the first layout does not lock
------------------------------------------------
Seen in the phase bench at tt on the extracted core of the first layout: drift 360 degrees,
error 146 degrees, 3 min 51 s of CPU. Each ring node carried about 98 fF of wiring, 30 fF
of it to its partner, against 6 fF estimated. One long device row per stage had about 20
channel tracks along its whole length, and ring tracks ran round a 233 um square.
Fix: stages redrawn as a p row over an n row, pairs round the centre with the core bus on
rings there (next entry).

Drawn core still too slow for the band
--------------------------------------
Seen in the phase bench at tt on the extracted core of the redrawn layout, run by hand from
the deck that signoff wrote: at code 3 the ring stopped in a latch state after 63 ns (that
layout had no latch breaker yet); at code 0 it locked with a drift of 0.17 degrees, an error
of 10.6 degrees and a split of -21.0 degrees. Each node carried about 45 fF of wiring: the
hop to the next pair with its shield about 14 fF, the route to the partner's cross gate
about 7 fF, the band bank about 5 fF, and about 19 fF inside the stage.
Fix: the core was redrawn compactly and the ring scaled for the drawn load (the next two
entries and Scaled ring does not fit the drawn stage).

Ring nodes carry 48 fF of wiring in the drawn core
--------------------------------------------------
Seen in the flat extraction that ``signoff run signoff/core.toml`` writes, with a net's
wiring taken as the sum of all capacitors on it. Every ring node carried 47.5 to 47.9 fF,
SENSE_EVEN 65.5 fF, SENSE_ODD 60.3 fF and RST 97.4 fF. Removing pieces of the layout showed about
13.5 fF per node in the hop and the next stage's input run, 5.9 fF in the band-bank link,
3.9 fF in the cross-gate jog and 24.6 fF inside the stage. With that load the ring cannot
reach 1.0 GHz at ss_cold within the 5 mA supply limit.
Fix: the core is redrawn compactly. The node devices of each stage stand in columns at the
pair's inner end and the pairs are turned a quarter each about the centre, so the eight
clusters form a small ring and every hop turns one corner. The starving devices lie outboard
on their own nets, each band bank is a row of units beside its cluster, and the breaker sits
at the centre with the sense pull-ups over two of the clusters. Wide node drains keep metal1
over the middle 30% of their contacts only, which takes about 1.4 fF off each node. Each
bank's comb runs on past its last unit by a trimmed length, so that all nodes carry as much
as R7, which has the longest hop. In the same extraction every node now carries 19.01 to
19.06 fF, the INJ nets 11.68 to 11.69 fF, SENSE_EVEN 17.4 fF, SENSE_ODD 16.5 fF and RST
20.1 fF, and the core covers 49,551 um2 instead of 69,761 um2. The extraction holds
capacitance only, so the longer local-interconnect path to the drain contacts (a few ohms
per device) does not show in it. With the scaled ring (next entries) every node carries
20.8 fF, the INJ nets 12.4 fF, SENSE_EVEN 18.1 fF, SENSE_ODD 17.3 fF and RST 21.2 fF, and the
core covers 54,103 um2.

Finger count sets the extracted run's CPU time
----------------------------------------------
Seen: the first layout's extracted phase run (392 MOSFETs, 1338 capacitors) took
3 min 51 s, and 2 min 50 s with its capacitors removed, against 1 min 32 s for the
schematic. Every drawn finger is a device of its own in the extracted netlist.
Fix: 12 um and 9 um fingers for the starving devices and one finger for every driver
device, 276 MOSFETs in all: 2.0 to 2.7 min per run.

Port labels on subcell metal
----------------------------
Seen: LVS refused the core because the ports had no label on a drawn shape of the top cell.
The labels sat on tracks inside subcells.
Fix: each label gets its own small piece of metal in the top cell.

Split global nets in the pair
-----------------------------
Seen in LVS: 177 nets in the layout against 157 in the schematic, and the pfet bodies and
sources of half the stages had no VDD. The two halves of each pair carried separate copies
of the global tracks, and nothing joined them.
Fix: one metal3 riser per global net at the pair's end.

Driver resistor length and terminals
------------------------------------
Seen in LVS: the snake res_high_po drawn as 8 segments of 16 um extracted as 124.75 um
against 128 um, and its ends were unconnected. The generator's segment length does not add
up to the total, and its end contacts stop at local interconnect.
Fix: segments of 16.335 um, and an mcon under the via stack at each end.

Band switches and p-row wells tied only through the substrate
-------------------------------------------------------------
Seen in LVS: the band switches' sources reached VSS only through the substrate, and in the
first draw the p rows' wells were floating. The metal1 ties started at the guard ring's end,
which the ring's own metal1 does not reach.
Fix: each tie runs along the guard ring's side from its middle.

Two-finger driver pfets short VDD to EN_B and EN_LATE_B
-------------------------------------------------------
Seen in LVS after the driver devices M3 and M9 were drawn with two fingers. The cause was
not isolated; the gate pick-up of these 0.15 um devices lands over their middle column.
Fix: one finger for every driver device.

MIM clearance and metal3 notches
--------------------------------
Seen in Magic's full DRC: capm.11 errors next to band units and the driver's coupling cap
(a MIM cap must keep 1.34 um from unrelated metal3), and metal3 spacing errors between via2
pads on adjacent tracks.
Fix: band units at a wider pitch with the bit lines on metal2 stubs and metal3 risers at
least 3 um from the caps, and 0.38 um risers on a 0.7 um track pitch.

Plate probe cannot be resolved in the extracted core
----------------------------------------------------
Seen in the phase bench at tt on the extracted core: ngspice stopped at the operating point
with a singular matrix at xdut.xcore.xband0.p2a. LVS names only the bit-0 plate (as
xband0_p0), because the units within a bit group are interchangeable; labels on the plate
nets in the top cell did not help.
Fix: the bit-0 plate of every bank is a port of amalock_bandcap (P0), and the core names
them PLATE0 to PLATE7, so the schematic and the extracted core share the name. The ring's
FIRE and the drivers' self-bias node A are ports for the same reason (FIRE, A0 to A6). The
phase bench shows bank 0's bit-0 plate, which is off at even codes.

Split sweep outside signoff disagrees with the phase bench
---------------------------------------------------------
Seen when a sweep of the full chain's even/odd split against the band code, written like
the band sweep (its own model header, the phase deck, the code forced by .param), gave
+6.69 degrees of split at tt, code 2, against +3.06 degrees from the phase bench under
signoff at the same code. The sweep's .spiceinit set only one thread, while signoff runs
every deck in ngspice's compatibility mode for the kit (ngbehavior=hsa); the driver's INJ
duty of 39% in the first review came from the same omission (44% with the mode set). With
the mode set the sweep still gave +8.13 against +3.06 degrees (error 4.75 against 2.18), with
the same supply current (4.18 mA), the same model files and the same code. The cause was
found later, while the crossed-corner runner was compared with signoff: the sweep's deck read
a cell from build/netlist before spice/amalock.spice, so ngspice resolved the relative
include of amalock_core.spice to build/netlist/amalock_core.spice, the core without its
wiring estimate. Run that way, the runner reproduced the sweep's 4.75 degrees and +8.13
degrees exactly.
Fix: the band sweep now sets the mode too, and its rerun gave the same codes, with
frequencies within 0.2% of the earlier run. The split sweep was withdrawn, so the split
against the code is not recorded; the split at each corner's code comes from the phase
bench (row even_odd_split). The crossed-corner runner inlines every include.

Ring left dead by a short EN-low pulse
--------------------------------------
Found in the review of the changed design: with EN low for 3 to 8 ns at tt, the drivers'
INJ fell at once while the injection bias stayed on for 6 ns, and the 0.42 um clamps took
over 10 ns to pull 1.3 pF of starving gates off; the ring latched and stayed latched.
Fix: EN_LATE and the injection enable are NOR gates of EN_B and their delayed signals, so
they fall with EN, and the bias clamps are 4 um wide. The review's own trial of this fix
recovered a 4 ns pulse but not a 6 ns one. With the latch breaker, the pulse bench (EN low
for 3 ns and for 10 ns from 30 ns, row wakeup_pulse) wakes within 8.6 to 16.2 ns at the
three corners, so no minimum EN-low time is needed.

Band code at tt
---------------
Seen in the phase bench at tt after the buffer change: code 2 gave an error of 1.96 degrees
with an even/odd split of -3.2 degrees, because the extra buffer load slowed the ring below
1.0 GHz. Code 1 gives 0.91 degrees with a split of -0.95 degrees.
Fix: tt took code 1. After the ring was made faster, the sweep and the full chain give tt
code 3, ss_cold code 1 and ff_hot code 7 (doc/band_sweep.rst). With the latch breaker they
are tt 3, ss_cold 0 and ff_hot 6.

Ring bias mirrors held the headers at the rails
-----------------------------------------------
Seen in the start-up bench at ss_cold with the ring 1.35 times wider and 25 fF on the
breaker's nets: EN to ring release took 8.6 ns (7.1 ns before the ring grew), and the latch
states started after 11.9 ns against 10 ns. An operating point of the bias cell alone at tt
showed why: the mirror from NBIAS (MN2) overpowered the ring's pfet diode (MP2) and held
PBIAS_RING at 0.09 V, and the three-times mirror held NBIAS_RING at 1.43 V, so the ring's
headers and footers were switches, while the two branches took 0.43 mA. Release was the
time for MN2 to pull 2.7 pF of header gates down (3.5 ns at ss_cold).
Fix: the headers and footers are switched by EN directly (MN2 with EN on its gate, W = 10,
and MP3 with EN_B, W = 8), with MC2 and MC3 still turning the ring off. Release now takes
1.7 ns and the latch states start after 5.0 ns at ss_cold, and the chain draws 4.39 mA at tt
(schematic, hand runs with 20 fF of estimated wiring per node and 25 fF on the breaker's nets).

Scaled ring does not fit the drawn stage
----------------------------------------
Seen in signoff/core.toml after the drawn sizes were set to the scaled ring: starving devices
1.33 times wider, band units of 2.25 um and a 4/3 INJ stage broke the compact layout (metal2
and metal3 spacing at the stage's outer end and along the bias lines, MIM bottom plates within
1.2 um of metal3 in the banks, and the driver's outer end under the signal rings).
Fix: the starving devices keep their widths (ring alone with the drawn wiring, code 0 at
ss_cold falls from 0.966 to 0.94 GHz), the band units are 2.05 um, the largest that passes in
the drawn bank, only the INJ stage's M16 and M17 grow by 4/3, and the outer rings move 5 um
out. Starving devices of 0.15, 0.18 and 0.2 um length, which would have bought the speed
back at the same width, also broke metal3 spacing at the stage's outer end. The band range
f(0)/f(7) is short of 1.1 times the code-0 spread at ff_hot (signoff/pending).

Weaker cross pairs lose lock at ss_cold
---------------------------------------
Tried to win back speed at ss_cold, where code 0 runs about 5% slow: cross pairs at a ninth
of the main inverters instead of a sixth (drawn and extracted, DRC and LVS clean). On the
extracted core the ring runs about 3% faster, but at ss_cold the chain slipped a cycle
(drift 360 degrees) with one breaker firing, and the error rose to 3.17 degrees at tt and
3.34 degrees at ff_hot because their codes no longer centre the ring.
Status: not taken; the cross pairs stay at a sixth.

Smaller band switches do not speed up code 0
--------------------------------------------
Tried: band switches of 0.5 um instead of 1 um, to take the off units' junctions off the
node. Ring alone with the drawn wiring, code 0 at ss_cold ran 0.947 GHz, no faster than with
1 um switches (0.94 GHz), and the smaller switch put its via2 within 0.1 um of the MIM cap.
Status: not taken.

Output duty cycle at ss_cold on the extracted core
--------------------------------------------------
Seen in the phase bench at ss_cold on the extracted core: the odd outputs reached only
46.54% against 47%, with a phase error of 2.88 degrees. A lower trip point in the output
buffer's first inverter (M1N of 1.0 and 1.1 um instead of 0.84 um) lifted the duty cycle to
47.9 and 48.7% but moved the even and odd rising edges apart, and the error rose to 3.04 and
3.11 degrees.
Fix: the second inverter's pull-up is 5.5 um instead of 4 um. It moves every rising edge by
the same amount, so the duty cycle rises to 48.9% at ss_cold while the error stays at
2.90 degrees (49.0% and 1.90 degrees at tt, 49.2% and 2.36 degrees at ff_hot, extracted core,
hand runs with signoff sim).

Coarser time steps abort runs at their last step
------------------------------------------------
Tried, to cut the run time of the full-chain benches: ``.options klu`` and a 10 ps step limit
instead of 5 ps. At tt the phase bench gave the same figures with KLU (93 s against 78 s of
CPU, alone) and moved the fitted phases by only 0.02 degrees with the 10 ps limit (error
1.878 against 1.897 degrees, split 3.364 against 3.399 degrees, hand runs of the CI deck),
at about 60% of the run time. But two wake-up runs stopped at 80 ns with "Timestep too
small" after writing every sample, and ngspice marked them aborted: ss_cold at EN offset
0.875 ns with KLU, and ff_hot at EN offset 0.625 ns with the 10 ps limit alone (signoff sim
on the extracted core). The second deck ran clean with a 5 ps limit, with 9.7 ps and with a
stop time of 80.001 ns, so the abort depends on where the last steps fall, and about one run
in thirty hit it. The 5 ps limit had run every CI deck without an abort.
Fix: the benches keep the default solver and the 5 ps limit. CI takes longer than its
30-minute aim as a result (README, Results).

Enable buffers too weak at ss_cold
----------------------------------
Seen in a hand-run copy of the wake-up bench at ss_cold (EN offset 0.875 ns, extracted core)
that wrote the bias cell's enables: EN_LATE reached half supply 10.3 ns after EN and EN_INJ
28.1 ns after EN, and the injection bias reached 90% of the supply 35.7 ns after EN, where the
plan allows about 2 ns for the bias and 3 ns for the drivers. The chain locked only once the
injection bias was up (wake-up 36.0 ns). The delay resistors were not the cause: with R2 at a
third of its length EN_LATE came only 2.3 ns earlier. The enables were driven by minimum
inverters and NORs. EN_B (1 um nfet) took 2.5 ns to fall into the driver headers and reset
gates, EN_LATE rose over 6 ns through 2 um series pfets, EN_LATE_B (0.5 um nfet, about 50 um
of INJ-stage header and footer gates) fell over 8 ns, and the injection bias passed through
1 um transmission gates.
Fix: the EN_B inverter is 8/4 um, the NOR pfets 6 um and nfets 1.5 um, the EN_LATE_B inverter
8/4 um, and the injection-enable NOR 4/1 um and its inverter 4/2 um. The delay resistors and
capacitors keep their values. At ss_cold EN_LATE now comes 6.2 ns after EN. With 4 um
injection-bias gates as well, the wake-up over the eight EN offsets fell from 35.0 to 58.7 ns
to 29.6 to 29.7 ns, with one offset (0.75 ns) at 47.0 ns, and at tt from 22.9 to 23.1 ns to
16.2 ns at seven offsets and 28.2 ns at one. These are signoff sim runs on the extracted core
with the 10 ps step limit of the entry above. The 4 um gates were then taken back to 1 um
(next entry). The driver start-up at ss_cold grew from 5.7 to 8.6 ns (limit 10 ns), because
the drivers' shorting gates now open before their bias has settled.
Status: the wake-up row is still missed at ss_cold. What remains is the injection drivers'
own settling: after EN_LATE the first stage's output (B) drifts by about 80 mV over 15 ns
while its feedback resistor recharges the input, the restoring stages carry that drift into
INJ's duty cycle, and the INJ stage's input, held at ground until EN_LATE, settles last. The
INJ duty cycle, and with it the phase of the even outputs, settles about 35 ns after EN.

Injection turn-on kicks the ring into its latch state
-----------------------------------------------------
Seen in the pulse bench at tt after the enable buffers were resized, with 4 um injection-bias
gates (signoff sim, extracted core): about 1 ns after the injection bias came up at 17.4 ns,
the ring fell into its even-low latch state. INJ kept switching and wiggled the even nodes by
about 0.3 V, so the latch breaker took until 30 ns to fire, and PH0 had no edge for 24 ns. A
2 ns EN-low pulse at ss_cold did the same after EN returned: EN_LATE fell only to 0.69 V,
EN_INJ never fell, and PH0 had no edge for 25.8 ns. The CI run on 0f44007 shows the same
kind of gap, 14 ns after the 3 ns pulse at tt.
Attempts, each in the pulse bench (3 and 10 ns, plus 2 ns at ss_cold) and the wake-up bench at
the worst EN offsets:

1. EN_INJ gated by EN_LATE_B instead of EN_B, so that injection can never come before the
   drivers are released: the 2 ns pulse at ss_cold still left PH0 dead for 25.8 ns.
2. Pull-ups on the delay nodes ED and EJ while EN is low, so that every EN-low pulse restarts
   the whole sequence: the 2 ns case at ss_cold stayed alive (26.6 ns), but at tt the restart
   after the 10 ns pulse fell into the latch again (PH0 dead for 14.2 ns, re-wake 29.4 ns), so
   these were taken out.
3. The injection-bias gates back at 1 um, so that the injection strength ramps up over a
   few nanoseconds: at tt the ring no longer fell into the latch (wake-up 16.3 ns at the
   offset that gave 28.2 ns, re-wake 19.1 ns after 3 and 10 ns pulses), and the re-wake is
   27.9 and 27.6 ns at ss_cold and 13.4 and 13.9 ns at ff_hot.
4. Sense pull-ups of the breaker at 3 um instead of 6 um, drawn and extracted (signoff sim,
   with the band rule of Phase error at 1.98 V and -40 C). With 6 um SENSE_ODD rose at only
   0.13 V/ns into its 17 fF of wiring while INJ wiggled the sensed nodes, so at ff_hot
   (code 6) after the 10 ns pulse the ring sat in its latch for 8 ns, fired, and fell back
   into it for another 8 ns (re-wake 28.3 ns). With 3 um the breaker fired 4.5 ns after the
   latch formed and that re-wake fell to 13.9 ns, but after the 3 ns pulse it rose from 13.7
   to 17.6 ns (two latches, the second of the opposite kind), and at ss_cold the wake-up grew
   to 51.7 ns at the 0.75 ns offset and 38.1 ns at 0.875 ns (47.0 and 29.7 ns with 6 um),
   where the breaker took 10.4 ns to fire. Each firing restarts the ring while the injection
   still kicks it back into a latch, so a faster breaker does not remove the kick.

Hand-run copies of the wake-up bench at ss_cold (extracted core, with the enables, the
injection bias, INJ0, INJ2 and the breaker's nets written) then showed where the kick comes
from. After EN_LATE the INJ nets sit above half supply for 60 to 82% of each period, and they
come back to 50% only about 31 ns after EN. The injection bias comes up 18 to 23 ns after EN,
while INJ0 and INJ2 are high about 72% of the time, so the injection nfets pull every even
node low for most of each period. At the 0.75 ns offset the ring fell into its even-low latch
about 3 ns after the injection bias began to rise, and the breaker fired 22 ns after that. At
the other offsets the wake-up of 29.6 ns is set by the settling of the INJ duty cycle.

5. A faster first stage and a later injection enable. The first stage's feedback resistor R1
   at 32 um instead of 128 um (about 30 kohm, as the INJ stage's R2) brings the INJ duty
   cycle back to 50% about 8 ns sooner, and the second delay resistor of the bias cell (R3)
   at 60 um instead of 45 um holds the injection off until then. Drawn and extracted (core
   sign-off clean), signoff sim gave a wake-up of 25.8 to 28.8 ns at all eight EN offsets at
   ss_cold, re-wakes of 22.3 and 22.8 ns after the 3 and 10 ns pulses there, and phase errors
   of 1.79 (tt), 2.93 (ss_cold) and 1.29 degrees (ff_hot, code 6), with no breaker firing at
   tt, 1.98 V and -40 C. But the INJ duty cycle at ss_cold fell from 49.15 to 49.29% to 48.80
   to 48.96%, below the 49% of the inj_duty row, while tt (50.78 to 50.96%) and ff_hot
   (50.50 to 50.64%) did not move. A hand run with R1 at 64 um gave the same 48.80 to 48.92%
   (wake-up 27.6 and 28.7 ns at the 0 and 0.75 ns offsets). The INJ duty cycle then spans
   48.8 to 51.0% over the corners, more than the row's 2% window, so no re-centring of the
   INJ stage can recover it.

Fix: attempts 1 and 3. Attempts 4 and 5 were not taken. Status: open. After a 2 ns pulse at
ss_cold PH0 still has no edge for 25.0 ns (re-wake 26.7 ns), and at ss_cold the offset of
0.75 ns still slips (47.0 ns). The kick comes from the INJ duty cycle, which is still off 50%
when the injection comes on. Attempt 5 shows that settling the drivers sooner and enabling the
injection after them meets the wake-up row, and that the first stage must settle sooner
without losing INJ duty cycle at ss_cold.

Phase error at 1.98 V and -40 C
-------------------------------
Seen in the CI runs on 7a06405 and 89cd422 (extracted core): at typical process, 1.98 V and
-40 C the phase error was 3.11 degrees against 3, with an even/odd split over +6 degrees. The
rule gave code 5, at which the ring alone runs 1.9% below f_set. The chain's split is not
zero at the centre frequency. It is about +3 degrees with the core running free within 1% of
the input (tt, code 2, Real-number model), and it falls only as the ring runs slower, so a
code chosen to put the ring alone at f_set leaves the even outputs leading.
Attempt, the phase bench at that condition with the code forced (signoff sim, extracted
core): code 4 gave 5.35 degrees (split +10.5) and code 6 1.26 degrees (split +2.4), and the
chain held lock at both.
Fix: the rule now aims the ring alone at 0.94 GHz (Ring-alone band sweep, Choosing the code).
With the new codes, signoff sim on the extracted core gave 1.12 degrees at 1.98 V and 85 C
(code 3), 1.48 degrees at 1.62 V and -40 C (code 2) and 1.21 degrees at ff_hot (code 6,
against 2.36 at code 5), with splits of +1.96, -2.68 and +2.33 degrees. Every condition now
runs the ring alone more than 4% below f_set, which the band's window does not allow
(signoff/pending). At code 6 the phase run at 1.98 V and -40 C recorded one firing of the
latch breaker: the ring fell into its latch when the injection came on (Injection turn-on kicks the ring into its latch state).
