* TSPC divide-by-7 or 8

.subckt nbc_tspc78 vdd vss clk div8 out

* Johnson counter, d0 closes the ring
Xflop0 vdd vss clk d0 q0 nbc_tspc78_flop
Xflop1 vdd vss clk q0 q1 nbc_tspc78_flop
Xflop2 vdd vss clk q1 q2 nbc_tspc78_flop
Xflop3 vdd vss clk q2 q3 nbc_tspc78_flop
Xnext vdd vss q0 q2 q3 div8 d0 nbc_tspc78_next

* retiming
Xretime vdd vss clk q3 out nbc_tspc78_outflop

* clock and feedback wires
Xwire_clk clk vss cparasitic C=4f
Xwire_q3 q3 vss cparasitic C=1f

.ends nbc_tspc78
