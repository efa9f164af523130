# The first TDC count was 0.7 step wide at fast

At fast the transfer over ±3 steps read count 1 only between about 1.25 and 1.8 steps on either
side, and the windows around ±1 and ±1.8 steps were off by 0.26 to 0.29 step (runs/tdc/fast). We
first put this down to the start edge out of the NAND being slower than a chain edge. Two more
lead-in stages, with two more stages in the capture clock path to keep the thresholds in place,
gave exactly the same 24 decoded points at fast and tt (runs/tdc/r2/fast_a and tt_a), so the start
edge was not the cause.

The thresholds show the real cause. At fast the even (rising) taps sat about 0.2 step late and the
odd (falling) taps about 0.2 step early, while at tt and slow both were in place. The capture flop
takes rising taps through its nmos pair on `clkb` and falling taps through its pmos pair on `clk`,
and the two small inverters that move `clkb` early had been trimmed at tt and slow. The skew they
set does not scale with the stage delay, so at fast they move `clkb` too far.

The fix keeps one of the two trim inverters and adds a seventh load on the first capture clock
stage to re-centre the thresholds. The worst window is now 0.19 step at tt, 0.245 at slow and
0.24 at fast (runs/tdc/r2, `tdc_transfer_CORNER`), with the rising taps about 0.2 step early at
slow and the falling taps 0.2 step early at fast. The margin at slow and fast is small, and a trim that tracks the
corner (for example a capture flop that takes both polarities through one device type) would be
the next step.
