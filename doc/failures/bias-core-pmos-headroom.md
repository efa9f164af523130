# Bias core 8x transistor saturated

The first nbc_bias used 2 um by 2 um hv PMOS mirrors in the constant-gm core. At 25 uA they needed
about 1.9 V of source-gate voltage, so the PMOS diode sat at 0.56 V and the 20 kohm drop resistor
left the 8x HBT collector at 0.1 V, in saturation. The core still ran, but 8% low.

Fix: 10 um by 1 um units (20 um for the rsil core). The PMOS diode now sits near 1.44 V and the
8x collector near 0.93 V, which keeps it out of saturation and under the 1.6 V Vce limit.
