# divider_high at slow, attempt 1

Change: none in the sources. As for divides (divides-1.md), the extracted nbc_div4 netlist of the
current layout was copied and the level-shift resistors of the three converters were set by hand
from 14.46 um to 10.5 um in the copy, which lifts the gates of each converter's NMOS pair by about
0.22 V at slow (doc/failures/div4-converter-tail-slow.md).

Figure: 3.815 GHz at slow against at least 3.8, every point right in both modes (2.024, 3.108 and
3.815 GHz, worst miss 0.006 ring period). The unchanged netlist gives 3.108 GHz, because clk_i
starts late at 3.817 GHz (build/signoff/divrange-divider-slow).

Run, extracted layout with the hand change, divider bench outside signoff:

```
SIGNOFF_NETLIST=build/analysis/nbc_div4_shift.spice python3 bench/divider.py --corner slow \
    --workdir build/signoff/divrange-shift-divider-slow
```

With the shorter shift the TSPC's first edge came 14.24 ring periods in at 3.815 GHz (10.64 with
the unchanged netlist), closer to the mode line's rise at 16 ring periods, so the bench's mode
timing must be checked again once the converter is changed. nbc_div4 drew 0.642 mW from vdd at
3.108 GHz against 0.407 mW unchanged.

The change is not taken into the design here. It belongs in nbc_div4_conv, schematic and layout
together.
