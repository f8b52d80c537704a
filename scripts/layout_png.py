"""Draw a small PNG of the core's GDS: python3 scripts/layout_png.py GDS PNG (needs the klayout module)."""

import sys

import klayout.db as db
import klayout.lay as lay

# (GDS layer, datatype, colour), drawn bottom to top
LAYERS = [
    (31, 0, 0xd0e8ff),   # NWell
    (1, 0, 0x40c040),    # Activ
    (5, 0, 0xe04040),    # GatPoly
    (8, 0, 0x4060ff),    # Metal1
    (10, 0, 0xc060ff),   # Metal2
    (30, 0, 0x00b0b0),   # Metal3
    (50, 0, 0xffa000),   # Metal4
    (67, 0, 0x806000),   # Metal5
    (36, 0, 0xff60a0),   # MIM
    (126, 0, 0x606060),  # TopMetal1
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if layer in (31, 67, 126) else 0
        props.transparent = layer in (67, 126)
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    width = 1600
    height = max(200, int(width * box.height() / box.width()) + 20)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
