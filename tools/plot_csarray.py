#!/usr/bin/env python3
"""Draw the source array layout as a small PNG, with the kit's layer colours."""
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/layout/csarray.gds")
    parser.add_argument("png", nargs="?", default="doc/plots/csarray_layout.png")
    parser.add_argument("--width", type=int, default=560)
    args = parser.parse_args()

    # read the layout and the kit's layer properties
    gds = Path(args.gds)
    if not gds.is_file():
        sys.exit("%s is missing, run make layout first" % gds)
    properties = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # keep the aspect of the array
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print("wrote %s (%d x %d, %d bytes)" % (args.png, args.width, height, Path(args.png).stat().st_size))


if __name__ == "__main__":
    main()
