# soa, attempt 1: driven inner nodes in the TSPC flops, latch receiver

Starting point: -191 mV at tt, -120 mV at slow, -256 mV at fast, model bench. Besides the TDC stop
gate, the TSPC flop's xm2 reached 1.44 V drain to source at tt (1.52 V at fast) on its inner stack
node s1, which floats at vdd when d rises while clk is high, and the receiver's Schmitt node sp
reached 1.38 V.

Change: M12 and M13 (0.3 um) drive s1 and precharge s2 in both flops, the retiming flop's second
stage widened to 1.6 um, the next-state gate's pull-down reordered, and the Schmitt trigger
replaced by an input inverter held by a weak feedback inverter.

Figure: worst lv voltage of the divider and receiver 1.351 V at tt, 1.303 V at slow, 1.421 V at
fast, all on the flops' qb node (limit 1.32 V). Schematic, device-voltage runs of the model bench
(runs/cmos/logs/old/soa_after_CORNER.txt; the run folders were overwritten by later attempts).
