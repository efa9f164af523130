# Loop bench CPU, attempt 1: looser step control in the settling run

Change: the settling run's control block sets `xtrtol` before its first `run`. Any deck with an
XSPICE device (here the logic in d_cosim and its bridges) has ngspice cut `trtol` from 7 to 1,
and its log says "Reducing trtol to 1 for xspice 'A' devices". `set xtrtol=N` sets it to N
instead. We tried 7, 3 and 2.

The runs are the settling deck of the last CI run at tt (schematic receiver, PFD and TDC), cut to
the 3 sync cycles and 12 cycles after them, each run alone with `ngspice -b` (runs/loopcpu/s-ref,
s-xtr7, s-xtr3 and s-xtr2, through runs/loopcpu/run.sh). The cut at the current setting gives the
same phase, counts, signs, dither and codes on every cycle as the CI run's first 12 cycles, so it
is the reference.

| xtrtol | Accepted steps | Rejected | Newton iterations | CPU, s | Counts differing (of 12) | Worst PFD phase difference, steps | Receiver edge scatter, ps rms |
|---|---|---|---|---|---|---|---|
| none (trtol 1) | 5,113 | 1,915 | 30,009 | 194 | reference | reference | 0.9 |
| 7 | 1,931 | 296 | 16,337 | 109 | 7 | 2.91 | not read |
| 3 | 3,094 | 808 | 20,393 | 129 | 4 (and 2 signs) | 0.97 | 13.5 |
| 2 | 3,761 | 1,255 | 24,268 | 156 | 0 | 0.34 | 5.4 |

The receiver edge scatter is the spread of the `ref_clk` rising edge against the ideal source's
edge from cycle to cycle. The source is periodic, so at the current setting the edge is steady
within 0.9 ps, and the rise of that spread is the step control's error and not the circuit's.

Not adopted. At 2 the TDC words, signs and codes stayed the same over the 12 cycles, but the
receiver's edge moved by up to 11 ps (0.34 step) from cycle to cycle, so the PFD phase that
lock_typical, lock_corners and model_match read would carry a third of a step of simulator
error. At 3 and 7 the TDC counts themselves changed, as the TDC bench found earlier with
trtol=7. CPU figures of single runs on the shared machine scatter by about 10 % (the same deck
run twice gave 194 and 178 s), so steps and iterations are the figures to compare.
