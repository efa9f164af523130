# Flow bench CPU, attempt 4: no repair after global routing, placement without timing

Change: `SKIP_INCREMENTAL_REPAIR = 1` and `GPL_TIMING_DRIVEN = 0` on top of attempt 2, to save the
repair that global routing runs (about 1.5 CPU-minutes, whose estimate the routed design beat by
more than 1 ns in attempt 2) and the timing passes of global placement.

Figure: 28.5 CPU-minutes (1,708 s, signoff sim under /usr/bin/time) against 25.7. Global
placement fell from 0.7 to 0.3 and global routing from 4.8 to 2.9, but the clock tree step with its repair
took 2.5 against 1.0 and left -0.543 ns, and detailed routing took 20.3 against 16.7, its passes
taking 5.5, 5.8 and 4.9 CPU-minutes against 4.8, 4.1 and 3.9. The routed design misses setup by
-0.428 ns at the slow Liberty (hold +0.093 ns, no violations, 13,221 cells). Not adopted.

Run: signoff sim of the flow bench into build/signoff/flowsmall-flow4.
