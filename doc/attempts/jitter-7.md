# Jitter, attempt 7: twice the resistance and twice the capacitance

Change: 544 k of rhigh (200 um) into two 5.4 pF cmim squares on each of the three gate filters, a
pole near 27 kHz at tt.

Figure: the bias lines in mode 0 read 12.73 ps through the slow loop, about 15.1 ps in all with the
other parts of the run before (runs-s34/h-t5; schematic, model estimate).

Not adopted: start-up. At slow the outputs came within 1 % only 2.34 us after a 1 us supply ramp
(against 2 us), with the fast charge released at 3.43 us, and ib_latch moved 2.8 % from half a
microsecond before the release on. With a 10 us ramp at fast-hot-low ib_latch was 1.5 % high 2 us
after the ramp, and with a 30 us ramp at slow-cold 17 % high (start-up bench, runs-s34/v-startup/).
