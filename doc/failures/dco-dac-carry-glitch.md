# Fine DAC major carry pulled the latch reference for 10 ns

A step of the fine code from 127 to 128 at slow, band 3, with the code lines through 200 ohm and
50 ps edges, moved the latch reference line by about 60 codes 2 to 4 ns after the step, and it
was still 6 to 8 codes off 8 to 10 ns after it, with the old bias and with the filtered one. The
loop sits near fine 128 and changes the code once every 10 ns, so it meets this disturbance every
time the code crosses the carry.

Cause: each DAC segment is a current source with one switch to the sink. While a segment is off
its source pulls its own node down to 0 V. When the 64-unit segment closes, the sink cascode
recharges that node to about 0.33 V with current taken from the latch reference, and the node
capacitance of 64 long unit sources makes that a large charge.

## The ring after a step

bench/dco_step.py steps the code 2 ns into a run (code lines as above) and compares the ring
with runs held at the old and the new code from the same start, so the ring's own start-up drops
out. The design review asks that a step of ±8 codes leave at most 5 % of the step 10 ns after it.
Schematic, at the band of 3.2 GHz (band 10 at tt, 3 at slow, 19 at fast), the present DAC
(runs in build/step/old_CORNER/):

| Step | Off 2 to 4 ns after, codes (tt / slow / fast) | Left 10 ns after, % of the step |
|---|---|---|
| 120 to 128 | +25.5 / +34.1 / +21.3 | -24.4 / -38.7 / -16.8 |
| 128 to 120 | +29.7 / +45.8 / +20.5 | -23.6 / -9.1 / -30.1 |
| 127 to 128 | +26.5 / +36.5 / +21.6 | -29.7 / -158 / +38.9 |
| 128 to 127 | +33.6 / +49.6 / +24.3 | -39.6 / +87.6 / -92.6 |

So the ±8 test of the design review fails at every corner.

## Fix

Each segment now conducts all the time and is steered between the sink and a dump node that a
follower and a two-stage amplifier hold at the sink's level, so a change moves current between
two nodes at the same voltage and no segment node is recharged from the latch reference. The
thermometer decode went, and the eight bits drive binary segments through drivers that close the
new switch before opening the old one. One unit always flows into the sink and 16 into the dump,
because an earlier trial with every segment in the dump at fine 0 left the sink floating and
without an operating point at slow.

Toggling across the carries every 10 ns at tt, band 10 (runs in runs-int/tog-tt and exp*/), as a
share of one code's phase in a reference period:

| DAC | 63/64 | 127/128 | 191/192 |
|---|---|---|---|
| Switched, as before | +2203 % | +2347 % | +2518 % |
| Steered | +17.0 % | -0.2 % | -18.2 % |
| Steered, bits 0 to 3 on 0.15/0.13 um switches | +7.8 % | | -17.6 % |
| Steered, 0.3 pF on sink and dump | +2.5 % | -1.5 % | -1.3 % |
| The same with small switches | -4.0 % | | -8.0 % |
| The same with a five times stronger second stage | -1.3 % | -6.9 % | -4.7 % |

The steered DAC still put the switch gates' charge into the sink and the dump at every change.
How that charge split between them followed their impedances, which change with the code (the
sink carries 65 units at 63 and 193 at 191, the dump the rest), so the charge of a change and of
its return no longer cancelled and the excess took opposite signs at 63 and 191. Equal
capacitors, large against the switches, make the split the same at every code. The stronger
second stage recovered faster from a 128-unit step (0.12 V against 0.29 V of dump error) but
kicked more at the carries, so it was left out.

The amplifier was first drawn with long devices (pair 2/1 um, mirrors 0.5/4 um). At slow and
105 C its tail PMOS then left saturation at 1.14 V, and a DC sweep held the dump 4.5 mV above the
sink at fine 0 and 48 mV at fine 255. Wide, short devices (pair 8/1 um, mirrors 4/1 um) hold it
within 0.9 mV at every corner and code, and the toggles then read +5.2, +4.9 and +2.7 % at tt and
+4.4, +2.4 and +0.7 % at slow (runs-int/w2-CORNER-LOW).

With that DAC the ±8 step leaves -1.87 and -2.16 % of the step 10 ns after it at tt, -0.90 and
-1.21 % at slow and +0.04 and +0.29 % at fast (runs-int/step2-CORNER).
