# Trapezoidal integration stops an HBT at the fast corner

At the fast corner (-40 C), the DCO loaded by the divider stopped 0.18 ns into its transient with
a time step of 1.7e-23 s on a follower npn13G2 of the feedback converter, after the self-heating
node reported a NaN. The same deck with Gear integration runs through.

Fix: bench/spice.py runs such a deck once more with `method=gear`, and the log's first line says
so. Gear reads the ring about 0.6 % slower than trapezoidal integration at tt (3.170 against
3.189 GHz, band 8, fine 128), so a corner whose survey mixes the two gets a preset code a few
codes off, which the loop takes out. Turning self-heating off in those devices was the other
choice, but it changes their temperature and the xschem symbol does not pass the parameter.
