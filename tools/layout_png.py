#!/usr/bin/env python3
"""Draw a GDS file's top cell as a small PNG with KLayout's layout view."""

import argparse
import os
import sys

try:
    import klayout.lay as lay
except ImportError:
    import pya as lay

# drawing layers worth seeing, (layer, datatype); labels, pins and markers are left out
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44),
         (70, 20), (71, 20)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        print(f"layout_png: {args.gds} is missing", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    colors = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(colors):
        view.load_layer_props(colors)
    else:
        view.add_missing_layers()

    # hide all but the drawing layers
    layout = view.cellview(index).layout()
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
        view.set_layer_properties(properties, node)
        properties.next()

    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, round(args.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
