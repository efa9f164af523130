# TSPC divider nodes beyond the rails

The device-voltage check of the model bench found 1.44 V from drain to source on the clock pmos of
the divider's flop (`xtspc.xflop2.xm2`) at tt, 1.52 V at fast, with the ring driving the dividers
(/work/runs/cmos/before/soa/tt and fast). The CMOS testbench, once it wrote every net of the divider,
showed the same at 700, 800 and 950 MHz and found more: every dynamic node of the flop and both
stack nodes of the next-state gate went past a rail whenever it floated while a neighbour switched.

| Node | Event | Worst at fast, 800 MHz (/work/runs/cmos/exp/base/runs/fast) |
|---|---|---|
| s1 | d rises during clk high, M1 turns off with s1 at vdd and M2 already off | 1.51 V |
| s2 | clk falls with x low, M6 turns off with s2 at vss and M5 already off | -0.22 V |
| qb | y rises while qb holds high in clk low, then the clock edge through M8 | 1.41 V |
| y | d rises during clk high after y has evaluated low, and M5 turns off | -0.17 V |
| x | d falls during clk high while x holds low, and M3 turns off | -0.17 V |
| sp, sn (next-state gate) | the rail device turns off while the inner one is off | 1.43 V, -0.20 V |

The cause is the same in each case. The device that turns off last leaves part of its channel
charge, and its gate overlap couples the rest of its gate swing, on a node that only junctions
hold. On these small nodes that is 10 to 20% of the swing, and at fast (vdd 1.26 V) the margin to
1.32 V is 60 mV.

What did not work (/work/runs/cmos/exp): reversing the stage 2 stack to put the clocked nmos next to y
left its inner node floating low at the falling clock (-0.32 V, v1), and with a dummy against that
the rising clock coupled straight into y, which reached 1.46 V (v12). Extra load of 2 to 6 fF on
every node (v3) halved the excursions but left 1.38 V at fast and cost 60% more current. A
narrower M2 (v11) left x higher, since x then follows y and s2 through the gate of M5.

The fix gives each case its own device. s1 is now driven as the inverse of d (M12), s2 is
precharged with y (M13), qb has a keeper from q (M14, M15), and x and y each have a half-size dummy
with source and drain on the node (M16 gated by s1, M17 gated by d) that takes back the charge of
M3 and M5 as they turn off. The next-state gate has q2 at the rail of its pull-down, a halved rail
pmos and a 5 fF gate capacitor on sp, and a wider nand. The model bench's device-voltage runs now
give 1.297 V at tt and 1.208 V at slow (/work/runs/cmos/soa/tt and slow).

At fast 1.330 V remains in the model bench's runs (/work/runs/cmos/soa/fast) and 1.359 V on the CMOS
testbench (/work/runs/cmos/fast), on M5 between x and an unevaluated y. The rising clock lifts the
floating high y by about 70 mV as M4 turns off, while s2 falling from its precharge pulls the held
low x 40 mV under vss. A single-phase clock has no falling edge at that moment to cancel either, so
the divider's fast corner is still open.
