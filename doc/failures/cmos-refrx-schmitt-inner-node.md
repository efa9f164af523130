# Receiver stack node beyond the rails

The reference receiver was a six-transistor Schmitt trigger. The device-voltage check of the model
bench found 1.38 V from drain to source on its pmos feedback device (`xrx.xm5`) at tt (/work/runs/cmos/before/soa/tt),
and the CMOS testbench found the same on its own bench (1.381 V at tt).

While the pad crosses the hysteresis band, both stacks of a Schmitt trigger are nearly off and its
output s is held only weakly. The pad's own edge couples into s and into the stack node sp through
the gate overlap of the input devices, so on a rising pad sp reached 1.38 V and s 1.31 V before s
switched, and on a falling pad sn went to -0.16 V. More hysteresis or wider input devices would
only change where in the band this happens.

The fix replaces the Schmitt trigger with an input inverter whose output is held by a weak
inverter from the next node, so the hysteresis comes from a latch that the pad has to overpower and
every node is driven at all times. The thresholds are 0.78 and 0.44 V at tt (0.78 and 0.46 V before), and the
delay from pad to out fell from 245 to 218 ps. The middle inverter was then made smaller (taper 1.5)
because the output stage, with no load in the model bench's runs, still kicked 1.324 V at fast (log in /work/runs/cmos/logs/attempt3).
The receiver now sees at most 1.257 V at tt and 1.307 V at fast on its own bench (/work/runs/cmos/tt and
fast), and 1.313 V at fast in the model bench's runs (/work/runs/cmos/soa/fast).
