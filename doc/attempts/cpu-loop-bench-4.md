# Loop bench CPU, attempt 4: the default trtol in the whole deck

Change: the whole deck's control block sets `xtrtol=7` before its first `run`, so that the deck
keeps ngspice's default step control instead of the trtol of 1 that its XSPICE devices bring.
The DCO survey's decks have no XSPICE device and already run at 7. The idea was that the whole
deck's maximum step (6.25 ps, 50 steps a DCO cycle) is a quarter of a TDC stage or less, so the
chain should not need the tighter control there, while at trtol=1 its edges shorten the step of
the whole deck: 16 % of the accepted steps at tt were below the maximum, and 2,107 steps were
rejected at tt and 3,150 at fast.

The runs are the whole decks of the last CI run, cut to the 3 sync cycles and 5 judged cycles
(run_end 82.5 ns after the placed edge), each compared with the CI run's own waveforms over the
same cycles, which the cut reproduces exactly at the current settings (runs/loopcpu/t-xtr7,
t-xtr2 at tt with `xtrtol=2`, t-slow-xtr7 and t-fast-xtr7).

| Corner | Steps to the cut's end, CI run against the change | Rejected | Newton iterations a ns, CI run (whole run) against the cut | Words, signs, codes over 5 cycles | PFD phase, worst difference | DCO frequency | Power |
|---|---|---|---|---|---|---|---|
| tt | 17,922 against 17,358 | 0 | 727 against 666 | same | +0.046 step at cycle 5, growing 0.012 a cycle | 43 ppm slower | same |
| tt, xtrtol=2 | 17,922 against 17,365 | 10 | 727 against 667 | same | +0.044 step | 41 ppm slower | same |
| slow | 18,282 against 18,268 | 0 | 655 against 654 | same | +0.002 step | 1 ppm slower | same |
| fast | 20,099 against 18,598 | 0 | 970 against 879 | all differ | the cycles start on the other side of lock (+2 steps for -2) | the feedback period 2.3 ps longer | +0.008 % |

Not adopted. At fast the feedback period before placement came out 2.3 ps longer, which took it
from 0.5 ps short of the reference period to longer than it, so the bench placed the ten cycles
two steps late instead of two steps early and every word changed. At tt the saving was about
8 % of the iterations, at slow none, and the ring ran 40 to 230 ppm slower, so the small steps
that the chain's edges force at trtol=1 also move the ring's frequency. The ten cycles' start
side at fast is decided by a 50 ppm margin of the feedback period, which is worth knowing for
any later change to the whole deck.
