# Resistors placed too close to an npn13G2

Two spacing rules between an rppd and an npn13G2 were missed on the first placements.

In nbc_div4_bias the degeneration resistor stood 1.5 um right of the transistor's centre line
plus its half width, and the deck reported Sal.d (SalBlock to unrelated Activ, 0.20 um) and
npnG2.d2 (SalBlock to TRANS, 0.90 um). In nbc_div4_buf the loads sat 1.4 um above the pair,
which added npnG2.d1 (GatPoly to TRANS, 0.90 um), EXTB.c (EXTBlock to pSD, 0.31 um), TGO.a and
Cnt.e at the resistor heads.

Fix: the resistor body, with its contact heads, must keep clear of the npn13G2's pSD outline
(6.7 x 7.1 um for Nx=1, centred 0.225 um above the emitter). The bias resistor moved 0.5 um
right, the loads 1.5 um up, and both cells are clean. The npn13G2's TRANS extends 2.45 um
either side and 2.43 um below and 2.88 um above the emitter centre, which sets the 0.9 um
rules.
