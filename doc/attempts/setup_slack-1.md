# Setup slack, attempt 1: the flow as first configured

Change: none in the RTL. The flow of doc/flow.md with the gains selected by the registered
saturation bit of the TDC word, as in the rough Yosys and OpenSTA check of doc/logic.md.

Figure: after the repair that follows the clock tree, -0.168 ns at the slow Liberty on the filter
path, from `tdc_saturated` through the gain mux and its buffer tree (1.0 ns), the multiply-and-sum,
the clamp and the sigma-delta's adder to `u_sdm.fine[0]`. After global routing and its repair,
-0.851 ns on the same path. The run was stopped in the first iteration of detailed routing,
after 10.4 CPU-minutes in it, so there is no routed figure.

Run: flow/run.sh into build/flow, not a signoff run (15,208 cells after synthesis).
