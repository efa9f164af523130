# model_match, attempt 5: the DCO's own fine-step response in the model

Change: the loop bench runs the DCO alone (the loads of its DCO points) with the fine code stepping
from the lower bus code around the preset to the next one at 10 ns and back at 50 ns, 80 ns in
all (bench/model_fine_step.py). From the per-period frequency it takes the lower code's settled
frequency over the 3 ns before the step up, where the ring still runs from its operating point at
that code, and fits the higher code's settled frequency with three decaying modes after the step
up, then three modes after the step down over what is left of the first three. The model's DCO
for the ten cycles is the line through the two settled values, moved by the whole deck's offset
over the sync cycles as in attempt 4, and each change of the bus code adds the modes of its
direction (doc/model.md, fine-code step response). The settling run and its model are unchanged,
because its DCO is the behavioural one.

## What the whole deck does at a code change

Read period by period from the whole deck's ring (transistor/ten.txt of the CI run of c64a7cb,
four periods a point) against the kick points at the two bus codes. At tt the bus moves between
132 and 133 on a single bit:

| After the change, ns | 132 to 133, codes above 133 | 133 to 132, codes above 132 |
|---|---|---|
| 0 to 1.25 | +0.73 | +1.43 |
| 1.25 to 2.5 | +0.55 | +0.61 |
| 2.5 to 3.75 | +0.44 | +0.31 |
| 3.75 to 5 | +0.40 | +0.21 |
| 6.25 to 7.5 | +0.33 | +0.06 |

Both directions run the ring fast at first. After a step down it runs faster for about a
nanosecond than it did at the higher code. At slow, where 125 and 126 differ in two bits, the step
down reads +3.1 codes in its first 1.25 ns. At fast the step up leaves a tail that still falls by
0.4 code over the next 60 ns. The DCO alone in a deck of its own with the same code edges
(200 ohm, 50 ps) shows the same shapes, so the transient is the DCO's and a DCO bench can measure
it. The static table held none of it. The kick points also read the step short, 3.06 MHz at tt
against 3.27 MHz between the step run's settled values.

## Figures

The CI waveforms at each corner with the model run again from the same closures, and the step
run made from the CI run's cells, header and bias at the corner (build/modeldyn/deck_CORNER,
build/modeldyn/offline3.py, not committed):

| Corner | Step run: settled step, MHz | CPU of the step run, min | Ten cycles, static model (CI) | Ten cycles, with the step response | Settling run (unchanged) | Worst |
|---|---|---|---|---|---|---|
| tt | 3.266 | 1.90 | 31.15 % | 14.19 % | 12.3 % | 14.2 % |
| slow | 3.128 | 2.33 | 31.81 % | 4.43 % | 16.5 % | 16.5 % |
| fast | 3.354 | 2.84 | 33.33 % | 7.00 % | 11.4 % | 11.4 % |

A signoff sim run of the loop bench at tt with the change (build/signoff/modeldyn-tt, 36.6
CPU-minutes on one core) reproduced the CI run's ten cycles step for step and its settling run,
made the same step run (2.00 CPU-minutes, the same fit to the last digit shown), and gave
model_error_pct = 14.19 (ten cycles 14.2 %, settling run 12.3 %), so model_match is met at tt.
Slow and fast have the figures above from the CI waveforms, not from a run of the bench.

Two earlier versions of the fit were tried on the same waveforms. Two modes over a step held
20 ns, with each settled value read at the end of its own window, gave 8.5, 4.6 and 20.6 %: at
fast the higher code's tail was cut short and its settled value read too high. Fitting the fall
without taking away what is left of the rise's modes gave 11.2, 4.4 and 5.8 %, but counts the
rise's tail twice in the model, where the modes of both directions run together, so the fit
subtracts it.

The step run adds about 2 to 3 CPU-minutes a corner to the loop bench (7.1 over the three corners
here), which takes the last CI run's 179.8 CPU-minutes to about 187.

At fast the ten cycles crossed zero phase in this CI run (transistor_sign), and a change to how
the ten cycles start is being made elsewhere, so the fast figure will move with it.
