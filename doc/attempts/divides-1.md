# divides at slow, attempt 1

Change: none in the sources. The extracted nbc_div4 netlist of the current layout
(build/signoff/divrange-base-div4-slow/netlists/nbc_div4.spice) was copied, and the level-shift
resistors of the three converters (rppd, w 0.5 um) were set by hand from 14.46 um to 10.5 um in
the copy, so the gates of each converter's NMOS pair sit about 0.22 V higher
(doc/failures/div4-converter-tail-slow.md).

Figure: 3.812 GHz at slow against at least 3.8, every point right (2.024, 3.108 and 3.812 GHz,
worst miss 0.006 ring period). At fast the same copy gave 2.171 to 4.410 GHz. The unchanged
netlist gives 3.107 GHz at slow, because clk_i starts late at 3.812 GHz.

Runs, extracted layout with the hand change, div4 bench outside signoff:

```
SIGNOFF_NETLIST=build/analysis/nbc_div4_shift.spice python3 bench/divider.py --block div4 \
    --corner slow --workdir build/signoff/divrange-shift-div4-slow
SIGNOFF_NETLIST=build/analysis/nbc_div4_shift.spice python3 bench/divider.py --block div4 \
    --corner fast --workdir build/signoff/divrange-shift-div4-fast
```

The change is not taken into the design here. It belongs in nbc_div4_conv, schematic and layout
together, and must be checked there for the lv device voltages and the I/Q skew rows.
