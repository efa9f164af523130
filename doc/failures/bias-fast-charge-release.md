# Fast-charge release kicked the bias lines

The first fast charge drove complementary switches from a two-inverter chain on the timer node.
At the fast-passives-slow crossing (ff models, -40 C, wcs passives) the release pulled ib_cml and
ib_conv 1.0 % low for about 5 ns, on the unfiltered core line. The inverter edge of 20 to 50 ns
coupled the switches' gate charge into pgA, which at that point carries only the core's own few
hundred fF. The printed figures of that run are in runs/bias/sweep.log.

A second try drove the PMOS switches from the timer ramp itself and the NMOS switches from a slow
fc. The PMOS switches then opened early, and at slow-passives-fast (ss models, 105 C, bcs
passives) the NMOS switch on the nsub line was left alone. With its source on nsub and its body at
vss it had little gate drive left, so nsubf lagged. ib_latch was still 1.8 % high at the release
and 1 % off until 3.0 us (runs/bias/sweep2.log).

Fix: fc falls through a weak NMOS (0.5 um by 10 um) into 0.2 pF, and fcb rises through a weak
PMOS into its own 0.2 pF once fc is low, so both switch gates move in about 0.3 us and the PMOS
switches stay on until the release. The release now moves ib_latch by at most 0.32 % and the
other outputs by at most 0.14 % at the corners and crossings (runs/bias/sweep4.log).
