# Adds to a GDS from Magic the EXTBlock (111/0) that its rppd resistors lack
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

# Without EXTBlock the extraction sees no resistor. The kit's own rppd has it over pSD and SalBlock.
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        body = pya.Region(cell.shapes(psd)) + pya.Region(cell.shapes(salblock))
        cell.shapes(extblock).insert(body.merged())
        count += 1
layout.write(gds)
print(f"extblock.py: {count} rppd cells in {gds}")
