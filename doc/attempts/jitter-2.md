# Jitter, attempt 2: filter pole at 27 kHz

Change: as attempt 1, with the three filter resistors at 1.09 M (l 400 um) and 5.4 pF, so the
pole lies near 27 kHz at tt, below the jitter band.

Figure: code noise 0.214 codes rms, jitter estimate 9.84 ps (ring 6.74, code noise 5.93 ps),
runs/dco/r2/a2/. The phase noise at 100 kHz came back to -66.4 dBc/Hz, but 200 kHz to 2 MHz
stayed 1 to 2 dB above the first run. The input tails still took core A's noise unfiltered,
while the latch line no longer took the same noise with the opposite sign, so the two stopped
cancelling at the ring.

At slow and -40 C the latch reference was still 10 % high 60 us after the supply ramp
(runs/dco/r2/startup_slow_t-40/), because its subtracted half passed two filters in series.
