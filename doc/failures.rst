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
Fix: the ring pull-ups are pfet_01v8_lvt (L = 0.35 um) and the starving devices use
L = 0.25 um. Code 0 then spans 0.99 GHz (ss_cold) to 1.30 GHz (ff_hot), 1.31:1, and the
band moves each corner by 1.3 to 1.7 times. With the reference current the ring needs,
the starving devices end up close to fully on, so the spread is set by the low-Vt pull-ups
rather than by the starving current. The starving devices still gate the ring in power-down.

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
Seen in the start-up bench at tt (input quiet) and in the phase bench at ss_cold (clock
running): after EN_LATE, all four INJ nets sit at the same level while the drivers' bias is
still settling, the enabled injection stacks pull the four even nodes the same way, and the
ring settles in a latch state (even nodes all high or all low) and stays there. With the
cross-coupled pairs at a fifth of the main inverters, both latch states are stable.
Attempts, each a ring-alone run from the preset even-low state at the three corners:

1. Cross pairs at half of the main inverters: stays latched at every corner.
2. Cross pairs equal to the main inverters: starts at every corner, but code 0 runs at
   0.65 GHz at tt and 0.57 GHz at ss_cold, below the band.
3. Cross pairs with a strong nfet (3 um, equal to the main nfet) and a weak pfet: starts at tt
   and ss_cold, stays latched at ff_hot, and code 0 runs at 0.75 GHz at ss_cold.

Status: open. The cross pairs need about the main inverters' strength, and the ring then
needs about 1.6 times its present speed, which means less load per node or more current.
The rows ring_startup, and at ss_cold the phase, lock and wake-up rows, are listed as unmet.

Band code at tt
---------------
Seen in the phase bench at tt after the buffer change: code 2 gave an error of 1.96 degrees
with an even/odd split of -3.2 degrees, because the extra buffer load slowed the ring below
1.0 GHz. Code 1 gives 0.91 degrees with a split of -0.95 degrees.
Fix: tt takes code 1 in spice/band_table.spice.
