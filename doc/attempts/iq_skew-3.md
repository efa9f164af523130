# iq_skew, attempt 3

Change: the pair, mirror and tail of attempt 2 drawn with half the fingers at twice the finger
width (pair 4 by 4 um, mirror 4 by 3 um, tail 2 by 8 um), the same W and L, so that the
extracted divider has 82 lv MOS devices instead of 136 and the 30 samples fit the CPU allowed.

Figure: 3 sigma -18.27 ps and +16.29 ps against ±6 ps (30 samples at tt: mean -0.99 ps, sigma
5.76 ps, samples -13.11 ps (sample 10) to +11.64 ps (sample 27)). At the CML outputs i and q the
samples read a mean of -0.45 ps and a sigma of 4.18 ps, and the converters' part a sigma of
3.91 ps, uncorrelated with the CML part (correlation 0.01). Extracted layout, `signoff sim
signoff/nostrobeclock.toml iq_skew --corner tt --samples 30 -j 4 --out build/signoff/iqbal-mc3`,
16.24 CPU-minutes for the 30 at a machine load of 8.7.

The samples differ from those of attempt 2, since the draws follow the device order and the
extraction changed it, so the two sigmas (4.40 and 5.76 ps) also differ by the sampling error of
30 samples. Reach: the CML outputs alone give 3.5 to 4.2 ps of sigma in both runs, 10.6 to
12.5 ps at 3 sigma, before any converter. The sensitivity runs put 2.5 ps of it in the latches and
the input buffer, mostly the input buffer's pair (0.6 ps/mV of Vbe offset on a 2.6 mV spread
that the kit gives every npn13G2 whatever its size). The rest lies in devices that the runs did
not perturb, the ring's among them. An offset ahead of TFF1 changes the duty cycle of the clock
that it divides, and the master toggles on one clock edge and the slave on the other, so the
duty-cycle error goes straight into the skew. The row cannot be met by the converter alone, and
needs a duty-cycle correction of the clock ahead of TFF1 or a ring and input buffer with less
offset.

The divider as it stands adds the designed offset of the pair (doc/failures/div4-conv-rest-state.md)
and a bench that reruns a failed deck from zero. Its 30 samples give 3 sigma -19.76 ps and
+21.41 ps (mean +0.82 ps, sigma 6.86 ps, samples -12.03 ps (sample 6) to +20.87 ps (sample 30)),
CML part sigma 4.42 ps, converters' part 4.26 ps, 13.18 CPU-minutes (`--out
build/signoff/iqbal-mc5`). The extraction orders the converter's devices differently after the
change, so the converters draw other samples than in the run above.
