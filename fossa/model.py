# Period model of the timer
#
#     T = Cramp * integral from V0 to VH of dV / (ichg(VDD, V, T) + ileak(V))
#         + tup + thi
#
# Every parameter comes from the block benches of one corner, written by
# fossa.modelbench into a parameter file. tup runs from the ramp's VH
# crossing to the tck rise, and is negative where the comparator trips below
# the VH of its faster sweep. The delays tup and thi are taken
# at the corner's supply and temperature, and are scaled to other points by
# the current cell's current at VH, because the comparator's stages run on
# copies of that current.
import json
import math
import sys
from dataclasses import dataclass

import numpy as np


class ModelError(Exception):
    pass


CODES = range(8)
MID_CODE = 4


@dataclass
class Point:
    """The block figures at one supply, temperature and trim code."""
    vdd: float
    temp: float
    code: int
    vh: float
    vl: float
    cramp: float
    ramp_v: np.ndarray
    ichg: np.ndarray
    leak_v: np.ndarray
    ileak: np.ndarray

    def current(self, voltage):
        """Charging current plus the signed leakage into the ramp, in A."""
        charge = np.interp(voltage, self.ramp_v, self.ichg)
        leak = np.interp(voltage, self.leak_v, self.ileak)
        return charge + leak


@dataclass
class Delays:
    """V0, tup and thi from the switching loop at the corner."""
    v0: float
    tup: float
    thi: float
    vdd: float
    temp: float


@dataclass
class Parameters:
    corner: str
    vdd: float
    temp: float
    delays: Delays
    points: list
    levels: list
    temps: list
    noise_pct: float

    def point(self, vdd, temp, code=MID_CODE):
        for point in self.points:
            if point.code == code and math.isclose(point.vdd, vdd) and math.isclose(point.temp, temp):
                return point
        raise ModelError(f"no block sweep at {vdd:g} V, {temp:g} C, code {code}")


# integration

RAMP_GRID = 2000


def trapezoid(values, positions):
    return float(np.sum(np.diff(positions) * (values[1:] + values[:-1]) / 2.0))


def ramp_time(point, v0, vh=None):
    """Cramp times the integral of dV / I(V) from V0 to VH."""
    vh = point.vh if vh is None else vh
    if not vh > v0:
        raise ModelError(f"VH ({vh:g} V) must lie above V0 ({v0:g} V)")
    voltage = np.linspace(v0, vh, RAMP_GRID)
    current = point.current(voltage)
    if np.any(current <= 0):
        raise ModelError(f"the ramp current is not positive between {v0:g} and {vh:g} V")
    return point.cramp * trapezoid(1.0 / current, voltage)


def delay_scale(params, point):
    """Ratio of the corner's current at VH to this point's, for tup and thi."""
    corner = params.point(params.delays.vdd, params.delays.temp)
    return float(corner.current(corner.vh) / point.current(point.vh))


def period(params, point):
    scale = delay_scale(params, point)
    delays = params.delays
    return ramp_time(point, delays.v0) + scale * (delays.tup + delays.thi)


def frequency(params, point):
    return 1.0 / period(params, point)


# interpolation between the swept points

def blend(points, weights):
    """A point whose figures are weighted sums of the given points' figures.

    The currents are blended in their logarithm, since they rise
    exponentially with supply and temperature, on the first point's grids.
    """
    first = points[0]
    log_current = sum(weight * np.log(np.interp(first.ramp_v, point.ramp_v, point.ichg))
                      for point, weight in zip(points, weights))
    leak = sum(weight * np.interp(first.leak_v, point.leak_v, point.ileak)
               for point, weight in zip(points, weights))
    mix = lambda name: float(sum(weight * getattr(point, name) for point, weight in zip(points, weights)))
    return Point(mix("vdd"), mix("temp"), first.code, mix("vh"), mix("vl"), mix("cramp"),
                 first.ramp_v, np.exp(log_current), first.leak_v, leak)


def lagrange_weights(nodes, value):
    weights = []
    for index, node in enumerate(nodes):
        weight = 1.0
        for other_index, other in enumerate(nodes):
            if other_index != index:
                weight *= (value - other) / (node - other)
        weights.append(weight)
    return weights


def point_at(params, vdd, temp):
    """The block figures at any supply and temperature inside the grid.

    Linear in supply between swept levels, quadratic in temperature through
    the three swept temperatures nearest to it. The corner's own sweep is not
    used here unless it lies on the grid, so that a sweep stays smooth.
    """
    levels, temps = params.levels, params.temps
    on_grid = any(math.isclose(vdd, level) for level in levels) and any(math.isclose(temp, node) for node in temps)
    if on_grid:
        return params.point(vdd, temp)
    if not (levels[0] - 1e-9 <= vdd <= levels[-1] + 1e-9 and temps[0] - 1e-9 <= temp <= temps[-1] + 1e-9):
        raise ModelError(f"{vdd:g} V, {temp:g} C lies outside the swept grid")

    upper = min(max(int(np.searchsorted(levels, vdd)), 1), len(levels) - 1)
    low, high = levels[upper - 1], levels[upper]
    share = (vdd - low) / (high - low)
    nearest = sorted(temps, key=lambda node: abs(node - temp))[:3]
    nearest.sort()
    temp_weights = lagrange_weights(nearest, temp)

    members, weights = [], []
    for level, level_weight in ((low, 1.0 - share), (high, share)):
        for node, temp_weight in zip(nearest, temp_weights):
            members.append(params.point(level, node))
            weights.append(level_weight * temp_weight)
    return blend(members, weights)


# predictions

SUPPLY_STEPS = np.round(np.arange(1.4, 1.95 + 1e-9, 0.05), 2)
TEMP_STEPS = np.arange(0.0, 70.0 + 1e-9, 5.0)


def supply_sweep(params, temp=None):
    temp = params.temp if temp is None else temp
    return [(float(vdd), frequency(params, point_at(params, vdd, temp))) for vdd in SUPPLY_STEPS]


def temp_sweep(params, vdd=None):
    vdd = params.vdd if vdd is None else vdd
    return [(float(temp), frequency(params, point_at(params, vdd, temp))) for temp in TEMP_STEPS]


def trim_table(params):
    """Frequency of each code at the corner's supply and temperature."""
    return [(code, frequency(params, params.point(params.vdd, params.temp, code))) for code in CODES]


# parameter file

POINT_KEYS = ("vdd", "temp", "code", "vh", "vl", "cramp", "ramp_v", "ichg", "leak_v", "ileak")
DELAY_KEYS = ("v0", "tup", "thi", "vdd", "temp")
FILE_KEYS = ("corner", "vdd", "temp", "delays", "levels", "temps", "points", "noise_pct")


def finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} is not a finite number: {value!r}")
    return float(value)


def table(values, name, increasing=False):
    if not isinstance(values, list) or len(values) < 3:
        raise ModelError(f"{name} must be a list of at least 3 numbers")
    array = np.array([finite(value, name) for value in values])
    if increasing and np.any(np.diff(array) <= 0):
        raise ModelError(f"{name} must rise")
    return array


def read_point(entry, index):
    label = f"point {index}"
    if not isinstance(entry, dict) or set(entry) != set(POINT_KEYS):
        raise ModelError(f"{label} must have exactly the keys {', '.join(POINT_KEYS)}")
    values = {name: finite(entry[name], f"{label} {name}") for name in ("vdd", "temp", "vh", "vl", "cramp")}
    code = entry["code"]
    if isinstance(code, bool) or code not in CODES:
        raise ModelError(f"{label} code must be 0 to 7, not {code!r}")
    point = Point(code=code, ramp_v=table(entry["ramp_v"], f"{label} ramp_v", increasing=True),
                  ichg=table(entry["ichg"], f"{label} ichg"),
                  leak_v=table(entry["leak_v"], f"{label} leak_v", increasing=True),
                  ileak=table(entry["ileak"], f"{label} ileak"), **values)
    if len(point.ichg) != len(point.ramp_v) or len(point.ileak) != len(point.leak_v):
        raise ModelError(f"{label}: a current table and its voltages differ in length")
    if not 0 < point.vl < point.vh < point.vdd:
        raise ModelError(f"{label}: the thresholds must satisfy 0 < VL < VH < VDD "
                         f"(VL {point.vl:g} V, VH {point.vh:g} V)")
    if not point.cramp > 0:
        raise ModelError(f"{label}: Cramp must be positive")
    if np.any(point.ichg <= 0):
        raise ModelError(f"{label}: the charging current must be positive")
    if not (point.ramp_v[0] <= 0.0 and point.ramp_v[-1] >= point.vh):
        raise ModelError(f"{label}: the current table does not span 0 V to VH")
    return point


def load(path):
    try:
        with open(path, encoding="ascii") as handle:
            data = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: not a parameter file ({error})") from None
    if not isinstance(data, dict) or set(data) != set(FILE_KEYS):
        raise ModelError(f"{path}: the keys must be {', '.join(FILE_KEYS)}")

    delays = data["delays"]
    if not isinstance(delays, dict) or set(delays) != set(DELAY_KEYS):
        raise ModelError(f"{path}: delays must have exactly the keys {', '.join(DELAY_KEYS)}")
    delays = Delays(**{name: finite(delays[name], f"delays {name}") for name in DELAY_KEYS})
    if delays.thi <= 0:
        raise ModelError(f"{path}: thi must be positive")
    if not isinstance(data["points"], list) or not data["points"]:
        raise ModelError(f"{path}: points must be a list of block sweeps")

    params = Parameters(corner=str(data["corner"]), vdd=finite(data["vdd"], "vdd"),
                        temp=finite(data["temp"], "temp"), delays=delays,
                        points=[read_point(entry, index) for index, entry in enumerate(data["points"])],
                        levels=list(table(data["levels"], "levels", increasing=True)),
                        temps=list(table(data["temps"], "temps", increasing=True)),
                        noise_pct=finite(data["noise_pct"], "noise_pct"))
    for vdd in params.levels:
        for temp in params.temps:
            params.point(vdd, temp)
    corner = params.point(params.vdd, params.temp)
    if not delays.v0 < corner.vl - 0.1:
        raise ModelError(f"{path}: VL ({corner.vl:g} V) must stay 100 mV above V0 ({delays.v0:g} V)")
    params.point(delays.vdd, delays.temp)
    return params


def dump(params, path):
    points = [{"vdd": p.vdd, "temp": p.temp, "code": p.code, "vh": p.vh, "vl": p.vl,
               "cramp": p.cramp, "ramp_v": p.ramp_v.tolist(), "ichg": p.ichg.tolist(),
               "leak_v": p.leak_v.tolist(), "ileak": p.ileak.tolist()} for p in params.points]
    delays = {name: getattr(params.delays, name) for name in DELAY_KEYS}
    data = {"corner": params.corner, "vdd": params.vdd, "temp": params.temp, "delays": delays,
            "levels": params.levels, "temps": params.temps, "points": points,
            "noise_pct": params.noise_pct}
    with open(path, "w", encoding="ascii") as handle:
        json.dump(data, handle, indent=1)
        handle.write("\n")


# report

def report(params):
    corner = params.point(params.vdd, params.temp)
    lines = [f"corner {params.corner}, {params.vdd:g} V, {params.temp:g} C",
             f"  f = {frequency(params, corner):.5g} Hz, ramp {ramp_time(corner, params.delays.v0) * 1e3:.5g} ms, "
             f"tup {params.delays.tup * 1e3:.4g} ms, thi {params.delays.thi * 1e3:.4g} ms, "
             f"noise {params.noise_pct:.3g} % rms (estimate from .noise)"]
    lines.append("  supply sweep at the corner's temperature:")
    lines += [f"    {vdd:.2f} V  {value:.5g} Hz" for vdd, value in supply_sweep(params)]
    lines.append("  temperature sweep at the corner's supply:")
    lines += [f"    {temp:4.0f} C  {value:.5g} Hz" for temp, value in temp_sweep(params)]
    lines.append("  trim table:")
    table_rows = trim_table(params)
    for (code, value), (_, previous) in zip(table_rows, [(None, None)] + table_rows[:-1]):
        step = "" if previous is None else f"  step {100.0 * (previous / value - 1.0):.2f} %"
        lines.append(f"    code {code}  {value:.5g} Hz{step}")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m fossa.model PARAMETERS.json", file=sys.stderr)
        return 2
    try:
        print(report(load(arguments[0])))
    except ModelError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
