# soa, attempt 2: keeper and charge dummies in the TSPC flops

Change: a keeper on qb (M14, M15), half-size dummies M16 and M17 that take back the channel
charge that M3 and M5 leave on x and y, a wider nand and a halved rail pmos M5 in the next-state
gate.

Figure: 1.296 V at tt, 1.219 V at slow, 1.345 V at fast, the fast one on the retiming flop's s2
(limit 1.32 V). Schematic, model bench device-voltage runs (runs/cmos/logs/old/soa_final_CORNER.txt).
