#!/usr/bin/env python3
# Layout picture

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell into a small PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()
    if not os.path.exists(args.gds):
        print("plot: %s is missing" % args.gds)
        return 1

    print("plot: reading %s" % args.gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    if os.path.exists(LAYERS):
        view.load_layer_props(LAYERS)
    else:
        print("plot: no kit layer table at %s, using plain colours" % LAYERS)
    view.max_hier()
    view.zoom_fit()

    # keep the aspect of the cell
    box = view.active_cellview().cell.dbbox()
    height = max(1, int(args.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(args.png, args.width, height)
    print("plot: wrote %s (%d x %d, cell %.1f um by %.1f um)" % (args.png, args.width, height, box.width(), box.height()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
