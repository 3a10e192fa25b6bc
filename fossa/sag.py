# Supply sag post
import sys

import numpy as np

from fossa import measure
from fossa.measure import MeasureError
from fossa.post import progress, read_config, run, supply
from fossa.power import load, settled_supply, steady_cycle

MOST_SAGS = 20

# sag times in the record may differ from the deck's by a few samples
PLACE_TOLERANCE = 0.1e-6

# the supply must come within this of the sag's level
LEVEL_TOLERANCE = 0.02


def read_sags(path):
    """Level, duration, edge and the (start, lead) of each sag from the deck's settings."""
    values = read_config(path, [], extra=True)
    fixed = ["level", "duration", "edge", "sags"]
    missing = [name for name in fixed if name not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    count = values["sags"]
    if count != int(count) or not 1 <= count <= MOST_SAGS:
        raise MeasureError(f"{path}: sags must be a whole number from 1 to {MOST_SAGS}, not {count:g}")
    count = int(count)

    # every sag has a start and a lead, and nothing else is there
    names = [f"{kind}{index}" for index in range(1, count + 1) for kind in ("start", "lead")]
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    unknown = sorted(set(values) - set(fixed) - set(names))
    if unknown:
        raise MeasureError(f"{path}: unexpected {', '.join(unknown)}")
    if not (values["duration"] > 0 and values["edge"] > 0):
        raise MeasureError(f"{path}: duration and edge must be positive")

    starts = np.array([values[f"start{index}"] for index in range(1, count + 1)])
    leads = np.array([values[f"lead{index}"] for index in range(1, count + 1)])
    if np.any(np.diff(starts) <= 0):
        raise MeasureError(f"{path}: sag starts do not increase")
    return values["level"], values["duration"], values["edge"], starts, leads


def check_sags(time, supply_wave, vdd, level, duration, edge, starts):
    """Fail unless the record holds exactly the sags of the settings."""
    if not 0 < level < 0.99 * vdd:
        raise MeasureError(f"sag level {level:g} V is not below the supply, {vdd:g} V")
    middle = 0.5 * (vdd + level)
    falls = measure.crossings(time, supply_wave, middle, "fall")
    rises = measure.crossings(time, supply_wave, middle, "rise")
    falls, rises = falls[falls > starts[0] - edge], rises[rises > starts[0] - edge]
    if len(falls) != len(starts) or len(rises) != len(starts):
        raise MeasureError(f"the supply falls {len(falls)} and rises {len(rises)} times through "
                           f"{middle:g} V from the first sag on, {len(starts)} sags were placed")

    # each sag where the settings put it, as deep and as long
    for index, (start, fall, rise) in enumerate(zip(starts, falls, rises), start=1):
        inside = (time >= fall) & (time <= rise)
        if not np.any(inside) or abs(supply_wave[inside].min() - level) > LEVEL_TOLERANCE:
            raise MeasureError(f"the supply does not reach {level:g} V in sag {index}")
        if abs(fall - (start + 0.5 * edge)) > PLACE_TOLERANCE:
            raise MeasureError(f"sag {index} falls at {fall:.9g} s, placed at {start:.9g} s")
        if abs(rise - fall - (duration + edge)) > PLACE_TOLERANCE:
            raise MeasureError(f"sag {index} lasts {rise - fall:g} s at half depth, "
                               f"{duration + edge:g} s expected")


def excursions(time, tck, vdd):
    """(start, end, time above half of VDD, peak) of every closed excursion above 10 % of VDD."""
    starts = measure.crossings(time, tck, 0.1 * vdd, "rise")
    ends = measure.crossings(time, tck, 0.1 * vdd, "fall")
    if tck[0] >= 0.1 * vdd:
        starts = np.insert(starts, 0, time[0])
    middle_rises = measure.crossings(time, tck, 0.5 * vdd, "rise")
    middle_falls = measure.crossings(time, tck, 0.5 * vdd, "fall")
    pulses = []
    for start, end in zip(starts, ends):
        rises = middle_rises[(middle_rises >= start) & (middle_rises <= end)]
        falls = middle_falls[(middle_falls >= start) & (middle_falls <= end)]
        high = falls.max() - (rises.min() if len(rises) else start) if len(falls) else 0.0
        peak = tck[(time >= start) & (time <= end)].max()
        pulses.append((float(start), float(end), float(high), float(peak)))
    return pulses


def shortest_highs(pulses, starts, end):
    """Shortest high time of the pulses that end after each sag starts and before the next one does."""
    bounds = list(starts[1:]) + [end]
    shortest = []
    for index, (start, stop) in enumerate(zip(starts, bounds), start=1):
        highs = [high for _, finish, high, _ in pulses if start < finish <= stop]
        if not highs:
            raise MeasureError(f"no whole tck pulse after sag {index} at {start:.9g} s")
        shortest.append(min(highs))
    return shortest


def sag(folder):
    vdd = supply()
    level, duration, edge, starts, leads = read_sags(folder / "sag.cfg")
    wave = load("sag", folder / "sag.dat", ["time", "v(vdd)", "v(tck)"])
    time, tck, supply_wave = wave["time"], wave["v(tck)"], wave["v(vdd)"]
    ramp_end = settled_supply(time, supply_wave, vdd)
    if not (ramp_end < starts[0] and starts[-1] + duration + 2 * edge < time[-1]):
        raise MeasureError(f"sags from {starts[0]:g} to {starts[-1]:g} s lie outside the record "
                           f"{ramp_end:g} to {time[-1]:g} s")
    check_sags(time, supply_wave, vdd, level, duration, edge, starts)
    measure.check_resolved(time, tck, vdd, ramp_end)

    # steady cycle before the first sag
    before = time < starts[0]
    first, period, high = steady_cycle(time[before], tck[before], vdd, ramp_end)
    progress("sag", f"first full edge at {first:g} s, period {period:g} s, high time {high:g} s "
                    f"before the first sag")

    # runts from the first sag on
    after = time >= starts[0]
    if tck[after][0] >= 0.1 * vdd:
        raise MeasureError(f"tck is high when the first sag starts at {starts[0]:g} s")
    runt_count = measure.runts(time[after], tck[after], vdd, high)

    # where each sag landed against the two ticks before it
    edges = measure.rising_edges(time, tck, vdd, ramp_end)
    for index, (start, lead) in enumerate(zip(starts, leads), start=1):
        earlier = edges[edges < start]
        if len(earlier) > 1:
            spacing = earlier[-1] - earlier[-2]
            due = earlier[-1] + spacing * round((start + lead - earlier[-1]) / spacing)
            progress("sag", f"sag {index} at {start:.9g} s, {1e3 * (due - start):.4g} ms before "
                            f"the tick due at {due:.9g} s ({1e3 * lead:g} ms set)")

    # the first pulse that ends after each sag starts
    pulses = excursions(time[after], tck[after], vdd)
    for index, start in enumerate(starts, start=1):
        following = [pulse for pulse in pulses if pulse[1] > start]
        if following:
            begin, end, width, peak = following[0]
            progress("sag", f"sag {index}: next pulse from {1e3 * (begin - start):+.4g} to "
                            f"{1e3 * (end - start):+.4g} ms, peak {100 * peak / vdd:.1f} % of VDD, "
                            f"high {1e3 * width:.4g} ms")

    shortest = shortest_highs(pulses, starts, time[-1])
    figures = [("runts", runt_count), ("sags", len(starts))]
    figures += [(f"sag{index}_high_pct", 100.0 * value / high)
                for index, value in enumerate(shortest, start=1)]
    return figures


BENCHES = {"sag": sag}


def main(arguments):
    return run(BENCHES, arguments or ["sag"], "fossa.sag")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
