# ==============================================================================
# layout.py  PNG view of a built cell with the kit's layer colours
# ==============================================================================

import argparse
import os
import pathlib
import sys

import klayout.lay as lay

PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def render(gds, png, width=560, height=500):
    """The whole cell, every level shown, on white."""
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PROPERTIES
    for path in (pathlib.Path(gds), properties):
        if not path.is_file():
            raise FileNotFoundError(f"no {path}")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(str(png), width, height)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gulrow.views.layout", description="PNG view of a built GDS.")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    print(render(args.gds, args.png))


if __name__ == "__main__":
    sys.exit(main())
