# Sizing from the cell tables

import argparse
import math
import sys
from collections import defaultdict

import numpy as np

from fossa import tables
from fossa.netlist import NetlistError, gate_cap, read_netlists, wire_cap

TARGET_HZ = 10.0
BAND_HZ = (0.2, 2000.0)
RATIO_MARGIN = 1.15
SPAN_LIMITS = {"a": 43.0, "b": 174.0}
SWITCHING_RATIO = 10.0
SUPPLY_LIMIT = 0.15
UNIT_CAP_F = 100e-15
FIXED_UNITS = 6
MID_CODE = 4
SETTING_AREA_UM2 = 6.0
CHOSEN = "dls_isrc"

# MIM corner that each process carries in the locked corners
CAP_CORNER = {"tt": "typical", "ss": "high", "ff": "low", "sf": "typical", "fs": "typical"}
NOMINAL = ("tt", 1.8, 27.0)
SLOW = ("ss", 1.4, 0.0)
FAST = ("ff", 1.95, 70.0)


class SizingError(RuntimeError):
    pass


def key(row):
    return (row["process"], row["vdd"], row["temp"])


class Tables:
    """The tables of python3 -m fossa.tables, indexed by point."""

    def __init__(self, folder):
        try:
            raw = {name: tables.load(name, folder) for name in tables.TABLES}
        except tables.TableError as error:
            raise SizingError(str(error)) from None
        self.cell = defaultdict(list)
        for row in raw["cell"]:
            self.cell[(*key(row), row["candidate"])].append((row["v_ramp"], row["i_out"]))
        self.reference = {(*key(row), row["candidate"]): row for row in raw["reference"]}
        self.comparator = {key(row): row for row in raw["comparator"]}
        self.leak = defaultdict(list)
        for row in raw["leak"]:
            self.leak[key(row)].append((row["device"], row["v_ramp"], row["i_into_ramp"]))
        self.switching = defaultdict(list)
        for row in raw["switching"]:
            self.switching[key(row)].append(row)
        self.mim = defaultdict(dict)
        for row in raw["mim"]:
            self.mim[row["cap_corner"]][row["side_um"]] = row["cap_f"]
        self.points = sorted(self.comparator)
        self.candidates = sorted({name for *_, name in self.cell}, key=self.order)

    @staticmethod
    def order(name):
        return (name != CHOSEN, name)

    def current(self, point, candidate):
        rows = self.cell.get((*point, candidate))
        if not rows:
            raise SizingError(f"no ramp current for {candidate} at {point}")
        voltage, current = (np.array(values) for values in zip(*sorted(rows)))
        return voltage, current

    def ramp_leak(self, point, voltage):
        rows = self.leak.get(point)
        if not rows:
            raise SizingError(f"no leakage rows at {point}")
        total = np.zeros_like(voltage)
        for device in {name for name, _, _ in rows}:
            points = sorted((v, i) for name, v, i in rows if name == device)
            v, i = (np.array(values) for values in zip(*points))
            total += np.interp(voltage, v, i)
        return total

    def area_cap(self, cap_corner):
        sides = self.mim.get(cap_corner)
        if not sides or len(sides) < 2:
            raise SizingError(f"mim has fewer than two squares at the {cap_corner} corner")
        (small, c_small), (large, c_large) = sorted(sides.items())[:2]
        # C = ca (side + dw)^2, solved from the two squares
        root_small, root_large = math.sqrt(c_small), math.sqrt(c_large)
        growth = (root_large * small - root_small * large) / (root_small - root_large)
        area = c_small / (small + growth) ** 2
        return area, growth


def unit_side(tab, cap_corner="typical"):
    area, growth = tab.area_cap(cap_corner)
    return round(math.sqrt(UNIT_CAP_F / area) - growth, 2)


class Timer:
    """Period of the timer at a table point, from the period integral."""

    def __init__(self, tab, blocks):
        self.tab = tab
        self.blocks = blocks
        bank = {device.name: device for device in blocks["ramp_bank"].devices}
        self.side = bank["xc0"].w
        self.ramp_wire = wire_cap(blocks, "ramp")
        schmitt = {device.name: device for device in blocks["dls_schmitt"].devices}
        restorer = {device.name: device for device in blocks["restorer"].devices}
        self.busy_cap = (wire_cap(blocks, "busy")
                         + sum(gate_cap(schmitt[name]) for name in ("xsw2p", "xsw2n"))
                         + sum(gate_cap(restorer[name]) for name in ("xsetin", "xrstin")))

    def unit_cap(self, cap_corner):
        area, growth = self.tab.area_cap(cap_corner)
        return area * (self.side + growth) ** 2

    def ramp_cap(self, point, cap_corner=None, code=MID_CODE):
        # The table's ramp node at the typical MIM corner and mid code, moved
        # to the point's MIM corner and code, plus the top level's wire
        measured = self.tab.comparator[point]["c_ramp_f"]
        corner = cap_corner or CAP_CORNER[point[0]]
        units = FIXED_UNITS + code
        return (measured + units * self.unit_cap(corner)
                - (FIXED_UNITS + MID_CODE) * self.unit_cap("typical") + self.ramp_wire)

    def pulse(self, point):
        # The comparator returns once the hold copy has lifted busy halfway
        rows = {(row["stage"], row["edge"]): row for row in self.tab.switching[point]}
        if ("first", "rise") not in rows or ("first", "fall") not in rows:
            raise SizingError(f"no first stage switching rows at {point}")
        half = self.busy_cap * point[1] / 2
        rise, fall = rows[("first", "rise")], rows[("first", "fall")]
        return half / rise["i_move"] + half / (fall["i_move"] - fall["i_hold"])

    def period(self, point, candidate=CHOSEN, scale=1.0, cap_corner=None, steps=200):
        v_high = self.tab.comparator[point]["v_high"]
        voltage, current = self.tab.current(point, candidate)
        grid = np.linspace(0.0, v_high, steps + 1)
        net = scale * np.interp(grid, voltage, current) + self.tab.ramp_leak(point, grid)
        if np.any(net <= 0):
            raise SizingError(f"{candidate} at {point}: the ramp stalls below VH")
        ramp = self.ramp_cap(point, cap_corner) * np.trapezoid(1.0 / net, grid)
        return ramp, self.pulse(point)

    def frequency(self, point, candidate=CHOSEN, scale=1.0, cap_corner=None):
        ramp, pulse = self.period(point, candidate, scale, cap_corner)
        return 1.0 / (ramp + pulse)


# Span of the candidates

def span_terms(timer, candidate):
    tab = timer.tab
    nominal = tab.current(NOMINAL, CHOSEN)[1][0]
    scale = nominal / tab.current(NOMINAL, candidate)[1][0]

    def f(point, cap="typical"):
        return timer.frequency(point, candidate, scale, cap)

    tt = f(NOMINAL)
    slow_27, slow_cold = f(("ss", 1.8, 27.0)), f(("ss", 1.8, 0.0))
    fast_27, fast_hot = f(("ff", 1.8, 27.0)), f(("ff", 1.8, 70.0))
    mim_a = timer.ramp_cap(SLOW, "high") / timer.ramp_cap(SLOW, "typical")
    mim_b = timer.ramp_cap(FAST, "typical") / timer.ramp_cap(FAST, "low")
    terms = {
        "process_a": tt / slow_27, "temp_a": slow_27 / slow_cold,
        "supply_a": slow_cold / f(SLOW), "mim_a": mim_a,
        "process_b": fast_27 / tt, "temp_b": fast_hot / fast_27,
        "supply_b": f(FAST) / fast_hot, "mim_b": mim_b,
    }
    terms["a"] = terms["process_a"] * terms["temp_a"] * terms["supply_a"] * mim_a
    terms["b"] = terms["process_b"] * terms["temp_b"] * terms["supply_b"] * mim_b
    terms["centre_hz"] = math.sqrt(BAND_HZ[0] * BAND_HZ[1]) * math.sqrt(terms["a"] / terms["b"])
    terms["margin"] = math.sqrt(BAND_HZ[1] / BAND_HZ[0]) / math.sqrt(terms["a"] * terms["b"])
    return terms


# Rules

def isrc_rules(timer, notes):
    devices = timer.blocks["dls_isrc"].devices
    setters = [d for d in devices if d.name.startswith("xset")]
    diodes = [d for d in devices if d.name.startswith("xdiode")]
    outputs = [d for d in devices if d.name.startswith("xout")]
    if not (setters and diodes and outputs):
        raise SizingError("dls_isrc: no xset, xdiode or xout devices")
    checked = []

    area = sum(d.area for d in setters)
    notes.append(("dls_isrc", "xset*", f"current-setting gate {area:g} um2 in {len(setters)} "
                  f"instances, at least {SETTING_AREA_UM2:g}", area >= SETTING_AREA_UM2))
    checked += setters

    units = {(d.kind, d.w, d.l) for d in diodes + outputs}
    notes.append(("dls_isrc", "xdiode*, xout*", f"mirror units identical: {sorted(units)}",
                  len(units) == 1))
    checked += diodes + outputs

    # copy ratio for the target at tt, mid code
    frequency = timer.frequency(NOMINAL)
    wanted = len(outputs) * TARGET_HZ / frequency
    notes.append(("dls_isrc", "xout*", f"{len(outputs)} of {len(diodes)} units give "
                  f"{frequency:.2f} Hz at tt; {wanted:.2f} units give {TARGET_HZ:g} Hz",
                  round(wanted) == len(outputs)))
    return checked


def bank_rules(timer, notes):
    bank = [d for d in timer.blocks["ramp_bank"].devices if d.kind == "cap_mim_m3_1"]
    side = unit_side(timer.tab)
    sides = {(d.w, d.l) for d in bank}
    notes.append(("ramp_bank", "xc*, xu*", f"unit side {side:g} um for {UNIT_CAP_F * 1e15:g} fF, "
                  f"netlist {sorted(sides)}", sides == {(side, side)}))
    return bank


def schmitt_rules(timer, notes):
    schmitt = {d.name: d for d in timer.blocks["dls_schmitt"].devices}
    stack = schmitt["xupper"]
    wide = [d for name, d in schmitt.items() if name.startswith("xwide") and name != "xwide"]
    ratio = sum(d.w / d.l for d in wide) / (stack.w / stack.l)
    notes.append(("dls_schmitt", "xwide0, xwide1", f"regeneration {ratio:g} times the stack's "
                  f"W/L, at least {SWITCHING_RATIO:g}", ratio >= SWITCHING_RATIO))
    return [stack, schmitt["xlower"], *wide]


RULES = (isrc_rules, bank_rules, schmitt_rules)


# Report

def report(tab, blocks, out=sys.stdout):
    timer = Timer(tab, blocks)
    failures = []

    def line(text=""):
        print(text, file=out)

    line("Span of the candidate cells (each scaled to the chosen cell's current at tt)")
    line(f"{'candidate':<15}{'proc a':>8}{'temp a':>8}{'sup a':>7}{'mim a':>7}{'a':>7}"
         f"{'proc b':>8}{'temp b':>8}{'sup b':>7}{'mim b':>7}{'b':>7}{'centre':>9}{'margin':>8}")
    for candidate in tab.candidates:
        try:
            terms = span_terms(timer, candidate)
        except SizingError as error:
            line(f"{candidate:<15}{error}")
            if candidate == CHOSEN:
                failures.append(str(error))
            continue
        line(f"{candidate:<15}{terms['process_a']:8.2f}{terms['temp_a']:8.2f}"
             f"{terms['supply_a']:7.2f}{terms['mim_a']:7.3f}{terms['a']:7.1f}"
             f"{terms['process_b']:8.2f}{terms['temp_b']:8.2f}{terms['supply_b']:7.2f}"
             f"{terms['mim_b']:7.3f}{terms['b']:7.1f}{terms['centre_hz']:8.1f}"
             f"{terms['margin']:8.2f}")
        if candidate == CHOSEN:
            for name in ("a", "b"):
                if terms[name] > SPAN_LIMITS[name]:
                    failures.append(f"{name} = {terms[name]:.1f} over {SPAN_LIMITS[name]:g}")

    line()
    line(f"{CHOSEN} at every point, mid code, the locked cap corner of each process")
    line(f"{'process':<8}{'vdd':>6}{'temp':>6}{'ichg pA':>9}{'Vgs set':>9}{'VH':>7}{'VL':>7}"
         f"{'f Hz':>10}{'pulse %':>9}")
    low, high = BAND_HZ[0] * RATIO_MARGIN, BAND_HZ[1] / RATIO_MARGIN
    for point in tab.points:
        ramp, pulse = timer.period(point)
        frequency = 1 / (ramp + pulse)
        reference = tab.reference[(*point, CHOSEN)]
        levels = tab.comparator[point]
        flag = "" if low <= frequency <= high else "  outside the band with margin"
        line(f"{point[0]:<8}{point[1]:6.2f}{point[2]:6.0f}"
             f"{tab.current(point, CHOSEN)[1][0] * 1e12:9.3f}{reference['v_set']:9.3f}"
             f"{levels['v_high']:7.3f}{levels['v_low']:7.3f}{frequency:10.4g}"
             f"{100 * pulse / (ramp + pulse):9.2f}{flag}")
        if flag:
            failures.append(f"{point}: {frequency:.4g} Hz{flag}")

    nominal = timer.frequency(NOMINAL)
    changes = [timer.frequency(("tt", vdd, 27.0)) / nominal - 1 for vdd in (1.4, 1.95)]
    worst = max(changes, key=abs)
    line()
    line(f"supply change at tt, 27 C: {100 * changes[0]:+.2f} % at 1.4 V, "
         f"{100 * changes[1]:+.2f} % at 1.95 V")
    if abs(worst) > SUPPLY_LIMIT:
        failures.append(f"supply change {100 * worst:+.1f} %")

    line()
    line(f"DLS switching ratio, the current that starts the move over the one that holds "
         f"(at least {SWITCHING_RATIO:g})")
    ratios = defaultdict(list)
    for point in tab.points:
        for row in tab.switching[point]:
            ratios[(row["stage"], row["edge"])].append((row["i_move"] / row["i_hold"], point))
    for (stage, edge), values in ratios.items():
        ratio, point = min(values)
        mark = "" if ratio >= SWITCHING_RATIO else "  below"
        line(f"  {stage:<7}{edge:<5} lowest {ratio:10.3g} at {point[0]} {point[1]:g} V "
             f"{point[2]:g} C{mark}")
        if mark:
            failures.append(f"{stage} stage {edge}: ratio {ratio:.3g} at {point}")

    line()
    line("Rules against the netlists")
    notes = []
    checked = []
    for rule in RULES:
        checked += rule(timer, notes)
    for block, devices, text, ok in notes:
        line(f"  {'ok  ' if ok else 'DIFF'} {block} {devices}: {text}")
        if not ok:
            failures.append(f"{block} {devices}: {text}")
    total = sum(len(block.devices) for block in blocks.values())
    line(f"  {len(checked)} devices follow a rule here; the other {total - len(checked)} "
         f"are sized by simulation, with the reason beside each in its netlist")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fossa.sizing",
                                     description="Size the timer from the cell tables.")
    parser.add_argument("--tables", default="build/tables", help="folder of the CSV tables")
    args = parser.parse_args(argv)
    try:
        tab = Tables(args.tables)
        failures = report(tab, read_netlists())
    except (SizingError, NetlistError) as error:
        print(f"sizing: FAILED: {error}", file=sys.stderr)
        return 1
    if failures:
        print(f"sizing: {len(failures)} problems", file=sys.stderr)
        for failure in failures:
            print(f"  {failure}", file=sys.stderr)
        return 1
    print("sizing: every check holds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
