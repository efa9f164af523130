# I/Q skew spread from the converters

Over 30 mismatch samples at tt the first extracted divider gave a skew of -7.19 ps mean and
13.60 ps sigma, so -47.98 ps at 3 sigma against the limit of 6 ps
(build/signoff/iq_skew_samples/spec/iq_skew). A rerun of sample 3 (-24.34 ps) had shown only
-3.13 ps at the CML outputs, and the converters' pair gates 42 mV apart on I.

Cause: each converter shifted its input down by 100 uA through 7.6 kohm of rppd on each side,
from its own lv NMOS sink (4 by 0.5 um, low overdrive). A sensitivity run on the extracted divider
(bench/iq_sensitivity.py, runs/iqbal/sens_old_tt) gave 2.43 ps of skew for each millivolt of
threshold offset of the I converter's sink on a, against 0.51 ps/mV for its pair. Weighted by the
kit's mismatch (2.76 mV for a 4 by 0.5 um sink, 0.77 % for a shift resistor), the sinks gave 6.7
and 4.7 ps, the shift resistors 2.7 and 1.8 ps and the pair 2.8 and 1.9 ps, so 9.8 ps for one
converter and 13.8 ps for the two, which is the 13.6 ps of the samples. The latches, the input
buffer and the feedback buffer together gave 2.5 ps (runs/iqbal/sens_cml_tt).

Fix: the converter couples its followers onto the pair gates through 100 fF of MIM and biases the
gates at 2/3 of vdd through resistors that carry no DC current, so no level-shift offset is left.
The pair, mirror and tail were made larger where the new sensitivity run named them. The 30
samples now give a sigma of 6.86 ps and -19.76 and +21.41 ps at 3 sigma, and the converters'
part of it is 4.26 ps (build/signoff/iqbal-mc5, doc/attempts/iq_skew-3.md). The row is still
missed: the CML outputs alone spread by 4.42 ps in the same samples. Of that the sensitivity runs find 2.5 ps in the latches
and the input buffer, mostly its pair, whose offset sets the duty cycle of the clock that TFF1
divides. The rest lies in devices that were not perturbed, the ring's among them.
