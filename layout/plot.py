"""Draws doc/strip.png, a small picture of the drawn strip, from build/layout/strip.gds."""
import sys

import klayout.lay as lay

# GDS layer, fill colour and frame colour, drawn bottom first
LAYERS = [
    ((64, 20), 0xB0D8B0, 0x60A060),   # nwell
    ((65, 20), 0x40B040, 0x208020),   # diffusion
    ((66, 20), 0xD04040, 0xA02020),   # poly
    ((67, 20), 0x8080F0, 0x6060C0),   # li
    ((68, 20), 0x4080F0, 0x2060C0),   # metal1
    ((69, 20), 0xC060C0, 0x904090),   # metal2
    ((70, 20), 0xF0C040, 0xC09020),   # metal3
    ((89, 44), 0xA0A0A0, 0x606060),   # capm
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), fill, frame in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = 2
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 300, 1200)


if __name__ == "__main__":
    main(*sys.argv[1:3])
