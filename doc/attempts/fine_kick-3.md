# fine_kick, attempt 3: the steered DAC with operating points found by a shunt, and its CPU

## Change

The steered DAC of attempt 2, unchanged, with one change in the model bench: a DCO deck whose run
finds no operating point runs again with a shunt from every node to ground, 1 Gohm, then 10 Gohm,
then 1 Tohm, until one converges, and the ring noise's moved points take the same three in turn
(bench/model_dco.py, `run_shunted`; bench/model_noise.py, `held_noise`). At 1 Gohm a node leaks
2 nA at 2 V, against the ring's tens of microamperes.

## Figures

The fault bias_replica_rppd, planted by hand in a copy of the tree with the DAC, signoff sim of the
model bench at slow (runs-s31/fault-slow):

- The fine detail at -40 C found no operating point without a shunt, in its first run and in its
  longer second run, and both ran with 1 Gohm. The held ring found none at 11 of its 12 points;
  moved a quarter spacing, 10 ran with 1 Gohm and the last with 10 Gohm.
- fine_spare read -72.14 % against at least 20, so the fault is caught at slow as well as at tt
  (-69.19 %) and fast (-67.65 %, CI run of f2871f1).
- The corner cost 35.26 CPU-minutes, of which 30.99 in block measurements and 14.23 in the runs
  that finished; the rest is ngspice's gmin and source stepping on the held points without an
  operating point.

The kick rows are those of attempt 2. A signoff sim of the model bench at tt on an otherwise idle
machine (runs-s31/model-tt) gave the same figures to the last digit (fine_kick +5.20, +4.91 and
+2.74 %, lock 14.678 us).

## CPU

| Run | Before (switched DAC) | Steered DAC |
|---|---|---|
| One DCO deck alone, the model bench's calibration at tt, 821 steps, `ngspice -b` on an idle machine | 3.25 CPU-s | 5.87 CPU-s |
| The same, the eight bit drivers replaced by ideal controlled sources | | 4.31 CPU-s |
| Model bench at tt, signoff sim | 8.48 CPU-minutes (CI run of f048db5) | 16.82 (idle machine; 17.93 in the CI run of f2871f1) |
| of which block measurements | 7.79 | 12.63 (code kick 346 s, band edges 175 s) |
| of which the model with the RTL | 0.69 | 4.20 |
| Whole CI run | 191.1 (f048db5) | 282 (f2871f1) |

The calibration deck's steps and Newton iterations are the same with both DACs (821 steps, 3,249
and 3,253 iterations), so the cost is the devices: the steered DAC with its drivers makes every
DCO deck 1.8 times as costly, and the drivers (12 MOS a bit, 96 in all) are 60 % of that rise.
The model with the RTL costs more because the loop now locks: without lock the ramps, the
response and the reference-loss cases stopped early, and with it the four 10 ms ramps run whole
(4.1 million reference cycles at about 41 us of Python a cycle; most of it in the plant's
cycle, which now carries the kick's decaying modes).

The model bench at tt lost 6 % to the load of the CI run, so the CI run of this design would
spend about 270 CPU-minutes, and more once the fault's slow corner completes its model. That is
about 70 over the 200 that a CI run may spend.

## Why it is not in the design

The fault is caught at every corner now, but the CPU is not within the limit. What was seen of
the savings so far:

- Two toggles instead of four at each carry take about 40 % of the code kick's steps (28,900
  against 49,543 at tt), but they change the figure. bench/dco_step.py --toggle with two toggles
  read +4.8, +5.7 and +2.7 % at tt, +6.2, +5.6 and +3.2 % at slow and +2.4, +2.4 and +1.8 % at
  fast (runs-s31/tog2/CORNER), and the same command with four read +2.4 % at slow, 127/128
  (runs-s31/tog4-slow): with two the first toggle weighs more. Four stay.
- A driver of fewer devices a bit would take up to about 13 % out of every DCO deck. It is not a
  simple change: each segment is steered at the crossing of its two gate lines, so the up and
  down crossings of all eight bits must agree within about 10 ps, since a 50 ps skew at the
  127/128 carry would put 128 units in the sink for 50 ps, about 60 % of one code's phase in a
  reference period. Not drawn or run.
- A start for the held ring's .noise that does not need gmin and source stepping would take most
  of the 17 CPU-minutes that the fault's slow corner spends on points without an operating
  point. Not made.

These two are well short of 70, so the loop bench (about 105 CPU-minutes at tt and slow) must come
down as well before the steered DAC can be in a CI run. The DAC's schematics and the bench and
model changes that count eight binary segments are not in the design; the shunt retry of the
model bench is.

## Afterwards

The steered DAC of this attempt is now the design. The toggles at 63/64 and 191/192 moved from the
model bench to a bench of their own (bench/kick.py), and the model bench keeps the 127/128 toggle
that the model needs. The fault bias_replica_rppd reruns the model bench at every corner, and no
longer repeats the other two carries there, which saves about 2.5 CPU-minutes a corner. The figures
are those above, to the last digit (signoff sim, runs-s32/kick-CORNER and build/model-params/CORNER).
