# Whole-circuit runs

import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from fossa import measure, tables
from fossa.blockruns import run_deck
from fossa.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
WORK = ROOT / "build" / "wholeruns"
CELLS = ("dls_isrc", "ramp_bank", "dls_schmitt", "restorer", "reset_sw", "fossa_tick")
STANDARD_CELLS = (tables.PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
                  / "sky130_fd_sc_hd.spice")
PLACEHOLDER = re.compile(r"@([A-Z0-9_]+)@")

PROJECT_OPTIONS = (("gmin", 1e-16), ("abstol", 1e-16), ("chgtol", 1e-18), ("reltol", 1e-4))
CUT_OPTIONS = ("gmin", "abstol", "chgtol")
CUT_FACTOR = 10
SEED = 1
STEPS_PER_PERIOD = 20000
SUPPLY_RAMP_S = 1e-3
EN_EDGE_S = 10e-9
MAX_RUNS = 2
MAX_STOP_PERIODS = 30
MAX_JOBS = 3

# Periods at trim 100 from free-running runs. They set the maximum step, and
# a run that shows too few edges is lengthened from the edges it did show.
PERIOD_GUESS_S = {"tt": 0.1041, "ss": 6.91}

# tolerance check
TOLERANCE_CORNERS = ("tt", "ss")
TOLERANCE_CODES = (0, 7)
TOLERANCE_PERIODS = 6
TOLERANCE_LIMIT_PCT = 1.0

# enable bench
ENABLE_CORNERS = ("tt", "ss")
ENABLE_CYCLE = 2
ENABLE_TAIL_PERIODS = 6
HOLD_PERIODS = 2.3
BEFORE_VH_S = 0.5e-3
RECOVERY_PERIODS = 2.0
MAX_EXTRA_TICKS = 1
HELD_LEVEL = 0.1

# supply ramp start-up
RAMP_CORNERS = ("tt",)
RAMP_TIMES_S = (10e-6, 10e-3)
STARTUP_EDGES = 7
STARTUP_LIMIT_PERIODS = 2.0
MIN_PERIODS = 3


def log(message):
    print(f"wholeruns: {message}", flush=True)


# Deck text

def fill(template, values):
    wanted = set(PLACEHOLDER.findall(template))
    missing = sorted(wanted - set(values))
    unused = sorted(set(values) - wanted)
    if missing:
        raise KeyError(f"no value for {', '.join(missing)}")
    if unused:
        raise KeyError(f"template has no {', '.join(unused)}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), template)


def option_line(cut=None):
    values = dict(PROJECT_OPTIONS)
    if cut is not None:
        if cut not in CUT_OPTIONS:
            raise KeyError(f"option {cut} is not one of {', '.join(CUT_OPTIONS)}")
        values[cut] /= CUT_FACTOR
    settings = " ".join(f"{name}={value:g}" for name, value in values.items())
    return f".option {settings} seed={SEED}"


def round_stop(tstop):
    # Four digits, so the stop time printed in the deck is the one checked
    return float(f"{tstop:.4g}")


def deck(template_name, corner, library, tstop, step, output, vectors, options=None, **values):
    template = (BENCHES / template_name).read_text()
    title = template.splitlines()[0]

    # header, with the project's options unless a line is given
    header = tables.deck_header(title, corner, library, f"reltol=1e-4 seed={SEED}")[1:]
    if options is not None:
        header = [options if line.startswith(".option") else line for line in header]
    header.append(f".param vdd={corner.vdd:g}")
    header += [f".include {ROOT / 'ip' / f'{cell}.sp'}" for cell in CELLS]
    header.append(f".include {STANDARD_CELLS}")

    # Print 17 digits, because at ss the step can fall to about 10 fs at a
    # tck edge and 15 digits of a time near 20 s then repeat
    control = tables.control_block([
        "set numdgt=17",
        f"tran {step:.6g} {tstop:.10g} 0 {step:.6g}",
        f"wrdata {output} {' '.join(vectors)}",
    ])
    text = fill(template, dict(values, HEADER="\n".join(header), CONTROL="\n".join(control)))
    return text.splitlines()


def max_step(period):
    # Keep the step a small part of the period, because a larger one lets a
    # slow DLS edge pass in one step and fakes a sharp tck edge. Round down
    # to three digits so the step printed in the deck is never the larger.
    step = period / STEPS_PER_PERIOD
    scale = 10.0 ** (math.floor(math.log10(step)) - 2)
    return float(f"{math.floor(step / scale) * scale:.3g}")


def trim_source(code, bit):
    return "pwl 0 0 1m {vdd}" if code >> bit & 1 else "0"


def enable_edges(fall, rise):
    if fall is None:
        return ""
    return (f"{fall:.12g} {{vdd}} {fall + EN_EDGE_S:.12g} 0 "
            f"{rise:.12g} 0 {rise + EN_EDGE_S:.12g} {{vdd}}")


# Counted runs

class RunFailure(Exception):
    pass


def longer_stop(edges, tstop, count, limit=math.inf):
    """None when edges holds count edges, else a stop time that should.

    The stop time never passes limit, and None is returned with too few
    edges once tstop has reached it.
    """
    if len(edges) >= count:
        return None
    if len(edges) >= 2:
        tick = (edges[-1] - edges[0]) / (len(edges) - 1)
        longer = round_stop(max(edges[0] + (count - 0.5) * tick, 1.2 * tstop))
    else:
        longer = round_stop(5 * tstop)
    longer = min(longer, limit)
    return longer if longer > tstop else None


def simulate(folder, lines, output, names, tstop, spinit):
    # A deck that fails or a record that cannot be read stops the check
    started = time.monotonic()
    try:
        run_deck(folder, lines, [output], spinit)
        wave = measure.read_wrdata(folder / output, names, end=tstop)
    except (tables.SimulationError, MeasureError) as error:
        raise RunFailure(str(error)) from None
    return wave, time.monotonic() - started


def run_counted(folder, make_deck, output, names, tstop, edges_of, count, spinit, limit):
    """Run, and rerun longer up to limit until the record shows count rising edges.

    Returns the record, its stop time, the number of runs and their wall time.
    """
    wall = 0.0
    for attempt in range(1, MAX_RUNS + 1):
        wave, seconds = simulate(folder, make_deck(tstop), output, names, tstop, spinit)
        wall += seconds
        edges = edges_of(wave)
        if len(edges) >= count:
            return wave, tstop, attempt, wall
        longer = longer_stop(edges, tstop, count, limit)
        if longer is None or attempt == MAX_RUNS:
            break
        log(f"{folder.name}: {len(edges)} of {count} edges in {tstop:g} s, rerun to {longer:g} s")
        tstop = longer
    raise MeasureError(f"{len(edges)} of {count} tck edges in {tstop:g} s after {attempt} runs")


def run_fixed(folder, lines, output, names, tstop, spinit):
    return simulate(folder, lines, output, names, tstop, spinit)


def edges_after(vdd, start):
    return lambda wave: measure.rising_edges(wave["time"], wave["v(tck)"], vdd, start)


def run_all(tasks, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda task: task(), tasks))


# Tolerance check

def move_pct(base, value):
    if not (math.isfinite(base) and base > 0 and math.isfinite(value)):
        raise MeasureError(f"cannot take a move from {base} to {value}")
    return 100.0 * (value - base) / base


def largest_move(base, values):
    """Move of largest magnitude, with its sign, from base to any of values."""
    if not values:
        raise MeasureError("no runs to compare")
    return measure.worst_signed([move_pct(base, value) for value in values])


def tolerance_frequency(wave, vdd):
    time_s, tck = wave["time"], wave["v(tck)"]
    edges = measure.rising_edges(time_s, tck, vdd, SUPPLY_RAMP_S)
    if len(edges) == 0:
        raise MeasureError("no tck rising edge after the supply ramp")
    # The first period starts from an empty ramp at power-up, so it is left out
    return 1.0 / measure.period(time_s, tck, vdd, edges[0], TOLERANCE_PERIODS)


@dataclass
class ToleranceRow:
    corner: str
    code: int
    frequencies: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    wall: float = 0.0
    runs: int = 0
    failures: list = field(default_factory=list)

    @property
    def largest(self):
        if self.errors or self.failures or len(self.frequencies) != 1 + len(CUT_OPTIONS):
            return None
        return largest_move(self.frequencies["project"],
                            [self.frequencies[name] for name in CUT_OPTIONS])

    @property
    def passed(self):
        return self.largest is not None and abs(self.largest) < TOLERANCE_LIMIT_PCT


def code_period(corner, code):
    # The bank holds 6 + code units of capacitance
    return PERIOD_GUESS_S[corner] * (6 + code) / 10


def tolerance(jobs):
    corners = tables.locked_corners()
    library, spinit = tables.model_library()
    names = ["time", "v(tck)"]
    rows = [ToleranceRow(corner, code) for corner in TOLERANCE_CORNERS
            for code in TOLERANCE_CODES]
    stops = {}

    def make(row, cut):
        corner = corners[row.corner]
        step = max_step(code_period(row.corner, row.code))
        trims = {f"TRIM{bit}": trim_source(row.code, bit) for bit in range(3)}
        return lambda tstop: deck("own_tolerance.sp", corner, library, tstop, step,
                                  "tolerance.dat", ["v(tck)"], option_line(cut), **trims)

    def folder(row, label):
        return WORK / "tolerance" / f"{row.corner}_code{row.code}_{label}"

    def record(row, label, error):
        if isinstance(error, RunFailure):
            row.failures.append(f"{label}: {error}")
            log(f"{row.corner} code {row.code} {label}: FAILED: {error}")
        else:
            row.errors.append(f"{label}: {error}")
            log(f"{row.corner} code {row.code} {label}: miss: {error}")

    # run the project options first, counted
    def baseline(row):
        corner = corners[row.corner]
        period = code_period(row.corner, row.code)
        guess = round_stop(SUPPLY_RAMP_S + (TOLERANCE_PERIODS + 3) * period)
        log(f"{row.corner} code {row.code} project options: started, {guess:g} s "
            f"in steps of {max_step(period):g} s")
        try:
            wave, tstop, runs, wall = run_counted(
                folder(row, "project"), make(row, None), "tolerance.dat", names, guess,
                edges_after(corner.vdd, SUPPLY_RAMP_S), TOLERANCE_PERIODS + 2, spinit,
                SUPPLY_RAMP_S + MAX_STOP_PERIODS * period)
            row.runs += runs
            row.wall += wall
            stops[row.corner, row.code] = tstop
            row.frequencies["project"] = tolerance_frequency(wave, corner.vdd)
            log(f"{row.corner} code {row.code} project options: "
                f"{row.frequencies['project']:.6g} Hz in {wall:.0f} s")
        except (RunFailure, MeasureError) as error:
            record(row, "project options", error)

    # then each cut over exactly the same stop time and step
    def cut_run(row, cut):
        corner = corners[row.corner]
        if (row.corner, row.code) not in stops:
            row.errors.append(f"{cut}: not run, the project-option run gave no stop time")
            return
        tstop = stops[row.corner, row.code]
        log(f"{row.corner} code {row.code} {cut} / {CUT_FACTOR}: started")
        try:
            wave, wall = run_fixed(folder(row, cut), make(row, cut)(tstop), "tolerance.dat",
                                   names, tstop, spinit)
            row.runs += 1
            row.wall += wall
            row.frequencies[cut] = tolerance_frequency(wave, corner.vdd)
            move = move_pct(row.frequencies["project"], row.frequencies[cut]) \
                if "project" in row.frequencies else math.nan
            log(f"{row.corner} code {row.code} {cut} / {CUT_FACTOR}: "
                f"{row.frequencies[cut]:.6g} Hz, {move:+.4f} %, in {wall:.0f} s")
        except (RunFailure, MeasureError) as error:
            record(row, cut, error)

    run_all([lambda row=row: baseline(row) for row in rows], jobs)
    run_all([lambda row=row, cut=cut: cut_run(row, cut) for row in rows for cut in CUT_OPTIONS],
            jobs)
    return rows


def tolerance_report(rows):
    lines = ["| Corner | Code | Project Hz | gmin/10 Hz | abstol/10 Hz | chgtol/10 Hz "
             "| Largest move % | Runs | Wall s | Result |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        cells = [f"{row.frequencies[name]:.6g}" if name in row.frequencies else "none"
                 for name in ("project", *CUT_OPTIONS)]
        largest = f"{row.largest:+.4f}" if row.largest is not None else "none"
        if row.failures:
            result = "FAILED"
        elif row.passed:
            result = "pass"
        else:
            result = "miss"
        lines.append(f"| {row.corner} | {row.code} | {' | '.join(cells)} | {largest} "
                     f"| {row.runs} | {row.wall:.0f} | {result} |")
    for row in rows:
        lines += [f"- {row.corner} code {row.code}, miss: {error}" for error in row.errors]
        lines += [f"- {row.corner} code {row.code}, FAILED: {error}" for error in row.failures]
    return lines


# Enable bench

@dataclass(frozen=True)
class Timing:
    period: float
    high: float
    ramp_start: float
    vh: float
    rise: float

    @property
    def tup(self):
        return self.rise - self.vh


@dataclass(frozen=True)
class Point:
    name: str
    phase: str
    fall: float
    rise: float


@dataclass
class Verdict:
    point: Point
    landed: str
    runts: int
    extra: int
    held: object
    recovery: object
    misses: list

    @property
    def passed(self):
        return not self.misses


def free_running_timing(wave, vdd, cycle=ENABLE_CYCLE):
    """Period, high time and the events of one cycle of a free-running record.

    The cycle opens at the tck fall before rising edge number cycle (counted
    from 0 after the supply ramp). vh is where busy falls through VDD/2, which
    is where the ramp crosses the comparator's upper threshold.
    """
    time_s, tck, busy = wave["time"], wave["v(tck)"], wave["v(xdut.busy)"]
    rises = measure.rising_edges(time_s, tck, vdd, SUPPLY_RAMP_S)
    if len(rises) < cycle + 2:
        raise MeasureError(f"{len(rises)} tck rising edges, {cycle + 2} needed")
    tick = measure.period(time_s, tck, vdd, rises[0], MIN_PERIODS)

    # steady high time from every whole pulse after the first
    falls = measure.crossings(time_s, tck, 0.5 * vdd, "fall")
    highs = [falls[falls > edge][0] - edge for edge in rises[1:] if np.any(falls > edge)]
    if not highs:
        raise MeasureError("no whole tck pulse after the first")
    high = float(np.median(highs))

    # events of the chosen cycle
    rise = rises[cycle]
    opening = falls[(falls > rises[cycle - 1]) & (falls < rise)]
    if len(opening) != 1:
        raise MeasureError(f"{len(opening)} tck falls between rising edges {cycle - 1} and {cycle}")
    crossings = measure.crossings(time_s, busy, 0.5 * vdd, "fall")
    inside = crossings[(crossings > opening[0]) & (crossings < rise)]
    if len(inside) != 1:
        raise MeasureError(f"busy falls {len(inside)} times in the ramp before edge {cycle}")
    return Timing(float(tick), high, float(opening[0]), float(inside[0]), float(rise))


def place_points(timing):
    tick, high = timing.period, timing.high
    start, vh, rise = timing.ramp_start, timing.vh, timing.rise
    if not (tick > 0 and 0 < high < tick and start < vh < rise < start + tick):
        raise MeasureError(f"timing is not one cycle: {timing}")
    mid = 0.5 * (start + vh)
    hold = HOLD_PERIODS * tick

    # name, phase the fall must land in, fall, en low time
    placed = [
        ("tup_early", "tup", vh + 0.2 * (rise - vh), hold),
        ("tup_mid", "tup", 0.5 * (vh + rise), hold),
        ("tup_late", "tup", vh + 0.8 * (rise - vh), hold),
        ("mid_ramp", "ramp", mid, hold),
        ("high_early", "high", rise + 0.1 * high, hold),
        ("high_mid", "high", rise + 0.5 * high, hold),
        ("high_late", "high", rise + 0.9 * high, hold),
        ("rise_same_pulse", "high", rise + 0.2 * high, 0.5 * high),
        ("rise_before_tick", "ramp", mid, 0.25 * tick),
        ("rise_after_tick", "ramp", mid, 0.8 * tick),
        ("before_vh", "ramp", vh - BEFORE_VH_S, hold),
    ]
    points = [Point(name, phase, fall, fall + low) for name, phase, fall, low in placed]
    named = {point.name: point for point in points}

    # The short lows must rise where their names say, or they test nothing new
    if not named["rise_before_tick"].rise < vh - BEFORE_VH_S:
        raise MeasureError("rise_before_tick would rise after the ramp reaches VH")
    if not named["rise_after_tick"].rise > rise + high:
        raise MeasureError("rise_after_tick would rise inside the pending pulse")
    if not named["before_vh"].fall > mid:
        raise MeasureError("before_vh would fall before mid-ramp")
    return points


def phase_at(wave, vdd, moment):
    time_s, tck, busy = wave["time"], wave["v(tck)"], wave["v(xdut.busy)"]
    if np.interp(moment, time_s, tck) >= 0.5 * vdd:
        return "high"
    tck_falls = measure.crossings(time_s, tck, 0.5 * vdd, "fall")
    busy_falls = measure.crossings(time_s, busy, 0.5 * vdd, "fall")
    opened = tck_falls[tck_falls < moment]
    crossed = busy_falls[busy_falls < moment]
    if len(crossed) and (not len(opened) or crossed[-1] > opened[-1]):
        return "tup"
    return "ramp"


def judge_point(wave, point, timing, vdd):
    time_s, tck, ramp = wave["time"], wave["v(tck)"], wave["v(xdut.ramp)"]
    if not time_s[0] <= point.fall < point.rise < time_s[-1]:
        raise MeasureError(f"{point.name}: en edges lie outside the record")

    # check that the record's en follows the point
    margin = 1e-6
    levels = np.interp([point.fall - margin, point.fall + margin, point.rise - margin,
                        point.rise + margin], time_s, wave["v(en)"]) > 0.5 * vdd
    if levels.tolist() != [True, False, False, True]:
        raise MeasureError(f"{point.name}: en in the record does not fall at {point.fall:g} s "
                           f"and rise at {point.rise:g} s")

    landed = phase_at(wave, vdd, point.fall)
    runt_count = measure.runts(time_s, tck, vdd, timing.high)

    # ticks while en is low
    rises = measure.rising_edges(time_s, tck, vdd, point.fall)
    extra = int(np.sum(rises < point.rise))

    # the pulse in flight, or the one extra tick, ends the pending pulse
    falls = measure.crossings(time_s, tck, 0.5 * vdd, "fall")
    pending = None
    if landed == "high" or extra:
        begin = point.fall if landed == "high" else rises[0]
        later = falls[falls > begin]
        pending = later[0] if len(later) else None

    # held from there until en rises
    held = None
    if pending is not None and pending < point.rise:
        ticks = np.sum((rises > pending) & (rises < point.rise))
        window = (time_s >= pending) & (time_s <= point.rise)
        held = bool(ticks == 0 and ramp[window].max() < HELD_LEVEL * vdd)

    try:
        first = measure.first_full_edge(time_s, tck, vdd, point.rise)
        recovery = (first - point.rise) / timing.period
    except MeasureError:
        recovery = None

    misses = []
    if landed != point.phase:
        misses.append(f"en fell in {landed}, not in {point.phase}")
    if runt_count:
        misses.append(f"{runt_count} runts")
    if extra > MAX_EXTRA_TICKS:
        misses.append(f"{extra} ticks while en was low")
    if held is False:
        misses.append("ramp not held while en was low")
    if recovery is None:
        misses.append("no full tck edge after en rose")
    elif recovery > RECOVERY_PERIODS:
        misses.append(f"first full edge {recovery:.2f} periods after en rose")
    return Verdict(point, landed, runt_count, extra, held, recovery, misses)


@dataclass
class EnableCorner:
    corner: str
    timing: object = None
    tstop: float = 0.0
    points: list = field(default_factory=list)
    verdicts: dict = field(default_factory=dict)
    errors: dict = field(default_factory=dict)
    walls: dict = field(default_factory=dict)
    failures: dict = field(default_factory=dict)


def enable(jobs):
    corners = tables.locked_corners()
    library, spinit = tables.model_library()
    names = ["time", "v(en)", "v(tck)", "v(xdut.ramp)", "v(xdut.busy)"]
    vectors = names[1:] + ["v(xdut.xreset.ens)"]
    results = [EnableCorner(name) for name in ENABLE_CORNERS]

    def make(corner, fall=None, rise=None):
        step = max_step(PERIOD_GUESS_S[corner.name])
        return lambda tstop: deck("own_enable.sp", corner, library, tstop, step, "enable.dat",
                                  vectors, EDGES=enable_edges(fall, rise))

    def record(result, label, error):
        if isinstance(error, RunFailure):
            result.failures[label] = str(error)
            log(f"{result.corner} {label}: FAILED: {error}")
        else:
            result.errors[label] = str(error)
            log(f"{result.corner} {label}: miss: {error}")

    # free-running reference, counted
    def reference(result):
        corner = corners[result.corner]
        period = PERIOD_GUESS_S[result.corner]
        count = ENABLE_CYCLE + 1 + ENABLE_TAIL_PERIODS
        guess = round_stop(SUPPLY_RAMP_S + (count + 1) * period)
        log(f"{result.corner} free-running reference: started, {guess:g} s in steps of "
            f"{max_step(period):g} s")
        try:
            wave, tstop, runs, wall = run_counted(
                WORK / "enable" / f"{result.corner}_reference", make(corner), "enable.dat",
                names, guess, edges_after(corner.vdd, SUPPLY_RAMP_S), count, spinit,
                SUPPLY_RAMP_S + MAX_STOP_PERIODS * period)
            result.walls["reference"] = wall
            result.timing = free_running_timing(wave, corner.vdd)
            result.tstop = tstop
            result.points = place_points(result.timing)
            latest = max(point.rise for point in result.points)
            if latest + (RECOVERY_PERIODS + 1) * result.timing.period > tstop:
                raise MeasureError(f"the record ends at {tstop:g} s, before the last "
                                   "point can recover")
            timing = result.timing
            log(f"{result.corner} reference: period {timing.period:.6g} s, high {timing.high:.6g} s, "
                f"tup {timing.tup:.6g} s, {runs} runs in {wall:.0f} s")
        except (RunFailure, MeasureError) as error:
            result.points = []
            record(result, "reference", error)

    # Every point runs with the reference's stop time and step, so its record
    # follows the reference exactly until en falls.
    def point_run(result, point):
        corner = corners[result.corner]
        log(f"{result.corner} {point.name}: started, en falls at {point.fall:.6g} s, "
            f"rises at {point.rise:.6g} s")
        try:
            wave, wall = run_fixed(WORK / "enable" / f"{result.corner}_{point.name}",
                                   make(corner, point.fall, point.rise)(result.tstop),
                                   "enable.dat", names, result.tstop, spinit)
            result.walls[point.name] = wall
            verdict = judge_point(wave, point, result.timing, corner.vdd)
            result.verdicts[point.name] = verdict
            state = "pass" if verdict.passed else "miss: " + "; ".join(verdict.misses)
            log(f"{result.corner} {point.name}: {state} ({wall:.0f} s)")
        except (RunFailure, MeasureError) as error:
            record(result, point.name, error)

    run_all([lambda result=result: reference(result) for result in results], jobs)
    run_all([lambda result=result, point=point: point_run(result, point)
             for result in results for point in result.points], jobs)
    return results


def enable_report(results):
    lines = []
    for result in results:
        timing = result.timing
        if result.points:
            lines.append(f"{result.corner}: period {timing.period * 1e3:.4g} ms, tck high "
                         f"{timing.high * 1e3:.4g} ms, tup {timing.tup * 1e3:.4g} ms, "
                         f"reference run {result.walls.get('reference', 0):.0f} s")
        else:
            problem = result.failures.get("reference") or result.errors.get("reference")
            state = "FAILED" if "reference" in result.failures else "miss"
            lines.append(f"{result.corner}: reference {state}, no point was run: {problem}")
    lines += ["", "| Corner | Point | en falls s | en rises s | Fell in | Runts | Extra ticks "
              "| Held | Recovery periods | Wall s | Result |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        for point in result.points:
            wall = f"{result.walls[point.name]:.0f}" if point.name in result.walls else "-"
            verdict = result.verdicts.get(point.name)
            if verdict is None:
                if point.name in result.failures:
                    state = f"FAILED: {result.failures[point.name]}"
                else:
                    state = f"miss: {result.errors.get(point.name, 'not run')}"
                lines.append(f"| {result.corner} | {point.name} | {point.fall:.6g} "
                             f"| {point.rise:.6g} | - | - | - | - | - | {wall} | {state} |")
                continue
            held = {None: "n/a", True: "yes", False: "no"}[verdict.held]
            recovery = f"{verdict.recovery:.3f}" if verdict.recovery is not None else "none"
            state = "pass" if verdict.passed else "miss: " + "; ".join(verdict.misses)
            lines.append(f"| {result.corner} | {point.name} | {point.fall:.6g} | {point.rise:.6g} "
                         f"| {verdict.landed} | {verdict.runts} | {verdict.extra} | {held} "
                         f"| {recovery} | {wall} | {state} |")
    return lines


def enable_passed(results):
    return all(not result.errors and not result.failures
               and len(result.verdicts) == len(result.points) > 0
               and all(verdict.passed for verdict in result.verdicts.values())
               for result in results)


def enable_failed(results):
    return any(result.failures for result in results)


# Supply ramp start-up

@dataclass
class Startup:
    corner: str
    ramp: float
    periods: object = None
    frequency: object = None
    runts: object = None
    runs: int = 0
    wall: float = 0.0
    error: str = ""
    failed: bool = False

    @property
    def passed(self):
        return (not self.error and self.periods is not None
                and self.periods <= STARTUP_LIMIT_PERIODS and self.runts == 0)

    @property
    def startup_s(self):
        return self.periods / self.frequency


def judge_startup(wave, vdd, ramp_end):
    """First full edge after ramp_end in steady periods, steady frequency and runts."""
    periods, frequency, runt_count, _, _ = measure.startup_figures(
        wave["time"], wave["v(tck)"], vdd, ramp_end, MIN_PERIODS)
    return periods, frequency, runt_count


def ramps(jobs):
    corners = tables.locked_corners()
    library, spinit = tables.model_library()
    names = ["time", "v(tck)"]
    rows = [Startup(corner, ramp) for corner in RAMP_CORNERS for ramp in RAMP_TIMES_S]

    def run(row):
        corner = corners[row.corner]
        label = f"{row.corner} {row.ramp * 1e3:g} ms ramp"
        period = PERIOD_GUESS_S[row.corner]
        step = max_step(period)
        guess = round_stop(row.ramp + (STARTUP_EDGES + 1) * period)
        log(f"{label}: started, {guess:g} s in steps of {step:g} s")
        try:
            wave, tstop, runs, wall = run_counted(
                WORK / "ramps" / f"{row.corner}_{row.ramp * 1e6:g}us",
                lambda tstop: deck("own_ramps.sp", corner, library, tstop, step, "ramps.dat",
                                   ["v(tck)", "v(vdd)"], RAMP=f"{row.ramp:g}"),
                "ramps.dat", names, guess, edges_after(corner.vdd, row.ramp), STARTUP_EDGES,
                spinit, row.ramp + MAX_STOP_PERIODS * period)
            row.runs, row.wall = runs, wall
            row.periods, row.frequency, row.runts = judge_startup(wave, corner.vdd, row.ramp)
            log(f"{label}: {'pass' if row.passed else 'miss'}, first full edge "
                f"{row.startup_s * 1e3:.2f} ms ({row.periods:.3f} periods) after the ramp, "
                f"{row.runts} runts, {row.frequency:.5g} Hz, {runs} runs in {wall:.0f} s")
        except RunFailure as error:
            row.error, row.failed = str(error), True
            log(f"{label}: FAILED: {error}")
        except MeasureError as error:
            row.error = str(error)
            log(f"{label}: miss: {error}")

    run_all([lambda row=row: run(row) for row in rows], jobs)
    return rows


def ramps_report(rows):
    lines = ["| Corner | Supply ramp | First full edge ms | Periods | Runts | Frequency Hz "
             "| Runs | Wall s | Result |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if row.error:
            state = "FAILED" if row.failed else "miss"
            lines.append(f"| {row.corner} | {row.ramp * 1e3:g} ms | - | - | - | - | {row.runs} "
                         f"| {row.wall:.0f} | {state}: {row.error} |")
            continue
        misses = []
        if row.periods > STARTUP_LIMIT_PERIODS:
            misses.append(f"first edge after {row.periods:.2f} periods")
        if row.runts:
            misses.append(f"{row.runts} runts")
        state = "pass" if not misses else "miss: " + "; ".join(misses)
        lines.append(f"| {row.corner} | {row.ramp * 1e3:g} ms | {row.startup_s * 1e3:.2f} "
                     f"| {row.periods:.3f} | {row.runts} | {row.frequency:.5g} | {row.runs} "
                     f"| {row.wall:.0f} | {state} |")
    return lines


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fossa.wholeruns",
                                     description="Run the whole-circuit checks of fossa-tick.")
    parser.add_argument("check", choices=("tolerance", "enable", "ramps"))
    parser.add_argument("--jobs", type=int, default=MAX_JOBS,
                        help=f"parallel ngspice runs (1 to {MAX_JOBS})")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")

    started = time.monotonic()
    try:
        if args.check == "tolerance":
            rows = tolerance(args.jobs)
            lines = tolerance_report(rows)
            passed = all(row.passed for row in rows)
            failed = any(row.failures for row in rows)
        elif args.check == "enable":
            results = enable(args.jobs)
            lines = enable_report(results)
            passed, failed = enable_passed(results), enable_failed(results)
        else:
            rows = ramps(args.jobs)
            lines = ramps_report(rows)
            passed = all(row.passed for row in rows)
            failed = any(row.failed for row in rows)
    except (FileNotFoundError, KeyError, tables.TableError) as error:
        print(f"wholeruns: FAILED: {error}", file=sys.stderr, flush=True)
        return 1

    # Print and keep the table. Misses are results, so only a run that could
    # not be made or read gives a non-zero exit.
    elapsed = time.monotonic() - started
    if failed:
        verdict = "FAILED, a run could not be made or read"
    else:
        verdict = "every case passed" if passed else "done with misses listed above"
    lines += ["", f"{args.check}: {verdict}, {elapsed:.0f} s"]
    report = WORK / f"{args.check}.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)
    log(f"wrote {report}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
