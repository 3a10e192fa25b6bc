# Waveform measurements
import math

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, required_names, scale="time", end=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to array. When scale is given, the first
    column must carry that name and be strictly increasing, and when end is
    given it must reach that value.
    """
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not an ASCII text file") from None

    if not text.strip():
        raise MeasureError(f"{path}: empty file")

    # ngspice ends every row with a newline, so a missing one means a cut file
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line is cut short")

    lines = text.splitlines()
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in header")
    missing = [name for name in required_names if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (header: {' '.join(names)})")
    if scale is not None and names[0] != scale:
        raise MeasureError(f"{path}: first column is {names[0]}, expected {scale}")

    # parse rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(names):
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns, header has {len(names)}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 needed")
    data = np.array(rows)

    # check the scale
    if scale is not None:
        steps = np.diff(data[:, 0])
        if np.any(steps <= 0):
            row = int(np.flatnonzero(steps <= 0)[0]) + 3
            raise MeasureError(f"{path}:{row}: {scale} does not increase")
        if end is not None and data[-1, 0] < end - 1e-6 * abs(end):
            raise MeasureError(f"{path}: record ends at {data[-1, 0]:g}, expected {end:g}")

    return {name: data[:, index].copy() for index, name in enumerate(names)}


def crossings(time, value, level, direction):
    """Times where value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value >= level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasureError(f"direction must be rise or fall, not {direction!r}")
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, tck, vdd, after):
    """50% rising crossings of tck later than after."""
    edges = crossings(time, tck, 0.5 * vdd, "rise")
    return edges[edges > after]


def period(time, tck, vdd, after, min_periods):
    """Mean period over the whole periods between 50% rising edges after after."""
    edges = rising_edges(time, tck, vdd, after)
    count = len(edges) - 1
    if count < max(min_periods, 1):
        raise MeasureError(f"{max(count, 0)} whole periods after {after:g} s, {min_periods} needed")
    return (edges[-1] - edges[0]) / count


# An edge needs this many samples strictly between its 10 % and 90 % crossings.
# Fewer means that the integrator stepped across it, and its duration is the
# step, not the edge.
MIN_EDGE_POINTS = 5


def _edge_spans(starts, ends, after):
    # Pair every end with the latest start before it, then keep only the first
    # end of each start, so a dip and recovery near the far level is not taken
    # for a second, slower edge.
    latest = np.searchsorted(starts, ends, side="right") - 1
    valid = latest >= 0
    latest, ends = latest[valid], ends[valid]
    latest, first = np.unique(latest, return_index=True)
    starts, ends = starts[latest], ends[first]
    keep = starts > after
    return starts[keep], ends[keep]


def _edge_durations(starts, ends, after):
    starts, ends = _edge_spans(starts, ends, after)
    return ends - starts


def full_edges(time, tck, vdd, after):
    """(kind, start, end) of every full 10-90 % edge after after, in time order."""
    low, high = 0.1 * vdd, 0.9 * vdd
    rises = _edge_spans(crossings(time, tck, low, "rise"), crossings(time, tck, high, "rise"), after)
    falls = _edge_spans(crossings(time, tck, high, "fall"), crossings(time, tck, low, "fall"), after)
    edges = [("rise", float(start), float(end)) for start, end in zip(*rises)]
    edges += [("fall", float(start), float(end)) for start, end in zip(*falls)]
    return sorted(edges, key=lambda edge: edge[1])


def check_resolved(time, tck, vdd, after, min_points=MIN_EDGE_POINTS):
    """Fail unless every full edge after after has min_points samples inside it.

    Returns the number of edges checked.
    """
    time = np.asarray(time, dtype=float)
    edges = full_edges(time, tck, vdd, after)
    for kind, start, end in edges:
        inside = int(np.count_nonzero((time > start) & (time < end)))
        if inside < min_points:
            raise MeasureError(
                f"{kind} edge at {start:.9g} s is not resolved: {inside} samples between 10 and 90 %"
                f" of VDD over {(end - start) * 1e9:.4g} ns, at least {min_points} needed")
    return len(edges)


# A 50 % crossing used for timing must fall in a step shorter than this share
# of the period. Benches that only time tck need no more than that.
TIMING_SHARE = 1e-4


def check_timing(time, tck, vdd, after, period, share=TIMING_SHARE):
    """Fail unless every 50 % crossing after after lies in a step under share * period.

    Returns the widest such step.
    """
    time = np.asarray(time, dtype=float)
    tck = np.asarray(tck, dtype=float)
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"period must be positive, not {period}")
    above = tck >= 0.5 * vdd
    index = np.flatnonzero(above[:-1] != above[1:])
    index = index[time[index + 1] > after]
    if len(index) == 0:
        raise MeasureError(f"tck does not cross half of VDD after {after:g} s")
    steps = time[index + 1] - time[index]
    worst = int(np.argmax(steps))
    if steps[worst] >= share * period:
        raise MeasureError(f"tck crosses half of VDD at {time[index[worst]]:.9g} s inside a step of "
                           f"{steps[worst]:.3g} s, more than {share:g} of the {period:.3g} s period")
    return float(steps[worst])


def edge_times(time, tck, vdd, after, min_points=None):
    """Worst 10-90% rise and worst 90-10% fall of the edges after after.

    With min_points given, every edge after after must also be resolved (see
    check_resolved). Figures that are reported should always give it.
    """
    low, high = 0.1 * vdd, 0.9 * vdd
    rises = _edge_durations(
        crossings(time, tck, low, "rise"), crossings(time, tck, high, "rise"), after)
    falls = _edge_durations(
        crossings(time, tck, high, "fall"), crossings(time, tck, low, "fall"), after)
    if len(rises) == 0 or len(falls) == 0:
        raise MeasureError(f"{len(rises)} full rising and {len(falls)} full falling edges after {after:g} s")
    if min_points is not None:
        check_resolved(time, tck, vdd, after, min_points)
    return float(rises.max()), float(falls.max())


def lowest(time, value, start, end):
    """Lowest sample of value from start to end."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= end)
    if not np.any(inside):
        raise MeasureError(f"no sample between {start:g} and {end:g} s")
    return float(np.asarray(value, dtype=float)[inside].min())


def swing_pct(time, tck, vdd, after):
    """Smallest settled high level minus largest settled low level, in % of VDD."""
    middle = 0.5 * vdd
    edges = np.sort(np.concatenate([
        crossings(time, tck, middle, "rise"), crossings(time, tck, middle, "fall")]))
    edges = edges[edges > after]

    # sample the middle of every interval between edges
    levels = np.interp(0.5 * (edges[:-1] + edges[1:]), time, tck)
    highs = levels[levels >= middle]
    lows = levels[levels < middle]
    if len(highs) == 0 or len(lows) == 0:
        raise MeasureError(f"{len(highs)} whole high and {len(lows)} whole low intervals after {after:g} s")
    return 100.0 * (highs.min() - lows.max()) / vdd


def runts(time, tck, vdd, steady_high_time):
    """Count pulses from t = 0 that are too narrow or miss 90% of VDD."""
    if not steady_high_time > 0:
        raise MeasureError(f"steady high time must be positive, not {steady_high_time}")
    time = np.asarray(time, dtype=float)
    tck = np.asarray(tck, dtype=float)

    # pulses are excursions above 10% of VDD
    starts = crossings(time, tck, 0.1 * vdd, "rise")
    ends = crossings(time, tck, 0.1 * vdd, "fall")
    if tck[0] >= 0.1 * vdd:
        starts = np.insert(starts, 0, time[0])
    middle_rises = crossings(time, tck, 0.5 * vdd, "rise")
    middle_falls = crossings(time, tck, 0.5 * vdd, "fall")

    # a pulse still open at the end has no end and drops out of the zip
    count = 0
    for start, end in zip(starts, ends):
        inside = (time >= start) & (time <= end)
        if tck[inside].max() < 0.9 * vdd:
            count += 1
            continue
        rises = middle_rises[(middle_rises >= start) & (middle_rises <= end)]
        falls = middle_falls[(middle_falls >= start) & (middle_falls <= end)]
        width = falls.max() - (rises.min() if len(rises) else start)
        if width < 0.5 * steady_high_time:
            count += 1
    return count


def first_full_edge(time, tck, vdd, after):
    """First 50% rising edge after after whose pulse reaches 90% of VDD."""
    time = np.asarray(time, dtype=float)
    tck = np.asarray(tck, dtype=float)
    falls = crossings(time, tck, 0.5 * vdd, "fall")
    for edge in rising_edges(time, tck, vdd, after):
        later = falls[falls > edge]
        stop = later[0] if len(later) else time[-1]
        if tck[(time >= edge) & (time <= stop)].max() >= 0.9 * vdd:
            return float(edge)
    raise MeasureError(f"no rising edge reaching 90% of VDD after {after:g} s")


def average_power(time, current, vdd, t_start, t_end):
    """Average power drawn from a supply between two times.

    current is the ngspice branch current of the supply source, which is
    negative when the circuit draws current, so the result is -VDD times its
    time average.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= t_start < t_end <= time[-1]:
        raise MeasureError(f"window {t_start:g} to {t_end:g} s is outside the record "
                           f"{time[0]:g} to {time[-1]:g} s")
    inside = (time > t_start) & (time < t_end)
    grid = np.concatenate([[t_start], time[inside], [t_end]])
    values = np.interp(grid, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return float(-vdd * charge / (t_end - t_start))


def worst_signed(values):
    """Value of largest magnitude with its sign; on a tie the positive one."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasureError("no values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("non-finite value")
    magnitude = np.abs(values)
    return float(values[magnitude == magnitude.max()].max())


def period_integral(voltages, currents, capacitance, v_start, v_end):
    """Time to charge capacitance from v_start to v_end, C times the integral of dV / I(V).

    I(V) is linear between the tabulated points, and each segment is
    integrated exactly.
    """
    voltages = np.asarray(voltages, dtype=float).ravel()
    currents = np.asarray(currents, dtype=float).ravel()
    if voltages.shape != currents.shape or voltages.size < 2:
        raise MeasureError("current table needs at least two voltages, each with one current")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(currents))):
        raise MeasureError("non-finite value in current table")
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise MeasureError(f"capacitance must be positive, not {capacitance}")
    if not v_start < v_end:
        raise MeasureError(f"v_start {v_start:g} V must be below v_end {v_end:g} V")

    order = np.argsort(voltages)
    voltages, currents = voltages[order], currents[order]
    if np.any(np.diff(voltages) <= 0):
        raise MeasureError("repeated voltage in current table")
    if v_start < voltages[0] or v_end > voltages[-1]:
        raise MeasureError(f"range {v_start:g} to {v_end:g} V leaves the table "
                           f"{voltages[0]:g} to {voltages[-1]:g} V")

    inside = (voltages > v_start) & (voltages < v_end)
    grid = np.concatenate([[v_start], voltages[inside], [v_end]])
    current = np.interp(grid, voltages, currents)
    if np.any(current <= 0):
        raise MeasureError(f"current is not positive over {v_start:g} to {v_end:g} V")

    # integrate 1 / (linear I) per segment
    first, second = current[:-1], current[1:]
    change = second / first - 1.0
    with np.errstate(divide="ignore", invalid="ignore"):
        factor = np.where(np.abs(change) < 1e-9, 1.0 - 0.5 * change, np.log1p(change) / change)
    return float(capacitance * np.sum(np.diff(grid) / first * factor))


def startup_figures(time, tck, vdd, ramp_end, min_periods):
    """Start-up time in steady periods, steady frequency and runts.

    The start-up time runs from ramp_end to the first full-swing rising edge.
    The steady period and high time come from the later half of the record,
    and runts are counted over the whole record against that high time.
    """
    first = first_full_edge(time, tck, vdd, ramp_end)
    edges = rising_edges(time, tck, vdd, ramp_end)
    edges = edges[edges >= first]
    count = len(edges) - 1
    if count < min_periods:
        raise MeasureError(f"{count} whole periods after the first full edge, {min_periods} needed")

    # steady period from the later half of the record
    recent = max(min_periods, count // 2)
    steady = (edges[-1] - edges[-1 - recent]) / recent

    # steady high time from the same pulses
    falls = crossings(time, tck, 0.5 * vdd, "fall")
    highs = [falls[falls > edge][0] - edge for edge in edges[-1 - recent:] if np.any(falls > edge)]
    if not highs:
        raise MeasureError("no whole tck pulse in the later half of the record")
    runt_count = runts(time, tck, vdd, float(np.median(highs)))
    return (first - ramp_end) / steady, 1.0 / steady, runt_count, first, count
