# Setup slack, attempt 4: repair margin, a looser floorplan, Metal2 kept for pin access

Change: in the flow, SETUP_SLACK_MARGIN 0.3 ns with TNS_END_PERCENT 25, core utilisation 40 %
and placement density 0.55 (from 45 % and 0.60), and a global-routing adjustment of 0.5 on
Metal2 (0.3 on the other layers). The RTL is that of attempt 3.

Figure: after the repair that follows the clock tree, +0.179 ns at the slow Liberty on the
decode's `phase_error[8]`. After global routing and its repair, -0.810 ns on
`u_pi.integrator[20]`. A separate OpenSTA session on the globally routed design, with its
parasitics, read -0.952 ns on that path and showed why: 46 single-fanout buffers in series
(5.5 ns), all named rebuffer. The two setup repairs had inserted 180 and 310 such buffers with
their buffering move, and the path carries about 6 ns of logic otherwise. Detailed routing left
3,879 violations after its first iteration in 9.6 CPU-minutes, against 5,157 in 16.5 in attempt
3, and the run was stopped in its second iteration to try the fix below. The steps before
detailed routing spent 20.2 CPU-minutes.

Run: signoff sim of the flow bench into build/signoff/flow-run1, stopped, so the bench printed
no figure.

Next: setup repair without the buffering move (SETUP_MOVE_SEQUENCE without buffer).
