# Loop bench CPU, attempt 2: fewer steps a DCO cycle

Change: a longer time step for the DCO, fewer than `STEPS_PER_DCO_CYCLE = 50` steps a cycle.
The whole deck's ten cycles take 84 % of their steps at that maximum step, so their CPU would
fall nearly in proportion.

The runs are the DCO survey's deck of the last CI run (DCO, bias, extracted divider, TSPC and
drivers, 5 ns start and 12 periods) at the bus code below the preset: band 10, fine 132 at tt
and band 18, fine 126 at fast (runs/loopcpu/dco-tt-50 to dco-tt-30 and dco-fast-50 to
dco-fast-30, run alone with `ngspice -b`). The step was scaled from the survey's own by 50/40,
50/35 and 50/30. The table gives the steps a cycle of the frequency each run read.

| Steps a cycle, tt | tt, GHz | Against the survey, ppm | Steps a cycle, fast | fast, GHz | Against the survey, ppm |
|---|---|---|---|---|---|
| 49.7 (survey) | 3.199007 | | 40.6 (survey) | 3.197601 | |
| 39.7 | 3.196585 | -757 | 32.5 | 3.194813 | -872 |
| 34.8 | 3.194540 | -1,396 | 28.4 | 3.192281 | -1,664 |
| 29.8 | 3.191370 | -2,387 | 24.4 | 3.188662 | -2,795 |

The frequency falls as the square of the step, as for trapezoidal integration, with 3.3/n² of
the frequency at tt and 2.6/n² at fast for n steps a cycle. At 50 steps the ring still reads
about 1,300 ppm slow of its converged frequency at tt.

Not adopted. At 40 steps the ring moves by about 760 ppm, which is 7.6 ps of phase in every
reference cycle (0.23 TDC step at tt) or about 0.8 fine code. The fit, the preset and the whole
deck would move together, but the phase of the ten cycles would no longer be the reference's
within a small part of a step, and the preset and band would move with it. We hold a change to
100 ppm of the DCO frequency against the reference (1 ps of phase a reference cycle, 0.03 TDC
step), and no step count below 50 meets that.

The survey itself does not keep 50 steps a cycle. Its step comes from `dco.estimate`, which
does not know the corner, so at band 18 at fast it ran 40.6 steps a cycle and at band 3 at slow
60.5, while the whole deck runs 50 steps of the fitted frequency. The survey's point at the bus
code run again at 50 steps a cycle (runs/loopcpu/dco-fast-real50, dco-slow-survey and
dco-slow-50) read 606 ppm faster at fast (3.199539 against 3.197601 GHz at fine 126) and 474 ppm
slower at slow (3.197684 against 3.199200 GHz at fine 125). That is 0.59 of the +0.73 codes the
CI run read for the whole deck against the fit at fast, and 0.56 of the -0.69 codes at slow. At
tt the survey ran 49.7 steps a cycle and the difference is near 20 ppm.
