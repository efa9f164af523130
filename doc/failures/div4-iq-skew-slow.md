# Q early at the slow corner

With nbc_bias and the DCO driving it, the divider gives clk_q 8.98 ps early at slow (extracted
layout, build/signoff/iq_skew_nominal/spec/iq_skew/slow), against the limit of 6 ps. The
schematic with its estimated wire loads is already 5.95 ps early there, while it is 0.72 ps early
at tt and 0.32 ps early at fast (runs/iq_skew/schematic_CORNER). The divider bench with its
stand-in bias had read about -2 ps at slow.

Runs of the same decks with the CML outputs saved split the skew into the CML part (i against q)
and what the converters add (runs/iq_skew/diag_schematic_slow, diag_extracted_slow and
diag_extracted_tt):

| Deck | CML skew | Added by the converters | At clk_i, clk_q |
|---|---|---|---|
| schematic, slow | -2.30 ps | -3.65 ps | -5.95 ps |
| extracted, slow | -4.98 ps | -4.00 ps | -8.98 ps |
| extracted, tt | -4.63 ps | -0.46 ps | -5.09 ps |

Cause: the 4 fF balance of nbc_div4_load was tuned at tt on the stand-in bias, and the latch
loads that it balances depend on the bias. At slow the latches are off balance by 2.3 ps in the
schematic, and the converters, which are slowest there, add about 4 ps of the same sign. The
layout's heavier I wiring adds the rest (layout-iq-balance-wiring.md). Why the converters add
4 ps at slow and under 0.5 ps at tt was not isolated.

Fix (open): balance I and Q at slow as well as at tt, with nbc_bias and on the extracted
netlist, together with the wiring fix of the layout note.
