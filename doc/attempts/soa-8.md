# soa, attempt 8: nmos ties to ground on the stop gate's inner nodes

Change: a small nmos to ground on each inner node, gated by the inverse of the upper input of its
stack (from a new input buffer), and a 1 um pull-down.

Figure: the inner-node stress is gone and the gate's output reaches 1.358 V at tt. Schematic
(runs/tdc/k5/soa_tt).
