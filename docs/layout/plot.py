# Renders a cell's GDS to a PNG with the kit's layer colours
import sys
import os
import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: plot.py GDS CELL PNG")
gds, cell, png = sys.argv[1:]
if not os.path.isfile(gds):
    sys.exit(f"plot.py: no GDS at {gds}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
top = layout.cell(cell)
if top is None:
    sys.exit(f"plot.py: {gds} has no cell {cell}")
view.select_cell(top.cell_index(), index)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

# Only the wiring and plate layers, so that the devices read as blocks
shown = {(66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (67, 44), (68, 44), (69, 44), (70, 44), (65, 20)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

view.max_hier()
view.zoom_fit()
box = top.dbbox()
width = 1000
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
