# transistor_sign, attempt 1: start on the early side from a preset that holds the phase

The row failed at fast in the CI run of c64a7cb, where the ten cycles crossed zero phase
(doc/failures/loop-ten-cycles-start-side.md). The start side was read from the feedback period at
the preset's bus code, while from the first judged cycle the DCO ran at the whole 8.6 preset plus
the filter's answer to the starting error, and the preset lay 0.73 codes above the deck's lock
code because the survey ran 40.6 steps a DCO cycle at fast.

What was changed (bench/loop.py):

- The DCO survey takes the corner's frequency estimate, so it runs 50 steps a cycle at every
  corner (49.7 to 50.1 at fast, against 40.6).
- The ten cycles always start with the feedback two steps early. Their preset is the fitted lock
  code plus the geared filter's answer to that error, 2 (KP/256 + KI/4096) codes, so the first
  update brings the code to the fitted lock code and the phase holds near two steps. The whole
  deck runs at or faster than the fit once the code dithers, which on the early side drifts away
  from zero. The placement no longer follows the feedback period read before it.

The judgement is unchanged: every cycle's decoded sign against the PFD's sign and every cycle's
8.6 code against the preset.

| Figure | tt | slow | fast |
|---|---|---|---|
| Fit preset, ten cycles' preset | 132.162, 132.453 | 125.882, 126.375 | 126.039, 126.250 |
| Feedback period at the bus code before placement | 10.00340 ns | 10.00010 ns | 10.00010 ns |
| Phase at the PFD over the ten cycles, steps | -1.84 to -2.39 | -2.08 to -2.34 | -2.04 to -2.10 |
| Decoded signs right, code moves right | all ten, all ten | all ten, all ten | all ten, all ten |
| Every cycle beyond one step and inside three | yes | yes | yes |
| Count error | 0 | 0 | 0 |
| transistor_sign (transistor_correction) | 1 | 1 | 1 |
| CI run of c64a7cb, for comparison: phase, sign | 1.04 to 2.06, 1 | 1.47 to 2.07, 1 | -2.18 to 1.95, 0 |

Runs: signoff sim of the loop bench at fast (build/signoff/loopsign-fast) and at tt
(build/signoff/loopsign-tt). At slow only the bench's fits and the ten-cycle deck ran, from a script
of our own outside signoff (runs/ten-slow, not committed) with the slow corner's header of the CI
run, its TDC step (46.55 ps) and receiver delay (321.1 ps), so there is no settling run or model
comparison at slow; the deck read -0.13 codes against the fit there.

Result: met at the three corners in these runs. With the phase held near two steps the model's
ten-cycle trace is close to flat as well, so the ten cycles' model_match figure (11.5 % at tt,
2.2 % at fast) now mostly measures the held offset rather than a phase-step response.
