# =============================================================================
# png.py    Picture of the core layout from its GDS
# =============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, colour and fill pattern of each drawn layer, bottom up
LAYERS = [
    ((64, 20), 0x8080ff, 5, "nwell"),
    ((65, 20), 0x00c000, 0, "diff"),
    ((65, 44), 0x806000, 0, "tap"),
    ((66, 20), 0xff0000, 0, "poly"),
    ((67, 20), 0xc080ff, 9, "li"),
    ((68, 20), 0x4060ff, 5, "met1"),
    ((69, 20), 0xff40ff, 9, "met2"),
    ((70, 20), 0x00c0c0, 5, "met3"),
    ((89, 44), 0xff8000, 2, "capm"),
    ((71, 20), 0xc0c000, 9, "met4"),
]


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    for (layer, datatype), colour, pattern, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(png, width, width)


if __name__ == "__main__":
    main(*sys.argv[1:3])
