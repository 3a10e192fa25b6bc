# Waveform plots
import io
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from fossa import cycle, measure
from fossa.measure import MeasureError

PANELS = [
    ("ramp", ["ramp"]),
    ("comparator", ["busy", "cmp"]),
    ("output", ["tck", "hold", "rst"]),
    ("restorer", ["s1", "s2", "late", "lateb"]),
    ("power-up hold", ["alive", "mem", "dip", "rise"]),
    ("current cell", ["bias", "nbias"]),
]

# floor of the log current axis
CURRENT_FLOOR = 1e-13


def run_settings(folder):
    """Supply and corner of a run folder, from the header of its run.sp."""
    path = folder / "run.sp"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    supply = re.search(r"^\.param vdd=([0-9.eE+-]+)", text, re.MULTILINE)
    if not supply:
        raise MeasureError(f"{path}: no .param vdd line")
    title = text.splitlines()[0].lstrip("* ").strip()
    return float(supply.group(1)), title


def spans(record, vdd):
    """Time spans of the three columns: the cycle, the tick and its rising edge."""
    time = record["time"]
    (rise, fall), (next_rise, _) = cycle.ticks(record, vdd)
    whole = (rise - 0.02 * (next_rise - rise), next_rise + 0.02 * (next_rise - rise))

    # show the tick from busy leaving the rail until cmp is back down
    leaves = measure.crossings(time, record["busy"], 0.9 * vdd, "fall")
    leaves = leaves[leaves < rise]
    back = measure.crossings(time, record["cmp"], 0.1 * vdd, "fall")
    back = back[back > rise]
    start = leaves[-1] if len(leaves) else rise - (fall - rise)
    end = max(back[0] if len(back) else fall, fall)
    pad = 0.1 * (end - start)
    tick = (start - pad, end + pad)

    # Show the rising edge from the set of s1 until late and lateb have
    # switched. s1 crawls up for microseconds before the set, so its 10 %
    # crossing would hide the snap.
    sets = measure.crossings(time, record["s1"], 0.5 * vdd, "rise")
    sets = sets[(sets > start) & (sets < fall)]
    late = measure.crossings(time, record["late"], 0.9 * vdd, "rise")
    lateb = measure.crossings(time, record["lateb"], 0.1 * vdd, "fall")
    settled = [found[0] for found in (late[late > rise], lateb[lateb > rise]) if len(found)]
    low = min(sets[-1], rise) if len(sets) else rise - 1e-9
    high = max(settled) if settled else rise + 1e-8
    pad = 0.3 * (high - low)
    edge = (low - pad, high + pad)
    return rise, [whole, tick, edge]


def scale(span):
    width = span[1] - span[0]
    for factor, unit in ((1.0, "s"), (1e3, "ms"), (1e6, "us"), (1e9, "ns")):
        if width * factor >= 1.0:
            return factor, unit
    return 1e12, "ps"


def plot_cycle(folder, out):
    """Draw one cycle of a cycle bench run at its corner as stacked panels, into out."""
    folder = Path(folder)
    vdd, title = run_settings(folder)
    record = cycle.load(folder)
    rise, columns = spans(record, vdd)
    time = record["time"]

    # mark the trip level, where the second tick rises
    _, (next_rise, _) = cycle.ticks(record, vdd)
    trip = float(np.interp(next_rise, time, record["ramp"]))

    rows = len(PANELS) + 1
    figure, axes = plt.subplots(rows, len(columns), figsize=(13, 1.55 * rows + 0.8),
                                sharex="col", squeeze=False)
    headings = ["one cycle", "the tick", "rising edge"]
    for column, span in enumerate(columns):
        factor, unit = scale(span)
        inside = (time >= span[0]) & (time <= span[1])
        shown = (time[inside] - rise) * factor

        # draw the voltage panels
        for row, (name, nodes) in enumerate(PANELS):
            axis = axes[row][column]
            for node in nodes:
                axis.plot(shown, record[node][inside], linewidth=0.9, label=node)
            if name == "ramp":
                axis.axhline(trip, color="grey", linestyle="--", linewidth=0.7, label="VH")
            if column == 0:
                axis.set_ylabel(f"{name} (V)", fontsize=8)
            if column == len(columns) - 1:
                axis.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5), frameon=False)
            axis.tick_params(labelsize=7)
            axis.grid(linewidth=0.3)

        # draw the supply current on a log axis
        axis = axes[-1][column]
        drawn = np.clip(-record["isup"][inside], CURRENT_FLOOR, None)
        axis.semilogy(shown, drawn, linewidth=0.9, color="black")
        axis.set_xlabel(f"time from the tck rise ({unit})", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
        if column == 0:
            axis.set_ylabel("vsup current (A)", fontsize=8)
        axes[0][column].set_title(headings[column], fontsize=9)
        axes[0][column].set_xlim((span[0] - rise) * factor, (span[1] - rise) * factor)

    figure.suptitle(f"fossa-tick, {title}", fontsize=10)
    figure.tight_layout(rect=(0, 0, 1, 0.98))

    # Write a 64-colour palette PNG to keep doc/cycle.png small. The
    # full-colour file is several times larger.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=72)
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(out, optimize=True)
    print(f"plots: wrote {out}", flush=True)


def main(arguments):
    if len(arguments) != 3 or arguments[0] != "cycle":
        print("usage: python3 -m fossa.plots cycle RUNFOLDER OUT.png", file=sys.stderr)
        return 2
    try:
        plot_cycle(arguments[1], arguments[2])
    except MeasureError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
