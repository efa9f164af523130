# Whole deck has no operating point at the fast corner

At the fast corner (ff, 1.26 V, 2.625 V, -40 C) the whole transistor deck stops before time zero:
gmin stepping fails and the transient operating point stops at its first time point on the bias
core's npn13G2 (xtop.xbias.xqa1). Gear integration stops in the same place. The DCO with the
divider as its load converges at fast, and so does the settling run, which has no HBT.

The cause is not found yet. The same deck at tt and slow converges with the PFD outputs and the
code lines set by .ic, so the next things to try are an .ic on the two bias cores and checking the
start-up of nbc_bias at -40 C with the full load on ib_cml and ib_conv. Until then transistor_count
and transistor_sign stand open at fast.
