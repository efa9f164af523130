# Divider bench stopped on an HBT's self-heating NaN

With trapezoidal integration at 30 steps a ring period, the divider bench's 2.0 GHz point at tt
(band 31, fine 126, steps of 15.9 ps) stopped 1.03 ns in with a time step of 2e-23 s, after the
self-heating node of an npn13G2 reported a NaN (runs/divider/nan/). The device named changed
with each variant of the deck (xdiv.xbias.xq0, xbias.xqa1, xdiv.xm2.xq1), and the deck stopped
the same way without the PFD's input cells, without the counter's `.ic` and without the driver
loads, so no block of the deck is to blame. Sparse instead of KLU, `xmu`, `gmin`, `rshunt`,
`itl4` and a tighter `reltol` did not help. Gear integration at the same step stopped at 6.84 ns.

With at most 12 ps a step the stops became rarer but did not end, and they depend on the corner.
Over the runs made while the bench was built, trapezoidal integration stopped 2 of 8 points at
slow (105 C) and Gear none of 10, while at fast (-40 C) Gear stopped 5 of 10 (one of them 18.2 ns
into an 18.5 ns run, runs/divider/try9_fast and the first signoff sim at fast) and trapezoidal
none of 11. A stop late in a run costs nearly a whole point, and two at fast took the corner to
3.10 CPU-minutes.

Fix: steps of at most 12 ps, Gear at corners at or above 0 C and trapezoidal integration below,
and a point that stops all the same runs again alone by the other method, then with 0.8 of its
step. Gear reads the ring about 1 % slower than trapezoidal integration, so the bench's
frequencies at tt and slow err low by that much.
