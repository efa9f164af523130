# Calibration word settling at slow, attempt 1: ref on D, cal on the reset

What sets the settling: in calibration mode the flops `cal_a` and `cal_b` are held in reset while
ref is low, and after the release the read waits for the first tap edge, so the later of the two
edges can come up to two I periods after the rising reference edge. Timed in the schematic run at
slow, from the rising edge of ref at the PFD. The runs of these attempts are the bench's calibration
deck (`bench/tdc.py --cal`) with the words at the simulator's own time points and a crossing
measure on each stage added (build/tdcsettle/base-slow for the unchanged circuit). The bench itself
now prints the same settling figure: 1.661 ns at slow (build/tdcsettle/bench/slow).

| Step | ns |
|---|---|
| ref to the flops' reset (`ref_arm`, sg13g2_buf_2) | 0.09 |
| first tap edge still taken | between 0.24 and 0.34 |
| wait for that edge, at most one I period | 0.71 |
| the read, one I period | 0.71 |
| tap edge to `cal_b` (sg13g2_dfrbpq_1) | 0.24 |
| multiplexer | 0.12 |
| dither cell at code 0 | 0.16 |
| PFD flop to `dn` | 0.34 |
| `dn` to the capture clock | 0.46 |
| capture clock to the last bit across vdd/2 | 0.18 to 0.26 |

The last bit then crosses 3.23 to 3.33 ns after the edge. Everything from the multiplexer on is
the normal path, which sets the TDC rows, so only the first three lines and the calibration flop
are free to change. The reset recovery alone holds off a tap edge for about 0.2 ns after the
release.

Change: `cal_a` takes ref (`ref_arm`) on its D input instead of `cal`, and both flops take `cal` on
their reset instead of `ref_arm`, so they clear on the tap edges after ref falls and the release no
longer waits for a recovery time.

Figure (build/tdcsettle/a1-slow, 163 CPU-seconds): the first tap edge still taken moved to between
0.14 and 0.24 ns after ref, and the latest capture clock of the seven reads to 2.03 ns before the
falling edge of the reference source, against 1.92 before. The worst word settled 1.84 ns before
it, against 1.66 ns in the unchanged circuit. One read whose interval fell on a count boundary (14
instead of 15) held a bit near mid-rail that crossed vdd/2 0.59 ns after the capture clock.

Not adopted: about 0.1 ns gained. The seven reads bracket the worst tap phase to 0.1 ns, and there
between 1.66 and 1.84 ns remain (1.56 to 1.66 ns in the unchanged circuit).
