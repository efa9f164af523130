# Renders drawn cells side by side into one PNG with the kit's layer colours
import os

import pya

cells = globals().get("cells", "").split()  # klayout -rd cells="A B" -rd gds_dir=DIR -rd png=FILE
gds_dir = globals().get("gds_dir", "build/layout")
png = globals().get("png", "doc/plots/layout.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

sheet = pya.Layout()
top = sheet.create_cell("sheet")
x = 0
for name in cells:
    part = pya.Layout()
    part.read(os.path.join(gds_dir, name + ".gds"))
    cell = sheet.create_cell(name)
    cell.copy_tree(part.cell(name))
    box = cell.bbox()
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x - box.left, -box.bottom)))
    x += box.width() + 5000
    label = pya.Text(f"{name} {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um", x - 5000 - box.width(), -3000)
    top.shapes(sheet.layer(63, 0)).insert(label)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.create_layout(True)
view.cellview(index).layout().assign(sheet)
view.cellview(index).cell_name = "sheet"
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 700)
print(f"plot.py: wrote {png}")
