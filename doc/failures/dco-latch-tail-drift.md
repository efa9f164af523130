# DCO drift with the small-signal latch coefficient

The first latch tail followed the small-signal rule exactly: 4 x I_B over the rsil replica (which
equals 4VT/R_L per stage) less 2 x I_A over rppd. At tt in band 8, fine 128, the ring ran at
3.42, 3.21 and 2.98 GHz at -40, 27 and 105 C, a drift of 13.8% against the 3% budget.

Cause: the ring swings about 0.25 V, ten times VT, so the latch pair is switched hard and its
conductance does not follow I/4VT. The rsil half of the tail stayed nearly flat, as designed, but
the rppd half was too small to take out enough latch current when hot.

Fix: both halves were scaled up by the same amount of current at 27 C, 6.5 x I_B less 7 x I_A, so
the latch tail at 27 C is unchanged and falls faster with temperature. The drift at fine 128 came
down to the figures in the DCO design note. Feeding the ring input tails from the rsil core
instead (swing in proportion to VT) was tried first and made the drift worse (3.90 to 2.82 GHz),
so the input tails stay on the constant-gm rppd core.
