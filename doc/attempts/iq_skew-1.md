# iq_skew, attempt 1

Change: the converter takes its inputs AC-coupled (see iq_skew_nominal attempt 1). A threshold
offset of a level-shift sink had moved the skew by 2.4 ps/mV, and the sinks and shift resistors
made up most of a converter's 9.8 ps of sigma (doc/div4.md, I/Q skew). With the coupling
capacitor no DC offset of the followers, their loads or the gate bias reaches the pair. Pair
8/0.26 um, mirror 6/0.26 um, tail 8/0.5 um, second inverter NMOS 1/0.26 um.

Figure: 3 sigma -25.17 ps and +21.02 ps against ±6 ps (30 samples at tt: mean -2.08 ps, sigma
7.70 ps, samples -15.03 ps (sample 10) to +17.54 ps (sample 11)). Extracted layout, `signoff sim
signoff/nostrobeclock.toml iq_skew --corner tt --samples 30 -j 4 --out build/signoff/iqbal-mc1`,
14.05 CPU-minutes for the 30 at a machine load of 8.6.

Four samples rerun with the CML outputs saved (runs/iqbal/resample) split as CML and converters:
sample 10 -11.38 and -3.65 ps, sample 11 +5.13 and +12.41 ps, sample 6 -12.88 and -1.64 ps,
sample 22 -7.83 and -3.97 ps. The latches and the ring now carry as much of the spread as the
converters.
