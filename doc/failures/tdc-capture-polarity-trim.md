# Falling taps were taken a third of a step late

With the arbiter start in place, the transfer over ±3 steps showed the thresholds of the odd
(falling) taps about 0.3 to 0.5 step late at tt and slow, while the even (rising) taps sat where
they belong. The decoded error then ran 0.5 step off around ±2 steps.

The capture flop takes a falling tap through its input pmos pair, whose clocked device is gated by
`clk`, and a rising tap through its nmos pair on `clkb`. The pmos stops conducting early in the
rising `clk` edge and the nmos late in the falling `clkb` edge, so with the two clock edges crossing
mid-rail together the falling taps closed first. A stronger `clkb` driver (`sg13g2_inv_4` in place
of `sg13g2_inv_2`) overshot and left the rising taps 0.7 step late, with count 1 missing at tt.

The fix keeps the `sg13g2_inv_2` and puts two minimum inverters (`nbc_tdc_inv`) beside it, which
moves `clkb` early by about the interpolated amount. The remaining common delay of the thresholds
was taken out with five small loads on the first stage of the capture clock path. The runs are in
runs/tdc/explore (variants v5 and v6) and the final transfer runs in runs/tdc/CORNER.
