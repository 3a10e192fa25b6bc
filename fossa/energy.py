# Energy per leaf post
import sys

import numpy as np

from fossa import measure
from fossa.measure import MeasureError
from fossa.post import progress, read_config, run, supply
from fossa.power import EDGE_SAMPLES, edge_list, window_charge

# supply current of each leaf, and of the supplies that the energy leaves out
LEAVES = {
    "isrc": "i(visrc)",
    "bank": "i(vbank)",
    "schmitt": "i(vschmitt)",
    "restorer": "i(vrestorer)",
    "hold": "i(vhold)",
    "reset": "i(vreset)",
}
OTHERS = {"buffer": "i(vbuf)", "pins": "i(vpins)"}
NODES = ["v(tck)", "v(busy)", "v(ramp)"]

MIN_PERIODS = 2

# share of the low time's quiet stretch, centred in it, over which the
# static current is averaged
QUIET_SHARE = 0.5

# the ramp must fall under this share of its trip level while tck is high
EMPTY_SHARE = 0.1


def load(folder):
    config = read_config(folder / "energy.cfg", ["settle", "tstop"], ["tmax"])
    names = ["time", *LEAVES.values(), *OTHERS.values(), *NODES]
    wave = measure.read_wrdata(folder / "energy.dat", names, end=config["tstop"])
    progress("energy", f"read {folder / 'energy.dat'}, {len(wave['time'])} rows")
    return config, wave


def last_period(time, tck, vdd, settle):
    """Rise, fall and next rise of tck for the last whole period after settle."""
    rises = measure.rising_edges(time, tck, vdd, settle)
    if len(rises) < MIN_PERIODS + 1:
        raise MeasureError(f"{max(len(rises) - 1, 0)} whole periods after {settle:g} s, "
                           f"{MIN_PERIODS} needed")
    start, end = float(rises[-2]), float(rises[-1])
    falls = measure.crossings(time, tck, 0.5 * vdd, "fall")
    falls = falls[(falls > start) & (falls < end)]
    if len(falls) != 1:
        raise MeasureError(f"tck falls {len(falls)} times between its rises at {start:.9g} "
                           f"and {end:.9g} s, once expected")
    return start, float(falls[0]), end


def busy_return(time, busy, vdd, start, end):
    """Start and end of busy's return after the rise at start, and its next fall.

    The return ends at busy's last rise through 90 % of VDD before it falls
    through 90 % again ahead of the rise at end. It starts at busy's last
    rise through 10 % before that, or at its lowest point after start where
    busy stays above 10 %.
    """
    leaves = measure.crossings(time, busy, 0.9 * vdd, "fall")
    leaves = leaves[(leaves > start) & (leaves < end)]
    if len(leaves) == 0:
        raise MeasureError(f"busy does not fall through 90 % of VDD before the tck rise at {end:.9g} s")
    leave = float(leaves[-1])

    backs = measure.crossings(time, busy, 0.9 * vdd, "rise")
    backs = backs[(backs > start) & (backs < leave)]
    if len(backs) == 0:
        raise MeasureError(f"busy does not return over 90 % of VDD after the tck rise at {start:.9g} s")
    back = float(backs[-1])

    lows = measure.crossings(time, busy, 0.1 * vdd, "rise")
    lows = lows[(lows > start) & (lows < back)]
    if len(lows):
        low = float(lows[-1])
    else:
        inside = (time >= start) & (time <= back)
        low = float(time[inside][np.argmin(busy[inside])])
    return low, back, leave


def quiet_window(fall, back, leave):
    """Middle of the low time's quiet stretch, from busy's return (or the tck fall) to its next fall."""
    begin = max(fall, back)
    if not begin < leave:
        raise MeasureError(f"the low time has no quiet stretch: busy returns at {back:.9g} s "
                           f"and falls again at {leave:.9g} s")
    margin = 0.5 * (1.0 - QUIET_SHARE) * (leave - begin)
    return begin + margin, leave - margin


def restorer_windows(time, current, rise, fall, next_rise, quiet):
    """Restorer charge at the trip, during the tck high time and at the return.

    The period runs from the tck rise to the next one, with the tck fall
    between them (half VDD crossings), and the quiet window lies in its low
    time. The trip runs from the end of the quiet window to the next tck rise,
    so it holds busy's fall and the comparator's regeneration. The high time
    runs from the tck rise to the tck fall, so it also holds whatever the
    restorer draws after tck has risen and before it falls. The return runs
    from the tck fall to the start of the quiet window. With the quiet window,
    the three tile the period, so they add up to the restorer's charge over
    the period less its charge in the quiet window.
    """
    quiet_start, quiet_end = quiet
    return (window_charge(time, current, quiet_end, next_rise),
            window_charge(time, current, rise, fall),
            window_charge(time, current, fall, quiet_start))


def tck_edges(time, tck, vdd, settle):
    """Slowest 10-90 % rise and fall after settle; every edge must be resolved."""
    edges = edge_list(time, tck, vdd, settle)
    for kind, items in edges.items():
        if not items:
            raise MeasureError(f"no full tck {kind} after {settle:g} s")
        for start, duration, samples in items:
            if samples < EDGE_SAMPLES:
                raise MeasureError(f"tck {kind} at {start:.9g} s has {samples} samples between 10 and 90 %, "
                                   f"{EDGE_SAMPLES} needed")
    return (max(duration for _, duration, _ in edges["rise"]),
            max(duration for _, duration, _ in edges["fall"]))


def figures(folder):
    vdd = supply()
    config, wave = load(folder)
    time, tck, busy, ramp = wave["time"], wave["v(tck)"], wave["v(busy)"], wave["v(ramp)"]
    settle = config["settle"]

    # find the last whole period and its windows
    rise, fall, next_rise = last_period(time, tck, vdd, settle)
    period = next_rise - rise
    low, back, leave = busy_return(time, busy, vdd, rise, next_rise)
    quiet = quiet_window(fall, back, leave)
    if np.count_nonzero((time > quiet[0]) & (time < quiet[1])) < 3:
        raise MeasureError(f"fewer than 3 samples in the quiet window {quiet[0]:.9g} to {quiet[1]:.9g} s")

    # check that the reset empties the ramp while tck is high
    trip_level = float(np.interp(rise, time, ramp))
    high = (time >= rise) & (time <= fall)
    if not np.any(high) or ramp[high].min() > EMPTY_SHARE * trip_level:
        raise MeasureError(f"the ramp is not emptied between {rise:.9g} and {fall:.9g} s")

    # add up each leaf's whole, static and event charge
    results = []
    total = 0.0
    for name, column in LEAVES.items():
        whole = window_charge(time, wave[column], rise, next_rise)
        if not whole > 0:
            raise MeasureError(f"{column} delivers {whole:g} C a cycle, check its sign")
        static = window_charge(time, wave[column], *quiet) / (quiet[1] - quiet[0]) * period
        total += whole
        results += [(f"{name}_pc", 1e12 * whole), (f"{name}_static_pc", 1e12 * static),
                    (f"{name}_event_pc", 1e12 * (whole - static)), (f"{name}_pj", 1e12 * vdd * whole)]

    # split the restorer's charge
    trip, held, back_charge = restorer_windows(time, wave[LEAVES["restorer"]], rise, fall, next_rise, quiet)
    results += [("restorer_trip_pc", 1e12 * trip), ("restorer_high_pc", 1e12 * held),
                ("restorer_return_pc", 1e12 * back_charge),
                ("restorer_active_pc", 1e12 * (trip + held + back_charge))]

    # time busy's return and the tck edges
    rise_time, fall_time = tck_edges(time, tck, vdd, settle)
    busy_at_rise = float(np.interp(next_rise, time, busy))
    results += [("busy_return_us", 1e6 * (back - low)), ("busy_at_rise_pct", 100.0 * busy_at_rise / vdd),
                ("rise_ns", 1e9 * rise_time), ("fall_ns", 1e9 * fall_time)]

    # add up the energy, and that of the supplies it leaves out
    results += [(f"{name}_pj", 1e12 * vdd * window_charge(time, wave[column], rise, next_rise))
                for name, column in OTHERS.items()]
    results += [("period_ms", 1e3 * period), ("energy_pj", 1e12 * vdd * total)]

    progress("energy", f"period {rise:.9g} to {next_rise:.9g} s, quiet window {quiet[0]:.9g} to "
                       f"{quiet[1]:.9g} s, every tck edge after {settle:g} s resolved"
                       + (f", step capped at {config['tmax']:g} s" if "tmax" in config else ""))
    return results


def main(arguments):
    if arguments:
        print("usage: python3 -m fossa.energy", file=sys.stderr)
        return 2
    return run({"energy": figures}, ["energy"], "fossa.energy")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
