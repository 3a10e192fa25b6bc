# Picture of the drawn core
import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path("/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/plot.py",
                                     description="Render a GDS cell to a PNG.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("png", help="PNG to write")
    parser.add_argument("--width", type=int, default=640, help="picture width in pixels")
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"plot: FAILED: {args.gds} is missing; run make gds", file=sys.stderr)
        return 1

    # draw every layer with the kit's colours, cells flattened
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    height = int(args.width * 1.1)
    view.save_image(args.png, args.width, height)
    print(f"plot: wrote {args.png}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
