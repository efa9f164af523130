# iq_skew_nominal, attempt 2

Change: the balance capacitors on i and in are removed, so the drawn wiring alone balances the
latch loads (i and in carry 0.7 and 1.2 fF more than q and qn). A balance of the smallest MIM
(1.2 um, 2.35 fF) moved the skew by only 1.0 ps at tt (build/signoff/iqbal-bal1-CORNER, -3.10,
-4.88 and -2.14 ps), which was not enough. The converter at the same time got its larger pair,
mirror and tail (attempt 2 of iq_skew).

Figure: -0.27 ps at tt, -1.93 ps at slow and +0.42 ps at fast (build/signoff/iqbal-bal2-CORNER).
The CML outputs i and q read -0.42, -0.38 and -0.42 ps in the same runs. With the devices of the
converter drawn in half the fingers (attempt 3 of iq_skew) the row read +0.34 ps at tt, -1.24 ps
at slow and +0.79 ps at fast (build/signoff/iqbal-conv3-CORNER), and with the designed offset of
the pair (doc/failures/div4-conv-rest-state.md) it reads +0.38, -1.31 and +0.80 ps
(build/signoff/iqbal-final-CORNER). Extracted layout, `signoff sim
signoff/nostrobeclock.toml iq_skew --corner CORNER --samples 0 --out FOLDER`.
