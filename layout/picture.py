# Renders ota_cmfb over ota_core, as the floorplan stacks them, into one PNG with the kit's layer colours.
# Run by KLayout: klayout -zz -r layout/picture.py -rd gds="CORE.gds CMFB.gds" -rd out=doc/ota_layout.png

import os

import pya

GAP = 4.0
SCALE_UM = 20.0

files = gds.split()  # noqa: F821 (set by -rd)
layout = pya.Layout()
top = layout.create_cell("ota_layout")
y = 0.0
for path in files:
    part = pya.Layout()
    part.read(path)
    source = part.top_cell()
    cell = layout.create_cell(source.name)
    cell.copy_tree(source)
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, y - box.bottom)))
    y += box.height() + GAP

# scale bar below the stack, on met1
whole = top.dbbox()
bar_layer = layout.layer(68, 20)
bar_y = whole.bottom - 6
top.shapes(bar_layer).insert(pya.DBox(whole.left, bar_y, whole.left + SCALE_UM, bar_y + 1.5))
top.shapes(layout.layer(68, 5)).insert(pya.DText(f"{SCALE_UM:g} um", whole.left + SCALE_UM + 2, bar_y))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "3")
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
view.save_image(out, int(1000 * box.width() / box.height()), 1000)  # noqa: F821 (set by -rd)
print(f"wrote {out}")  # noqa: F821
