# Picture of the drawn core
import argparse
import io
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg
import matplotlib.pyplot as plt
from matplotlib.patches import Rectangle

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# port labels as KLayout reads them from the top cell (met3 to met5 label layers)
LABEL_LAYERS = {(70, 5), (71, 5), (72, 5)}
PORTS = ["vdd", "vss", "en", "trim0", "trim1", "trim2", "tck"]

# room around the core for the port names and the scale bar, in um
MARGINS = {"left": 17.0, "right": 17.0, "bottom": 13.0, "top": 10.0}

DPI = 100
FONT = 7.5
SCALE_BAR = 20.0

# the layout is faded towards white so that outlines and names stand out
FADE = 0.45


def read_core(path):
    """Top cell bounding box, each leaf's box and each port's position, in um."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    leaves = {}
    for instance in top.each_inst():
        box = instance.dbbox()
        leaves[instance.cell.name] = (box.left, box.bottom, box.right, box.top)

    ports = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in LABEL_LAYERS:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string in PORTS:
                position = shape.text_dpos
                ports[shape.text_string] = (position.x, position.y)
    missing = [name for name in PORTS if name not in ports]
    if missing:
        raise ValueError(f"{path} has no top-level label for {', '.join(missing)}")
    box = top.dbbox()
    return top.name, (box.left, box.bottom, box.right, box.top), leaves, ports


def world_box(core, width, height):
    """Area drawn, the core with its margins, widened to the picture's aspect."""
    left = core[0] - MARGINS["left"]
    right = core[2] + MARGINS["right"]
    bottom = core[1] - MARGINS["bottom"]
    top = core[3] + MARGINS["top"]
    aspect = width / height
    if (right - left) / (top - bottom) < aspect:
        grow = 0.5 * ((top - bottom) * aspect - (right - left))
        left, right = left - grow, right + grow
    else:
        grow = 0.5 * ((right - left) / aspect - (top - bottom))
        bottom, top = bottom - grow, top + grow
    return left, bottom, right, top


def render(path, box, width, height):
    """The layout's layers in the kit's colours, cells flattened, texts hidden."""
    view = lay.LayoutView()
    view.load_layout(str(path), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    pixels = view.get_pixels_with_options(width, height, 1, 1, 0, db.DBox(*box))
    image = mpimg.imread(io.BytesIO(pixels.to_png_data()), format="png")[:, :, :3]
    return 1.0 - (1.0 - image) * (1.0 - FADE)


def name_box():
    return {"boxstyle": "square,pad=0.15", "facecolor": "white", "edgecolor": "none", "alpha": 0.85}


def port_leaders(core, ports):
    """Leader corners from each port to its name, and the name's alignment."""
    left, bottom, right, top = core
    leaders = {}

    # vdd and vss rails end at the top edge, a few um apart
    for name, side in (("vss", "right"), ("vdd", "left")):
        x, y = ports[name]
        leaders[name] = ([(x, y), (x + (-1.2 if side == "right" else 1.2), top + 4.0)], side)

    # The trim pins sit in a row at the ramp bank's bottom. Each leader rises
    # to its own height before it turns left, the leftmost lowest, so that no
    # two of them cross.
    trims = sorted((name for name in ports if name.startswith("trim")), key=lambda name: ports[name][0])
    for row, name in enumerate(trims):
        x, y = ports[name]
        height = y + 5.0 * (row + 1)
        leaders[name] = ([(x, y), (x, height), (left - 2.0, height)], "right")

    # en and tck to the right
    for name in ("en", "tck"):
        x, y = ports[name]
        leaders[name] = ([(x, y), (right + 2.0, y)], "left")
    return leaders


def draw(gds, png, width, height):
    cell, core, leaves, ports = read_core(gds)
    box = world_box(core, width, height)
    image = render(gds, box, width, height)

    figure = plt.figure(figsize=(width / DPI, height / DPI), dpi=DPI)
    axes = figure.add_axes([0, 0, 1, 1])
    axes.imshow(image, extent=(box[0], box[2], box[1], box[3]), interpolation="nearest")
    axes.set_xlim(box[0], box[2])
    axes.set_ylim(box[1], box[3])
    axes.set_axis_off()

    # leaf outlines and names
    for name, (x0, y0, x1, y1) in leaves.items():
        axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, edgecolor="black", linewidth=0.9))
        axes.text(x0 + 1.0, y1 - 1.0, name, fontsize=FONT, ha="left", va="top", bbox=name_box())

    # port markers, leaders and names
    for name, (corners, align) in port_leaders(core, ports).items():
        axes.plot(*corners[0], marker="o", markersize=3.5, color="#c00000")
        axes.plot(*zip(*corners), color="#c00000", linewidth=0.7)
        tx, ty = corners[-1]
        axes.text(tx + (-0.6 if align == "right" else 0.6), ty, name, fontsize=FONT + 0.5, color="#c00000",
                  ha=align, va="center", fontweight="bold")

    # scale bar under the lower left corner
    x0, y0 = core[0], core[1] - 6.0
    axes.plot([x0, x0 + SCALE_BAR], [y0, y0], color="black", linewidth=2.5, solid_capstyle="butt")
    for x in (x0, x0 + SCALE_BAR):
        axes.plot([x, x], [y0 - 1.2, y0 + 1.2], color="black", linewidth=0.8)
    axes.text(x0 + SCALE_BAR / 2, y0 - 1.8, f"{SCALE_BAR:g} um", fontsize=FONT, ha="center", va="top")

    # core size at the lower right
    axes.text(core[2], y0, f"{cell}, {core[2] - core[0]:.2f} x {core[3] - core[1]:.2f} um",
              fontsize=FONT, ha="right", va="center")

    figure.savefig(png, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/plot.py",
                                     description="Render a GDS cell to a PNG.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("png", help="PNG to write")
    parser.add_argument("--width", type=int, default=480, help="picture width in pixels")
    parser.add_argument("--height", type=int, default=528, help="picture height in pixels")
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"plot: FAILED: {args.gds} is missing; run make gds", file=sys.stderr)
        return 1

    print(f"plot: drawing {args.gds}", flush=True)
    try:
        draw(args.gds, args.png, args.width, args.height)
    except ValueError as error:
        print(f"plot: FAILED: {error}", file=sys.stderr)
        return 1
    print(f"plot: wrote {args.png}, {Path(args.png).stat().st_size // 1024} kB", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
