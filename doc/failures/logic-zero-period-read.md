# Zero TDC count taken as an I period read

The preset and the background reads took any calibration word with a positive decoded error as an
I period. A word with a count of zero and sign 0 decodes to -4 eighths plus the dither code, which is
positive on dither 5, 6 and 7. In the closed-loop testbench, with every I period read replaced by
such a word, the preset took three in eight of them, ended with TRIM_TDC = 1, and the loop was
still acquiring 15 us after the start write instead of reporting a fault.

Fix: a read is taken only with sign 1, unsaturated and a count of at least one. A zero count
decodes to at most 11 eighths with either sign, so the logic takes exactly the reads with e8 ≥ 12.
The same testbench case now ends in FAIL with cal_fail after 512 cycles of reads.
