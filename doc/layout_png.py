#!/usr/bin/env python3
"""Draw a block's layout picture, such as doc/ingmir_core_layout.png from build/layout/ingmir_core.gds (make layout-png)."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

HIDDEN = ("nsdm", "psdm", "npc", "lvtn", "hvtp", "areaid", "pwell", "boundary", "prBoundary", "text", "label", "pin")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/ingmir_core.gds")
    parser.add_argument("png", nargs="?", default="doc/ingmir_core_layout.png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

    # implants and markers off
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if any(word in node.name.lower() for word in HIDDEN):
            node.visible = False
            view.set_layer_properties(layers, node)
        layers.next()

    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    view.zoom_box(box)
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png}, {box.width():.0f} by {box.height():.0f} um, from {args.gds}")


if __name__ == "__main__":
    main()
