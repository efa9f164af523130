# Circuit fault read as no value at slow and fast

In one CI run the fault `bias_replica_rppd` (the latch tail's rsil replica drawn in rppd) took
fine_spare from +1087 % to -69 % at tt, yet signoff's fault check failed. Under the fault the model
bench stopped before printing fine_spare at fast and exited with 1 at slow, so those corners gave
no value, and a fault whose runs give no value is not caught.

At fast the faulted ring runs 3.0 to 7.9 GHz, so no band holds 2.8 GHz, and the bench gave up when
it looked for the target's band. At slow the held-ring .noise found no operating point at one of
its twelve points of the cycle (singular matrix on the load HBTs, then "Timestep too small"), and
the whole noise estimate failed with it.

Fix: a target that no band holds now takes the band whose fine range ends nearest to it, and
fine_spare becomes that band's reach toward the target from its centre code, which is negative.
The band coverage is then the piece nearest 3 GHz. The model is not run, its figures are not
printed and each of their rows fails, while the bench exits 0 because every simulation finished.
A held noise point without an operating point is run once more a quarter of the point spacing
later in the cycle, and the estimate rests on the moved point. It fails if that run fails too.

With the fault applied to a copy, `signoff sim signoff/nostrobeclock.toml model` (schematic) read
fine_spare -67.5 % at fast (band_low 3.009 GHz) and -72.7 % at slow, where point 1 of 12 was
moved and the model ran, with ramp_lock_drops 236.
