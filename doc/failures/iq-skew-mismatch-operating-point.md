# Mismatch samples without an operating point

In the first run of the skew bench with 30 mismatch samples, 8 samples found no operating point
(tt, extracted layout). Each log began with "The temperature limiting function received NaN"
from an npn13G2 thermal node, then dynamic gmin, true gmin, source and transient stepping all
failed, with singular matrices at nodes that changed from sample to sample (an rppd of the
feedback converter, bias nodes, a TFF2 tail). The nominal decks converge at all three corners.

What we tried on those samples (runs/iq_skew/op_mismatch):

| Start | Converged |
|---|---|
| from zero, the TSPC state by .ic (as the other benches) | 0 of 8 |
| from zero, without the TSPC .ic | 6 of 8 |
| .nodeset from the nominal operating point at the same band and code, with the TSPC .ic | 2 of 2 tried, in 0.4 s |
| the same without the TSPC .ic | 1 of 2 |
| .nodeset from the nominal point at band 10, sample 3 at band 17 | failed (a_band10_nodeset) |
| .nodeset from the nominal point at band 17, the same deck | converged (c_state17) |

Fix: the bench first solves the deck at the corner's nominal models for each band and code that
it runs (from zero, about 1.5 s of CPU at tt), writes the node voltages, and starts the mismatch
deck from them by .nodeset, keeping the TSPC .ic. The solution is then the sample's own, since a
.nodeset only guides Newton. All 30 samples ran. A nominal point started from the nominal point
of another code once needed 82 s of gmin and source stepping (sample 26 in a run of an earlier
state of the bench, whose folder was replaced), so each one starts from zero and the other start
is only the fallback.

With the AC-coupled converter and the designed offset of its pair, sample 6 failed the other way:
its search deck, started by .nodeset from the nominal point, stopped on the thermal NaN of an
npn13G2 in nbc_bias, with a singular node between two follower load resistors
(build/signoff/iqbal-mc4/spec/iq_skew/tt_sample_6). The same deck from zero converged. The bench
now runs a deck that fails from the nominal nodes once more from zero (runs/iqbal/s6, -12.03 ps).
