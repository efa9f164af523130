# fine_kick, attempt 2: the steered DAC with equal capacitors on sink and dump

## Change

The steered DAC of attempt 1 was drawn again: eight binary segments that always conduct, steered
by two equal switches into the sink or into a dump that a 40/0.3 um follower and a two-stage
amplifier hold at the sink's level, one unit always in the sink and 16 in the dump, and a driver a
bit that closes the new switch before it opens the old one. Two changes came out of the runs:

- Equal 0.3 pF cap_cmim capacitors on the sink and the dump. Without them the toggles at tt read
  +17.0, -0.2 and -18.2 % at 63/64, 127/128 and 191/192, because the switch gates' charge split
  between sink and dump by impedances that change with the code.
- A wide, short amplifier (pair 8/1 um, mirrors and second stage 4/1 um, PMOS mirror 4/1 um).
  With long devices the tail left saturation at slow and 105 C, and the dump sat up to 48 mV
  above the sink.

Each model bench run with the DAC also needed the bench to find operating points that Newton had
missed at slow: the ring-noise retry runs its moved points with a 1 Gohm shunt at every node, and
the operating-point check runs once more with a 1 Tohm shunt where the first try fails (the
last runs needed only the first).

## Figures

Schematic, signoff sim of the model bench at each corner (runs-int/model-CORNER), four toggles
every 10 ns at the band of 3.2 GHz, as a share of one code's phase in a reference period:

| Corner, band | 63/64 | 127/128 | 191/192 |
|---|---|---|---|
| tt, band 10 | +5.20 % | +4.91 % | +2.74 % |
| slow, band 3 | +4.46 % | +2.46 % | +0.81 % |
| fast, band 18 | +2.55 % | +2.13 % | +1.54 % |

The three rows are met at every corner. With the kick that the bench measured in the model, lock
from reset took 14.68, 14.88 and 14.84 us at tt, slow and fast, bandwidth 1.056, 1.137 and
1.088 MHz, phase margin 65.0, 63.0 and 65.6 deg, and the jitter estimate at slow 9.88 ps, with
no ramp lock drop and reference loss flagged within 0.11 us. The ±8 step of the design review
left -1.87 and -2.16 % at tt, -0.90 and -1.21 % at slow and +0.04 and +0.29 % at fast 10 ns
after the step (bench/dco_step.py, runs-int/step2-CORNER).

The divider rows and iq_skew_nominal held at every corner, start-up stayed within 2.05 us, and the
loop bench's model comparison read 13.78 % at tt and 18.69 % at slow, with the whole deck locked
and 29.12 mW at tt (CI run below).

## Why it is not in the design

The CI run on a clean clone of the branch (`.ci/run`, empty HOME, commit f2871f1) ended SIGNOFF
FAIL on the fault bias_replica_rppd: with the replica drawn in rppd, the model bench at slow found
no operating point in the fine detail deck at -40 C and in the ring noise, so fine_spare gave no
value at slow and the fault was not shown as caught (it had been with the switched DAC). The run
also spent 282 CPU-minutes against the 200 that a CI run may spend (user and system time of the CI
shell and all it waited for). The steered DAC adds about 110 devices to every deck that holds the
DCO, the model bench at slow now spends 11.5 ngspice CPU-minutes (code kick 294 s, band edges
177 s), and the fault reruns that bench at three corners. Every rule of the spec section other
than the pending rows passed in that run.

What is left: an operating point of the fault's slow decks that does not depend on Newton's path,
for example the retry with a shunt that the ring noise and the operating-point check use, also in
the fine detail, and a cut in CPU (fewer toggle runs, or the code kick at one carry only).

The DAC's schematics (nbc_dco_dac with the amplifier, nbc_dco_finedrv, the DCO top without the
thermometer decode) and the bench and model changes that count eight binary segments are not in
the design. The figures above are from the runs named, not from CI on the design.
