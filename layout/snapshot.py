# ============================================================================
# snapshot.py                    PNG picture of a GDS layout
# ============================================================================

import os
import pya

gds = os.environ["GDS"]
png = os.environ["PNG"]
size = int(os.environ.get("SIZE", "1000"))

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# draw the layers that show the floor plan, lower ones first
colours = {
    (64, 20): 0x9fc5e8,   # nwell
    (65, 20): 0x6aa84f,   # diffusion
    (66, 20): 0xcc0000,   # poly
    (68, 20): 0x3d85c6,   # metal 1
    (69, 20): 0xe69138,   # metal 2
    (70, 20): 0x8e7cc3,   # metal 3
    (71, 20): 0x76a5af,   # metal 4
    (89, 44): 0x38761d,   # MIM top plate
}
layout = view.cellview(0).layout()
iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current().dup()
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in colours
    if key in colours:
        properties.fill_color = colours[key]
        properties.frame_color = colours[key]
        properties.dither_pattern = 1
    view.set_layer_properties(iterator, properties)
    iterator.next()

view.zoom_fit()
box = view.box()
height = int(size * box.height() / box.width()) if box.width() > 0 else size
view.save_image(png, size, max(height, 100))
