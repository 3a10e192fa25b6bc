# Bench post-processing
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from fossa import measure
from fossa.measure import MeasureError

MIN_PERIODS = 3


def progress(bench, message):
    print(f"{bench}: {message}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"environment variable {name} is not set")
    return value


def supply():
    text = environment("SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"SIGNOFF_VDD must be positive, not {text!r}")
    return vdd


def read_config(path, required, optional=(), comment="#", extra=False):
    """Read `name = number` lines.

    Every name in required must be there. Other names must be in optional,
    unless extra is set, when any lowercase name is kept. Text after comment
    is dropped; comment=None keeps it, so that a stray # reads as garbled.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not an ASCII text file") from None

    known = (*required, *optional)
    values = {}
    for number, line in enumerate(lines, start=1):
        text = line.split(comment, 1)[0].strip() if comment else line.strip()
        if not text:
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if extra:
            allowed = re.fullmatch(r"[a-z][a-z0-9_]*", name)
        else:
            allowed = name in known
        if not equals or not allowed:
            raise MeasureError(f"{path}:{number}: unexpected line {line.strip()!r}")
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{path}:{number}: {name} is not finite")

    missing = [name for name in required if name not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return values


def load(bench, folder, names, scale="time", end=None):
    path = folder / f"{bench}.dat"
    wave = measure.read_wrdata(path, names, scale=scale, end=end)
    progress(bench, f"read {path}, {len(wave[names[0]])} rows")
    return wave


def osc(folder):
    vdd = supply()
    config = read_config(folder / "osc.cfg", ["settle"], ["tstop"])
    wave = load("osc", folder, ["time", "v(tck)", "i(vsup)", "v(xdut.busy)"], end=config.get("tstop"))
    time, tck = wave["time"], wave["v(tck)"]
    settle = config["settle"]

    tick = measure.period(time, tck, vdd, settle, MIN_PERIODS)
    edges = measure.rising_edges(time, tck, vdd, settle)
    rise, fall = measure.edge_times(time, tck, vdd, settle, measure.MIN_EDGE_POINTS)
    power = measure.average_power(time, wave["i(vsup)"], vdd, edges[0], edges[-1])
    busy_low = measure.lowest(time, wave["v(xdut.busy)"], settle, time[-1])

    # A reversed vsup would make the drawn power negative and pass any limit.
    if power <= 0:
        raise MeasureError(f"vsup delivers {power:g} W, check the sign of i(vsup)")

    progress("osc", f"{len(edges) - 1} periods after {settle:g} s, every edge resolved")
    return [
        ("freq_hz", 1.0 / tick),
        ("swing_pct", measure.swing_pct(time, tck, vdd, settle)),
        ("rise_ns", rise * 1e9),
        ("fall_ns", fall * 1e9),
        ("power_nw", power * 1e9),
        ("energy_pj", power * tick * 1e12),
        ("busy_min_v", busy_low),
    ]


def supply_sweep(folder):
    limit = 20
    config = read_config(folder / "supply.cfg", ["points"])
    points = int(config["points"])
    if points != config["points"] or not 2 <= points <= limit:
        raise MeasureError(f"supply.cfg: points must be a whole number from 2 to {limit}")

    # frequency at each supply level
    frequencies = {}
    for index in range(1, points + 1):
        level = read_config(folder / f"supply{index}.cfg", ["vdd", "settle", "tstop"])
        vdd, settle, tstop = level["vdd"], level["settle"], level["tstop"]
        if vdd in frequencies:
            raise MeasureError(f"supply{index}.cfg repeats {vdd:g} V")
        wave = measure.read_wrdata(folder / f"supply{index}.dat", ["time", "v(tck)"], end=tstop)
        tick = measure.period(wave["time"], wave["v(tck)"], vdd, settle, MIN_PERIODS)
        measure.check_timing(wave["time"], wave["v(tck)"], vdd, settle, tick)
        frequencies[vdd] = 1.0 / tick
        progress("supply", f"{vdd:g} V: {frequencies[vdd]:.5g} Hz")

    nominal = [vdd for vdd in frequencies if math.isclose(vdd, 1.8)]
    if not nominal:
        raise MeasureError("the supply sweep has no 1.8 V point")
    reference = frequencies[nominal[0]]
    change = measure.worst_signed([100.0 * (value / reference - 1.0)
                                   for value in frequencies.values()])
    return [("change_pct", abs(change)), ("change_signed_pct", change),
            ("freq_low_hz", frequencies[min(frequencies)]),
            ("freq_high_hz", frequencies[max(frequencies)])]


def startup(folder):
    vdd = supply()
    config = read_config(folder / "startup.cfg", ["ramp_end"], ["tstop"])
    wave = load("startup", folder, ["time", "v(tck)"], end=config.get("tstop"))
    time, tck = wave["time"], wave["v(tck)"]
    ramp_end = config["ramp_end"]

    periods, frequency, runt_count, first, count = measure.startup_figures(
        time, tck, vdd, ramp_end, MIN_PERIODS)
    step = measure.check_timing(time, tck, vdd, -math.inf, 1.0 / frequency)
    progress("startup", f"first full edge at {first:g} s, {count} periods after it, "
                        f"every crossing timed within {step:.3g} s")
    return [("periods", periods), ("freq_hz", frequency), ("runts", runt_count)]


def leak(folder):
    wave = load("leak", folder, ["v(ramp)", "i(vleak)", "i(vchg)"], scale=None)
    charging = float(wave["i(vchg)"].min())
    if charging <= 0:
        raise MeasureError(f"charging current reaches {charging:g} A, it must stay positive")
    worst = measure.worst_signed(wave["i(vleak)"])
    return [
        ("pct", 100.0 * abs(worst) / charging),
        ("signed_pct", 100.0 * worst / charging),
        ("ileak_pa", worst * 1e12),
    ]


SWEEP_START_S, SWEEP_END_S, SWEEP_STOP_S = 20e-3, 220e-3, 370e-3
BANK_RISE_S, BANK_FALL_S = (225e-3, 226e-3), (228e-3, 229e-3)

# The ramp node's loads are held at seven levels, each until 250 ms plus 20 ms
# per level, and their current is averaged over 10 ms that end 1 ms before
# the next step.
LEAK_LEVELS, LEAK_FIRST_END_S, LEAK_STEP_S = 7, 249e-3, 20e-3
LEAK_AVERAGE_S = 10e-3


def window(wave, start, end):
    time = wave["time"]
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than 3 points between {start:g} and {end:g} s")
    return {name: values[inside] for name, values in wave.items()}


def threshold_level(wave, vdd, span=(SWEEP_START_S, SWEEP_END_S)):
    """VH: the input level where busy first leaves its settled start level."""
    sweep = window(wave, *span)
    level = sweep["v(busy)"][0]
    if 0.1 * vdd < level < 0.9 * vdd:
        raise MeasureError(f"busy is not settled at the sweep start ({level:.3g} V)")
    direction = "fall" if level > vdd / 2 else "rise"
    times = measure.crossings(sweep["time"], sweep["v(busy)"], vdd / 2, direction)
    if len(times) == 0:
        raise MeasureError("busy never switches during the threshold sweep")
    return float(np.interp(times[0], sweep["time"], sweep["v(in)"]))


def ramp_capacitance(wave, rise=BANK_RISE_S, fall=BANK_FALL_S):
    """Bank capacitance from its charging and discharging currents; the
    difference cancels the steady currents into the node."""
    currents = []
    for start, end in (rise, fall):
        # Skip the slope's ends, where the source turns.
        edge = window(wave, start + 0.1e-3, end - 0.1e-3)
        slope = np.polyfit(edge["time"], edge["v(bank)"], 1)[0]
        currents.append((-np.mean(edge["i(vbank)"]), slope))
    (rise_current, rise_slope), (fall_current, fall_slope) = currents
    if rise_slope <= 0 or fall_slope >= 0:
        raise MeasureError("the bank source does not rise and then fall")
    capacitance = (rise_current - fall_current) / (rise_slope - fall_slope)
    if capacitance <= 0:
        raise MeasureError(f"ramp capacitance is not positive ({capacitance:g} F)")
    return float(capacitance)


def leak_table(wave, first_end=LEAK_FIRST_END_S):
    """Levels of the loaded ramp node and the current that its loads give it there."""
    levels, currents = [], []
    for index in range(LEAK_LEVELS):
        end = first_end + index * LEAK_STEP_S
        plateau = window(wave, end - LEAK_AVERAGE_S, end)
        if np.ptp(plateau["v(bank)"]) > 1e-6:
            raise MeasureError(f"the ramp node is not held between {end - LEAK_AVERAGE_S:g} and {end:g} s")
        levels.append(float(np.mean(plateau["v(bank)"])))
        currents.append(float(np.mean(plateau["i(vbank)"])))
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("the leakage levels do not rise")
    return np.array(levels), np.array(currents)


def estimate_ramp(wave, vdd):
    """Ramp time, VH, capacitance and the leakage at VH from the slow sweeps.

    The ramp current is the current cell's output plus the leakage of the
    other loads on the ramp node, both signed into the node.
    """
    vh = threshold_level(wave, vdd)
    capacitance = ramp_capacitance(wave)
    levels, leaks = leak_table(wave)
    if not (levels[0] <= 1e-3 and vh <= levels[-1]):
        raise MeasureError(f"the leakage levels {levels[0]:g} to {levels[-1]:g} V do not span 0 to VH")
    sweep = window(wave, SWEEP_START_S, SWEEP_END_S)
    current = sweep["i(vchg)"] + np.interp(sweep["v(ramp)"], levels, leaks)
    ramp_time = measure.period_integral(sweep["v(ramp)"], current, capacitance, 0.0, vh)
    return ramp_time, vh, capacitance, float(np.interp(vh, levels, leaks))


SWEEP_VECTORS = ["time", "v(ramp)", "i(vchg)", "v(in)", "v(busy)", "v(bank)", "i(vbank)"]


def spread(folder):
    # The estimate is the ramp time alone, from 0 V to VH.
    wave = load("spread", folder, SWEEP_VECTORS, end=SWEEP_STOP_S)
    ramp_time, vh, capacitance, leak = estimate_ramp(wave, supply())
    return [("freq_hz", 1.0 / ramp_time), ("vh_v", vh), ("cramp_pf", capacitance * 1e12),
            ("ileak_pa", leak * 1e12)]


TRANSIMPEDANCE_OHM = 1e12
CHARGE_GRID = 4000


def integration_window(frequency, ramp_time):
    """|H(f)|^2 of integrating over one ramp, in s^2."""
    return (np.sin(np.pi * frequency * ramp_time) / (np.pi * frequency)) ** 2


def band_integral(frequency, density):
    """Integrate a one-sided density on a log grid, trapezoid in log f."""
    log_f = np.log(frequency)
    return float(np.trapezoid(density * frequency, log_f))


def ramp_charge_noise(source, ramp_time):
    """rms charge that the cell's current noise adds over one ramp, in C.

    source is the .noise output of the cell's current read through
    TRANSIMPEDANCE_OHM. The density goes onto a fine log grid first, because
    the integration window has nulls every 1/T.
    """
    frequency = source["frequency"]
    density = (source["onoise_spectrum"] / TRANSIMPEDANCE_OHM) ** 2
    fine = np.geomspace(frequency[0], frequency[-1], CHARGE_GRID * 10)
    fine_density = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(density)))
    return math.sqrt(band_integral(fine, fine_density * integration_window(fine, ramp_time)))


# The probe comparator is biased where busy has fallen to this share of VDD
# on the slow sweep, below the rail but before the second stage regenerates.
PROBE_LEVEL = 0.8
GAIN_SPAN_V = 1e-3


def probe_gain(wave, vdd, probe):
    """Slope of busy against the input at the probe's bias, from the sweep."""
    sweep = window(wave, SWEEP_START_S, SWEEP_END_S)
    if np.ptp(sweep["v(busy)"]) < 0.8 * vdd:
        raise MeasureError("busy does not switch fully during the threshold sweep")
    level = sweep["v(in)"]
    if np.any(np.diff(level) <= 0):
        raise MeasureError("the comparator input does not rise through the sweep")
    if not level[0] + GAIN_SPAN_V <= probe <= level[-1] - GAIN_SPAN_V:
        raise MeasureError(f"probe bias {probe:g} V is outside the sweep")
    low, high = np.interp([probe - GAIN_SPAN_V, probe + GAIN_SPAN_V], level, sweep["v(busy)"])
    middle = float(np.interp(probe, level, sweep["v(busy)"]))
    if abs(middle - PROBE_LEVEL * vdd) > 0.05 * vdd:
        raise MeasureError(f"busy is at {middle:.3g} V at the probe bias, not near "
                           f"{PROBE_LEVEL:.0%} of VDD")
    gain = (high - low) / (2.0 * GAIN_SPAN_V)
    if gain >= 0:
        raise MeasureError(f"busy does not fall with the input at the probe bias (gain {gain:g})")
    return float(gain)


def operating_points_converged(folder):
    """Fail when ngspice gave up on an operating point and went on.

    After source stepping fails ngspice falls back to a pseudo-transient,
    which can end on a state that is not a DC solution, and a noise
    analysis then runs on it without complaint.
    """
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: missing, so the operating points can't be checked")
    if "source stepping failed" in log.read_text(errors="replace"):
        raise MeasureError(f"{log}: an operating point did not converge (source stepping failed)")


def jitter(folder):
    vdd = supply()
    operating_points_converged(folder)
    sweeps = load("jitter", folder, SWEEP_VECTORS, end=SWEEP_STOP_S)
    source = load("jitter_isrc", folder, ["frequency", "onoise_spectrum"], scale="frequency")
    compare = load("jitter_cmp", folder, ["frequency", "onoise_spectrum"], scale="frequency")
    ramp_time, vh, capacitance, _ = estimate_ramp(sweeps, vdd)
    current = capacitance * vh / ramp_time

    sigma_source = ramp_charge_noise(source, ramp_time) / current

    # Refer the noise on busy to the input through the sweep's gain at the
    # probe's bias, and turn it into time through the ramp's slope at VH.
    probe = read_config(folder / "jitter.cfg", ["probe"])["probe"]
    busy_variance = band_integral(compare["frequency"], compare["onoise_spectrum"] ** 2)
    input_noise = math.sqrt(busy_variance) / abs(probe_gain(sweeps, vdd, probe))
    sweep = window(sweeps, SWEEP_START_S, SWEEP_END_S)
    levels, leaks = leak_table(sweeps)
    slope = float(np.interp(vh, sweep["v(ramp)"], sweep["i(vchg)"]) + np.interp(vh, levels, leaks)) / capacitance
    sigma_compare = input_noise / slope

    cycle = math.hypot(sigma_source, sigma_compare) / ramp_time
    return [("cycle_pct", 100.0 * cycle), ("source_pct", 100.0 * sigma_source / ramp_time),
            ("comparator_pct", 100.0 * sigma_compare / ramp_time)]


BENCHES = {"osc": osc, "supply": supply_sweep, "startup": startup, "leak": leak, "spread": spread,
           "jitter": jitter}


def run(benches, arguments, module):
    """Run one post of BENCHES on the signoff run folder and print its figures."""
    if len(arguments) != 1 or arguments[0] not in benches:
        print(f"usage: python3 -m {module} {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]

    # Print nothing on stdout until every figure is known and finite, so a
    # failed run never leaves a partial set of figures behind.
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        progress(bench, f"run folder {folder}, corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
                        f"{os.environ.get('SIGNOFF_TEMP', '?')} C")
        figures = benches[bench](folder)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        progress(bench, f"error: {error}")
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def main(arguments):
    return run(BENCHES, arguments, "fossa.post")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
