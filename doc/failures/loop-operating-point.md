# Whole-deck operating point

The first whole transistor deck stopped before time zero: gmin and source stepping both failed,
and the HBT self-heating reported a NaN. The DCO with the dividers alone converged, and the PFD
alone converged only by source stepping, because its two flip-flops and the delayed reset form a
loop with more than one state.

Fix: the decks use the KLU solver (the operating point then takes 15 s instead of failing after
two minutes) and start the PFD outputs low with `.ic`, as after a reset. Ramping the supplies from
zero with `uic` was tried too, but the bias had not started after 20 ns, so that run showed no
oscillation at all.
