# Loop bench CPU, attempt 5: the DCO survey's operating point in Gear, 50 steps a cycle

Change (bench/loop.py): every DCO survey point solves its operating point in a deck of its own with
Gear integration and starts its trapezoidal ring run from all of its nodes (dco_state), and the
survey takes its time step from the corner's frequency estimate rather than the tt one
(doc/failures/loop-dco-survey-trap-op.md). The ten cycles' new start
(doc/attempts/transistor_sign-1.md) changes no step count.

| Figure, CPU-minutes | tt | slow | fast |
|---|---|---|---|
| Block fits, this change | 3.19 | 3.63 (fits alone, one run at a time) | 5.95 |
| Block fits, CI run of c64a7cb | 3.02 | 3.18 | 17.31 |
| Survey steps a DCO cycle, this change | 49.7 | about 50 | 49.7 to 50.1 |
| Ten whole-deck cycles, this change | 15.86 (26,257 steps) | 15.84 (25,541 steps) | 26.19 (28,800 steps) |
| Settling run, this change | 13.90 (25,048 steps) | not run | 12.04 (25,905 steps) |
| Loop bench in all, this change (/usr/bin/time) | 33.3 | not run | 46.0 |
| Loop bench in all, CI run of c64a7cb | 32.5 | 32.1 | 51.7 |

Runs: signoff sim at fast (build/signoff/loopsign-fast) and tt (build/signoff/loopsign-tt); at slow
a script of our own outside signoff ran the bench's fit and ten-cycle functions alone (runs/ten-
slow, not committed). The fast run shared the machine with other runs and with a survey test on the
same cores, and its ten cycles took 54.5 ms a step against 41.9 ms in the CI run for the same 28,800
steps, so its CPU figures for the big decks read high; steps are the figure to compare.

At fast every point costs about 11 s for its operating point (Newton, gmin and source stepping
fail before the transient operating point finishes) and 15 s for its ring run. Skipping gmin
stepping (`gminsteps=0`) halved one point's operating point in a test at fast, but a whole survey
with it did not come out cheaper on the loaded machine, so it was not kept.

Partly adopted: the fits at fast now cost 6 CPU-minutes instead of 17, but the bench stays above
its plan of 20 a corner, because the ten whole-deck cycles (16 to 20) and the settling run (12)
are each near that plan on their own (attempts 1 to 4).
