# Latch tail left its headroom at the ends of code and temperature

The latch tail current is the fixed part 4VT(G_L - G0), which falls as the rsil loads warm,
less the fine DAC. Over -40 to 105 C, the three corners and fine 0 to 255 it runs from about 45 to
460 uA in each stage. With a plain 2.6 kohm rppd emitter resistor, operating points at band 8
(runs/dco/headroom/, before the fix) gave a drop of 0.11 V at slow, 105 C, fine 255, and at -40 C
and fine 0 the tail's base sat up to 0.49 V above its collector, which is quasi-saturation. At the
crossing of fast models, 105 C and 2.625 V, a full cycle at band 0, fine 255 took its Vce to
1.630 V, 30 mV over the limit.

Cause: one degeneration resistor cannot give at least 0.35 V at the least current and stay out
of saturation at the most, when the current spans 10 to 1.

Fix: a 10 kohm rppd from vcc into the emitter node and a 1.6 kohm emitter resistor. The bleed
lifts the node most when the tail current is least, because the drop across the bleed is then
largest, so the drop now spans about 0.36 to 1.0 V. The latch reference diode carries the same
bleed at four times the resistance (40 k into 6.4 k), so the 4:1 mirror ratio and its supply
rejection hold. The fixed part of the latch reference was retrimmed to 3.58 I_B less 4.15 I_A
because the tail no longer loses current to saturation when cold. The bleeds take about 0.6 mA
from vcc.
