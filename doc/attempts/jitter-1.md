# Jitter, attempt 1: gate filters on the latch and fine outputs

Before: 23.4 ps rms over 100 kHz to 50 MHz at slow (model bench run runs/modelbench/slow/), of
which 22.4 ps came from code noise (0.845 codes rms on the latch reference line).

Change: in nbc_bias the output mirrors MOL and MOF (core B) and MOS and MOFA (core A) were moved
onto filtered copies of their gate lines, 272 k rhigh (w 0.5 um, l 100 um) with 5.4 pF cap_cmim to
vcc, and the NMOS mirror MNS2 onto a filtered copy of its gate with the same sizes to vss. The
pole sits near 100 kHz at tt.

Figure: code noise 0.225 codes rms, jitter estimate 9.88 ps (ring 6.48, code noise 6.27, TDC
3.33, sigma-delta 2.27 ps). Estimate from the ring's ISF and .noise and the latch line's .noise,
with the model's loop response at slow (runs/dco/r2/a1/, out.txt, noise/, model/).

The ring part rose from 5.3 to 6.5 ps, mostly at 100 kHz, where the 272 k resistors' own noise
sits below the pole. The floor that remains on the latch line above 1 MHz (about 35 nV/sqrt(Hz))
is the channel noise of MOL and MNS2 and the thermal noise of the 6.4 k reference resistor,
which no gate filter reaches (runs/dco/r2/nz/, w1 and g1 to g6).
