# Flow bench CPU, attempt 2: the smaller sequencer and area mapping on the old core

Change: the sequencer and `ABC_AREA = 1` of attempt 1, with the core back at
`CORE_UTILIZATION = 40` and `PLACE_DENSITY = 0.55`. The bench now also simulates the logic for
its activity table (about 5 s).

Figure: 25.7 CPU-minutes (1,544 s, user and system time of signoff sim from /usr/bin/time) in
14.4 minutes on 2 cores, against 42.8 in build/signoff/flow-run2. Detailed routing took 16.7, of
which pin access and its preparation 2.3 and the passes 14.4 (first pass 4.8 with 2,721 violations left, against 6.2
with 3,771 before); global routing with its own pin access and repair 4.8; placement 1.5; the
clock tree 1.0; synthesis, floorplan, fill and report 1.4. The routed design has 13,114 cells
(734 flops), setup +0.325 ns, hold +0.095 ns and no violations. With the logic bench's 0.50 the
two take 26.2 against the plan's 12.

Run: signoff sim of the flow bench into build/signoff/flowsmall-flow.
