# Self-heating NaN at the fast corner is not the bias core alone

At the fast corner (-40 C) the whole transistor deck stops before its first time point, and the
log names the bias core's npn13G2 (xtop.xbias.xqa1). We rebuilt the deck as an operating point of
nbc_top with the code and control lines on fixed levels (runs/dco/topop/op_fast.spice) and it
fails the same way: "The temperature limiting function received NaN" on the first Newton
iteration, then gmin stepping, source stepping and the transient operating point all fail.

What the runs showed (runs/dco/topop/, op_*.log):

| Deck | NaN on the first iteration | Operating point |
|---|---|---|
| DCO bench (bias, DCO, dummy load, its own diodes on ib_cml and ib_conv) | yes | found by gmin stepping |
| same, the two bench diodes with selft=0 | no | found directly |
| whole top | yes | fails |
| whole top, bias HBTs with selft=0 | yes | fails |
| whole top, DCO HBTs with selft=0 | yes | fails |
| whole top, divider HBTs with selft=0 | yes | fails |
| whole top, every HBT with selft=0 | no | fails, singular on receiver and PFD flop nodes |
| whole top, bias nodes set to their fast operating point | yes | fails |

In the bench the NaN came from its own two undegenerated diodes. In the top, self-heating off in
any one block leaves the NaN, so more than one block raises it, and the bias core is named only
because it comes first. Turning self-heating off everywhere removes the NaN but not the failure,
so self-heating is not the cause and no instance was changed. The digital nodes with more than one stable state (receiver, PFD
flops) keep the whole deck from converging at -40 C even then.

Not fixed in the circuit. The bias itself starts cleanly from a supply ramp at fast and -40 C
(runs/dco/startup_fast_t-40/startup.spice, ib_tail passes 50 uA at 0.68 us). The loop bench now
starts the whole deck from .ic on the bias core and on the PFD outputs, which holds both the
diodes and the flops near their operating point; these runs did not include that.
