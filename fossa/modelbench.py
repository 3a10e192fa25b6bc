# Model bench: block parameters, prediction and the timer's own frequency
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from fossa import measure, model, post
from fossa.measure import MeasureError
from fossa.post import progress

ROOT = Path(__file__).resolve().parents[1]
BENCH = "model"

LEVELS = (1.4, 1.6, 1.8, 1.95)
TEMPS = (0.0, 27.0, 35.0, 70.0)
BLOCK_VECTORS = ["time", "v(ramp)", "i(vchg)", "v(in)", "v(busy)", "v(cap)", "i(vcap)",
                 "v(leak)", "i(vleak)", "v(capbusy)"]
TRIM_VECTORS = ["time", "v(cap)", "i(vcap)", "v(leak)", "i(vleak)", "v(capbusy)"]
RAMP_GRID_V = np.linspace(0.0, 0.6, 241)

# sweep timing of benches/model_blocks.sp and model_loads.inc
CHARGE_SWEEP_S = (2.0, 2.2)
UP_SWEEP_S = (2.05, 2.717)
DOWN_SWEEP_S = (2.717, 3.717)
CAP_RISE_S, CAP_FALL_S = (2.005, 2.010), (2.015, 2.020)
LEAK_FIRST_END_S = 2.029
LOOP_PERIODS = 3


# ngspice runs

def run_deck(folder, deck, parameters=None, extra=()):
    """Run a deck of benches/ behind the corner's header and netlist.

    The deck's own title line is replaced, and $ROOT is given as signoff
    gives it to plain decks. extra holds more lines for its head.
    """
    folder.mkdir(parents=True, exist_ok=True)
    lines = (ROOT / "benches" / deck).read_text(encoding="ascii").splitlines()
    head = [f"* fossa-tick model bench, {deck}",
            f".include {post.environment('SIGNOFF_HEADER')}",
            f".include {post.environment('SIGNOFF_NETLIST')}"]
    head += [f".param {name}={value:.9g}" for name, value in (parameters or {}).items()]
    head += list(extra)
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    (folder / "run.sp").write_text("\n".join(head + body) + "\n", encoding="ascii")

    progress(BENCH, f"ngspice {deck} in {folder}")
    with open(folder / "run.log", "w", encoding="ascii", errors="replace") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, text=True)
    text = (folder / "run.log").read_text(encoding="ascii", errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"{folder}: ngspice exited with {result.returncode}")
    for marker in ("Error", "error:", "timestep too small", "source stepping failed"):
        if marker in text:
            raise MeasureError(f"{folder}/run.log: ngspice reports '{marker}'")


def renamed(wave, node):
    """A held node's vectors under the names that the spread bench's helpers read."""
    return {"time": wave["time"], "v(bank)": wave[f"v({node})"], "i(vbank)": wave[f"i(v{node})"]}


def at_rest(wave, vdd, start, end):
    busy = post.window(wave, start, end)["v(capbusy)"]
    if np.min(busy) < 0.9 * vdd:
        raise MeasureError(f"the capacitance node's comparator left rest ({np.min(busy):.3g} V)")


def ramp_loads(wave, vdd):
    """Cramp and the signed leakage table of the ramp's loads."""
    at_rest(wave, vdd, CAP_RISE_S[0], CAP_FALL_S[1])
    capacitance = post.ramp_capacitance(renamed(wave, "cap"), CAP_RISE_S, CAP_FALL_S)
    levels, leaks = post.leak_table(renamed(wave, "leak"), LEAK_FIRST_END_S)
    return capacitance, levels, leaks


def falling_threshold(wave, vdd):
    """VL: the input level where busy returns high on the down sweep."""
    sweep = post.window(wave, *DOWN_SWEEP_S)
    times = measure.crossings(sweep["time"], sweep["v(busy)"], vdd / 2, "rise")
    if len(times) == 0:
        raise MeasureError("busy never returns during the down sweep")
    return float(np.interp(times[0], sweep["time"], sweep["v(in)"]))


def charging_table(wave):
    sweep = post.window(wave, *CHARGE_SWEEP_S)
    voltage, current = sweep["v(ramp)"], sweep["i(vchg)"]
    if np.any(np.diff(voltage) <= 0):
        raise MeasureError("the current cell's ramp source does not rise")
    return np.interp(RAMP_GRID_V, voltage, current)


def block_point(path, vdd, temp, code=model.MID_CODE):
    wave = measure.read_wrdata(path, BLOCK_VECTORS)
    capacitance, levels, leaks = ramp_loads(wave, vdd)
    point = model.Point(vdd=vdd, temp=temp, code=code, vh=post.threshold_level(wave, vdd, UP_SWEEP_S),
                        vl=falling_threshold(wave, vdd), cramp=capacitance, ramp_v=RAMP_GRID_V,
                        ichg=charging_table(wave), leak_v=levels, ileak=leaks)
    progress(BENCH, f"{path.name}: VH {point.vh:.4g} V, VL {point.vl:.4g} V, Cramp "
                    f"{capacitance * 1e12:.4g} pF, ichg(0) {point.ichg[0] * 1e12:.4g} pA")
    return point


def trim_point(path, corner, code):
    """A code's point: the corner's current and thresholds with the code's loads."""
    wave = measure.read_wrdata(path, TRIM_VECTORS)
    capacitance, levels, leaks = ramp_loads(wave, corner.vdd)
    progress(BENCH, f"{path.name}: Cramp {capacitance * 1e12:.4g} pF")
    return model.Point(vdd=corner.vdd, temp=corner.temp, code=code, vh=corner.vh, vl=corner.vl,
                       cramp=capacitance, ramp_v=corner.ramp_v, ichg=corner.ichg,
                       leak_v=levels, ileak=leaks)


def crossing_time(time, ramp, start, rise, vh):
    """When the ramp passes VH, from a line through the later half of its rise.

    At the slow corners the comparator trips below the VH of the faster
    sweep, so the crossing can lie after the tck rise and tup is negative.
    """
    span = rise - start
    inside = (time >= start + 0.5 * span) & (time <= start + 0.95 * span)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than 3 ramp samples before the tck rise at {rise:g} s")
    slope, offset = np.polyfit(time[inside], ramp[inside], 1)
    if slope * 0.45 * span < 0.1 * vh:
        raise MeasureError(f"the ramp does not rise before the tck rise at {rise:g} s")
    return (vh - offset) / slope


def loop_delays(path, vdd, temp, vh):
    """V0, tup and thi, averaged over the loop's settled cycles."""
    wave = measure.read_wrdata(path, ["time", "v(ramp)", "v(tck)", "v(busy)"])
    time, ramp, tck = wave["time"], wave["v(ramp)"], wave["v(tck)"]
    rises = measure.crossings(time, tck, vdd / 2, "rise")
    falls = measure.crossings(time, tck, vdd / 2, "fall")
    if len(rises) < LOOP_PERIODS + 1:
        raise MeasureError(f"the loop gave {len(rises)} tck pulses, {LOOP_PERIODS + 1} are needed")

    # Skip the first pulse, which ends the power-up hold's release.
    ups, highs, starts = [], [], []
    for rise in rises[1:]:
        before = falls[falls < rise]
        after = falls[falls > rise]
        if len(before) == 0 or len(after) == 0:
            continue
        start = before[-1]
        ups.append(rise - crossing_time(time, ramp, start, rise, vh))
        highs.append(after[0] - rise)
        starts.append(float(np.interp(start, time, ramp)))
    if len(ups) < LOOP_PERIODS - 1:
        raise MeasureError("the loop has too few settled cycles")
    delays = model.Delays(v0=float(np.mean(starts)), tup=float(np.mean(ups)),
                          thi=float(np.mean(highs)), vdd=vdd, temp=temp)
    progress(BENCH, f"loop: V0 {delays.v0 * 1e3:.3g} mV, tup {delays.tup * 1e3:.4g} ms, "
                    f"thi {delays.thi * 1e3:.4g} ms over {len(ups)} cycles")
    return delays


def timer_frequency(path, vdd):
    """Mean frequency over the whole periods after the first tck pulse."""
    wave = measure.read_wrdata(path, ["time", "v(tck)"])
    falls = measure.crossings(wave["time"], wave["v(tck)"], vdd / 2, "fall")
    if len(falls) == 0:
        raise MeasureError("tck never falls in the timer run")
    return 1.0 / measure.period(wave["time"], wave["v(tck)"], vdd, falls[0], post.MIN_PERIODS)


def read_raw(path):
    """Vectors of an ASCII ngspice raw file of one real plot."""
    try:
        lines = [line for line in Path(path).read_text(encoding="ascii").splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    header = {}
    for index, line in enumerate(lines):
        name, colon, value = line.partition(":")
        if name == "Variables":
            start = index + 1
            break
        header[name] = value.strip()
    else:
        raise MeasureError(f"{path}: no Variables section")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        names = [lines[start + k].split()[1] for k in range(count)]
        if lines[start + count] != "Values:":
            raise ValueError
        values = [float(line.split()[-1]) for line in lines[start + count + 1:]]
    except (KeyError, IndexError, ValueError):
        raise MeasureError(f"{path}: garbled raw file") from None
    if len(values) != count * points or points < 2:
        raise MeasureError(f"{path}: {len(values)} values where {count} x {points} are due")
    table = np.array(values).reshape(points, count)
    return {name: table[:, column] for column, name in enumerate(names)}


GAIN_SPAN_V = 1e-3


def probe_point(record, vdd):
    """Input, gain and node levels where busy first falls through the probe share of VDD.

    The gain is the secant of busy over the last millivolt of input before
    that point, so it errs small and the comparator's noise large.
    """
    time, level, busy = record["time"], record["v(probe)"], record["v(pbusy)"]
    target = post.PROBE_LEVEL * vdd
    times = measure.crossings(time, busy, target, "fall")
    if len(times) == 0:
        raise MeasureError(f"busy does not fall through {post.PROBE_LEVEL:.0%} of VDD in the probe sweep")
    moment = times[0]
    after = int(np.searchsorted(time, moment))
    if busy[after] < 0.5 * vdd or np.interp(moment, time, record["v(pcmp)"]) > 0.1 * vdd:
        raise MeasureError("the comparator trips before busy reaches the probe level")
    probe = float(np.interp(moment, time, level))
    earlier = float(np.interp(probe - GAIN_SPAN_V, level[:after + 1], busy[:after + 1]))
    gain = (target - earlier) / GAIN_SPAN_V
    nodes = {name: float(np.interp(moment, time, values)) for name, values in record.items()
             if name.startswith("v(") and "#" not in name and not name.startswith("v(m.")
             and name not in ("v(target)", "v(span)")}
    return probe, gain, nodes


def noise_estimate(folder, corner, delays):
    """Cycle jitter from .noise of the current cell and the comparator, in %.

    The cell's current noise is integrated over one ramp and divided by the
    mean current. The noise on busy is referred to the input by the DC gain
    at the probe bias, and to time by the ramp's slope at VH.
    """
    vdd = corner.vdd
    run_deck(folder / "probe", "model_probe.sp",
             {"start": corner.vh - 0.04, "top": corner.vh + 0.05, "target": post.PROBE_LEVEL * vdd})
    probe, gain, nodes = probe_point(read_raw(folder / "probe" / "probe.raw"), vdd)
    nodeset = ".nodeset " + " ".join(f"{name}={value:.9g}" for name, value in nodes.items())
    run_deck(folder, "model_noise.sp", {"probe": probe}, [nodeset])
    busy = post.read_config(folder / "noise_op.txt", ["busy"])["busy"]
    if abs(busy - post.PROBE_LEVEL * vdd) > 0.05 * vdd:
        raise MeasureError(f"the noise analysis put busy at {busy:.3g} V, off the probe's resting branch")
    source = measure.read_wrdata(folder / "noise_isrc.dat", ["frequency", "onoise_spectrum"], scale="frequency")
    compare = measure.read_wrdata(folder / "noise_cmp.dat", ["frequency", "onoise_spectrum"], scale="frequency")

    ramp = model.ramp_time(corner, delays.v0)
    current = corner.cramp * (corner.vh - delays.v0) / ramp
    sigma_source = post.ramp_charge_noise(source, ramp) / current

    if gain >= 0:
        raise MeasureError(f"busy does not fall with the input at the probe bias (gain {gain:g})")
    input_noise = math.sqrt(post.band_integral(compare["frequency"], compare["onoise_spectrum"] ** 2)) / abs(gain)
    sigma_compare = input_noise / (float(corner.current(corner.vh)) / corner.cramp)

    period = ramp + delays.tup + delays.thi
    cycle = 100.0 * math.hypot(sigma_source, sigma_compare) / period
    progress(BENCH, f"noise: cell {sigma_source * 1e6:.3g} us, comparator {sigma_compare * 1e6:.3g} us, "
                    f"cycle {cycle:.3g} % rms (estimate from .noise)")
    return cycle


# the bench

def parameters(folder, vdd, temp, corner_name):
    run_deck(folder / "blocks", "model_blocks.sp")
    corner = block_point(folder / "blocks" / "blocks-corner.dat", vdd, temp)
    points = [corner]
    for grid_temp in TEMPS:
        for level in LEVELS:
            path = folder / "blocks" / f"blocks-{grid_temp:g}-{level:g}.dat"
            points.append(block_point(path, level, grid_temp))

    run_deck(folder / "trim", "model_trim.sp")
    points += [trim_point(folder / "trim" / f"trim-{code}.dat", corner, code)
               for code in model.CODES if code != model.MID_CODE]

    # Feed the loop at the current near VH, and cap its step from the
    # period that the sweeps predict.
    current = float(corner.current(corner.vh))
    ramp = model.ramp_time(corner, 0.0)
    run_deck(folder / "loop", "model_loop.sp", {"icharge": current, "tperiod": 1.1 * ramp})
    delays = loop_delays(folder / "loop" / "loop.dat", vdd, temp, corner.vh)

    noise = noise_estimate(folder / "noise", corner, delays)
    return model.Parameters(corner=corner_name, vdd=vdd, temp=temp, delays=delays, points=points,
                            levels=list(LEVELS), temps=list(TEMPS), noise_pct=noise)


def bench(folder):
    vdd = post.supply()
    try:
        temp = float(post.environment("SIGNOFF_TEMP"))
    except ValueError:
        raise MeasureError("SIGNOFF_TEMP is not a number") from None
    corner_name = os.environ.get("SIGNOFF_CORNER", "?")

    params = parameters(folder, vdd, temp, corner_name)
    path = folder / "model.json"
    model.dump(params, path)
    params = model.load(path)
    predicted = model.frequency(params, params.point(vdd, temp))
    progress(BENCH, f"wrote {path}; the model gives {predicted:.5g} Hz")

    run_deck(folder / "timer", "model_timer.sp", {"tperiod": 1.0 / predicted})
    measured = timer_frequency(folder / "timer" / "timer.dat", vdd)
    error = 100.0 * (predicted / measured - 1.0)
    progress(BENCH, f"the timer runs at {measured:.5g} Hz, model error {error:+.3f} %")

    figures = [("error_pct", abs(error)), ("signed_error_pct", error), ("model_hz", predicted),
               ("timer_hz", measured), ("noise_pct", params.noise_pct)]
    figures += [(f"code{code}_hz", value) for code, value in model.trim_table(params)]
    return figures


def main(arguments):
    if arguments:
        print("usage: python3 -m fossa.modelbench", file=sys.stderr)
        return 2
    try:
        folder = Path(post.environment("SIGNOFF_DIR"))
        figures = bench(folder)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except (MeasureError, model.ModelError) as error:
        progress(BENCH, f"error: {error}")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
