# clk_i late after the start at slow

At slow the extracted divider missed divider_high and divides. At the DCO's fastest codes (3.80
and 3.81 GHz) clk_i gave its first judged rising edge 2.41 ring periods into the window, while
every later period of clk_i, clk_q and fb was right. We ran the fastest code for 100 ring periods
with the inner nodes saved (extracted layout, build/analysis/slow_top2, and tt at 3.80 GHz in
build/analysis/tt_mid; fast in fast_base and, with the shorter shift, slow_shift and fast_shift).

The ring is not the cause. Its differential amplitude is 0.220 V in its first period after the
kick and 0.224 V settled, and the CML I toggles every two ring periods from the first one on, as
does the differential input of the I converter. What fails is the first low pulse of clk_i. Its
converter's first stage output (db) swings only from 0.22 to 0.82 V at slow, against 0.09 to
1.17 V at tt, and the first pulse after the start from the operating point falls 40 mV short of
that, so the inverters behind it give a runt (0.72 V, above vdd/2). Every period from the next
one on is right, 97 periods in the long run.

Cause: the level shift puts the gates of the converter's NMOS pair too low at slow. The CML
levels follow vcc, which is 125 mV lower there, and the 7.5 kohm shift takes the gates to a mean
of 0.51 V (0.74 V at tt, 0.97 V at fast). The pair's tail node then sits at 38 mV, so the tail
NMOS is deep in triode, the pair is starved, and the converter takes 304 ps from its input
crossing to clk_i rising (198 ps at tt), more than the 262 ps ring period. The late edge is only
the visible part of a converter that has little margin at slow.

| Corner, code | Gate mean | Tail node | db swing | Gate crossing to clk_i |
|---|---|---|---|---|
| slow, band 0 fine 255 (3.81 GHz) | 0.51 V | 38 mV | 0.22 to 0.82 V | 304 ps |
| slow, shift shortened to 10.5 um | 0.73 V | 115 mV | 0.08 to 1.09 V | 242 ps |
| tt, band 4 fine 144 (3.80 GHz) | 0.74 V | not saved | 0.09 to 1.17 V | 198 ps |
| fast, band 6 fine 141 (4.41 GHz) | 0.97 V | 335 mV | 0.29 to 1.21 V | 172 ps |
| fast, shift shortened to 10.5 um | 1.14 V | 453 mV | 0.42 to 1.14 V | 172 ps |

Fix (open, in nbc_div4_conv): shorten the two shift resistors from 14.46 um to about 10.5 um
(7.5 to 5.5 kohm), in the schematic and the layout together. On the extracted netlist with only
those two lengths changed by hand, the div4 bench gave 2.024 to 3.812 GHz at slow and 2.171 to
4.410 GHz at fast, every point right (doc/attempts/divides-1.md). The higher gates at fast leave
the pair's drains 0.42 V low, which still divides at 4.41 GHz. The divider bench at slow gave 3.815 GHz
on the same copy (doc/attempts/divider_high-1.md), with the TSPC's first edge 14.24 ring periods
in, nearer the mode line's rise at 16. The bypass capacitors, the lv device voltages, the mode
timing and the I/Q skew need a check with the new shift, and the same starved tail may
be why the converters add about 4 ps of skew at slow and under 0.5 ps at tt
(div4-iq-skew-slow.md).
