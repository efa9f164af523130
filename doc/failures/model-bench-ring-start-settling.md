# Band edges read before the ring had settled

The model bench measures each band edge as its own transient from a kick, and used to take the
frequency from the third and fourth cycles after a 2 fC kick. Long runs of the same points (about
25 cycles, runs/modelbench/r2/probe/long_tt and long_slow) showed that the ring's period still
moved by several percent in those cycles while its swing grew. The edges read 0.7% low at tt
(band 10 and band 0, fine 255) and up to 1.6% high at slow (band 31, fine 255). The fine spare,
which divides the reach by a drift of about 1%, was off by far more than that.

The kick is now 20 fC, near a whole swing, and the one measured cycle must start at least
2.6 periods after the kick, counted in time, because at slow the kick's own rising crossing is
often not seen. The run is half a cycle longer so that the measured cycle normally starts about
3.6 periods in. Against the settled period the edges then read within 0.15% at tt and slow
(runs/modelbench/r2/probe/kick_tt_1m_20, kick_slow_1m_20 and the retried points of
runs/modelbench/r2/slow/dco).
