# DCO survey point at fast ran eleven minutes in its operating point

In the CI run of c64a7cb the loop bench's block fits took 17.3 CPU-minutes at fast against about
3 at tt. At fast every DCO survey point's operating point fails Newton, gmin stepping and source
stepping with the bias core held by .ic, and falls back to the transient operating point. With
trapezoidal integration that finished at nine points, but at band 31, fine 128 it ran about
eleven minutes and stopped on a time step too small, after which the deck ran again in Gear.
Run alone, the same deck with trapezoidal integration was still in its transient operating point
after two minutes, while a Gear deck of the same circuit finished its operating point in 10 s.

Fix: each survey point first solves its operating point in a deck of its own with Gear integration
(`tran 1p 2p`, `wrnodev`), and the ring's trapezoidal run then starts from every node of it by
.ic, leaving out the nodes that only a source drives. At fast, band 31 then reads 2.4779 GHz at 50
steps a cycle (the Gear rerun of the CI had read 2.4626 GHz at 40.6), and every point costs about
11 s for its operating point and 15 s for its ring run. The operating point without the bias
core's .ic stays as the fallback for a point whose operating point fails.
