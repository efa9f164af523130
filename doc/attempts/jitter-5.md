# Jitter, attempt 5: more filter capacitance at 272 k

Before: 20.47 ps rms at slow in mode 0, of which the bias lines 18.82 ps, with 272 k of rhigh into
5.4 pF on each gate filter (signoff sim of the model bench at slow, runs-s34/model-slow-base).

Change: the three filter caps CFA, CFB and CFN at 2.25, 4 and 8 times 5.4 pF (cmim squares of 90,
120 and 170 um), the resistors kept, so the pole moves from about 108 kHz to 48, 27 and 13 kHz at
tt.

Figure: the bias lines in mode 0 through the slow loop read 13.57, 12.30 and 11.82 ps (.noise of
the lines with the ring held at band 3, fine 128, times their measured gains; runs-s34/h-t8, h-t4
and h-t9). With the ring, TDC and sigma-delta parts of the run before, that is 15.8, 14.7 and
14.3 ps against 12. At four times the leading devices are the latch mirror's output devices MNS2
(7.1 ps alone) and MOL (5.8 ps) and the DAC's reference MREF (4.3 ps); the filter resistors are
down to 2.9 ps. Schematic, model estimate.

Not adopted: with four times the capacitance the fast charge releases before the filtered lines
have settled, because the cores start late with the larger caps on their diode nodes. At tt
ib_latch was 7.7 % high 2 us after a 1 us supply ramp and within 1 % only 11.6 us after it; at
slow 24.4 us (start-up bench at every corner and crossing, runs-s34/startup/). The start-up rule
of 2 us after the supplies would no longer hold.
