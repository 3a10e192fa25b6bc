# Restorer and current cell block runs
import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fossa import measure, tables
from fossa.measure import MeasureError
from fossa.tables import SimulationError, TableError

REPO = Path(__file__).resolve().parents[1]
CELL_LIBRARY = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
OPTIONS = "method=gear reltol=1e-4"

RAMP_FARAD = 1.2e-12
SWEEP_STEP_V = 0.005
NOMINAL_WINDOW_V = 0.13

SOURCE_OHM = 10e3
FALL_S = 50e-9
POWER_S = 1e-3
CYCLES = 3
STEPS_PER_CYCLE = 20000
SETTLE_BAND = 0.02
CHARGE_BUDGET_C = 55e-12

ISRC_SUPPLIES = (1.4, 1.8, 1.95)
REFERENCE_VDD = 1.8
TRIP_STEPS = 20000
SUPPLY_LIMIT_PCT = 15.0
SUPPLY_STRETCH_PCT = 5.0


def log(message):
    print(f"blockruns: {message}", flush=True)


# ngspice runs

run_deck = tables.run_ngspice


@dataclass(frozen=True)
class Edge:
    kind: str
    time: float
    start: float
    end: float


@dataclass(frozen=True)
class Timing:
    start: float
    rise: float
    low: float

    @property
    def cycle(self):
        return self.rise + FALL_S + self.low

    @property
    def stop(self):
        return self.start + CYCLES * self.cycle

    def cycle_starts(self):
        return [self.start + index * self.cycle for index in range(CYCLES)]


# Charging current

def read_sweep(path):
    wave = measure.read_wrdata(path, ["i(vout)"], scale="v-sweep")
    return wave["v-sweep"], wave["i(vout)"]


def ramp_time(voltages, currents, v_high):
    return measure.period_integral(voltages, currents, RAMP_FARAD, 0.0, v_high)


def ramp_rate(voltages, currents, vdd):
    # Take the rate where the ramp meets the comparator, because that rate
    # sets how slowly the comparator output crosses the restorer
    v_cross = vdd - NOMINAL_WINDOW_V
    if not voltages[0] <= v_cross <= voltages[-1]:
        raise MeasureError(f"sweep {voltages[0]:g} to {voltages[-1]:g} V misses {v_cross:g} V")
    current = float(np.interp(v_cross, voltages, currents))
    if current <= 0:
        raise MeasureError(f"charging current {current:g} A at {v_cross:g} V is not positive")
    return current / RAMP_FARAD, current


def supply_change(ramp_times, reference=REFERENCE_VDD):
    # The frequency goes as 1 / T, so the change is T(reference) / T(vdd) - 1
    if reference not in ramp_times:
        raise MeasureError(f"no ramp time at the reference supply {reference:g} V")
    for vdd, value in ramp_times.items():
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"ramp time {value!r} at {vdd:g} V is not positive")
    return {vdd: 100.0 * (ramp_times[reference] / value - 1.0)
            for vdd, value in ramp_times.items() if vdd != reference}


def trip_threshold(time, ramp, compare, vdd):
    trips = measure.crossings(time, compare, 0.5 * vdd, "rise")
    if len(trips) == 0:
        raise MeasureError(f"comparator output never rises through {0.5 * vdd:g} V "
                           f"(ramp reaches {ramp.max():.4f} V)")
    return float(trips[0]), float(np.interp(trips[0], time, ramp))


# Restorer edges

def input_timing(vdd, rate):
    rise = vdd / rate
    return Timing(start=POWER_S + rise / 2, rise=rise, low=rise / 2)


def edge_windows(time, tck, compare, vdd, band=SETTLE_BAND):
    """Window around each tck edge over which the restorer input is off its rails.

    A window opens at the last sample before the edge with the input still
    within band * vdd of its old rail and closes at the first sample after it
    within band * vdd of the new rail.
    """
    time = np.asarray(time, dtype=float)
    compare = np.asarray(compare, dtype=float)
    middle = 0.5 * vdd
    edges = sorted([(float(edge), "rise") for edge in measure.crossings(time, tck, middle, "rise")]
                   + [(float(edge), "fall") for edge in measure.crossings(time, tck, middle, "fall")])
    if not edges:
        raise MeasureError("tck has no edge")
    near_low = compare <= band * vdd
    near_high = compare >= (1.0 - band) * vdd

    windows = []
    for index, (edge, kind) in enumerate(edges):
        before = edges[index - 1][0] if index > 0 else time[0]
        after = edges[index + 1][0] if index + 1 < len(edges) else time[-1]
        old, new = (near_low, near_high) if kind == "rise" else (near_high, near_low)
        opening = np.flatnonzero(old & (time >= before) & (time <= edge))
        closing = np.flatnonzero(new & (time >= edge) & (time <= after))
        if len(opening) == 0:
            raise MeasureError(f"{kind} edge at {edge:.9g} s: restorer input is not at its old rail "
                               "since the previous edge")
        if len(closing) == 0:
            raise MeasureError(f"{kind} edge at {edge:.9g} s: restorer input does not reach its "
                               "new rail before the next edge")
        windows.append(Edge(kind, edge, float(time[opening[-1]]), float(time[closing[0]])))

    for first, second in zip(windows, windows[1:]):
        if second.start < first.end:
            raise MeasureError(f"windows of the edges at {first.time:.9g} s and {second.time:.9g} s overlap")
    return windows


def window_charge(time, current, start, end):
    # average_power at 1 V gives the mean drawn current
    return measure.average_power(time, current, 1.0, start, end) * (end - start)


def quiescent(time, current, windows):
    """Mean drawn current between windows, tck low and tck high."""
    spans = {"low": [], "high": []}
    for first, second in zip(windows, windows[1:]):
        state = "high" if first.kind == "rise" else "low"
        spans[state].append((first.end, second.start))
    result = {}
    for state, pairs in spans.items():
        pairs = [(start, end) for start, end in pairs if end > start]
        if not pairs:
            raise MeasureError(f"no settled tck {state} span between edge windows")
        charge = sum(window_charge(time, current, start, end) for start, end in pairs)
        result[state] = charge / sum(end - start for start, end in pairs)
    return result["low"], result["high"]


def cycle_problems(time, tck, vdd, starts, cycle):
    """Misses of exactly one clean tck pulse per input cycle."""
    problems = []
    crossings = {(level, direction): measure.crossings(time, tck, level * vdd, direction)
                 for level in (0.1, 0.5, 0.9) for direction in ("rise", "fall")}
    highs = []
    for number, start in enumerate(starts, start=1):
        end = start + cycle
        for (level, direction), times in crossings.items():
            count = int(np.count_nonzero((times >= start) & (times < end)))
            if count != 1:
                problems.append(f"cycle {number}: {count} {direction} crossings of {level:.0%} VDD")
        rises = crossings[(0.5, "rise")]
        falls = crossings[(0.5, "fall")]
        rises = rises[(rises >= start) & (rises < end)]
        falls = falls[(falls >= start) & (falls < end)]
        if len(rises) == 1 and len(falls) == 1:
            if falls[0] < rises[0]:
                problems.append(f"cycle {number}: tck falls before it rises")
            else:
                highs.append(falls[0] - rises[0])
    if highs:
        count = measure.runts(time, tck, vdd, float(np.median(highs)))
        if count:
            problems.append(f"{count} runt pulses on tck")
    else:
        problems.append("no whole tck pulse to judge runts by")
    return problems


@dataclass
class RestorerFigures:
    windows: list
    charges: list
    quiescent_low: float
    quiescent_high: float
    rise_s: float
    fall_s: float

    def worst(self, kind):
        charges = [charge for edge, charge in zip(self.windows, self.charges) if edge.kind == kind]
        if not charges:
            raise MeasureError(f"no {kind} edge window")
        return max(charges)


RESTORER_VECTORS = ["time", "v(in)", "v(cmp)", "v(tck)", "i(vres)"]


def read_restorer(path, timing):
    return measure.read_wrdata(path, RESTORER_VECTORS, end=timing.stop)


def judge_restorer(wave, vdd, timing):
    time, tck, current = wave["time"], wave["v(tck)"], wave["i(vres)"]
    problems = cycle_problems(time, tck, vdd, timing.cycle_starts(), timing.cycle)
    if problems:
        raise MeasureError("tck is not clean: " + "; ".join(problems))
    windows = edge_windows(time, tck, wave["v(cmp)"], vdd)
    charges = [window_charge(time, current, edge.start, edge.end) for edge in windows]
    low, high = quiescent(time, current, windows)
    rise, fall = measure.edge_times(time, tck, vdd, timing.start)
    return RestorerFigures(windows, charges, low, high, rise, fall)


def restorer_figures(path, vdd, timing):
    return judge_restorer(read_restorer(path, timing), vdd, timing)


# Decks

def include_lines(*paths):
    return [f".include {path}" for path in paths]


def sweep_deck(corner, library, vdd, analysis):
    lines = tables.deck_header(f"fossa isrc sweep {corner.name} {vdd:g} V", corner, library, OPTIONS)
    lines += [f".param vdd={vdd:.6g} c_ramp={RAMP_FARAD:.6g} t_power={POWER_S:.6g}"]
    lines += include_lines(REPO / "ip" / "dls_isrc.sp", REPO / "ip" / "dls_schmitt.sp",
                           REPO / "benches" / "isrc_sweep.sp")
    return lines + tables.control_block(["set numdgt=17", *analysis])


def run_sweep(corner, library, spinit, vdd, folder):
    analysis = [f"dc vout 0 {vdd + SWEEP_STEP_V / 10:.6g} {SWEEP_STEP_V:g}", "wrdata isrc.dat i(vout)"]
    folder = run_deck(folder, sweep_deck(corner, library, vdd, analysis),
                                ["isrc.dat"], spinit)
    voltages, currents = read_sweep(folder / "isrc.dat")
    if voltages[-1] < vdd - 1e-6:
        raise MeasureError(f"{folder}: sweep ends at {voltages[-1]:g} V, below {vdd:g} V")
    return voltages, currents


def run_trip(corner, library, spinit, vdd, stop, folder):
    step = stop / TRIP_STEPS
    analysis = [f"tran {step:.6g} {stop:.9g} 0 {step:.6g}", "wrdata trip.dat v(ramp) v(cmp)"]
    folder = run_deck(folder, sweep_deck(corner, library, vdd, analysis), ["trip.dat"], spinit)
    return measure.read_wrdata(folder / "trip.dat", ["time", "v(ramp)", "v(cmp)"], end=stop)


def restorer_deck(corner, library, timing):
    lines = tables.deck_header(f"fossa restorer charge {corner.name}", corner, library, OPTIONS)
    lines += [f".param vdd={corner.vdd:.6g}",
              f".param t_power={POWER_S:.6g} t_start={timing.start:.9g} t_rise={timing.rise:.9g}",
              f".param t_fall={FALL_S:.6g} t_low={timing.low:.9g} r_source={SOURCE_OHM:.6g}"]
    lines += include_lines(tables.PDK_ROOT / CELL_LIBRARY, REPO / "ip" / "dls_schmitt.sp",
                           REPO / "ip" / "restorer.sp", REPO / "benches" / "restorer_charge.sp")
    step = timing.cycle / STEPS_PER_CYCLE
    analysis = [f"tran {step:.6g} {timing.stop:.9g} 0 {step:.6g}",
                "wrdata restorer.dat v(in) v(cmp) v(tck) i(vres)"]
    return lines + tables.control_block(["set numdgt=17", *analysis])


# Runs

class RunFailure(Exception):
    pass


def made(call, *args):
    # Turn a deck that cannot run or a record that cannot be read into a run failure
    try:
        return call(*args)
    except (MeasureError, SimulationError) as error:
        raise RunFailure(str(error)) from None


def report(work, name, lines):
    for line in lines:
        print(line, flush=True)
    path = Path(work) / f"{name}.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    log(f"wrote {path}")


@dataclass
class RestorerRow:
    corner: object
    figures: object = None
    miss: str = ""
    failure: str = ""


def restorer_corner(corner, library, spinit, work):
    row = RestorerRow(corner)
    started = time.monotonic()
    voltages, currents = made(run_sweep, corner, library, spinit, corner.vdd,
                              work / f"restorer_{corner.name}_isrc")
    try:
        rate, current = ramp_rate(voltages, currents, corner.vdd)
    except MeasureError as error:
        row.miss = f"no input ramp: {error}"
        return row
    timing = input_timing(corner.vdd, rate)
    log(f"{corner.name}: ramp rate {rate:.4g} V/s from {current * 1e12:.4g} pA at "
        f"{corner.vdd - NOMINAL_WINDOW_V:.3f} V, cycle {timing.cycle:.4g} s, "
        f"{CYCLES} cycles of {STEPS_PER_CYCLE} steps")

    folder = made(run_deck, work / f"restorer_{corner.name}",
                  restorer_deck(corner, library, timing), ["restorer.dat"], spinit)
    wave = made(read_restorer, folder / "restorer.dat", timing)
    try:
        row.figures = judge_restorer(wave, corner.vdd, timing)
    except MeasureError as error:
        row.miss = str(error)
        log(f"{corner.name}: miss: {error}")
        return row
    log(f"{corner.name}: {len(row.figures.windows)} edges in {time.monotonic() - started:.1f} s")
    for edge, charge in zip(row.figures.windows, row.figures.charges):
        log(f"{corner.name}: {edge.kind} at {edge.time:.6g} s, window {edge.start:.6g} to "
            f"{edge.end:.6g} s, {charge * 1e12:.3f} pC")
    return row


def restorer(corner_names, work):
    corners = tables.locked_corners()
    library, spinit = tables.model_library()

    # Keep going after a failed corner so every corner is reported
    rows = []
    for name in corner_names:
        log(f"{name}: started")
        try:
            rows.append(restorer_corner(corners[name], library, spinit, work))
        except RunFailure as error:
            log(f"{name}: FAILED: {error}")
            rows.append(RestorerRow(corners[name], failure=str(error)))

    lines = [f"Restorer supply charge per tck edge, largest of {CYCLES} input cycles",
             f"{'corner':<7}{'VDD':>6}{'rise pC':>10}{'fall pC':>10}{'Iq low pA':>11}"
             f"{'Iq high pA':>12}{'rise ns':>10}{'fall ns':>10}  result"]
    for row in rows:
        name, vdd = row.corner.name, row.corner.vdd
        if row.failure:
            lines.append(f"{name:<7}{vdd:>6.2f}  FAILED, no figure: {row.failure}")
            continue
        if row.miss:
            lines.append(f"{name:<7}{vdd:>6.2f}  miss: {row.miss}")
            continue
        figures = row.figures
        lines.append(f"{name:<7}{vdd:>6.2f}{figures.worst('rise') * 1e12:>10.3f}"
                     f"{figures.worst('fall') * 1e12:>10.3f}{figures.quiescent_low * 1e12:>11.3f}"
                     f"{figures.quiescent_high * 1e12:>12.3f}{figures.rise_s * 1e9:>10.3g}"
                     f"{figures.fall_s * 1e9:>10.3g}  one clean pulse per cycle")
    for row in rows:
        if row.corner.name == "tt" and row.figures is not None:
            worst = max(row.figures.charges)
            state = "met" if worst <= CHARGE_BUDGET_C else "miss"
            lines.append(f"tt budget {CHARGE_BUDGET_C * 1e12:g} pC per edge: worst "
                         f"{worst * 1e12:.3f} pC, {state}")
    report(work, "restorer", lines)
    return 1 if any(row.failure for row in rows) else 0


def isrc(work):
    corner = tables.locked_corners()["tt"]
    library, spinit = tables.model_library()
    rows, misses = {}, {}
    for vdd in ISRC_SUPPLIES:
        started = time.monotonic()
        tag = f"{vdd:.2f}".replace(".", "v")
        log(f"{vdd:g} V: started")
        voltages, currents = made(run_sweep, corner, library, spinit, vdd,
                                  work / f"isrc_{tag}_sweep")

        # Run the transient twice as long as the ramp needs to reach the nominal window
        try:
            stop = 2.0 * ramp_time(voltages, currents, vdd - NOMINAL_WINDOW_V)
        except MeasureError as error:
            misses[vdd] = f"no ramp time: {error}"
            log(f"{vdd:g} V: miss: {misses[vdd]}")
            continue
        wave = made(run_trip, corner, library, spinit, vdd, stop, work / f"isrc_{tag}_trip")
        try:
            trip, v_high = trip_threshold(wave["time"], wave["v(ramp)"], wave["v(cmp)"], vdd)
            ramp = ramp_time(voltages, currents, v_high)
        except MeasureError as error:
            misses[vdd] = str(error)
            log(f"{vdd:g} V: miss: {error}")
            continue
        rows[vdd] = {
            "v_high": v_high,
            "i_zero": float(np.interp(0.0, voltages, currents)),
            "i_high": float(np.interp(v_high, voltages, currents)),
            "ramp_time": ramp,
            "trip": trip,
        }
        log(f"{vdd:g} V: VH {v_high:.4f} V, ramp {ramp * 1e3:.3f} ms "
            f"in {time.monotonic() - started:.1f} s")

    try:
        changes = supply_change({vdd: row["ramp_time"] for vdd, row in rows.items()})
    except MeasureError as error:
        changes = {}
        misses["change"] = str(error)

    lines = [f"dls_isrc charging current and comparator window, tt {corner.temp:g} C, "
             f"C = {RAMP_FARAD * 1e12:g} pF",
             f"{'VDD':>5}{'VH V':>9}{'I(0) pA':>10}{'I(VH) pA':>10}{'T ms':>10}{'f Hz':>8}"
             f"{'trip ms':>10}{'f change %':>12}"]
    for vdd in ISRC_SUPPLIES:
        if vdd in misses:
            lines.append(f"{vdd:>5.2f}  miss: {misses[vdd]}")
            continue
        row = rows[vdd]
        change = f"{changes[vdd]:+.2f}" if vdd in changes else "ref"
        lines.append(f"{vdd:>5.2f}{row['v_high']:>9.4f}{row['i_zero'] * 1e12:>10.3f}"
                     f"{row['i_high'] * 1e12:>10.3f}{row['ramp_time'] * 1e3:>10.3f}"
                     f"{1.0 / row['ramp_time']:>8.3f}{row['trip'] * 1e3:>10.3f}{change:>12}")
    lines += [f"VH is the ramp voltage at the comparator output's 50% rise in a transient, "
              f"its input charged from 0 V by its own dls_isrc into {RAMP_FARAD * 1e12:g} pF.",
              "T integrates C dV / I from the DC sweep up to VH, and f is 1 / T without the "
              "reset and tck high times. Trip is the transient's own time to VH."]
    if changes:
        worst = max(abs(change) for change in changes.values())
        for label, limit in (("limit", SUPPLY_LIMIT_PCT), ("stretch", SUPPLY_STRETCH_PCT)):
            state = "met" if worst <= limit else "miss"
            lines.append(f"supply {label} {limit:g} %: worst {worst:.2f} %, {state}")
    else:
        lines.append(f"supply change: miss, {misses['change']}")
    report(work, "isrc", lines)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fossa.blockruns",
                                     description="Run the restorer charge or the dls_isrc sweep block run.")
    parser.add_argument("run", choices=("restorer", "isrc"))
    parser.add_argument("--corner", action="extend", nargs="+", choices=("tt", "ss", "ff"),
                        help="restorer corners (default: all three)")
    parser.add_argument("--work", default=str(REPO / "build" / "blocks"),
                        help="folder for the ngspice run folders")
    args = parser.parse_args(argv)
    work = Path(args.work)
    started = time.monotonic()
    try:
        if args.run == "restorer":
            status = restorer(list(dict.fromkeys(args.corner or ["tt", "ss", "ff"])), work)
        else:
            if args.corner:
                parser.error("the isrc run is at tt only")
            status = isrc(work)
    except (RunFailure, TableError, FileNotFoundError) as error:
        print(f"blockruns: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    state = "done" if status == 0 else "FAILED, a run could not be made or read"
    log(f"{args.run} {state} in {time.monotonic() - started:.1f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
