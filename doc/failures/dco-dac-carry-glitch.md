# Fine DAC major carry pulled the latch reference for 10 ns

A step of the fine code from 127 to 128 at slow, band 3, with the code lines through 200 ohm and
50 ps edges, moved the latch reference line by about 60 codes 2 to 4 ns after the step, and it
was still 6 to 8 codes off 8 to 10 ns after it, with the old bias and with the filtered one. The
loop sits near fine 128 and changes the code once every 10 ns, so it meets this disturbance every
time the code crosses the carry.

Cause: each DAC segment is a current source with one switch to the sink. While a segment is off
its source pulls its own node down to 0 V. When the 64-unit segment closes, the sink cascode
recharges that node to about 0.33 V with current taken from the latch reference, and the node
capacitance of 64 long unit sources makes that a large charge.

## The ring after a step

bench/dco_step.py steps the code 2 ns into a run (code lines as above) and compares the ring
with runs held at the old and the new code from the same start, so the ring's own start-up drops
out. The design review asks that a step of ±8 codes leave at most 5 % of the step 10 ns after it.
Schematic, at the band of 3.2 GHz (band 10 at tt, 3 at slow, 19 at fast), the present DAC
(runs in build/step/old_CORNER/):

| Step | Off 2 to 4 ns after, codes (tt / slow / fast) | Left 10 ns after, % of the step |
|---|---|---|
| 120 to 128 | +25.5 / +34.1 / +21.3 | -24.4 / -38.7 / -16.8 |
| 128 to 120 | +29.7 / +45.8 / +20.5 | -23.6 / -9.1 / -30.1 |
| 127 to 128 | +26.5 / +36.5 / +21.6 | -29.7 / -158 / +38.9 |
| 128 to 127 | +33.6 / +49.6 / +24.3 | -39.6 / +87.6 / -92.6 |

So the ±8 test of the design review fails at every corner.

## Not fixed yet

A steering switch of the same size on every segment, driven by the complement of its bit from an
inverter in the DAC, into a second hv cascode to vcc (gate on vdd, the size of the sink cascode)
keeps every segment's node near the sink level (0.35 V against 0.33 V at slow). That alone left
the ring 20 to 22 codes fast for 2 ns after a step down at slow, because the decode's 0.5 um
output NMOS took about 1 ns to turn the 64-unit switch off while the new binary segments were
already on, and because the 0.5 um a unit switches put their channel charge on the sink. Decode
outputs four to eight times stronger brought it to 15 to 19 codes. Switches of 0.15 um a unit
(still scaled with the segments) brought it to 3 to 4. Half-size shorted dummies on the
complementary gates, tried with the 0.5 um switches, gave 9 codes on the step down but +5.7 on the
step up, so they were left out.

With all of that the ±8 steps left +1.2 and +1.1 % at tt, -0.2 and +0.7 % at slow and +2.6 and
+2.7 % at fast, and the steps across the carry read at most 3.9 codes 2 to 4 ns after and 0.24
codes 8 to 10 ns after (build/step/final_CORNER/). The fine gain over codes 120 to 128 held at tt
and slow (3.071 and 2.755 MHz a code against 3.070 and 2.757) and rose from 3.243 to 3.289 at
fast.

The trial did not pass the model bench, so it is not in the design:

- At fine 0 every segment steers to dump and the sink cascode carries nothing, so the sink
  floats on leakage (0.84 V at slow). The model bench at slow and 105 C found no operating point
  at fine 0 in any band. An ideal 175 nA or 2 nA into the sink gave one, and 13 nA did not.
- A quarter unit kept in the sink (0.5 by 20 um on the unit's gate line) gave operating points at
  slow and fast, and the model bench's rows there were met as before (band coverage, overlap,
  fine spare 799 and 968 %, jitter 9.77 ps at slow, bandwidth, margin 62.8 and 64.9 deg, lock
  14.63 and 15.78 us). At tt the fine detail at -40 C then found no operating point at fine 128,
  both after fine 0 in the same deck and alone from zero, so the model was not run there. The
  same deck alone converged with a whole unit kept and with none (build/step/ttdetail/), so
  whether Newton lands here changes with small edits, as in the note on the bias operating
  point.
- With a whole unit kept (0.5 by 5 um, one LSB of offset at every code) the model bench met every
  row at tt and slow (bandwidth 1.081 and 1.115 MHz, margin 65.4 and 65.1 deg, lock 14.72 and
  14.63 us, jitter 9.69 ps at slow), but at fast the fine detail at 27 C found no operating point
  at fine 0, alone from zero as well (build/signoff/dcodac-keep1-model-CORNER/). Its ±8 step
  left 1.66 % at fast.
- The held-ring noise run at slow lost its operating point at one of its twelve points, as in
  the first trial. The bench's move of that point a quarter spacing later found one. A .nodeset
  of the sink, dump and segment nodes at their levels did not help.

The loop bench at tt with the quarter unit met every judged row but model_match, 20.06 % against
20 (settling run 20.1 %, ten transistor cycles 3.1 %, build/signoff/dcodac-loop-tt/), so the
static DCO table of the model fits the whole deck far better without the glitch.

The model bench runs of the trial are build/signoff/dcodac-model-CORNER/ (signoff sim). What is
left is an operating point that holds at fine 0 without the sink
floating, for example a keep current large enough to hold the sink but taken out of the unit
reference, or the sink held by a clamp that carries nothing in operation.
