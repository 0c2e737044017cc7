# Picture of the drawn cells side by side, for the documentation.
# Run as: klayout -zz -r layout/render.py -rd gds="a.gds b.gds" -rd out=doc/comparator_layout.png
import os

import pya

layout = pya.Layout()
top = layout.create_cell("drawn")
x = 0.0
for path in gds.split():
    part = pya.Layout()
    part.read(path)
    source = part.top_cell()
    cell = layout.create_cell(source.name)
    cell.copy_tree(source)
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 8.0

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")
view.set_config("default-text-size", "1.2")
view.set_config("apply-text-trans", "false")
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.cellview(index).cell = view.cellview(index).layout().top_cell()
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
extent = top.dbbox()
width = 1400
view.save_image(out, width, int(width * extent.height() / extent.width() * 1.1) + 20)
