# model_match, attempt 4: the whole deck's offset read over the sync cycles

Change: the model's DCO for the ten cycles takes the whole deck's offset from the mean feedback
period over the three sync cycles, where the code still sits at the preset bus code, instead of
the period read for the placement. The placement reads the first feedback period after the 5 ns
warm-up, while the ring is still settling. In the CI run at tt that period read 3.19875 GHz, and
the five after it at the same code read 3.19893 to 3.19901 GHz.

Figure, from the whole-deck waveforms of the last CI run (transistor/ten.txt at each corner,
extracted divider) with the model run again from the same closure; no new transistor run:

| Corner | Period for placement, ns | Over the sync cycles, ns | Offset, codes, before and after | Ten cycles, before | Ten cycles, after |
|---|---|---|---|---|---|
| tt | 10.003900 | 10.003189 | -0.083, -0.009 | 31.4 % | 24.7 % |
| slow | 10.007900 | 10.007602 | -0.634, -0.599 | 30.1 % | 28.3 % |
| fast | 9.999490 | 9.999359 | +0.781, +0.794 | 16.5 % | 15.8 % |

A signoff sim run of the loop bench at tt with the change (build/signoff/loopcpu-tt) gave the same
transistor run as the CI run, step for step, and 24.67 % for the ten cycles. The settling runs are
unchanged (12.6, 20.6 and 11.2 %), so the worst figure at tt is now the ten cycles' 24.7 % and tt
and slow still miss the 20 %. The rest of the gap is the whole deck's fine step. At tt the ring
read 3.2026 to 3.2034 GHz in the first cycles at code 133, where the DCO alone reads 3.2021, and
3.1987 GHz after a return to 132 against 3.1990 before. Moving the model's DCO by a further 80
ppm, about what that overshoot adds over the cycles at 133, gave 17.2 % at tt in the same runs.
That would have to come from a model of the code step's own settling rather than from an offset.

The period for the placement, and with it the settling run's frequency error and the whole deck
figure that the bench prints, is read as before.
