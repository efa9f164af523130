# DCO point at slow with no operating point

With the fast charge in the bias, the CI run's loop bench stopped at slow in its DCO survey:
band 3, fine 192 found no operating point. An npn13G2's self-heating node returned a NaN, and
dynamic gmin, true gmin and source stepping all failed, with trapezoidal and with Gear
integration. The deck starts the bias core from its own operating point by .ic, as the whole deck
does. Run by hand, the same deck converged without the .ic (by gmin stepping) and failed with it,
also with the start-up nodes (fc, fcb, tmr, tmid) left out of the .ic, so the held core voltages
themselves lead Newton into the NaN at that code.

Fix: a DCO point whose run fails on a time step too small is run once more without the .ic, and
its log says so. At slow, band 3, fine 192 it then reads 3.3969 GHz, and the whole deck's
operating point at slow, which keeps its .ic, converged (runs/me/slowop). The kit's models fall
back to gmin stepping from a zero start in most of our decks (bias-operating-point-singular.md).
