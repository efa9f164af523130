# Converter output kick above vdd

At the fast corner the converter outputs rose 75 mV above vdd (1.26 V) just before each falling
edge. The rising gate of the output inverter couples through its gate-drain capacitance. The
output NMOS then had 1.337 V from drain to bulk, over the 1.32 V limit. Making the output stage
smaller did not help, because the ratio of coupling to output capacitance stayed the same.

Fix: the inverter before the output was made four times weaker (0.5 um NMOS, 1 um PMOS), so
its edge is slower. The worst lv device voltage at fast is now 1.318 V. This margin is only 2 mV,
so the stage still needs another look.
