# TDC bench counts depended on the time step

With ngspice's default truncation error tolerance (trtol=7) the chain's stage delays read from one
transient scattered from 27 to 52 ps at tt, and counts differed by up to three from a run with a
5 ps maximum step. The step control let the time step grow while the edge crossed several stages.

The TDC bench now runs with `trtol=1`. Counts then agree with the 5 ps run within one count at the
points compared, the stage delays fall within 32.2 to 33.4 ps, and a cycle costs about 25 s instead of
100 s with the fixed maximum step.
