# iq_skew, attempt 2

Change: the devices that the sensitivity run of attempt 1 named were made larger at the same
W/L: pair 16/0.26 um (8 fingers), mirror 12/0.26 um (8 fingers), tail 16/1 um with the ib_conv
diode 8/1 um, first inverter PMOS 4/0.26 um. The balance capacitors on i and in were removed
(iq_skew_nominal attempt 2).

Figure: 3 sigma -13.71 ps and +12.71 ps against ±6 ps (30 samples at tt: mean -0.50 ps, sigma
4.40 ps, samples -7.02 ps (sample 6) to +11.08 ps (sample 24)). At the CML outputs i and q the
same samples read a mean of +0.27 ps and a sigma of 3.54 ps, and the converters' part (CMOS less
CML) a sigma of 4.21 ps. Extracted layout, `signoff sim signoff/nostrobeclock.toml iq_skew --corner
tt --samples 30 -j 4 --out build/signoff/iqbal-mc2`.

The run took 18.45 CPU-minutes at a machine load of 8.5, over the 17 allowed. The extraction
gives every finger its own device, and the 16 fingers of pair and mirror added 54 PSP devices to
the divider (136 against 82).
