# Fast-corner operating point lost on the TSPC divider's dynamic nodes

The model bench's device-voltage and divider decks (bias, DCO, nbc_div4, nbc_tspc78, drivers and
receiver) found no operating point at fast and -40 C. gmin and source stepping both failed, and
the log named nodes in the bias core and the divider's converter.

Cause: at the DC point the ring sits balanced, the divider's converters put fb4 at vdd, and the
TSPC flops then hold their clock high. With the clock high several of their nodes (x, y, s1 and
s3 of each flop) have no DC path but leakage, which is smallest when cold, so the Jacobian is
nearly singular. On its own with a held-high clock nbc_tspc78 converges only by source stepping
to non-logic levels (q3 at 0.71 V). With a held-low clock it converges at once. Bias, DCO and
nbc_div4 without the TSPC converge, and so do the same with the drivers or the receiver added
(runs/dco/r2/fastop/, d1, d_drv, d_rx, d_tspc, tspc_alone).

Fix: hold the TSPC at one counter state for the initial operating point with .ic (q0 high, q1
to q3 low, the lines are in runs/dco/r2/fastop/ic_lines.txt), and run the operating-point check
as a transient of two time points instead of op, because ngspice's op ignores .ic, and
.nodeset alone did not converge. The divider deck with these lines runs at fast, -40 C, with the ring at 3.20 GHz and fb4 and fb
toggling (runs/dco/r2/fastop/divider_b18_f128_ic.spice). The circuits were not changed.
