# soa, attempt 3: wider precharge and a gate capacitor on the next-state gate

Change: M13 widened to 0.6 um in the flops and 0.8 um in the retiming flop, and a 5 fF gate
capacitor (M11) on the next-state gate's node sp.

Figure: 1.318 V at tt, 1.208 V at slow, 1.330 V at fast, and the receiver's output stage reached
1.324 V at fast (limit 1.32 V). Schematic, model bench device-voltage runs
(runs/cmos/logs/attempt3/).
