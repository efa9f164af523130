# TDC capture flops took rising taps later than falling taps

The first capture flop was a plain nine-transistor TSPC flop. Its input nmos is not clocked, so a tap
that rose just after the capture clock still pulled x low while y was evaluating and was taken as
passed. Falling taps had to arrive through the stacked pmos pair before the clock. At tt the two
polarities were taken about 80 ps apart (more than two steps), and the words showed bubbles such
as `1111111111111101010000`.

The input stage is now a clocked inverter: pmos pair gated by clk, nmos pair gated by clkb. clkb is
made one inverter stage earlier than clk on a lighter load, so it falls within a few ps of the rising
clk. In a bench of 49 flops on that clock generator the two polarities are taken within 4 ps at tt
and 0 ps at fast, and 24 ps apart at slow.
