# Bench post-processing
import math
import os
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


def read_config(path, required, optional=()):
    """Read `name = number` lines; # starts a comment."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not an ASCII text file") from None

    values = {}
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or name not in (*required, *optional):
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
    wave = load("osc", folder, ["time", "v(tck)", "i(vsup)"], end=config.get("tstop"))
    time, tck = wave["time"], wave["v(tck)"]
    settle = config["settle"]

    tick = measure.period(time, tck, vdd, settle, MIN_PERIODS)
    edges = measure.rising_edges(time, tck, vdd, settle)
    rise, fall = measure.edge_times(time, tck, vdd, settle)
    power = measure.average_power(time, wave["i(vsup)"], vdd, edges[0], edges[-1])

    # A reversed vsup would make the drawn power negative and pass any limit.
    if power <= 0:
        raise MeasureError(f"vsup delivers {power:g} W, check the sign of i(vsup)")

    progress("osc", f"{len(edges) - 1} periods after {settle:g} s")
    return [
        ("freq_hz", 1.0 / tick),
        ("swing_pct", measure.swing_pct(time, tck, vdd, settle)),
        ("rise_ns", rise * 1e9),
        ("fall_ns", fall * 1e9),
        ("power_nw", power * 1e9),
    ]


def supply_sweep(folder):
    limit = 20
    names = [f"{kind}{index}" for index in range(1, limit + 1)
             for kind in ("vdd", "settle", "tstop")]
    config = read_config(folder / "supply.cfg", ["points"], names)
    points = int(config["points"])
    if points != config["points"] or not 2 <= points <= limit:
        raise MeasureError(f"supply.cfg: points must be a whole number from 2 to {limit}")

    # frequency at each supply level
    frequencies = {}
    for index in range(1, points + 1):
        keys = [f"vdd{index}", f"settle{index}", f"tstop{index}"]
        missing = [key for key in keys if key not in config]
        if missing:
            raise MeasureError(f"supply.cfg: missing {', '.join(missing)}")
        vdd, settle, tstop = (config[key] for key in keys)
        path = folder / f"supply{index}"
        wave = measure.read_wrdata(path, ["time", "v(tck)"], end=tstop)
        tick = measure.period(wave["time"], wave["v(tck)"], vdd, settle, MIN_PERIODS)
        frequencies[vdd] = 1.0 / tick
        progress("supply", f"{vdd:g} V: {frequencies[vdd]:.5g} Hz")

    nominal = [vdd for vdd in frequencies if math.isclose(vdd, 1.8)]
    if not nominal:
        raise MeasureError("supply.cfg has no 1.8 V point")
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

    first = measure.first_full_edge(time, tck, vdd, ramp_end)
    edges = measure.rising_edges(time, tck, vdd, ramp_end)
    edges = edges[edges >= first]
    count = len(edges) - 1
    if count < MIN_PERIODS:
        raise MeasureError(f"{count} whole periods after the first full edge, {MIN_PERIODS} needed")

    # steady period from the later half of the record
    recent = max(MIN_PERIODS, count // 2)
    steady = (edges[-1] - edges[-1 - recent]) / recent

    # steady high time from the same pulses
    falls = measure.crossings(time, tck, 0.5 * vdd, "fall")
    highs = []
    for edge in edges[-1 - recent:]:
        later = falls[falls > edge]
        if len(later):
            highs.append(later[0] - edge)
    steady_high = float(np.median(highs))

    progress("startup", f"first full edge at {first:g} s, {count} periods after it")
    return [
        ("periods", (first - ramp_end) / steady),
        ("freq_hz", 1.0 / steady),
        ("runts", measure.runts(time, tck, vdd, steady_high)),
    ]


def leak(folder):
    wave = load("leak", folder, ["v(ramp)", "i(vleak)", "i(vchg)"], scale=None)
    charging = float(wave["i(vchg)"].min())
    if charging <= 0:
        raise MeasureError(f"charging current reaches {charging:g} A, it must stay positive")
    worst = measure.worst_signed(wave["i(vleak)"])
    return [
        ("pct", 100.0 * worst / charging),
        ("ileak_pa", worst * 1e12),
    ]


def spread(folder):
    config = read_config(folder / "spread.cfg", ["vh", "v0", "cramp", "toverhead"], ["vl"])
    wave = load("spread", folder, ["v(ramp)", "i(vchg)"], scale=None)
    if config["toverhead"] < 0:
        raise MeasureError(f"toverhead must not be negative, not {config['toverhead']:g}")
    ramp_time = measure.period_integral(
        wave["v(ramp)"], wave["i(vchg)"], config["cramp"], config["v0"], config["vh"])
    figures = [("freq_hz", 1.0 / (ramp_time + config["toverhead"])),
               ("vh_v", config["vh"]), ("cramp_pf", config["cramp"] * 1e12)]
    if "vl" in config:
        figures.append(("vl_v", config["vl"]))
    return figures


BENCHES = {"osc": osc, "supply": supply_sweep, "startup": startup, "leak": leak, "spread": spread}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m fossa.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]

    # Print nothing on stdout until every figure is known and finite, so a
    # failed run never leaves a partial set of figures behind.
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        progress(bench, f"run folder {folder}, corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
                        f"{os.environ.get('SIGNOFF_TEMP', '?')} C")
        figures = BENCHES[bench](folder)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        progress(bench, f"error: {error}")
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
