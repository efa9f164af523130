# Calibration word settling at slow, attempt 3: the read in the low half

Change: `cal_a` takes on its D input ref inverted and delayed by `sg13g2_dlygate4sd3_1`, and both
flops take `cal` on their reset. The read then starts a delay after the falling reference edge,
clear of the dither code that the logic changes on that edge, and the logic takes the word on the
next falling edge, 10 ns later. ref keeps its load, because the inverter hangs on `ref_arm`.

Figure (build/tdcsettle/a3-slow, 197 CPU-seconds): the delayed ref rose 0.69 ns after the falling
edge, `cal_a` 1.15 to 1.75 ns after it, the capture clock 2.93 to 3.54 ns after it, and the words
settled 6.66 to 6.71 ns before the next falling edge. Every clean read gave the count of the
unchanged circuit (15).

Not adopted. The first read after `cal` rises is now a word the logic uses. In the bench's first
calibration cycle the feedback edge came 0.3 ns after the reference edge, as `cal` switched the
multiplexers, so the PFD lost it, held `up` and counted from the reference edge to `cal_b` in the
low half: a word of 48, taken on the second falling edge after `cal` rose. In the present scheme
that word falls in the same high half and is taken on the first falling edge, which the logic drops.
During the frequency preset the loop is open and the feedback edge can come anywhere, so this
scheme needs the logic to drop two words after `cal` rises, or the PFD cleared when `cal` changes.
The dither race of the low-half read was not run (the bench holds the code at 0).
