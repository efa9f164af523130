# Q late from unequal latch loads

The first TFF1 gave clk_q 4.2 ps later than a quarter cycle after clk_i at 1.6 GHz (tt, nominal,
schematic). The slave output Q drives the feedback buffer, whose pair is always on and shows its
full diffusion capacitance. The master output I drives the slave track pair, which is off while
I switches. Q therefore carried more load.

Fix: in the schematic, 4 fF of MIM on each side of I brought the skew to -0.2 ps. In the drawn
divider the wiring of i and in is 0.7 and 1.2 fF heavier than that of q and qn, and with the MIM
added I became too heavy (layout-iq-balance-wiring.md), so the drawn wiring alone is now the
balance. The extracted CML outputs read -0.4 ps at tt, slow and fast. The schematic with its
estimated wire loads lacks that difference and reads Q early.
