# Energy post test cases
"""Write a synthetic run folder of the energy post.

The tests call write_case into their own scratch folder, so no record is
committed. To look at one, run:

    python3 tests/cases/energy/make_cases.py FOLDER
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from casefiles import wrdata_text, write_files  # noqa: E402

VDD = 1.8

# tck: 50 % rising crossings, high time, 10-90 % edge times; the first pulse settles
PERIOD = 10e-3
FIRST = 13e-3
RISES = tuple(FIRST + index * PERIOD for index in range(4))
HIGH = 0.6e-3
RISE_TIMES = (20e-9, 2e-9, 5e-9, 3e-9)
FALL_TIMES = (30e-9, 4e-9, 1e-9, 2e-9)
EDGE_SAMPLES = 9
TMAX = 5e-4
GRID = 100e-6

# busy, with times from the tck rise: it leaves vdd LEAD before the rise,
# passes AT_RISE at the rise (pulse k GROWTH k more), is lowest 10 us later,
# bounces over 10 % and back, and is at vdd BACK after the rise
LEAD = 1e-3
AT_RISE = 0.05 * VDD
LOWEST = 0.02 * VDD
LOWEST_AT = 10e-6
BOUNCE = ((20e-6, 0.12 * VDD), (30e-6, 0.08 * VDD))
BACK = 1e-3

# ramp, emptied 1 us after the tck rise and charged to VH by the next one
VH = 0.3
EMPTIED = 1e-6

# static current of each supply, in A drawn
STATIC = {"i(visrc)": 15e-12, "i(vbank)": 1e-12, "i(vschmitt)": 0.5e-12, "i(vrestorer)": 4e-12,
          "i(vhold)": 1.2e-12, "i(vreset)": 6.5e-12, "i(vbuf)": 0.0, "i(vpins)": 0.1e-12}

# charge events: supply, edge (rise or fall), start and end from that
# edge's 50 % crossing, charge; pulse k carries (1 + GROWTH k) times it
EVENTS = (
    ("i(visrc)", "rise", 10e-6, 30e-6, 0.02e-12),
    ("i(vschmitt)", "rise", -100e-6, -2e-6, 1.0e-12),
    ("i(vrestorer)", "rise", -3e-6, -1e-6, 11e-12),
    ("i(vrestorer)", "rise", 1e-6, 3e-6, 0.5e-12),
    ("i(vrestorer)", "rise", 100e-6, 500e-6, 1.5e-12),
    ("i(vrestorer)", "fall", -3e-6, -1e-6, 3.5e-12),
    ("i(vrestorer)", "fall", 1e-6, 3e-6, 7e-12),
    ("i(vrestorer)", "fall", 100e-6, 300e-6, 0.2e-12),
    ("i(vreset)", "rise", 5e-6, 15e-6, 0.16e-12),
    ("i(vbuf)", "rise", 0.1e-6, 1e-6, 0.2e-12),
    ("i(vbuf)", "fall", 0.1e-6, 1e-6, 0.3e-12),
)
GROWTH = 0.1

COLUMNS = ("i(visrc)", "i(vbank)", "i(vschmitt)", "i(vrestorer)", "i(vhold)", "i(vreset)", "i(vbuf)",
           "i(vpins)", "v(tck)", "v(busy)", "v(ramp)")


def falls(high=HIGH):
    return tuple(rise + high for rise in RISES)


def settle(fall_times=FALL_TIMES, high=HIGH):
    return falls(high)[0] + 0.5 * abs(fall_times[0]) / 0.8


def end(fall_times=FALL_TIMES, high=HIGH, rises=RISES):
    return rises[-1] + high + abs(fall_times[len(rises) - 1]) / 0.8


def tck_corners(rise_times, fall_times, high, rises):
    """Trapezoids through 0 and VDD, and the samples inside each edge."""
    corners, inner = [(0.0, 0.0)], []
    for rise, up, down in zip(rises, rise_times, fall_times):
        fall = rise + high
        for middle, length, start, stop in ((rise, up, 0.0, VDD), (fall, down, VDD, 0.0)):
            full = abs(length) / 0.8
            corners += [(middle - 0.5 * full, start), (middle + 0.5 * full, stop)]
            if length > 0:
                inner.append(middle - 0.5 * full + full * np.arange(1, EDGE_SAMPLES + 1) / (EDGE_SAMPLES + 1))
    return corners, np.concatenate(inner)


def busy_corners(at_rise, lowest, bounce, back, dip, rises, high, stop):
    corners = [(0.0, VDD)]
    for index, rise in enumerate(rises):
        corners += [(rise - LEAD, VDD), (rise, at_rise * (1.0 + GROWTH * index)), (rise + LOWEST_AT, lowest),
                    (rise + back, VDD)]
        corners += [(rise + delay, level) for delay, level in bounce]
        if dip is not None:
            level, down, up = dip
            fall = rise + high
            corners += [(fall, VDD), (fall + down, level), (fall + up, VDD)]
    corners.append((stop, VDD))
    return sorted(corners)


def ramp_corners(emptied, rises, stop):
    corners = [(0.0, 0.0)]
    for rise in rises:
        corners += [(rise, VH), (rise + emptied, 0.0)]
    corners.append((stop, VH * (stop - corners[-1][0]) / PERIOD))
    return corners


def event_corners(column, rises, high, stop, sign):
    corners = [(0.0, -sign * STATIC[column])]
    for index, rise in enumerate(rises):
        for name, edge, start, finish, charge in EVENTS:
            if name != column:
                continue
            at = rise if edge == "rise" else rise + high
            peak = 2.0 * charge * (1.0 + GROWTH * index) / (finish - start)
            corners += [(at + start, -sign * STATIC[column]), (at + 0.5 * (start + finish),
                        -sign * (STATIC[column] + peak)), (at + finish, -sign * STATIC[column])]
    corners.append((stop, -sign * STATIC[column]))
    return sorted(corners)


def piecewise(corners, times):
    return np.interp(times, [time for time, _ in corners], [value for _, value in corners])


def record(rise_times=RISE_TIMES, fall_times=FALL_TIMES, high=HIGH, pulses=4, at_rise=AT_RISE,
           lowest=LOWEST, bounce=BOUNCE, back=BACK, dip=None, emptied=EMPTIED, signs=None):
    """Columns of one run; signs maps a supply to -1 to reverse its current."""
    rises = RISES[:pulses]
    stop = end(fall_times, high, rises)
    tck, inner = tck_corners(rise_times, fall_times, high, rises)
    busy = busy_corners(at_rise, lowest, bounce, back, dip, rises, high, stop)
    ramp = ramp_corners(emptied, rises, stop)
    currents = {column: event_corners(column, rises, high, stop, (signs or {}).get(column, 1.0))
                for column in STATIC}

    # sample every corner, the edges and a coarse grid
    groups = [inner, np.arange(0.0, stop, GRID), [stop]]
    groups += [[time for time, _ in corners] for corners in (tck, busy, ramp, *currents.values())]
    times = np.unique(np.concatenate([np.asarray(group, dtype=float) for group in groups]))
    times = times[(times >= 0.0) & (times <= stop)]
    times = times[np.concatenate([[True], np.diff(times) > 1e-13])]

    columns = {"time": times}
    columns.update({column: piecewise(currents[column], times) for column in STATIC})
    columns.update({"v(tck)": piecewise(tck, times), "v(busy)": piecewise(busy, times),
                    "v(ramp)": piecewise(ramp, times)})
    return columns


def write_case(folder, config=True, cut=False, garble=False, rows=None, **shape):
    """Write energy.dat and energy.cfg as the energy bench leaves them."""
    columns = record(**shape)
    text = wrdata_text([("time", columns["time"])] + [(name, columns[name]) for name in COLUMNS])
    lines = text.splitlines(keepends=True)
    if rows is not None:
        text = "".join(lines[:rows])
    if garble:
        middle = len(lines) // 2
        lines[middle] = lines[middle].replace("e-", "e_", 1)
        text = "".join(lines)
    if cut:
        text = text[:-20]
    files = {"energy.dat": text}
    if config:
        first = settle(shape.get("fall_times", FALL_TIMES), shape.get("high", HIGH))
        files["energy.cfg"] = f"settle = {first:.15e}\ntstop = {columns['time'][-1]:.15e}\ntmax = {TMAX:.15e}\n"
    write_files(files, folder)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 tests/cases/energy/make_cases.py FOLDER", file=sys.stderr)
        sys.exit(2)
    write_case(Path(sys.argv[1]))
