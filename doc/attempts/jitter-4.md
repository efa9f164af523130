# Jitter, attempt 4: filter pole back at 100 kHz for start-up

Change: the topology of attempt 3 (tail, latch and fine outputs on filtered gate lines, MOS on the
core line), with the three filter resistors back at 272 k (l 100 um) and 5.4 pF, so the pole
sits near 100 kHz at tt. With 1.09 M the outputs needed about 100 us at slow and -40 C to come
within 1 %, and with 272 k they are within 0.1 % at 30 us.

Figure: code noise 0.226 codes rms, jitter estimate 9.32 ps (ring 5.62, code noise 6.25, TDC 3.32,
sigma-delta 2.27 ps), runs/dco/r2/a4/. Estimate from the ring's ISF and .noise and the latch
line's .noise at slow, with the model's loop response. This is the design as it stands: the
12 ps limit is met and the 8 ps stretch is not.

What is left on the latch line is its floor above 1 MHz, the channel noise of MOL (178 uA, gm
0.72 mS) and MNS2 (124 uA, gm 0.33 mS) and the thermal noise of the 6.4 k reference resistor.
Longer MNS1 and MNS2 took it from 0.224 to 0.191 codes but moved the latch reference by 0.2 V,
which would need a new temperature trim (runs/dco/r2/nz/, g1 to g6). The stretch needs that
floor halved, by source degeneration of the output mirrors and their core devices or by a larger
latch reference current with a larger DAC unit.
