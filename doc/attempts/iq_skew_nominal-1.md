# iq_skew_nominal, attempt 1

Change: the converter takes its inputs AC-coupled. Each npn follower drives the pair gate
through 100 fF of MIM, the gates are biased at 2/3 of vdd through 3.85 kohm, and the followers
are loaded by 15.2 kohm of rppd. The level shift of 0.76 V through rppd from lv NMOS sinks is
gone. The pair was 8/0.26 um and the mirror 6/0.26 um. The 4 fF balance on i and in was kept.

Figure: -2.63 ps at tt, -3.47 ps at slow and -2.51 ps at fast, so the row was met at every corner
(limit ±6 ps). Extracted layout, `signoff sim signoff/nostrobeclock.toml iq_skew --corner CORNER
--samples 0 --out build/signoff/iqbal-conv1-CORNER`.

The slow corner had read -8.98 ps with the first converter, which added -4.0 ps there. The new
converter adds less than 1 ps of skew between the corners, and Q stays about 2.6 ps early
because the drawn i and in carry more wire than q and qn on top of the 4 fF balance.
