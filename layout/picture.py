# Renders ota_core and ota_cmfb side by side into one PNG with the kit's layer colours.
# Run by KLayout: klayout -zz -r layout/picture.py -rd gds="A.gds B.gds" -rd out=doc/ota_layout.png

import os

import pya

files = gds.split()  # noqa: F821 (set by -rd)
layout = pya.Layout()
top = layout.create_cell("ota_layout")
x = 0
for path in files:
    part = pya.Layout()
    part.read(path)
    source = part.top_cell()
    cell = layout.create_cell(source.name)
    cell.copy_tree(source)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, 0)))
    x += cell.dbbox().width() + 10

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.cellview(index).cell = view.cellview(index).layout().cell("ota_layout")
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# implants and markers hide the devices at this scale
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in ((93, 44), (94, 20), (95, 20), (86, 20), (125, 44), (235, 4), (66, 13)):
        layer.visible = False
box = view.cellview(index).layout().cell("ota_layout").dbbox().enlarged(5, 5)
view.zoom_box(box)
view.save_image(out, 1600, int(1600 * box.height() / box.width()))  # noqa: F821 (set by -rd)
print(f"wrote {out}")  # noqa: F821
