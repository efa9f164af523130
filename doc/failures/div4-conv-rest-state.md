# Converter with no rest state

With the first AC-coupled converter, the divider bench stopped at slow on the operating point of
its 3.8 GHz point (band 4, fine 144): an npn13G2 thermal node received NaN, and gmin, source and
transient stepping all failed (build/signoff/iqbal-div-slow). A plain operating point of the same
deck converged, and so did its transient once each converter's gate ga got 10 mV more than gan
from a 150 kohm resistor to vdd (runs/iqbal/divop).

Cause: at DC the coupling capacitors hold no signal, so both pair gates stand at the same bias.
A nominal deck then has the pair exactly balanced, and the pair, its mirror and three inverters
sit at their switching points with no preferred state, which the operating point of that deck
did not find.

Fix: M4, the pair device on ga, is 3 % wider than M3 (16.5 against 16 um), about 3 mV of offset,
so that y rests high. The same deck then converged with the offset drawn as 4.125 um fingers. The
offset moves the rising edges of clk_i, clk_q and fb alike, by about 2 ps, so the skew is not
changed by it.
