# npn13G2 cells for Magic: the kit's fixed cell for Nx=1, KLayout's PCell for more emitters
import os
import sys

import pya

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path.insert(0, os.path.join(kit, "libs.tech/klayout/python"))
sys.path.insert(0, os.path.join(kit, "libs.tech/klayout/python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

out_dir = globals().get("out", "build/layout/kit")  # klayout -rd out=DIR
os.makedirs(out_dir, exist_ok=True)

layout = pya.Layout()
layout.dbu = 0.001
stock = pya.Layout()
stock.read(os.path.join(kit, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))

# cells, flattened so that Magic sees one leaf a device
cells = []
one = layout.create_cell("npn13G2_nx1")
one.copy_tree(stock.cell("npn13G2"))
cells.append(one)
for emitters in (2, 3):
    cell = layout.create_cell(f"npn13G2_nx{emitters}")
    variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": emitters})
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cells.append(cell)
for cell in cells:
    cell.flatten(True)
layout.cleanup()
layout.write(os.path.join(out_dir, "npn13G2.gds"))

# pin centres from the kit's own text labels (TEXT 63/0), for the Tcl procs
text = layout.layer(63, 0)
with open(os.path.join(out_dir, "npn13G2_pins.tcl"), "w") as pins:
    pins.write("# written by layout/npn_cells.py\n")
    for cell in cells:
        for shape in cell.shapes(text).each():
            name = shape.text.string
            if name in ("C", "B", "E"):
                x = shape.text.trans.disp.x * layout.dbu
                y = shape.text.trans.disp.y * layout.dbu
                pins.write(f"set npn_pin({cell.name},{name}) {{{x:.3f} {y:.3f}}}\n")
