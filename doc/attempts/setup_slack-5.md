# Setup slack, attempt 5: setup repair without its buffering move

Change: SETUP_MOVE_SEQUENCE = unbuffer,sizeup,swap,clone,split in the flow, so that setup repair
sizes, swaps pins, clones and splits loads but inserts no buffers. Everything else as in
attempt 4.

Figure: after the repair that follows the clock tree, -0.133 ns on `u_sdm.fine[6]`, and after
global routing -0.889 ns on `u_sdm.fine[0]`, both from the placement and global-routing
estimates. On the routed design with OpenRCX parasitics the final report reads +0.113 ns at the
slow Liberty (decode half cycle to `phase_error[8]`), so the row is met. Hold +0.097 ns at the
fast Liberty, no violations after detailed routing.

Run: signoff sim of the flow bench into build/signoff/flow-run2.
