"""Draws doc/strip.png, a small picture of the drawn strip, from build/layout/strip.gds."""
import sys

import klayout.lay as lay

# GDS layer, fill colour, frame colour and stipple, drawn bottom first. The
# capacitor plates cover most of the pixel, so they are drawn as outlines.
HOLLOW, DENSE = 1, 2
LAYERS = [
    ((64, 20), 0xB0D8B0, 0x60A060, DENSE),   # nwell
    ((65, 20), 0x40B040, 0x208020, DENSE),   # diffusion
    ((66, 20), 0xD04040, 0xA02020, DENSE),   # poly
    ((67, 20), 0x8080F0, 0x6060C0, DENSE),   # li
    ((68, 20), 0x4080F0, 0x2060C0, DENSE),   # metal1
    ((69, 20), 0xC060C0, 0x904090, DENSE),   # metal2
    ((70, 20), 0xF0C040, 0xC09020, HOLLOW),  # metal3
    ((89, 44), 0xA0A0A0, 0x404040, HOLLOW),  # capm
    ((71, 20), 0x40C0C0, 0x208080, HOLLOW),  # metal4
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), fill, frame, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 300, 1200)


if __name__ == "__main__":
    main(*sys.argv[1:3])
