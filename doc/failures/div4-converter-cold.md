# Converters too slow at slow-cold

At slow-cold (slow models at -40 C, supplies 1.14 and 2.375 V) the extracted divider with
nbc_bias gave no clk_i or clk_q edge at 3.905 and 3.956 GHz, while fb divided and 3.158 GHz was
right. We ran the range between with `bench/divider.py --block div4 --corner slow-cold --targets`
on the same extraction (build/cross/slow-cold-a and -b):

| Ring | clk_i | clk_q |
|---|---|---|
| 3.263 GHz | right | right |
| 3.369 GHz | right | right (worst +0.096 ring period) |
| 3.429 GHz | right | first rising edge 2.76 ring periods into the window |
| 3.628 GHz | stops after a few periods | no edge |
| 3.804 GHz | no edge | no edge |

So the highest correct point was 3.369 GHz, below the 3.8 GHz of divider_high.

The CML side was not the cause. TFF1's i toggled every two ring periods, and the converter's
gates carried 0.15 V a side around a mean of 0.76 V with the tail node at 0.25 V, so the coupling
and its bias were where they should be (build/cross/diag, 3.905 GHz). The converter's first stage
was. Its tail is mirrored from ib_conv, which nbc_bias makes constant-gm, so it falls to about
74 uA at -40 C and the tail to 0.15 mA. The mirror output db then swung only from 0.27 to 0.81 V at
1.95 GHz (0.19 to 1.10 V in the fb converter at 0.98 GHz), and the first inverter, whose PMOS
(4/0.26 um) is much stronger than its NMOS (1/0.13 um), never pulled o1 below 0.53 V, so yb stayed
low and clk_i stayed high.

We tried four changes on the extracted netlist by hand before drawing any (build/cross/var,
slow-cold, 3.474, 3.804 and 3.940 GHz):

| Change | Highest right | Worst late edge there |
|---|---|---|
| tail 1.5 times (24 um) | 3.804 GHz, clk_q late at 3.940 | +0.074 |
| first inverter NMOS 2/0.13 um | 3.474 GHz | +0.030 |
| tail 2 times (ib_conv diode halved) | 3.940 GHz | +0.205 |
| tail 2 times and NMOS 2/0.13 um | 3.940 GHz | +0.032 |

Fix: the ib_conv diode in nbc_div4_bias is 4/1 um (two 2 um fingers) instead of 8/1 um, so each
converter tail is 4:1 of it (0.4 mA at tt), and the first inverter's NMOS is 2/0.13 um. Both are
drawn, DRC and LVS clean. On the new extraction the slow-cold crossing divides from 2.012 GHz to
the DCO's fastest code at 3.956 GHz (build/crossings/div4-slow-cold). The three tails take
0.6 mA more from vdd, about 0.7 mW.
