# rppd drawn by Magic is no resistor in LVS

The first nbc_div4_bias passed DRC but failed LVS with no rppd in the layout and the npn13G2
emitter on a net of its own. Magic writes its rppd with pSD, SalBlock, GatPoly and the resistor
markers, but without EXTBlock (111/0), which the kit's own rppd cell carries over the whole body
and its contact heads. Without that layer the extraction finds no device.

Fix: `layout/extblock.py` runs after Magic on every drawn GDS and adds EXTBlock as the union of
pSD and SalBlock in each `rppd_*` cell, which is what the kit's cell has. LVS then matched. The
.mag files still lack the layer, so the drawn cells are judged from build/layout/CELL.gds.
