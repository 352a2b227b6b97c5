#!/usr/bin/env python3
"""Matrix layout picture."""

import argparse
import sys
from pathlib import Path

# Layers drawn, back to front, with their fill colours
SHOWN = (
    ((64, 20), "nwell", 0xc8c8a0),
    ((65, 20), "diff", 0x30a030),
    ((65, 44), "tap", 0x207020),
    ((66, 20), "poly", 0xd02020),
    ((68, 20), "met1", 0x4060e0),
    ((69, 20), "met2", 0xe080e0),
    ((70, 20), "met3", 0x20b0b0),
    ((71, 20), "met4", 0xe0a020),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the matrix layout as a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=600)
    args = parser.parse_args(argv)
    try:
        import klayout.lay as lay
    except ImportError:
        print("matrix_plot: the klayout Python module is not installed", file=sys.stderr)
        return 1
    if not Path(args.gds).is_file():
        print(f"matrix_plot: {args.gds}: layout not found", file=sys.stderr)
        return 1

    # Load the layout with every level of the hierarchy shown
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, False)
    view.max_hier()

    # Replace the default layer list with the layers above
    view.clear_layers()
    for (layer, datatype), name, colour in SHOWN:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1 if name == "nwell" else 5
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()

    print(f"matrix_plot: writing {args.png}")
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.png, args.pixels, args.pixels)
    return 0


if __name__ == "__main__":
    sys.exit(main())
