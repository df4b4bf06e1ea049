#!/usr/bin/env python3
"""Layout picture"""

import argparse
import os
import pathlib
import sys

try:
    import klayout.lay as lay
except ImportError:
    sys.exit("this Python has no klayout module; run the script with $PYTHON_EXE")

KLAYOUT_PATH = pathlib.Path(os.environ.get("KLAYOUT_PATH", f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout"))
HIDDEN = {63, 51, 52}  # text and heat markers only clutter the picture


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS into a PNG with the kit's layer colours")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--size", default="900x600", help="width x height in pixels")
    arguments = parser.parse_args()
    if not arguments.gds.is_file():
        sys.exit(f"no layout at {arguments.gds}; run make layout first")
    width, height = (int(part) for part in arguments.size.split("x"))

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(KLAYOUT_PATH / "tech/sg13g2.lyp"))
    view.max_hier()

    # Hide the marker layers, then fit and save
    for node in view.each_layer():
        if node.source_layer in HIDDEN:
            node.visible = False
    view.zoom_fit()
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), width, height)
    print(f"wrote {arguments.png} ({arguments.png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
