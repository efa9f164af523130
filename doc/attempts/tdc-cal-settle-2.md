# Calibration word settling at slow, attempt 2: ref straight to D

Change: as attempt 1, with `cal_a` taking its D input from ref itself instead of the buffered
`ref_arm`, and a pair of gates equal to that D input (0.42/0.13 um nmos and pmos) hung on fb, so
that both PFD inputs keep one load.

Figure (build/tdcsettle/a2-slow, 215 CPU-seconds): the first tap edge still taken lies between 0.14
and 0.24 ns after ref, as in attempt 1, and the latest capture clock of the seven reads is again
2.03 ns before the falling edge of the reference source. The tap's phase moves 0.1 ns from read to
read, so the 0.08 ns of the buffer did not show. In the first read after `cal` rose, which mixes a
normal and a calibration edge and is dropped by the logic, a bit held near mid-rail crossed vdd/2
0.82 ns after the capture clock.

Not adopted: no gain over attempt 1 at the phases read. With the release right at the edge the
latest settling is still the setup time of the flop plus 2.99 ns (one I period of wait, then 2.29
ns from that tap edge to the settled word), so the 2 ns would need the flop to take a tap edge
that comes before ref rises.
