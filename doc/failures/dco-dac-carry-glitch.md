# Fine DAC major carry pulled the latch reference for 10 ns

A step of the fine code from 127 to 128 at slow, band 3, with the code lines through 200 ohm and
50 ps edges, moved the latch reference line by about 60 codes 2 to 4 ns after the step, and it
was still 6 to 8 codes off 8 to 10 ns after it, with the old bias and with the filtered one
(runs/dco/r2/dacstep/step_old.spice, step_new.spice). The loop sits near fine 128 and changes the
code once every 10 ns.

Cause: each DAC segment was a current source with one switch to the sink. While a segment was off
its source pulled its own node down to 0 V. When the 64-unit segment closed, the sink cascode
recharged that node to about 0.33 V with current taken from the latch reference, and the node
capacitance of 64 long unit sources made that a large charge.

Not fixed yet. A steering switch of the same size on every segment, driven by the complement of
its bit, into a second cascode to vcc keeps every segment's node near the sink level. In a
trial the same step read 3.5 codes off at 2 to 4 ns and 0.03 codes at 8 to 10 ns
(runs/dco/r2/steer/step_s.spice with the netlist beside it, cells in runs/dco/r2/steer/sch/), and the frequency at a
fixed code did not move. The model bench's noise run with the ring held at twelve points of its
cycle then failed to find its operating point at one point (runs/dco/r2/a5/noise/node_noise.log),
so the trial is not in the design yet.
