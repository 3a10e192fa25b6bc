# Cycle post
import math
import sys

import numpy as np

from fossa import measure
from fossa.measure import MeasureError
from fossa.post import progress, read_config, run, supply, window

# name the record's columns by node
CORE = "xdut.xcore"
NODES = {
    "ramp": "v(xdut.ramp)",
    "busy": "v(xdut.busy)",
    "cmp": f"v({CORE}.cmp)",
    "tck": "v(tck)",
    "hold": "v(xdut.hold)",
    "bias": "v(xdut.bias)",
    "nbias": "v(xdut.nbias)",
    "rst": f"v({CORE}.rst)",
    **{name: f"v({CORE}.xrestore.{name})"
       for name in ("s1", "s2", "late", "lateb", "setarm", "rstarm", "downmid", "upmid")},
    **{name: f"v({CORE}.xpower.{name})"
       for name in ("alive", "mem", "dip", "dipmid", "rise", "rep", "lift")},
}
SUPPLY = "i(vsup)"

# list the nodes that switch once each way in a cycle
SWITCHING = ("busy", "cmp", "tck", "rst", "s1", "s2", "late", "lateb")

# list the nodes that hold one level through the cycle
STEADY = ("hold", "alive", "mem", "dip", "dipmid", "rise", "rep", "lift", "bias", "nbias")

# list the restorer's series nodes, whose levels are only printed
INNER = ("setarm", "rstarm", "downmid", "upmid")


def load(folder, end=None):
    """The cycle record of a run folder, by node name, with time and the supply current."""
    wave = measure.read_wrdata(folder / "cycle.dat", ["time", *NODES.values(), SUPPLY], end=end)
    progress("cycle", f"read {folder / 'cycle.dat'}, {len(wave['time'])} rows")
    record = {name: wave[column] for name, column in NODES.items()}
    record["time"] = wave["time"]
    record["isup"] = wave[SUPPLY]
    return record


def ticks(record, vdd):
    """Rise and fall of the two ticks in the record, at half VDD."""
    time, tck = record["time"], record["tck"]
    rises = measure.crossings(time, tck, 0.5 * vdd, "rise")
    falls = measure.crossings(time, tck, 0.5 * vdd, "fall")
    if len(rises) != 2:
        raise MeasureError(f"the record holds {len(rises)} tck rising edges, a cycle needs exactly 2")
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            raise MeasureError(f"the tck pulse at {rise:.9g} s does not end in the record")
        pairs.append((float(rise), float(later[0])))
    return pairs


def transition_time(time, value, low, high):
    """Time that value spends between low and high, linear between samples."""
    bottom = np.minimum(value[:-1], value[1:])
    top = np.maximum(value[:-1], value[1:])
    overlap = np.clip(np.minimum(top, high) - np.maximum(bottom, low), 0.0, None)
    flat = ((bottom > low) & (top < high)).astype(float)
    share = np.divide(overlap, top - bottom, out=flat, where=top > bottom)
    return float(np.sum(np.diff(time) * share))


def tick_figures(record, vdd, pulse, next_rise):
    time, ramp = record["time"], record["ramp"]
    width = pulse[1] - pulse[0]

    # read the trip level and the comparator as the second tick rises
    trip = float(np.interp(next_rise, time, ramp))
    busy = float(np.interp(next_rise, time, record["busy"]))
    compare = float(np.interp(next_rise, time, record["cmp"]))

    # find the peak, which the rst kick lifts over the trip level
    peak = float(window(record, next_rise - width, next_rise + width)["ramp"].max())

    # add up the energy from busy leaving the rail until the second tick
    leaves = measure.crossings(time, record["busy"], 0.9 * vdd, "fall")
    leaves = leaves[(leaves > pulse[1]) & (leaves < next_rise)]
    if len(leaves) == 0:
        raise MeasureError("busy does not leave the rail before the second tick")
    approach = measure.average_power(time, record["isup"], vdd, leaves[-1], next_rise)
    approach *= next_rise - leaves[-1]

    # find the rst pulse of the first tick
    rst_rises = measure.crossings(time, record["rst"], 0.5 * vdd, "rise")
    rst_falls = measure.crossings(time, record["rst"], 0.5 * vdd, "fall")
    rst_rises = rst_rises[(rst_rises >= pulse[0] - width) & (rst_rises < pulse[1])]
    if len(rst_rises) == 0 or not np.any(rst_falls > rst_rises[0]):
        raise MeasureError("rst does not pulse with the first tick")
    rst_fall = rst_falls[rst_falls > rst_rises[0]][0]

    # Take the start level from the charging line, extended back to the
    # release. The lowest level lasts only nanoseconds after the injection.
    period = next_rise - pulse[0]
    after = window(record, rst_fall, next_rise)
    line = window(record, rst_fall + 0.05 * period, rst_fall + 0.3 * period)
    slope, offset = np.polyfit(line["time"] - rst_fall, line["ramp"], 1)
    lowest = float(after["ramp"].min())

    # time the reset from the tck rise until the ramp is under a tenth of its peak
    emptied = measure.crossings(time, ramp, 0.1 * peak, "fall")
    emptied = emptied[emptied > pulse[0]]
    if len(emptied) == 0:
        raise MeasureError("the ramp is not emptied after the first tick")

    # time the return of busy over 90 % of VDD
    back = measure.crossings(time, record["busy"], 0.9 * vdd, "rise")
    back = back[back > pulse[0]]
    if len(back) == 0:
        raise MeasureError("busy does not return after the first tick")
    return [
        ("v0_mv", 1e3 * offset),
        ("v0_min_mv", 1e3 * lowest),
        ("slope_v_per_s", slope),
        ("vh_v", trip),
        ("peak_v", peak),
        ("overshoot_mv", 1e3 * (peak - trip)),
        ("busy_at_tick_v", busy),
        ("cmp_at_tick_v", compare),
        ("approach_us", 1e6 * (next_rise - leaves[-1])),
        ("approach_pj", 1e12 * approach),
        ("reset_us", 1e6 * (emptied[0] - pulse[0])),
        ("rst_high_us", 1e6 * (rst_fall - rst_rises[0])),
        ("busy_back_us", 1e6 * (back[0] - pulse[0])),
    ]


def single_crossing(record, name, level, direction, start, end):
    """The one crossing of a node through level between start and end."""
    found = measure.crossings(record["time"], record[name], level, direction)
    found = found[(found >= start) & (found <= end)]
    if len(found) != 1:
        raise MeasureError(f"{name} crosses {level:.3g} V ({direction}) {len(found)} times "
                           f"between {start:.9g} and {end:.9g} s, expected once")
    return float(found[0])


def span_values(record, name, start, end):
    """A node's samples from start to end, with its values at both ends read between samples."""
    time = record["time"]
    inside = (time > start) & (time < end)
    ends = np.interp([start, end], time, record[name])
    return np.concatenate([ends[:1], record[name][inside], ends[1:]])


def restorer_figures(record, vdd, pulse, next_rise):
    """Figures of the restorer's latch and snaps around the first tick.

    busy_at_fall_v: busy as tck falls through half VDD.
    s1_held_min_v: lowest s1 over the middle half of the tck high time, where the latch holds it
    on its own charge.
    s1_rest_max_v: highest s1 over the middle half of the following low time, against its keeper.
    snap_down_ns: s1 rising through half VDD to busy falling under 10 % of VDD.
    down_margin_ns: busy under 10 % of VDD to lateb falling through half VDD.
    snap_up_ns: s1 falling through half VDD to busy rising over 90 % of VDD.
    up_margin_ns: busy over 90 % of VDD to lateb rising through half VDD.
    A negative margin means that lateb ended a snap before busy reached its rail.
    """
    rise, fall = pulse
    high_time, low_time = fall - rise, next_rise - fall
    middle = rise + 0.5 * high_time
    before, after = rise - 0.5 * high_time, fall + 0.5 * high_time
    low, half, high = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd

    # time the down snap and its end around the tck rise
    set_time = single_crossing(record, "s1", half, "rise", before, middle)
    down = single_crossing(record, "busy", low, "fall", before, middle)
    down_end = single_crossing(record, "lateb", half, "fall", before, middle)

    # time the up snap and its end around the tck fall
    reset_time = single_crossing(record, "s1", half, "fall", middle, after)
    up = single_crossing(record, "busy", high, "rise", middle, after)
    up_end = single_crossing(record, "lateb", half, "rise", middle, after)

    # read s1 away from its edges in both states
    held = span_values(record, "s1", rise + 0.25 * high_time, fall - 0.25 * high_time).min()
    rest = span_values(record, "s1", fall + 0.25 * low_time, next_rise - 0.25 * low_time).max()
    return [
        ("busy_at_fall_v", float(np.interp(fall, record["time"], record["busy"]))),
        ("s1_held_min_v", float(held)),
        ("s1_rest_max_v", float(rest)),
        ("snap_down_ns", 1e9 * (down - set_time)),
        ("down_margin_ns", 1e9 * (down_end - down)),
        ("snap_up_ns", 1e9 * (up - reset_time)),
        ("up_margin_ns", 1e9 * (up_end - up)),
    ]


def node_figures(cycle, vdd):
    time = cycle["time"]
    figures = []
    for name in SWITCHING:
        value = cycle[name]
        crossings = (len(measure.crossings(time, value, 0.5 * vdd, "rise"))
                     + len(measure.crossings(time, value, 0.5 * vdd, "fall")))
        figures += [(f"{name}_min_v", float(value.min())), (f"{name}_max_v", float(value.max())),
                    (f"{name}_crossings", crossings),
                    (f"{name}_transit_us", 1e6 * transition_time(time, value, 0.1 * vdd, 0.9 * vdd))]
    for name in STEADY + INNER:
        value = cycle[name]
        figures += [(f"{name}_min_v", float(value.min())), (f"{name}_max_v", float(value.max()))]
    return figures


def figures(folder):
    vdd = supply()
    config = read_config(folder / "cycle.cfg", ["first", "second", "tstart", "tmax", "tstop"],
                         ["rise2", "rise3"])
    record = load(folder, config["tstop"])
    time = record["time"]
    first, second = ticks(record, vdd)
    period = second[0] - first[0]

    # refuse any tck edge that the integrator stepped across
    rise, fall = measure.edge_times(time, record["tck"], vdd, -math.inf, measure.MIN_EDGE_POINTS)

    # Judge the nodes over one period from the start of the record. The
    # record starts in the low time before the first tick, so each edge of a
    # node falls inside that period once.
    cycle = window(record, time[0], time[0] + period)
    settled = config["second"] - config["first"]
    energy = measure.average_power(time, record["isup"], vdd, first[0], second[0]) * period
    if energy <= 0:
        raise MeasureError(f"vsup delivers {energy:g} J a cycle, check the sign of i(vsup)")
    progress("cycle", f"ticks at {first[0]:.9g} and {second[0]:.9g} s, every edge resolved, "
                      f"step capped at {config['tmax']:.3g} s")
    return [
        ("period_s", period),
        ("freq_hz", 1.0 / period),
        ("settled_pct", 100.0 * (period / settled - 1.0)),
        ("high_us", 1e6 * (first[1] - first[0])),
        ("high_next_us", 1e6 * (second[1] - second[0])),
        ("rise_ns", 1e9 * rise),
        ("fall_ns", 1e9 * fall),
        ("cycle_pj", 1e12 * energy),
        ("power_nw", 1e9 * energy / period),
        *tick_figures(record, vdd, first, second[0]),
        *restorer_figures(record, vdd, first, second[0]),
        *node_figures(cycle, vdd),
    ]


def main(arguments):
    if arguments:
        print("usage: python3 -m fossa.cycle", file=sys.stderr)
        return 2
    return run({"cycle": figures}, ["cycle"], "fossa.cycle")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
