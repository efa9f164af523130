# band_fail set for a target inside the DCO's reach

The band search judged band 0 and 31 by their count at fine 128 and set band_fail when that count
was more than one band step off. The fine range spans about ten band steps, so a target that band 0
reaches at fine 240 failed too. The loop model's range case read band_fail set 1% inside the reach
at both ends and in both modes.

Fix: a search that ends far off on band 0 or 31 counts that band once more for 128 cycles at fine
255 or fine 0, and band_fail follows that count. A target 1% inside the reach now locks on the end
band and one 1% beyond it fails (testbench and loop model, runs/rtl/r3/model_final).
