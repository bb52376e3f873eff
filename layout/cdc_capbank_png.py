# Capacitor bank picture

import os

import pya

LAYERS = [
    ("met2", "69/20", 0x3070ff, 0),
    ("met3", "70/20", 0x30c030, 0),
    ("capm", "89/44", 0xe0a020, 0),
    ("met4", "71/20", 0xc040c0, 5),
]

# Draw only the routing and plate layers, so the via arrays stay out of the picture
view = pya.LayoutView()
view.load_layout(os.environ.get("GDS", "build/layout/cdc_capbank.gds"), False)
view.clear_layers()
for name, source, color, pattern in LAYERS:
    layer = pya.LayerPropertiesNode()
    layer.name = name
    layer.source = source
    layer.fill_color = color
    layer.frame_color = color
    layer.dither_pattern = pattern
    view.insert_layer(view.end_layers(), layer)

view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(os.environ.get("PNG", "doc/cdc_capbank.png"), 720, 520)
print("wrote", os.environ.get("PNG", "doc/cdc_capbank.png"))
