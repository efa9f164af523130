# Q late from unequal latch loads

The first TFF1 gave clk_q 4.2 ps later than a quarter cycle after clk_i at 1.6 GHz (tt, nominal).
The slave output Q drives the feedback buffer, whose pair is always on and shows its full
diffusion capacitance. The master output I drives the slave track pair, which is off while I
switches. Q therefore carried more load.

Fix: 4 fF of wire load on each side of I (`nbc_div4_load`). The skew is now -0.2 ps at 1.6 GHz.
The balance is fixed capacitance against a bias-dependent one, so it should be checked again at
the slow and fast corners and with mismatch.
