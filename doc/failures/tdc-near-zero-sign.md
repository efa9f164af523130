# TDC read a count of 1 and the wrong sign near zero

In the first cut a delta of +7 ps (reference first) read a count of 1 with sign 0 at every corner,
a decoded error of about -1.5 steps where +0.5 was right. That is where a locked loop sits.

Three causes were found in transistor runs at tt (runs/tdc/explore). The chain was started by a kit
OR of `up` and `dn`, and when both rose within their 60 to 100 ps edges its two pull-downs worked
together, so the start came up to 20 ps early and tap 0 was taken at every delta below one step.
The kit OR and NAND take their two inputs through different stack positions, so a positive delta
read about half a count more than a negative one. And the 0.3 um arbiter latch, driven by those slow
edges, was still near mid-rail at +4 and +8 ps when the sign flop captured it: its output settled on
the right side 250 ps after the edges, 50 ps too late.

The fix: `up` and `dn` are buffered by `sg13g2_buf_8`, the arbiter uses 1.0 um devices, and the
chain starts from the arbiter's decision through a NAND of its two outputs, so exactly one gate
input switches for either sign and a near tie starts the chain late (count 0). The capture clock
comes from a NAND whose two nmos stacks take the inputs in opposite order, followed by two chain
stages that set the first threshold at one step and give the arbiter about 60 ps more before the
sign is captured. With `sg13g2_buf_4` there the first count was 0.15 to 0.25 step narrower than the
others, because the arbiter still resolved a lead of one step a few ps more slowly than a lead of
two, and the worst window of the transfer sat at 0.25 to 0.29 step (runs/tdc/buf4). The sharper
edges of `sg13g2_buf_8` took that to 0.03 step at tt and slow. At fast the first threshold stays about 0.2
step late, which we trace to tap 0 alone: it needs 4 to 8 ps more margin before the capture clock
than tap 2, because the start edge out of the NAND is slower than an edge inside the chain and the
capture flop's aperture depends on the slope (runs/tdc/explore/fast_v9). The transfer over ±3 steps in quarter steps is
now a bench of its own (`bench/tdc.py --transfer`).
