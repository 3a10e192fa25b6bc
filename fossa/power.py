# Power-up, dip and restorer charge posts
import sys

import numpy as np

from fossa import measure
from fossa.measure import MeasureError
from fossa.post import progress, read_config, run, supply

MIN_PERIODS = 3

# charge pulses of the charge bench: 0.5 fC, each 1.25 times the last, 50 us apart
PULSE_CHARGE = 0.5e-15
PULSE_GROWTH = 1.25
PULSE_SPACING = 50e-6
PULSE_COUNT = 31

# samples an edge needs between 10 and 90 % to count as resolved
EDGE_SAMPLES = 3

# smallest node excursion the record can show
RECORD_RESOLUTION = 1e-6




def pulse_train(name):
    """SPICE lines of the charge bench's pulse clock: pulse k, 1.25^k high, at k x 50 us.

    Every corner is a breakpoint of the PWL, so the integrator cannot step
    across a pulse. The bench moves the train in by its td.
    """
    points = ["0 0"]
    for index in range(PULSE_COUNT):
        start = index * PULSE_SPACING
        height = f"{PULSE_GROWTH ** index:.6g}"
        if index:
            points.append(f"{start:.10g} 0")
        points += [f"{start + 0.2e-9:.10g} {height}", f"{start + 1e-9:.10g} {height}",
                   f"{start + 1.2e-9:.10g} 0"]
    lines = [f"v{name} {name} 0 pwl("]
    for first in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[first:first + 6]))
    lines[-1] += ") td=1e3"
    return lines


def load(bench, path, names):
    wave = measure.read_wrdata(path, names)
    progress(bench, f"read {path}, {len(wave['time'])} rows")
    return wave


def settled_supply(time, supply_wave, vdd):
    """Time at which the supply first reaches its final level."""
    final = supply_wave[-1]
    if abs(final - vdd) > 1e-3 * vdd:
        raise MeasureError(f"supply ends at {final:g} V, the corner's is {vdd:g} V")
    reached = np.flatnonzero(supply_wave >= final * (1 - 1e-5))
    return float(time[reached[0]])


def excursion_starts(time, tck, vdd):
    """Times at which tck rises through 10 % of VDD."""
    return measure.crossings(time, tck, 0.1 * vdd, "rise")


def peak_before_first(time, tck, vdd, start, first, period):
    """Highest tck from start until shortly before the first full edge, in % of VDD.

    The window ends 1 % of a period before the 10 % crossing that begins the
    first full edge, so that edge's own rise is left out.
    """
    before = excursion_starts(time, tck, vdd)
    before = before[before <= first]
    stop = (before[-1] if len(before) else first) - 0.01 * period
    window = (time >= start) & (time < stop)
    if not np.any(window):
        raise MeasureError(f"no sample from {start:g} s until {stop:g} s, before the first full edge")
    return 100.0 * float(tck[window].max()) / vdd


def steady_cycle(time, tck, vdd, after):
    """Period and median high time from the later half of the full edges after after."""
    first = measure.first_full_edge(time, tck, vdd, after)
    edges = measure.rising_edges(time, tck, vdd, after)
    edges = edges[edges >= first]
    count = len(edges) - 1
    if count < MIN_PERIODS:
        raise MeasureError(f"{max(count, 0)} whole periods after the first full edge at {first:g} s, "
                           f"{MIN_PERIODS} needed")
    recent = max(MIN_PERIODS, count // 2)
    period = (edges[-1] - edges[-1 - recent]) / recent
    falls = measure.crossings(time, tck, 0.5 * vdd, "fall")
    highs = [falls[falls > edge][0] - edge for edge in edges[-1 - recent:] if np.any(falls > edge)]
    if not highs:
        raise MeasureError("no whole tck pulse in the later half of the record")
    return first, float(period), float(np.median(highs))


def ramps(folder):
    vdd = supply()
    wave = load("ramps", folder / "ramps.dat", ["time", "v(vdd)", "v(tck)"])
    time, tck = wave["time"], wave["v(tck)"]
    ramp_end = settled_supply(time, wave["v(vdd)"], vdd)

    first, period, high = steady_cycle(time, tck, vdd, ramp_end)
    runt_count = measure.runts(time, tck, vdd, high)

    # the supply at each tck excursion
    starts = excursion_starts(time, tck, vdd)
    if len(starts) == 0:
        raise MeasureError("tck never rises through 10 % of VDD")
    lowest = float(np.interp(starts, time, wave["v(vdd)"]).min())

    # highest tck from t = 0 until the first full edge
    peak = peak_before_first(time, tck, vdd, time[0], first, period)

    progress("ramps", f"supply settled at {ramp_end:g} s, first full edge at {first:g} s, "
                      f"period {period:g} s, {len(starts)} excursions")
    return [("runts", runt_count), ("periods", (first - ramp_end) / period),
            ("first_ms", 1e3 * (first - ramp_end)), ("pulse_vdd_pct", 100.0 * lowest / vdd),
            ("freq_hz", 1.0 / period), ("tck_peak_pct", peak)]


def dip(folder):
    vdd = supply()
    config = read_config(folder / "dip.cfg", ["dip_start", "dip_end"], comment=None)
    wave = load("dip", folder / "dip.dat", ["time", "v(vdd)", "v(tck)"])
    time, tck, supply_wave = wave["time"], wave["v(tck)"], wave["v(vdd)"]
    start, end = config["dip_start"], config["dip_end"]
    if not time[0] < start < end < time[-1]:
        raise MeasureError(f"dip {start:g} to {end:g} s lies outside the record")

    # check that the dip was applied
    inside = (time >= start) & (time <= end)
    if not np.any(inside) or abs(supply_wave[inside].min() - 0.4) > 0.02:
        raise MeasureError("the supply does not reach 0.4 V during the dip")

    first, period, high = steady_cycle(time, tck, vdd, end)
    runt_count = measure.runts(time, tck, vdd, high)

    # highest tck from the dip until shortly before the first full edge after it
    peak = peak_before_first(time, tck, vdd, start, first, period)

    progress("dip", f"dip {start:g} to {end:g} s, first full edge after it at {first:g} s, "
                    f"period {period:g} s")
    return [("runts", runt_count), ("periods", (first - end) / period),
            ("first_ms", 1e3 * (first - end)), ("tck_peak_pct", peak)]


def edge_list(time, tck, vdd, after):
    """Each full edge after after as (start, duration, samples inside 10-90 %), rises and falls."""
    low, high = 0.1 * vdd, 0.9 * vdd
    result = {}
    for kind, start_level, end_level in (("rise", low, high), ("fall", high, low)):
        starts = measure.crossings(time, tck, start_level, kind)
        ends = measure.crossings(time, tck, end_level, kind)
        edges = []
        for start in starts[starts > after]:
            later = ends[ends > start]
            if len(later) == 0:
                continue
            end = later[0]
            samples = int(np.count_nonzero((time > start) & (time < end)))
            edges.append((float(start), float(end - start), samples))
        result[kind] = edges
    return result


def window_charge(time, current, start, end):
    """Charge delivered by a supply between two times (its branch current is negative)."""
    inside = (time > start) & (time < end)
    grid = np.concatenate([[start], time[inside], [end]])
    values = np.interp(grid, time, current)
    return float(-np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def edge_charges(time, tck, current, vdd, after):
    """Supply charge of each rising and falling tck edge after after.

    The record is cut in the middle of every high and every low time, so each
    edge is charged with everything its supply delivers around it.
    """
    rises = measure.crossings(time, tck, 0.5 * vdd, "rise")
    falls = measure.crossings(time, tck, 0.5 * vdd, "fall")
    rises, falls = rises[rises > after], falls[falls > after]
    rise_charges, fall_charges = [], []
    for index, rise in enumerate(rises):
        before = falls[falls < rise]
        following = falls[falls > rise]
        if index > 0 and len(before) and len(following):
            low_middle = 0.5 * (before[-1] + rise)
            high_middle = 0.5 * (rise + following[0])
            rise_charges.append(window_charge(time, current, low_middle, high_middle))
        if len(following) and index + 1 < len(rises):
            fall = following[0]
            high_middle = 0.5 * (rise + fall)
            low_middle = 0.5 * (fall + rises[index + 1])
            fall_charges.append(window_charge(time, current, high_middle, low_middle))
    if not rise_charges or not fall_charges:
        raise MeasureError(f"{len(rise_charges)} rising and {len(fall_charges)} falling edges "
                           f"with whole cycles around them after {after:g} s")
    return rise_charges, fall_charges


def flip_charge(time, hold, node, current, vdd, pulses, sign):
    """Charge of the largest pulse that leaves hold low, and the node capacitance.

    current is the recorded injection current, so each pulse is charged with
    what it delivered. sign is -1 where the pulses pull charge out of the
    node, +1 where they push it in.
    """
    waiting = hold[(time > pulses - PULSE_SPACING) & (time < pulses)]
    if len(waiting) == 0 or waiting.max() > 0.5 * vdd:
        raise MeasureError(f"hold is not released before the pulses at {pulses:g} s")
    if time[-1] < pulses + (PULSE_COUNT - 1) * PULSE_SPACING:
        raise MeasureError(f"pulse record ends at {time[-1]:g} s, before its last pulse")

    # charge each pulse delivered
    delivered = np.array([window_charge(time, -np.abs(current), start - 1e-9, start + 3e-9)
                          for start in pulses + PULSE_SPACING * np.arange(PULSE_COUNT)])
    if not delivered[0] > 0:
        raise MeasureError(f"the first pulse at {pulses:g} s delivers no charge")

    # capacitance from the first pulse
    before = float(np.interp(pulses - 1e-9, time, node))
    after = node[(time >= pulses) & (time <= pulses + 2e-9)]
    if len(after) == 0:
        raise MeasureError(f"no sample within 2 ns of the first pulse at {pulses:g} s")
    step = sign * (float(after.max() if sign > 0 else after.min()) - before)
    if not step > 0:
        raise MeasureError(f"the first pulse moves its node by {step:g} V")
    capacitance = delivered[0] / step

    # The last pulse that moved the node before hold rose flipped it, however
    # slowly hold follows; the one before it is the largest that held.
    rising = time[(time > pulses) & (hold > 0.5 * vdd)]
    if len(rising) == 0:
        return float(delivered.max()), capacitance
    fired = []
    for index in range(PULSE_COUNT):
        start = pulses + index * PULSE_SPACING
        if start >= rising[0]:
            break
        moved = sign * (float(np.interp(start + 2e-9, time, node)) - float(np.interp(start - 1e-9, time, node)))
        if moved > 0.2 * step:
            fired.append(index)
    if not fired or fired[-1] == 0:
        return 0.0, capacitance
    return float(delivered[fired[-1] - 1]), capacitance


def coupled_charge(time, node, edges, capacitance):
    """Capacitance times the largest move of a node across any tck edge."""
    largest = RECORD_RESOLUTION
    for edge in edges:
        reference = float(np.interp(edge - 10e-6, time, node))
        window = (time >= edge - 10e-6) & (time <= edge + 50e-6)
        if np.any(window):
            largest = max(largest, float(np.abs(node[window] - reference).max()))
    return capacitance * largest


def charge(folder):
    vdd = supply()
    config = read_config(folder / "charge.cfg", ["pulses"], comment=None)
    pulses = config["pulses"]
    wave = load("charge", folder / "charge.dat",
                ["time", "v(tck)", "i(vres)", "i(vsch)", "i(vhold)", "v(xpower.alive)", "v(xpower.mem)"])
    time, tck = wave["time"], wave["v(tck)"]

    # restorer charge per edge
    first = measure.first_full_edge(time, tck, vdd, 0.0)
    rise_charges, fall_charges = edge_charges(time, tck, wave["i(vres)"], vdd, first - 1e-9)
    if min(rise_charges + fall_charges) <= 0:
        raise MeasureError("an edge draws no charge from vres, check the sign of i(vres)")
    progress("charge", f"first full edge at {first:g} s, rising edges "
                       + " ".join(f"{value * 1e12:.3f}" for value in rise_charges) + " pC, falling edges "
                       + " ".join(f"{value * 1e12:.3f}" for value in fall_charges) + " pC")

    # tck edge times, every edge resolved
    edges = edge_list(time, tck, vdd, first - 1e-6)
    for kind, items in edges.items():
        if not items:
            raise MeasureError(f"no full {kind} edge after {first:g} s")
        for start, duration, samples in items:
            if samples < EDGE_SAMPLES:
                raise MeasureError(f"{kind} edge at {start:.9g} s has {samples} samples between "
                                   f"10 and 90 %, {EDGE_SAMPLES} needed")

    # energy per cycle and the hold's power over whole periods
    rises = measure.rising_edges(time, tck, vdd, first - 1e-9)
    if len(rises) < 3:
        raise MeasureError(f"{len(rises)} rising edges after {first:g} s, 3 needed")
    start, end, cycles = rises[1], rises[-1], len(rises) - 2
    energy = vdd * sum(window_charge(time, wave[name], start, end)
                       for name in ("i(vsch)", "i(vres)", "i(vhold)")) / cycles
    hold_power = vdd * window_charge(time, wave["i(vhold)"], start, end) / (end - start)
    if not energy > 0:
        raise MeasureError(f"the supplies deliver {energy:g} J per cycle, check their signs")

    # stored charge of the hold
    alive_wave = load("charge", folder / "alive.dat",
                      ["time", "v(storehold)", "v(xstore.alive)", "@bpullalive[i]"])
    mem_wave = load("charge", folder / "mem.dat", ["time", "v(storehold)", "v(xstore.mem)", "@bpushmem[i]"])
    alive_flip, alive_capacitance = flip_charge(
        alive_wave["time"], alive_wave["v(storehold)"], alive_wave["v(xstore.alive)"],
        alive_wave["@bpullalive[i]"], vdd, pulses, -1)
    mem_flip, mem_capacitance = flip_charge(
        mem_wave["time"], mem_wave["v(storehold)"], mem_wave["v(xstore.mem)"], mem_wave["@bpushmem[i]"],
        vdd, pulses, +1)
    tck_edges = np.sort(np.concatenate([
        measure.crossings(time, tck, 0.5 * vdd, "rise"), measure.crossings(time, tck, 0.5 * vdd, "fall")]))
    tck_edges = tck_edges[tck_edges > first - 1e-9]
    alive_coupled = coupled_charge(time, wave["v(xpower.alive)"], tck_edges, alive_capacitance)
    mem_coupled = coupled_charge(time, wave["v(xpower.mem)"], tck_edges, mem_capacitance)
    progress("charge", f"alive {alive_capacitance * 1e15:.2f} fF, mem {mem_capacitance * 1e15:.1f} fF")

    return [("rise_pc", 1e12 * max(rise_charges)), ("fall_pc", 1e12 * max(fall_charges)),
            ("rise_ns", 1e9 * max(duration for _, duration, _ in edges["rise"])),
            ("fall_ns", 1e9 * max(duration for _, duration, _ in edges["fall"])),
            ("cycle_pj", 1e12 * energy), ("hold_pw", 1e12 * hold_power),
            ("alive_flip_fc", 1e15 * alive_flip), ("alive_coupled_fc", 1e15 * alive_coupled),
            ("mem_flip_fc", 1e15 * mem_flip), ("mem_coupled_fc", 1e15 * mem_coupled),
            ("storage_ratio", min(alive_flip / alive_coupled, mem_flip / mem_coupled))]


BENCHES = {"ramps": ramps, "dip": dip, "charge": charge}


def main(arguments):
    return run(BENCHES, arguments, "fossa.power")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
