# Ten transistor cycles crossed zero phase at fast

In the CI run of c64a7cb the ten whole-deck cycles at fast started 1.95 steps late and ran down
to -2.18 steps, about 0.5 step a cycle, so two cycles fell within one step of zero, where the TDC
read one wrong sign and the fine code moved the wrong way in three (transistor_sign 0).

The bench chose the start side from the feedback period read before the placement, 10.00010 ns,
and that period belongs to the preset's bus code (126), which the sigma-delta holds through the
sync cycles. From the first judged cycle the loop runs at the whole 8.6 preset, 126.73, plus the
filter's answer to the starting error, about 0.95 codes above the bus code, and there the
feedback period read 9.987 ns. So the DCO drifted fast by about 13 ps a cycle while the start was
on the slow side. The preset sat so far above the deck's lock code because the DCO survey took its
time step from the tt estimate of the frequency and ran 40.6 steps a cycle at fast, which reads
the ring about 600 ppm slow (doc/attempts/cpu-loop-bench-2.md), and a start two steps off with the
preset at the fitted lock code leaves nothing to hold the phase against the filter's own pull
toward zero, about 0.09 step a cycle at first. At tt the same start fell from 2.06 to 1.04 steps.

The whole deck also steps faster than its static points: a code that the sigma-delta has just
toggled down keeps part of the faster period for the next cycle (126 after 127 read 9996.2 ps
against 9999.9 ps for 126 held, at tt 132 after 133 read 9997.1 to 9998.0 ps against 10002.5 ps).

Fix: the survey takes the corner's estimate, so it runs 50 steps a cycle at every corner. The ten
cycles always start with the feedback two steps early, and their preset is the fitted lock code
plus the geared filter's answer to that error (KP/256 + KI/4096 codes a step), so the first
update brings the code to the fitted lock code and the phase holds near two steps. A deck that
runs faster than the fit, as the dithered code does, then drifts away from zero on that side.
The feedback period before placement is still logged with the fitted step of the preset's
fraction, and it still gives the settling run its direction.
