# soa, attempt 6: pmos ties from the stop gate's inner nodes to its output

Change: a 0.3 um pmos from each inner node of the capture clock gate to its output, and a 0.3 um
pull-up pmos.

Figure: worse, 1.542 V at tt, because the inner nodes then rest high and the rising inputs pump
them above vdd before the lower nmos turn on. Schematic (runs/tdc/k3/soa_tt).
