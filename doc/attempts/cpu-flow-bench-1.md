# Flow bench CPU, attempt 1: a smaller sequencer, area mapping and a denser core

The plan gives the logic bench and the flow 12 CPU-minutes together. The flow of 14,681 cells
(809 flops) spent 42.8 CPU-minutes in the signoff sim run of build/signoff/flow-run2, and 32.2 in
a run of the same RTL and settings by hand on cores shared with one other job (build/fs/base, by
stage: synthesis 0.6, floorplan 0.1, placement 1.3, clock tree 1.5, global routing with its
repair 4.8, detailed routing 22.5, fill and report 0.8).

Change: three changes to the sequencer that leave every output of the logic as it was (below),
`ABC_AREA = 1` in synthesis, and a denser core, `CORE_UTILIZATION = 55` and
`PLACE_DENSITY = 0.68` against 40 and 0.55.

- The divider's own copies of the numerator and denominator are gone. The sequencer's numerator
  register shifts into the quotient, and its denominator register is the divisor.
- The ramp codes of the gain trim, c + 8 and c - 8, are formed from the registered c instead of
  being registered themselves.
- One multiplier by the TDC step serves both the counted gain and the scaling job.

Figure: synthesis gave 12,232 cells against 14,807 (the new RTL alone, with the speed script,
14,211), and the routed design 12,656 cells (734 flops,
150,661 um2) with setup +0.300 ns, hold +0.095 ns and no violations. The flow spent 35.7
CPU-minutes, of which detailed routing 26.1: its first pass took 7.1 CPU-minutes against 6.2, and
each pass after it took longer as well, so the denser core cost more in routing than the smaller
netlist saved. Global routing with its repair took 5.5, of which pin access alone about 3.

Run: flow/run.sh by hand into build/fs/run2 (not signoff sim; the routing step ran again after a
stop, so the per-stage logs, not one timer, give the total).
