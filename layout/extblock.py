# Adds EXTBlock (111/0) over every rppd that Magic wrote, as the kit's own rppd has it.
# Magic's GDS leaves the layer out, and without it the kit's LVS sees no resistor.
import sys

import pya

gds = globals().get("gds")  # klayout -rd gds=FILE
if not gds:
    sys.exit("extblock.py: give the GDS with -rd gds=FILE")

layout = pya.Layout()
layout.read(gds)
psd = layout.layer(14, 0)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        body = pya.Region(cell.shapes(psd)) + pya.Region(cell.shapes(salblock))
        cell.shapes(extblock).insert(body.merged())
        count += 1
layout.write(gds)
print(f"extblock.py: {count} rppd cells in {gds}")
