# Model ramp case stopped on an unreachable target

The circuit fault that draws the latch-tail replica in rppd makes the ring drift by about 38 % over
-40 to 105 C, far beyond its fine range. The model's ramp case chose the side of its start by the
fine code of the target at both ends of the ramp, and that code does not exist at the far end, so
the case stopped with a TypeError and the model exited 1. The model bench then printed no figure
at any corner, and the fault was not caught (CI run, faults/bias_replica_rppd).

The side is now taken from the band's centre code at the two temperatures (`cases.ramp_side`), which
is defined for any drift. On the fault's own parameter files the model then runs through and reads
236 lock drops on the ramps, a bandwidth of 5.0 MHz and no phase margin at tt (runs/integ/fault_tt).
