# I/Q skew spread from the converters

Over 30 mismatch samples at tt the extracted divider gives a skew of -7.19 ps mean and 13.60 ps
sigma, so -47.98 ps at 3 sigma against the limit of 6 ps
(build/signoff/iq_skew_samples/spec/iq_skew). The samples range from -33.14 to +11.48 ps.

A rerun of sample 3 (-24.34 ps) with the inner nodes saved shows where it comes from
(runs/iq_skew/sample3_nodes). At the CML outputs i and q the skew is only -3.13 ps. The Q
converter switches 21 ps sooner after its CML crossing than the I converter. The gates of the
converters' input pairs sit 42 mV apart on I and 14 mV apart on Q, where the nominal run has
them within a few millivolts.

Cause: each converter shifts its input down by 100 uA through 7.6 kohm of rppd on each side,
from its own lv NMOS sink (4 by 0.5 um, gates near 0.55 V). A few millivolts of threshold
mismatch between the sinks is a few percent of their current at that low overdrive, and so tens
of millivolts of offset after 0.76 V of shift. The converter's pair and mirror switch slowly, so
the offset moves its output edge by many picoseconds. This cause is read from the offsets of the
one sample taken apart; the share of the sinks against that of the resistors was not separated.

Fix (open): a converter whose offset is small against its input swing, for example larger sinks
at more overdrive and a smaller shift, or a shift that both sides share. The divider was not
changed with the bench.
