# Q early at the slow corner

With nbc_bias and the DCO driving it, the first divider gave clk_q 8.98 ps early at slow
(extracted layout, build/signoff/iq_skew_nominal/spec/iq_skew/slow), against the limit of 6 ps,
while it read -5.09 ps at tt and -4.17 ps at fast. The schematic was already 5.95 ps early at
slow. Runs with the CML outputs saved split the extracted slow figure into -4.98 ps at the latches
and -4.00 ps added by the converters (runs/iq_skew/diag_extracted_slow).

Cause: the first converter's level shift and slow mirror added 4 ps at slow and under 0.5 ps at
tt, and the 4 fF balance on I, with the heavier drawn wiring of i and in, made Q early at every
corner (layout-iq-balance-wiring.md).

Fix: the AC-coupled converter adds -0.94 ps at slow and +0.83 and +1.20 ps at tt and fast, and
the balance capacitors are gone, so the CML outputs read -0.4 ps at every corner. The row now reads
+0.38 ps at tt, -1.31 ps at slow and +0.80 ps at fast (build/signoff/iqbal-final-CORNER,
doc/attempts/iq_skew_nominal-2.md).
