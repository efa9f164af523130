# Loop filter in half a reference cycle

The logic took the TDC word on the falling reference edge and decoded, filtered and sigma-delta
modulated it before the next rising edge, so that the code changed one and a half cycles after the
edge the TDC measured. A timing check of the generic Yosys netlist mapped to the kit's standard
cells, with OpenSTA and ideal clocks, put that path at 15 ns with the typical library and 23 ns with
the slow one, against 5 ns. Most of it was the ones count, a 13 by 10 multiplier and three adders
with a clamp compare between each, all ripple-carry.

Fix: the decoded word is registered on the rising edge, so the decode has the half cycle and the
filter and sigma-delta a whole one, and the sum is formed for the three integrator cases at once with
the code's clamp read from the top bits. The loop latency is now 2.5 cycles, which moves the
bandwidth by about 2.5% at the plan's fc. The same check then gives +0.81 ns (typical) and -4.23 ns
(slow library at 1.08 V and 125 C, before buffering and sizing) on the filter path.
