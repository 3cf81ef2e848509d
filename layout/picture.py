import sys

import klayout.db as db
import klayout.lay as lay

COLOURS = {  # layer: (fill, frame)
    (1, 0): 0x30c030, (5, 0): 0xd04040, (8, 0): 0x4060ff, (10, 0): 0xa0a0ff, (30, 0): 0xffa000,
    (67, 0): 0x808080, (36, 0): 0x40c0c0, (126, 0): 0xc060c0, (128, 0): 0xff4080, (31, 0): 0xe0e0a0,
}

view = lay.LayoutView()
view.load_layout(sys.argv[1])
view.max_hier()
view.clear_layers()
for (layer, datatype), colour in COLOURS.items():
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 0 if layer in (36, 31) else 5
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(sys.argv[2], 800, 820)
