# Filtered bias lines late at power-up

With the gate filters in place (272 k of rhigh into 5.4 pF on the tail, latch and fine lines),
ib_tail passed half its final current 7.8 us after the supplies started to rise at slow-cold
(ss models, -40 C) and stayed within 1 % of it only from 20.0 us (runs/bias/explore/
base_slow_m40/). The sequencer's start-up step allows 1 us after the start write.

Cause: each filter cap starts at the rail and charges through its 272 k, with a time constant of
1.5 us at tt and about 3 us when slow and cold. Its charging current also flows out of the core's
diode node (pgA, pgB, nsub), so the core itself ran about 15 % low until the caps were charged,
and even the unfiltered ib_cml settled within 1 % only at 9.3 us.

Fix: a fast charge shorts the three filter resistors from the supply ramp until both cores have
run for about 1 to 2 us, then releases them slowly. Every output is now within 1 % by 1.4 to
2.1 us after the start of a 1 us supply ramp at the corners and crossings (DCO and its bias,
Bias start-up and supply).
