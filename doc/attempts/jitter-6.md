# Jitter, attempt 6: larger filter resistors at 5.4 pF

Change: the three rhigh filter resistors RFA, RFB and RFN 1.5, 2, 3, 4 and 16 times as long
(150 to 1600 um at 0.5 um), the caps kept at 5.4 pF.

Figure: at 2 and 3 times the bias lines in mode 0 read 15.43 and 14.20 ps through the slow loop,
17.4 and 16.3 ps in all with the other parts of the run before (runs-s34/h-t10, h-t11; schematic,
model estimate). At 1.5, 4 and 16 times the ring decks found no operating point at slow: the
ring's reference run at 1.5 and 16 times (runs-s34/h-t12, h-t2) and a sense run of the bias-line
gains at 4 times (runs-s34/h-t1) stopped on "Timestep too small" after gmin and source stepping.

Not adopted: the longer filter time constant loses start-up with slow supply ramps, where the
fixed timer releases the fast charge before the supplies are up and the filtered lines then lag
their cores. With a 10 us ramp at fast-hot-low ib_tail came within 1 % only 2.1 us after the ramp
at 1.5 times, and ib_fine was 1.5 % low 2 us after it at 2 times; with a 30 us ramp at slow-cold
ib_latch was 1.1 % high at 2 times (start-up bench, runs-s34/su-t10, su-t11, su-t12). The present
filter comes within 1 % 0.6 us after the same ramps.
