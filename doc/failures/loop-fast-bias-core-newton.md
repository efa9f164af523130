# Whole deck at the fast corner: Newton start in the bias core

At the fast corner (ff, 1.26 V, 2.625 V, -40 C) the whole transistor deck found no operating
point. Gmin stepping, source stepping and the transient operating point all failed, the first
message being a NaN from the self-heating node of the bias core's diode npn13G2 (xbias.xqa1),
followed by singular matrices at nodes of the PFD flops and the TDC.

The bias alone and the bias with the DCO converge at fast. Adding the divider, which draws the
core's mirrored currents on ib_cml and ib_conv, is enough to make the operating point fail. The
first Newton iterations from zero drive the core's diode HBT far into forward bias, and at -40 C
its exponential overflows the thermal node. Holding the core's nodes near their own operating
point removes the failure: with `.ic` on the bias core (taken from a bias and DCO operating point
at the same corner) and on the PFD outputs, the whole deck of that time converged at fast in 100 s
(runs/loop/snap/t_icb_icp.log). `.nodeset` on the core alone was not enough, because the PFD flops
still went singular, and `.ic` on the PFD alone was not enough, because the core still overflowed.

The circuit itself starts. A supply ramp of 20 ns from zero with `uic` at fast (bias, DCO, divider
and drivers, Gear integration) brings pgA to 1.69 V and qa1 to 0.81 V after about 40 ns, within
a few millivolts of the operating point (runs/loop/snap/ramp_fast.txt). That run stopped at 52 ns,
after the ring had started, on a time step too small at the feedback converter's follower npn13G2
(xdiv.xcf.xq2), as in the note on trapezoidal steps at fast, here with Gear integration.

With the present blocks and the logic in d_cosim, the same `.ic` still left gmin and source
stepping failing at fast, and the transient operating point that follows ran for more than 20
minutes without finishing. The same deck with the codes held by sources instead of the logic
converged in 100 s (runs/loop/dev/fast/p1).

Fix: the loop bench solves the bias core's operating point with the DCO as its load at the corner
(bench/loop.py, bias_state), and starts the DCO survey from it by `.ic`. For the whole deck it then
solves the deck without the logic, with the codes held at the preset by sources, the bias core and
the PFD outputs set by `.ic`, writes every node voltage with `wrnodev`, and starts the deck with the
logic from all of them by `.ic` (deck_state). The whole deck's operating point at fast then takes
8 s. Nodes that only a source drives are left out, because KLU cannot hold them.
