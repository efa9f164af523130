# soa, attempt 4: retiming flop back to 1.2 um, receiver taper 1.5

Change: the retiming flop's second stage back to 1.2 um with M13 and M17 at 0.6 um, and the
receiver's middle inverter tapered by 1.5 instead of 2 to stop the output kick at fast.

Figure: divider 1.297 V at tt, 1.208 V at slow and 1.330 V at fast (xflop0.xm5, drain to gate),
receiver 1.256, 1.205 and 1.313 V, driver unchanged at 1.257, 1.193 and 1.316 V (limit 1.32 V).
Schematic, model bench device-voltage runs (runs/cmos/soa/CORNER). At fast the rising clock
lifts the unevaluated node y by about 70 mV while x is held low, and no opposite clock edge in
the flop cancels it. The same device reads 1.358 V at the fast-passives-slow crossing.

The cost: the divider's current rose from 43 to 68 uA at tt, its highest clock at slow fell from
3.07 to 2.23 GHz when dividing by 8 (it needs 0.95 GHz), and its clock-to-output delay grew by
22 ps, so the model's divider delay at tt went from 412 to 440 ps.
