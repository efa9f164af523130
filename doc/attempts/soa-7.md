# soa, attempt 7: wider pmos ties and 3 fF on the stop gate's output

Change: the ties of attempt 6 at 1 um, and 3 fF on the gate's output.

Figure: 1.532 V at tt. Schematic (runs/tdc/k4/soa_tt).
