"""Renders a built GDS to a PNG with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def render(gds, png, width, height):
    if not Path(gds).is_file():
        raise FileNotFoundError(f"{gds} is not built (make layout)")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return Path(png).stat().st_size


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=860)
    args = parser.parse_args(argv)
    size = render(args.gds, args.png, args.width, args.height)
    print(f"{args.png}: {size // 1024} kB")


if __name__ == "__main__":
    sys.exit(main())
