# Feedback clock of the model top after a reference restart

The model top first drove fb_clk from one `always @(drive_control[21])` block that toggled it through
a period's list of delays. After a stopped reference came back low, its first rising edge fell half
a period early, so the next write arrived while the block was still waiting out the last period's
delays. The write was missed, a period's toggles were lost and fb_clk came back inverted. The
watchdog and counter hardly notice, but the edges no longer followed the DCO phase.

Each write now forks its own thread with an automatic task that takes the count and delays as
arguments. The toggle times of successive writes never interleave, so the threads cannot fight.
Verilator treated the fork under a plain `@(signal)` as a combinational block (a LATCH warning) and
stopped with DIDNOTCONVERGE at the first write, so the block waits on both edges of the sequence bit
instead. Icarus and Verilator give the same reference-loss rows with the fix
(runs/model/icarus_loss, runs/model/verilator_loss).
