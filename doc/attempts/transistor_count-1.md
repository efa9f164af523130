# transistor_count at fast, attempt 1

The row has no figure at the fast corner because the whole transistor deck finds no operating
point at -40 C, with a self-heating NaN reported first in the bias core. transistor_sign at fast
has the same cause.

What was changed: nothing in the circuits. Operating-point runs of nbc_top at fast with the code
and control lines on fixed levels (runs/dco/topop/op_*.spice) turned self-heating off block by
block, then in every HBT, and set the bias nodes to their fast operating point from the DCO bench.

Figure: no operating point in any of them. With self-heating off in every HBT the NaN goes, and
the operating point still fails, singular on the receiver and PFD flop nodes (runs/dco/topop/
op_fall.log). The bias alone starts from a supply ramp at fast and -40 C (ib_tail 111.9 uA,
runs/dco/startup_fast_t-40/startup.spice).
