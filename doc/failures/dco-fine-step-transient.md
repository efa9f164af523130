# DCO runs fast after a one-code fine step in either direction

A step of the fine code by one code, with the code lines through 200 ohm and 50 ps edges as the
logic drives them in the whole deck, does not move the ring cleanly to the next code's frequency.
At tt, band 10, from 132 to 133 it overshoots by 1.1 codes with a 1.6 ns time constant and keeps
0.2 code for about 35 ns. From 133 back to 132 it first runs up to 2 codes fast, faster than at
133, decaying with 1.9 ns, and then sits 0.3 code slow for about 25 ns. At slow, band 3, the step
from 126 to 125 (two bits) runs up to 3.6 codes fast. The whole deck's ten cycles show
the same shapes (loop bench, CI run of c64a7cb, transistor/ten.txt), and the model's static table
missed them, which kept model_match near 31 % at every corner (doc/attempts/model_match-5.md).

Cause: not isolated here. A fast excursion with the same sign for both directions points at
switching charge on the DAC's segment nodes, as for the major carry in
dco-dac-carry-glitch.md, and the tens-of-nanoseconds tail at a bias node settling after the
step. DR-26's test (frequency within 5 % of its final value 10 ns after a step) fails for one
code: at tt about 15 % of the step is left 10 ns after a step up.

Fix: the model now carries the measured response (dco.step_response), measured by the loop bench
at each corner, so the comparison with the transistors holds. The circuit is not changed; the
steering switch of the carry-glitch note and the bias filter's placement are where a fix would go.
