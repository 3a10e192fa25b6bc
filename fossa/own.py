# Own bench posts
import math
import re
import sys

import numpy as np

from fossa import measure
from fossa.measure import MeasureError
from fossa.post import progress, read_config, run, supply

SUPPLIES = (1.4, 1.8, 1.95)
SUPPLY_ENDS = (1.4, 1.95)
SUPPLY_NAMES = {1.4: "low", 1.8: "mid", 1.95: "high"}
FOOT_UNITS = 4
SETTLE_BAND = 0.1
RAMP_END_S = 1e-3

BANK_RISE_S = (2.1e-3, 2.9e-3)
BANK_FALL_S = (4.1e-3, 4.9e-3)

FREE_PERIODS = 4
CODES = range(8)
TOLERANCE_CODES = (0, 7)
SETTINGS = ("base", "gmin", "abstol", "chgtol")
CUT_FACTOR = 10

POINTS = 10
PHASES = {1: "tup", 2: "ramp", 3: "high"}
HELD_LEVEL = 0.1
MAX_EXTRA_TICKS = 1
MIN_LANDINGS = 2


def read_values(path, required):
    """Read `name = number` lines, as ngspice's echo and print write them."""
    return read_config(path, required, comment=None, extra=True)


def supply_tag(vdd):
    return f"{vdd:g}"


# Current cell

SWEEP_VECTORS = ["v-sweep", "i(vsup)", "i(vout)", "i(vprobe)", "v(bias)", "v(nbias)", "v(vdd)"]


def read_sweep(folder, vdd):
    path = folder / f"isrc_{supply_tag(vdd)}.dat"
    sweep = measure.read_wrdata(path, SWEEP_VECTORS, scale="v-sweep")
    held = sweep["v(vdd)"]
    if np.max(np.abs(held - vdd)) > 1e-6:
        raise MeasureError(f"{path}: supply is {held[0]:g} V, expected {vdd:g} V")
    if sweep["v-sweep"][0] > 1e-9:
        raise MeasureError(f"{path}: sweep starts at {sweep['v-sweep'][0]:g} V, not 0 V")
    return sweep


def bank_capacitance(wave):
    """Capacitance from the charging and discharging currents of a driven node.

    The difference of the two cancels the steady currents into the node.
    ngspice gives the source current positive into its + terminal, so the
    current into the node is its negative.
    """
    slopes, currents = [], []
    for start, end in (BANK_RISE_S, BANK_FALL_S):
        inside = (wave["time"] >= start) & (wave["time"] <= end)
        if np.count_nonzero(inside) < 3:
            raise MeasureError(f"fewer than 3 samples between {start:g} and {end:g} s")
        slopes.append(np.polyfit(wave["time"][inside], wave["v(bankramp)"][inside], 1)[0])
        currents.append(-float(np.mean(wave["i(vbankramp)"][inside])))
    if not (slopes[0] > 0 > slopes[1]):
        raise MeasureError("the bank drive does not rise and then fall")
    capacitance = (currents[0] - currents[1]) / (slopes[0] - slopes[1])
    if not capacitance > 0:
        raise MeasureError(f"bank capacitance is not positive ({capacitance:g} F)")
    return float(capacitance)


def settle_time(time, current, final, band=SETTLE_BAND):
    """Time after which current stays within band of final, interpolated at the band edge."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not final > 0:
        raise MeasureError(f"final current {final:g} A is not positive")
    error = np.abs(current - final) / final
    outside = np.flatnonzero(error > band)
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError(f"the current ends at {current[-1]:.4g} A, outside {band:.0%} of "
                           f"its final {final:.4g} A")
    # interpolate where the error meets the band
    share = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]))


def ramp_time(sweep, capacitance, vh):
    return measure.period_integral(sweep["v-sweep"], sweep["i(vout)"], capacitance, 0.0, vh)


def supply_changes(ramp_times):
    """Frequency change at each supply against 1.8 V, in %, from the ramp times."""
    if 1.8 not in ramp_times:
        raise MeasureError("no ramp time at 1.8 V")
    return {vdd: 100.0 * (ramp_times[1.8] / value - 1.0)
            for vdd, value in ramp_times.items() if vdd != 1.8}


def isrc(folder):
    vdd = supply()
    vh = read_values(folder / "isrc.cfg", ["vh"])["vh"]
    if not 0 < vh < 0.6:
        raise MeasureError(f"window {vh:g} V is outside the 0 to 0.6 V sweep")
    if not any(math.isclose(vdd, level) for level in SUPPLIES):
        raise MeasureError(f"corner supply {vdd:g} V is not one of the swept supplies")

    # sweeps and the bank
    sweeps = {level: read_sweep(folder, level) for level in SUPPLIES}
    bank = measure.read_wrdata(folder / "bank.dat", ["time", "v(bankramp)", "i(vbankramp)"])
    capacitance = bank_capacitance(bank)
    progress("isrc", f"C(4) = {capacitance * 1e12:.4f} pF, window {vh:g} V")
    for level, sweep in sweeps.items():
        voltages = sweep["v-sweep"]
        samples = ", ".join(f"{volt:.2f} V {np.interp(volt, voltages, sweep['i(vout)']) * 1e12:.3f}"
                            for volt in (0.0, 0.1, 0.2, 0.3, 0.4, 0.5))
        progress("isrc", f"{level:g} V supply, output pA: {samples}")

    # the stack at the corner's supply, output at 0 V
    sweep = sweeps[min(SUPPLIES, key=lambda level: abs(level - vdd))]
    output = float(sweep["i(vout)"][0])
    reference = -FOOT_UNITS * float(sweep["i(vprobe)"][0])
    figures = [
        ("vgs_native_v", -float(sweep["v(nbias)"][0])),
        ("iref_pa", reference * 1e12),
        ("idiode_pa", (-float(sweep["i(vsup)"][0]) - output) * 1e12),
        ("vsg_diode_v", vdd - float(sweep["v(bias)"][0])),
        ("iout_pa", output * 1e12),
        ("iout_vh_pa", float(np.interp(vh, sweep["v-sweep"], sweep["i(vout)"])) * 1e12),
        ("copy_ratio", output / reference),
        ("cramp_pf", capacitance * 1e12),
    ]

    # ramp time over supply
    times = {level: ramp_time(sweeps[level], capacitance, vh) for level in SUPPLIES}
    changes = supply_changes(times)
    figures += [(f"ramp_{SUPPLY_NAMES[level]}_ms", value * 1e3) for level, value in times.items()]
    figures += [(f"change_{SUPPLY_NAMES[level]}_pct", value) for level, value in changes.items()]
    figures.append(("change_pct", abs(measure.worst_signed(list(changes.values())))))

    # start-up at both supply ends against the sweep's final current
    for level in SUPPLY_ENDS:
        path = folder / f"startup_{supply_tag(level)}.dat"
        wave = measure.read_wrdata(path, ["time", "i(vout)", "v(vdd)"])
        if abs(wave["v(vdd)"][-1] - level) > 1e-6:
            raise MeasureError(f"{path}: supply ends at {wave['v(vdd)'][-1]:g} V, expected {level:g} V")
        held = vh / 2
        final = float(np.interp(held, sweeps[level]["v-sweep"], sweeps[level]["i(vout)"]))
        settled = settle_time(wave["time"], wave["i(vout)"], final)
        progress("isrc", f"start-up at {level:g} V: within {SETTLE_BAND:.0%} of {final * 1e12:.3f} pA "
                         f"after {settled * 1e3:.3f} ms, ends at {wave['i(vout)'][-1] * 1e12:.3f} pA")
        figures.append((f"startup_{SUPPLY_NAMES[level]}_ms", settled * 1e3))
        figures.append((f"startup_{SUPPLY_NAMES[level]}_ramps", settled / times[level]))
    return figures


# Comparator

STATES = ("first_fall", "first_rise", "second_rise", "second_fall")


def switching_currents(state, isup, ibusy, icmp):
    """(start, hold) currents of one held state of the probe comparator.

    isup, ibusy and icmp are the ngspice currents of the probe's supply,
    busy and cmp sources, positive into each source's + terminal. A source
    at the rail of an output carries none of that output's current, which
    separates the pull-up and pull-down currents:
    first_fall: input high, busy mid, cmp at 0 (stage two pulls up into cmp)
    first_rise: input at 0, busy mid, cmp at VDD (no stage two pull-up)
    second_rise: busy at 0 (no stage one pull-down), cmp mid
    second_fall: busy at VDD (no stage one pull-up), cmp mid
    """
    if state == "first_fall":
        pull_up = -isup - icmp
        return pull_up - ibusy, pull_up
    if state == "first_rise":
        pull_up = -isup
        return pull_up, pull_up - ibusy
    if state == "second_rise":
        pull_up = -isup - ibusy
        return pull_up, pull_up - icmp
    if state == "second_fall":
        pull_up = -isup
        return pull_up - icmp, pull_up
    raise MeasureError(f"unknown state {state!r}")


def switching_ratio(state, values):
    start, hold = switching_currents(
        state, values[f"{state}_isup"], values[f"{state}_ibusy"], values[f"{state}_icmp"])
    if not (start > 0 and hold > 0):
        raise MeasureError(f"{state}: start current {start:.4g} A and hold current {hold:.4g} A "
                           "must both be positive")
    return start / hold, start, hold


def switches(time, value, vdd, direction, start, end):
    """Crossing time when value makes one clean full move in direction between start and end.

    A clean move starts beyond 90 % (or under 10 %) of VDD, crosses VDD/2 exactly once and
    ends at the far 10 % (or 90 %). None when it does not.
    """
    inside = (time >= start) & (time <= end)
    span, level = time[inside], value[inside]
    if len(span) < 3:
        raise MeasureError(f"fewer than 3 samples between {start:g} and {end:g} s")
    crossing = measure.crossings(span, level, 0.5 * vdd, direction)
    other = measure.crossings(span, level, 0.5 * vdd, "rise" if direction == "fall" else "fall")
    if direction == "fall":
        full = level[0] > 0.9 * vdd and level[-1] < 0.1 * vdd
    else:
        full = level[0] < 0.1 * vdd and level[-1] > 0.9 * vdd
    if len(crossing) != 1 or len(other) != 0 or not full:
        return None
    return float(crossing[0])


COMPARATOR_VECTORS = ["time", "v(in)", "v(busy)", "v(cmp)", "v(tck)"]


def comparator(folder):
    vdd = supply()
    names = [f"{state}_{current}" for state in STATES for current in ("isup", "ibusy", "icmp")]
    values = read_values(folder / "comparator.cfg", ["vtop", *names])
    wave = measure.read_wrdata(folder / "comparator.dat", COMPARATOR_VECTORS)
    time, ramp = wave["time"], wave["v(in)"]

    # split the triangle at its peak, settled ends left out
    moving = np.flatnonzero(ramp > 1e-3)
    if len(moving) == 0 or ramp.max() < values["vtop"] - 0.01:
        raise MeasureError(f"the input peaks at {ramp.max():.4g} V, not at {values['vtop']:g} V")
    begin, peak, end = time[moving[0]], time[int(np.argmax(ramp))], time[-1]
    if not (begin < peak < end) or ramp[-1] > 1e-3:
        raise MeasureError("the input is not one whole triangle")

    measure.check_resolved(time, wave["v(tck)"], vdd, begin)
    figures = []
    moves = {}
    for name in ("busy", "cmp", "tck"):
        falls_first = name == "busy"
        first, second = ("fall", "rise") if falls_first else ("rise", "fall")
        signal = wave[f"v({name})"]
        moves[name] = (switches(time, signal, vdd, first, begin, peak),
                       switches(time, signal, vdd, second, peak, end))
        clean = all(crossing is not None for crossing in moves[name])
        figures.append((f"{name}_switches", 1.0 if clean else 0.0))
        progress("comparator", f"{name}: {first} at {moves[name][0]}, {second} at {moves[name][1]}")

    # thresholds where busy crosses VDD/2
    busy_fall, busy_rise = moves["busy"]
    if busy_fall is not None:
        figures.append(("vh_v", float(np.interp(busy_fall, time, ramp))))
    if busy_rise is not None:
        figures.append(("vl_v", float(np.interp(busy_rise, time, ramp))))
    cmp_rise, cmp_fall = moves["cmp"]
    if busy_fall is not None and cmp_rise is not None:
        figures.append(("delay_rise_ms", (cmp_rise - busy_fall) * 1e3))
    if busy_rise is not None and cmp_fall is not None:
        figures.append(("delay_fall_ms", (cmp_fall - busy_rise) * 1e3))

    # switching ratios of the held probe
    ratios = []
    for state in STATES:
        ratio, start, hold = switching_ratio(state, values)
        progress("comparator", f"{state}: start {start * 1e12:.4g} pA, hold {hold * 1e12:.4g} pA")
        figures.append((f"ratio_{state}", ratio))
        ratios.append(ratio)
    figures.append(("ratio_min", min(ratios)))
    return figures


# Free-running records

def free_frequency(wave, vdd, periods=FREE_PERIODS):
    """Frequency over the whole periods after the first tck pulse, every edge resolved."""
    time, tck = wave["time"], wave["v(tck)"]
    measure.check_resolved(time, tck, vdd, RAMP_END_S)
    edges = measure.rising_edges(time, tck, vdd, RAMP_END_S)
    if len(edges) == 0:
        raise MeasureError("no tck rising edge after the supply ramp")
    return 1.0 / measure.period(time, tck, vdd, edges[0], periods)


def steady_high(wave, vdd):
    """Median tck high time of the pulses after the first."""
    time, tck = wave["time"], wave["v(tck)"]
    rises = measure.rising_edges(time, tck, vdd, RAMP_END_S)
    falls = measure.crossings(time, tck, 0.5 * vdd, "fall")
    highs = [falls[falls > edge][0] - edge for edge in rises[1:] if np.any(falls > edge)]
    if not highs:
        raise MeasureError("no whole tck pulse after the first")
    return float(np.median(highs))


def trim(folder):
    vdd = supply()
    frequencies, runt_counts = [], []
    for code in CODES:
        wave = measure.read_wrdata(folder / f"trim_{code}.dat", ["time", "v(tck)"])
        frequencies.append(free_frequency(wave, vdd))
        runt_counts.append(measure.runts(wave["time"], wave["v(tck)"], vdd, steady_high(wave, vdd)))
        progress("trim", f"code {code}: {frequencies[-1]:.5g} Hz, {runt_counts[-1]} runts")
    steps = [100.0 * (higher / lower - 1.0) for higher, lower in zip(frequencies, frequencies[1:])]
    figures = [(f"freq_code{code}_hz", value) for code, value in zip(CODES, frequencies)]
    figures += [("step_min_pct", min(steps)), ("step_max_pct", max(steps)),
                ("monotonic", 1.0 if min(steps) > 0 else 0.0), ("runts", float(max(runt_counts)))]
    return figures


OPTION_LINE = re.compile(r"^\.options?\s+(.*)$", re.IGNORECASE | re.MULTILINE)


def configured_options(deck_text):
    """gmin, abstol and chgtol of the deck's .option lines."""
    found = {}
    for match in OPTION_LINE.finditer(deck_text):
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", match.group(1)):
            found[name.lower()] = value
    options = {}
    for name in ("gmin", "abstol", "chgtol"):
        if name not in found:
            raise MeasureError(f"the deck sets no {name} in an .option line")
        try:
            options[name] = float(found[name])
        except ValueError:
            raise MeasureError(f"{name} = {found[name]!r} is not a plain number") from None
    return options


def check_settings(values, options):
    """The deck's base values must be the configuration's, and its cuts a tenth of them."""
    for name, configured in options.items():
        base, cut = values[f"base_{name}"], values[f"cut_{name}"]
        if not math.isclose(base, configured, rel_tol=1e-9):
            raise MeasureError(f"the deck's base {name} {base:g} is not the configuration's {configured:g}")
        if not math.isclose(cut * CUT_FACTOR, base, rel_tol=1e-9):
            raise MeasureError(f"the deck's cut {name} {cut:g} is not its base {base:g} / {CUT_FACTOR}")


def largest_move(frequencies):
    """Signed move in % of largest magnitude from each code's base to any of its cuts."""
    moves = []
    for code, settings in frequencies.items():
        base = settings["base"]
        moves += [100.0 * (settings[name] / base - 1.0) for name in SETTINGS[1:]]
    return measure.worst_signed(moves)


def tolerance(folder):
    vdd = supply()
    names = [f"{kind}_{name}" for kind in ("base", "cut") for name in SETTINGS[1:]]
    values = read_values(folder / "tolerance.cfg", names)
    try:
        deck = (folder / "run.sp").read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the deck: {error.strerror}") from None
    check_settings(values, configured_options(deck))

    frequencies = {}
    for code in TOLERANCE_CODES:
        frequencies[code] = {}
        for setting in SETTINGS:
            wave = measure.read_wrdata(folder / f"tolerance_{code}_{setting}.dat", ["time", "v(tck)"])
            frequencies[code][setting] = free_frequency(wave, vdd)
            progress("tolerance", f"code {code}, {setting}: {frequencies[code][setting]:.6g} Hz")
    move = largest_move(frequencies)
    figures = [(f"freq_code{code}_hz", frequencies[code]["base"]) for code in TOLERANCE_CODES]
    figures += [("move_pct", abs(move)), ("move_signed_pct", move)]
    return figures


# Enable

ENABLE_VECTORS = ["time", "v(tck)", "v(en)", "v(xdut.ramp)", "v(xdut.busy)"]


def phase_at(wave, vdd, moment, busy_level):
    """tup, ramp or high: where the cycle stands at moment.

    tup starts where busy falls through busy_level.
    """
    time, tck, busy = wave["time"], wave["v(tck)"], wave["v(xdut.busy)"]
    if np.interp(moment, time, tck) >= 0.5 * vdd:
        return "high"
    tck_falls = measure.crossings(time, tck, 0.5 * vdd, "fall")
    busy_falls = measure.crossings(time, busy, busy_level, "fall")
    opened = tck_falls[tck_falls < moment]
    crossed = busy_falls[busy_falls < moment]
    if len(crossed) and (not len(opened) or crossed[-1] > opened[-1]):
        return "tup"
    return "ramp"


def judge_point(wave, vdd, fall, rise, period, high, busy_level):
    """Misses of one en point, with its landed phase, ticks while low and restart in periods."""
    time, tck, ramp = wave["time"], wave["v(tck)"], wave["v(xdut.ramp)"]
    if not time[0] < fall < rise < time[-1]:
        raise MeasureError(f"en edges at {fall:g} and {rise:g} s lie outside the record")

    # the record's en must follow the point
    margin = 1e-6
    levels = np.interp([fall - margin, fall + margin + 10e-9, rise - margin, rise + margin + 10e-9],
                       time, wave["v(en)"]) > 0.5 * vdd
    if levels.tolist() != [True, False, False, True]:
        raise MeasureError(f"en in the record does not fall at {fall:g} s and rise at {rise:g} s")

    measure.check_resolved(time, tck, vdd, RAMP_END_S)
    landed = phase_at(wave, vdd, fall, busy_level)
    runt_count = measure.runts(time, tck, vdd, high)
    rises = measure.rising_edges(time, tck, vdd, fall)
    extra = int(np.sum(rises < rise))

    # the pulse in flight, or the one tick after en fell, ends the pending pulse
    falls = measure.crossings(time, tck, 0.5 * vdd, "fall")
    pending = None
    if landed == "high" or extra:
        begin = fall if landed == "high" else rises[0]
        later = falls[falls > begin]
        pending = float(later[0]) if len(later) else None

    # held from there until en rises
    held = None
    if pending is not None and pending < rise:
        ticks = int(np.sum((rises > pending) & (rises < rise)))
        window = (time >= pending) & (time <= rise)
        held = bool(ticks == 0 and ramp[window].max() < HELD_LEVEL * vdd)

    try:
        restart = (measure.first_full_edge(time, tck, vdd, rise) - rise) / period
    except MeasureError:
        restart = None

    misses = []
    if runt_count:
        misses.append(f"{runt_count} runts")
    if extra > MAX_EXTRA_TICKS:
        misses.append(f"{extra} ticks while en was low")
    if held is False:
        misses.append("ramp not held while en was low")
    if restart is None:
        misses.append("no full tck edge after en rose")
    elif restart > 2.0:
        misses.append(f"first full edge {restart:.2f} periods after en rose")
    return landed, runt_count, extra, held, restart, misses


def enable(folder):
    vdd = supply()
    names = ["period", "width", "opening", "crossing", "rising", "falling", "busy_level"]
    names += [f"point{number}_{key}" for number in range(1, POINTS + 1)
              for key in ("phase", "fall", "rise")]
    values = read_values(folder / "enable.cfg", names)
    period, high = values["period"], values["width"]
    if not 0 < high < period:
        raise MeasureError(f"tck high time {high:g} s and period {period:g} s do not make a cycle")

    # the reference must be clean, and its cycle where the deck placed it
    reference = measure.read_wrdata(folder / "enable_ref.dat", ENABLE_VECTORS)
    measure.check_resolved(reference["time"], reference["v(tck)"], vdd, RAMP_END_S)
    reference_runts = measure.runts(reference["time"], reference["v(tck)"], vdd, high)
    if reference_runts:
        raise MeasureError(f"the free-running reference has {reference_runts} runts")
    if not values["opening"] < values["crossing"] < values["rising"] < values["falling"]:
        raise MeasureError("the reference cycle's events are out of order")
    if not 0 < values["busy_level"] < vdd:
        raise MeasureError(f"busy level {values['busy_level']:g} V is outside the supply")
    progress("enable", f"period {period * 1e3:.4g} ms, tup {(values['rising'] - values['crossing']) * 1e6:.4g} us, "
                       f"tck high {high * 1e6:.4g} us")

    runt_total, extra_worst, unheld, restart_worst, misses = 0, 0, 0, 0.0, 0
    landings = {phase: 0 for phase in PHASES.values()}
    for number in range(1, POINTS + 1):
        aimed = PHASES.get(int(values[f"point{number}_phase"]))
        fall, rise = values[f"point{number}_fall"], values[f"point{number}_rise"]
        wave = measure.read_wrdata(folder / f"enable_{number}.dat", ENABLE_VECTORS)
        landed, runt_count, extra, held, restart, point_misses = judge_point(
            wave, vdd, fall, rise, period, high, values["busy_level"])
        landings[landed] += 1
        runt_total += runt_count
        extra_worst = max(extra_worst, extra)
        unheld += held is False
        misses += bool(point_misses)

        # A point that never restarts counts as the rest of its record, a
        # lower bound that is still a miss when the record runs 2 periods on.
        if restart is None:
            restart = (wave["time"][-1] - rise) / period
        restart_worst = max(restart_worst, restart)
        state = "pass" if not point_misses else "miss: " + "; ".join(point_misses)
        progress("enable", f"point {number} aimed at {aimed}, landed in {landed}, en low {fall:.7g} "
                           f"to {rise:.7g} s: {extra} ticks while low, held {held}, restart "
                           f"{restart:.3f} periods, {state}")

    # every phase must have been tested, wherever the points landed
    for phase, count in landings.items():
        if count < MIN_LANDINGS:
            raise MeasureError(f"{count} points landed in {phase}, at least {MIN_LANDINGS} needed")
    return [("points_tup", float(landings["tup"])), ("points_ramp", float(landings["ramp"])),
            ("points_high", float(landings["high"])), ("runts", float(runt_total)), ("extra_ticks", float(extra_worst)),
            ("unheld", float(unheld)), ("restart_periods", restart_worst), ("misses", float(misses))]


BENCHES = {"isrc": isrc, "comparator": comparator, "tolerance": tolerance, "enable": enable,
           "trim": trim}


def main(arguments):
    return run(BENCHES, arguments, "fossa.own")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
