# Setup slack, attempt 3: registered gains alone

Change: the registered gains of attempt 2, without Booth. Flow as in attempt 1.

Figure: 14,807 cells and 176,114 um2 after synthesis. After the repair that follows the clock
tree, +0.018 ns at the slow Liberty, with two paths at the same margin: the decode's half cycle
from the falling-edge input register to `phase_error[8]` (4.2 ns of logic for the 33-term ones
count, in 5 ns) and the filter to `u_sdm.fine[6]` (+0.01 ns). After global routing and its
repair, -0.350 ns on `phase_error[8]`. Detailed routing was stopped after its first iteration,
which left 5,157 violations (Metal2 spacing and shorts) after 16.5 CPU-minutes, so there is no
routed figure. Global routing had put 404 of the 427 mm of wire on Metal2 and Metal3, and the
steps before detailed routing had already spent 20.8 CPU-minutes.

Run: flow/run.sh into build/flow-2, not a signoff run.
