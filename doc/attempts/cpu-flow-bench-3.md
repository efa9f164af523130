# Flow bench CPU, attempt 3: a sparser core

Change: `CORE_UTILIZATION = 30` and `PLACE_DENSITY = 0.45` against 40 and 0.55, everything else as
in attempt 2. Attempt 1 had shown a denser core routing more slowly, so the idea was that a
sparser one would leave detailed routing fewer violations to repair.

Figure: 28.1 CPU-minutes (1,688 s, signoff sim under /usr/bin/time) in 16.1 minutes, against 25.7
at 40 %. Detailed routing left fewer violations after its first four passes (2,659, 908, 866 and
5 against 2,721, 1,011, 922 and 9), but the passes took about as long (4.3, 4.0, 4.4 and 1.4
CPU-minutes against 4.8, 4.1, 3.9 and 1.6), and the last 5 violations took further passes, so it
took 17.8 CPU-minutes; global routing with its repair took 5.4 and the clock tree 1.6, both more than at
40 %, over the longer wires. Setup +0.152 ns, hold +0.103 ns, no violations, 13,278 cells, and
25.0 mW at the slow and 38.5 mW at the fast Liberty from activity. The core stays at 40 %.

Run: signoff sim of the flow bench into build/signoff/flowsmall-flow30.
