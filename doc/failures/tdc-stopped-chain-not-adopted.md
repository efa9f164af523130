# TDC chain returned to rest after the capture, not adopted

The settling run spends most of its steps on the two edges that run the whole 48-stage chain, so
a TDC was drawn whose odd stages are NANDs of the previous tap and a kill line. The kill falls
one buffer after the capture clock and sends every tap to rest at once, and it lets go when start
falls. The capture clock gate also got nmos ties on its inner nodes (see below). The design is
kept on the branch `tdc-stopped-chain`, with its runs named in its doc/tdc.md.

It was not adopted, because it moved a repaired figure out of its limit and gained too little.

| Figure (schematic, bench/tdc.py) | Chain as drawn | Chain returned to rest |
|---|---|---|
| Transfer, worst window at fast | +0.238 step | +0.273 step (limit ±0.25) |
| Calibration settle at slow, least read | 1.65 ns | 1.61 ns |
| Steps a cycle, transfer deck at tt | 294 accepted, 386 in all | 206 accepted, 262 in all |
| MOS in nbc_tdc | 751 | 838 |

The kill falls 257 ps after the capture clock at tt, so the edge still runs about eight stages,
and the PFD, its reset and the flops take the rest of the steps. The 87 extra devices cost about
8 % on every step of the whole deck, which would take back most of what the settling run gains.
At fast the first count for a leading feedback edge started about 1.2 steps from zero, and the
clkb trim moved the two tap polarities against each other without curing it.

The capture clock gate's overstress has a known cause. At the reset both nmos of each stack turn
off together, and the charge they give back strands on the node between them at about -0.37 V
while the output rises to vdd, so the upper nmos (`xtdc.xboth.xmn4`) holds 1.51 V. A small nmos
to ground on each inner node, gated by the inverse of its stack's upper input, took that device to
1.26 V at tt. The gate's output still overshoots vdd when both inputs rise within a few ps, and
the capture flops reach 1.47 V at tt in the same runs, so the device-voltage row would stay open
with that fix alone.
