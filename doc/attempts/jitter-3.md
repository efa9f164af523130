# Jitter, attempt 3: tail on the filtered line, one pole on the latch reference

Change: as attempt 2 (1.09 M, 5.4 pF), with the input tail mirror MOT moved onto the filtered
core A line, and MOS back on the core line so that the subtracted half of the latch reference
passes only the NMOS gate filter.

Figure: code noise 0.214 codes rms, jitter estimate 9.06 ps (ring 5.56, code noise 5.92, TDC
3.31, sigma-delta 2.27 ps), runs/dco/r2/a3/. This meets the 12 ps limit and misses the 8 ps
stretch. Estimate from ISF and .noise, not a transient jitter measurement.

At slow and -40 C the latch reference was 4 % low 60 us after the supply ramp and ib_tail passed
50 uA at 30 us (runs/dco/r2/startup_slow_t-40/, run before attempt 4).
