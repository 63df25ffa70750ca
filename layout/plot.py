import os
import pya

SOURCE = os.environ.get("LAYOUT_GDS", "build/layout/kosvel_core.gds")
TARGET = os.environ.get("LAYOUT_PNG", "doc/kosvel_core_layout.png")
WIDTH = 1200

# layer, fill colour, dither pattern
STYLE = [
    ((1, 0), 0x3cb043, 0), ((5, 0), 0xd62828, 0), ((8, 0), 0x4361ee, 5), ((10, 0), 0x9b5de5, 5),
    ((30, 0), 0xf15bb5, 5), ((50, 0), 0xfee440, 5), ((67, 0), 0x00bbf9, 5), ((36, 0), 0x555555, 3),
    ((126, 0), 0xf77f00, 9), ((134, 0), 0x8d99ae, 9), ((31, 0), 0x90be6d, 2),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(SOURCE, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, dither in STYLE:
    props = pya.LayerPropertiesNode()
    props.source = "%d/%d@1" % (layer, datatype)
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    view.insert_layer(view.end_layers(), props)
box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.resize(WIDTH, height)
view.zoom_fit()
view.save_image(TARGET, WIDTH, height)
