"""Picture of a drawn block for the documents"""

import sys

import klayout.db as db
import klayout.lay as lay

# layers shown, in drawing order: (layer, datatype, colour)
LAYERS = [
    (31, 0, 0xe0e0b0),   # NWell
    (1, 0, 0x30a030),    # Activ
    (5, 0, 0xd02020),    # GatPoly
    (8, 0, 0x2050d0),    # Metal1
    (30, 0, 0x20a0a0),   # Metal3
    (50, 0, 0xa05020),   # Metal4
    (67, 0, 0xc09020),   # Metal5
    (36, 0, 0x8040c0),   # MIM
    (126, 0, 0x909090),  # TopMetal1
    (134, 0, 0xd060a0),  # TopMetal2
]


def main(gds_path, png_path):
    print(f"reading {gds_path}")
    view = lay.LayoutView()
    view.load_layout(gds_path, True)
    view.max_hier()

    # show only the chosen layers
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)

    # draw the whole cell on a white background
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    print(f"writing {png_path}")
    view.save_image(png_path, 900, 700)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
