# Generates doc/layout_vco_tune.png from the built GDS (make layout-png, after make layout).

import sys

import pya as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/vco_tune.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/layout_vco_tune.png"

LAYERS = [
    ((64, 20), 0x9090ff, 2),   # nwell
    ((65, 20), 0x20a020, 0),   # diffusion
    ((66, 20), 0xd03030, 0),   # poly
    ((67, 20), 0xa040c0, 5),   # li
    ((68, 20), 0x3070f0, 9),   # met1
    ((69, 20), 0xe080e0, 10),  # met2
    ((70, 20), 0x40c0c0, 11),  # met3
    ((89, 44), 0xffa040, 1),   # capm
    ((71, 20), 0x40c040, 12),  # met4
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "2")
index = view.load_layout(GDS, True)
view.max_hier()
for (layer, datatype), colour, pattern in LAYERS:
    props = lay.LayerProperties()
    props.source = "%d/%d@%d" % (layer, datatype, index + 1)
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(PNG, 900, 900)
