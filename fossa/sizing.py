# Device sizing from the tables

import argparse
import math
import re
import sys
from bisect import bisect_left
from dataclasses import dataclass
from pathlib import Path

from fossa import tables

REPO = Path(__file__).resolve().parents[1]
IP_DIR = REPO / "ip"
BLOCKS = ("dls_isrc", "ramp_bank", "dls_schmitt", "restorer", "reset_sw")
REQUIRED_TABLES = ("leak_vgs", "leak_diode", "junction", "mim", "dls_delay", "dls_vtc")
CORNERS = ("tt", "ss", "ff")
SUPPLIES = {"tt": 1.8, "ss": 1.4, "ff": 1.95}
TEMPERATURES = {"tt": 27.0, "ss": 0.0, "ff": 70.0}

# Targets at typical, 1.8 V, 27 C, mid trim code
PERIOD_S = 0.1
UNIT_CAP_F = 100e-15
FIXED_UNITS = 6
MID_CODE = 4
RESET_LEVEL_V = 0.005
DELAY_SHARE = 0.03
MISMATCH_AREA_UM2 = 6.0
OUTPUT_DIBL_PER_V = 0.3
FLAT_DIBL_PER_V = 0.5
TRIP_CURRENT_PER_F = 3e-12 / 3e-15
FRONT_CURRENT_A = 0.2e-6
CROWBAR_A = 2e-6
QUIET_LEAK_PER_UM = 1e-12
RESET_LEAK_SHARE = 0.03
TRIM_LEAK_SHARE = 0.01
DISCHARGE_S = 0.1e-6
EDGE_S = 20e-9
RST_EDGE_S = 5e-9
SUPPLY_CHANGE = 0.15
FREQUENCY_RANGE_HZ = (0.2, 2000.0)
LATCH_RATIO = 4.0
DRIVER_RATIO = 10.0

# Area gate capacitance for tox about 4.1 nm; overlap and fringe are left
# out, so gate loads read low by 20 to 30 %
GATE_CAP_F_PER_UM2 = 8.5e-15

# sky130_fd_sc_hd__buf_2 input pin capacitance from its tt Liberty
BUF2_INPUT_F = 1.73e-15

BOLTZMANN_PER_CHARGE = 8.617333e-5


class SizingError(RuntimeError):
    pass


# Netlists

@dataclass(frozen=True)
class Device:
    block: str
    name: str
    nodes: tuple
    model: str
    w: float
    l: float
    params: dict
    comment: str
    line: int

    @property
    def kind(self):
        return self.model.replace("sky130_fd_pr__", "")

    @property
    def area(self):
        return self.w * self.l


@dataclass
class Block:
    name: str
    ports: tuple
    devices: list
    instances: list
    capacitors: dict


VALUE = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text, where):
    match = VALUE.match(text.strip())
    suffix = match.group(2).lower() if match else None
    if not match or suffix not in SCALE:
        raise SizingError(f"{where}: cannot read the number {text!r}")
    return float(match.group(1)) * SCALE[suffix]


def read_netlist(path):
    blocks = {}
    block = None
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        where = f"{path}:{number}"
        text, _, comment = raw.partition("$")
        text = text.strip()
        if not text or text.startswith("*"):
            continue
        fields = text.split()
        head = fields[0].lower()
        if head == ".subckt":
            if block is not None or len(fields) < 2:
                raise SizingError(f"{where}: unexpected .subckt")
            block = Block(fields[1], tuple(fields[2:]), [], [], {})
            continue
        if head == ".ends":
            if block is None:
                raise SizingError(f"{where}: .ends outside a subcircuit")
            blocks[block.name] = block
            block = None
            continue
        if block is None:
            raise SizingError(f"{where}: line outside a subcircuit: {text}")
        if head.startswith("c") and len(fields) == 4:
            block.capacitors[(fields[1], fields[2])] = spice_number(fields[3], where)
            continue
        if not head.startswith("x"):
            raise SizingError(f"{where}: unparsed line: {text}")
        params = [field for field in fields[1:] if "=" in field]
        positional = [field for field in fields[1:] if "=" not in field]
        model = positional[-1] if positional else ""
        if not model.startswith("sky130_fd_pr__"):
            block.instances.append((fields[0], tuple(positional[:-1]), model))
            continue
        values = {}
        for field in params:
            key, _, value = field.partition("=")
            values[key.lower()] = spice_number(value, where)
        if "w" not in values or "l" not in values:
            raise SizingError(f"{where}: {fields[0]} has no w or l")
        block.devices.append(Device(block.name, fields[0], tuple(positional[:-1]), model,
                                    values["w"], values["l"], values, comment.strip(), number))
    if block is not None:
        raise SizingError(f"{path}: subcircuit {block.name} has no .ends")
    return blocks


def read_netlists(ip_dir=IP_DIR):
    blocks = {}
    paths = sorted(Path(ip_dir).glob("*.sp"))
    if not paths:
        raise SizingError(f"no netlists in {ip_dir}")
    for path in paths:
        blocks.update(read_netlist(path))
    for name in (*BLOCKS, "fossa_tick"):
        if name not in blocks:
            raise SizingError(f"subcircuit {name} is not in {ip_dir}")
    return blocks


def top_nets(blocks):
    # Map each block's ports to the top-level nets it connects to
    nets = {}
    for name, ports, model in blocks["fossa_tick"].instances:
        if model not in blocks:
            raise SizingError(f"fossa_tick: {name} instances unknown subcircuit {model}")
        if len(ports) != len(blocks[model].ports):
            raise SizingError(f"fossa_tick: {name} has {len(ports)} nets for {model}'s "
                              f"{len(blocks[model].ports)} ports")
        nets[model] = dict(zip(blocks[model].ports, ports))
    return nets


def wire_cap(blocks, net):
    return sum(value for (first, second), value in blocks["fossa_tick"].capacitors.items()
               if net in (first, second))


def gate_cap(device):
    return GATE_CAP_F_PER_UM2 * device.area


# Tables

class Tables:
    def __init__(self, folder):
        self.folder = Path(folder)
        rows = {}
        for name in REQUIRED_TABLES:
            try:
                rows[name] = tables.load(name, self.folder)
            except FileNotFoundError as exc:
                raise SizingError(f"table {name} is missing in {self.folder}: "
                                  "run python3 -m fossa.tables") from exc
            except tables.TableError as exc:
                raise SizingError(f"table {name} is garbled: {exc}") from exc
        self.leak_grid = self._grid(rows["leak_vgs"], ("vgs", "vds"))
        self.diode_grid = self._grid(rows["leak_diode"], ("v",))
        self.junctions = {(row["corner"], row["device"]): row for row in rows["junction"]}
        self.mims = rows["mim"]
        self.delays = rows["dls_delay"]
        self.vtcs = rows["dls_vtc"]
        for corner in CORNERS:
            if not any(key[0] == corner for key in self.leak_grid):
                raise SizingError(f"table leak_vgs has no rows at corner {corner}")

    @staticmethod
    def _grid(rows, axes):
        grids = {}
        for row in rows:
            key = (row["corner"], row["device"], round(row["w_um"], 4), round(row["l_um"], 4))
            point = tuple(round(row[axis], 6) for axis in axes)
            grids.setdefault(key, {})[point] = row["id_per_um"] * row["w_um"]
        return grids

    def geometries(self, corner, device):
        return sorted((key[2], key[3]) for key in self.leak_grid
                      if key[0] == corner and key[1] == device)

    def lengths(self, corner, device, w):
        return sorted(l for width, l in self.geometries(corner, device) if math.isclose(width, w))

    def widths(self, corner, device, l):
        return sorted(w for w, length in self.geometries(corner, device) if math.isclose(length, l))

    def _points(self, grid, corner, device, w, l, table):
        points = grid.get((corner, device, round(w, 4), round(l, 4)))
        if points is None:
            raise SizingError(f"table {table} holds no {device} W={w:g} L={l:g} at {corner}")
        return points

    def leak(self, corner, device, w, l, vgs, vds):
        # Device current in A, log-interpolated in vgs and vds. pfet values are
        # mirrored, so a positive vgs or vds always means towards on. Below the
        # lowest drain voltage the current falls as 1 - exp(-vds / (kT/q)).
        points = self._points(self.leak_grid, corner, device, w, l, "leak_vgs")
        gates = sorted({point[0] for point in points})
        drains = sorted({point[1] for point in points})
        scale = 1.0
        if vds < drains[0]:
            thermal = BOLTZMANN_PER_CHARGE * (TEMPERATURES[corner] + 273.15)
            scale = -math.expm1(-max(vds, 0.0) / thermal) / -math.expm1(-drains[0] / thermal)
            vds = drains[0]
        label = f"{device} W={w:g} L={l:g} at {corner}"
        total = 0.0
        for gate, gate_weight in self._weights(gates, vgs, f"{label}: vgs"):
            for drain, drain_weight in self._weights(drains, vds, f"{label}: vds"):
                current = points.get((gate, drain))
                if current is None or current <= 0:
                    raise SizingError(f"table leak_vgs: {label} has no usable point at "
                                      f"vgs={gate:g}, vds={drain:g}")
                total += gate_weight * drain_weight * math.log(current)
        return scale * math.exp(total)

    def diode(self, corner, device, w, l, v):
        # Gate-on-drain current in A; linear towards zero below the first point
        points = self._points(self.diode_grid, corner, device, w, l, "leak_diode")
        values = sorted(point[0] for point in points)
        if v <= values[0]:
            return points[(values[0],)] * max(v, 0.0) / values[0]
        total = 0.0
        for value, weight in self._weights(values, v, f"{device} diode at {corner}"):
            current = points[(value,)]
            if current <= 0:
                raise SizingError(f"table leak_diode: {device} at {corner} is not positive at {value:g} V")
            total += weight * math.log(current)
        return math.exp(total)

    @staticmethod
    def _weights(values, target, label):
        index = bisect_left(values, target - 1e-9)
        if index < len(values) and math.isclose(values[index], target, abs_tol=1e-9):
            return ((values[index], 1.0),)
        if index == 0 or index == len(values):
            raise SizingError(f"{label} {target:g} is outside the table "
                              f"({values[0]:g} to {values[-1]:g})")
        low, high = values[index - 1], values[index]
        fraction = (target - low) / (high - low)
        return ((low, 1 - fraction), (high, fraction))

    def junction(self, corner, device):
        row = self.junctions.get((corner, device))
        if row is None:
            raise SizingError(f"table junction has no {device} at {corner}")
        return row["per_um2"], row["per_um"]

    def mim(self, corner):
        # Area capacitance (F/um2) and edge growth (um) from two squares:
        # C = ca (side + dw)^2
        squares = sorted((row["w_um"], row["cap_f"]) for row in self.mims
                         if row["corner"] == corner and math.isclose(row["w_um"], row["l_um"]))
        if len(squares) < 2:
            raise SizingError(f"table mim needs two squares at {corner}")
        (small, small_cap), (large, large_cap) = squares[0], squares[-1]
        root = (math.sqrt(large_cap) - math.sqrt(small_cap)) / (large - small)
        return root * root, math.sqrt(small_cap) / root - small

    def delay(self, corner, stage, edge, load_f):
        points = sorted((row["load_ff"], row["delay_s"]) for row in self.delays
                        if row["corner"] == corner and row["stage"] == stage
                        and row["edge"] == edge)
        if len(points) < 2:
            raise SizingError(f"table dls_delay has fewer than two loads for {corner} {stage} {edge}")
        load_ff = load_f * 1e15
        loads = [point[0] for point in points]
        weights = self._weights(loads, load_ff, f"{corner} {stage} stage load (fF)")
        table = dict(points)
        return sum(weight * table[load] for load, weight in weights)

    def thresholds(self, corner, stage, vdd):
        # The slower of the two ramps, nearer the ramp node's own rate
        rows = [row for row in self.vtcs if row["corner"] == corner and row["stage"] == stage
                and math.isclose(row["vdd"], vdd)]
        if not rows:
            raise SizingError(f"table dls_vtc has no {stage} stage at {corner}, {vdd:g} V")
        row = max(rows, key=lambda row: row["ramp_s"])
        return row["v_rise_threshold"], row["v_fall_threshold"]

    def vtc_supplies(self, corner):
        return sorted({row["vdd"] for row in self.vtcs if row["corner"] == corner})


# Circuit figures

def off_current(tab, corner, device, vdd=None):
    vdd = vdd or SUPPLIES[corner]
    return tab.leak(corner, device.kind, device.w, device.l, 0.0, vdd)


def on_current(tab, corner, device, vds=None):
    vdd = SUPPLIES[corner]
    return tab.leak(corner, device.kind, device.w, device.l, vdd, vds if vds is not None else vdd / 2)


def per_um(tab, corner, kind, w, l, vgs=0.0, vds=None):
    return tab.leak(corner, kind, w, l, vgs, vds or SUPPLIES[corner]) / w


def dibl(tab, corner, kind, w, l):
    vdd = SUPPLIES[corner]
    return (math.log(tab.leak(corner, kind, w, l, 0.0, vdd))
            - math.log(tab.leak(corner, kind, w, l, 0.0, vdd / 2))) / (vdd / 2)


class Circuit:
    def __init__(self, blocks, tab):
        self.blocks = blocks
        self.tab = tab
        self.nets = top_nets(blocks)
        isrc = blocks["dls_isrc"].devices
        self.reference = [d for d in isrc if d.kind.startswith("nfet") and d.nodes[0] == "ref"]
        self.diodes = [d for d in isrc if d.kind.startswith("pfet") and d.nodes[:2] == ("ref", "ref")]
        self.outputs = [d for d in isrc if d.kind.startswith("pfet") and d.nodes[0] == "out"]
        if not (self.reference and self.diodes and self.outputs):
            raise SizingError("dls_isrc: no reference, diode or output devices found")
        self.bank = {d.name: d for d in blocks["ramp_bank"].devices}
        self.reset = {d.name: d for d in blocks["reset_sw"].devices}
        self.ramp_wire = wire_cap(blocks, "ramp")

    # current cell

    def reference_current(self, corner, vdd, v_diode, devices=None):
        return sum(self.tab.leak(corner, d.kind, d.w, d.l, 0.0, vdd - v_diode)
                   for d in (devices or self.reference))

    def diode_voltage(self, corner, vdd, reference=None, diodes=None):
        # Solve the diode bank's source-gate voltage against the reference
        diodes = diodes or self.diodes
        def excess(v):
            bank = sum(self.tab.diode(corner, d.kind, d.w, d.l, v) for d in diodes)
            return bank - self.reference_current(corner, vdd, v, reference)
        low, high = 0.0, tables.DIODE_STOP
        if excess(high) < 0:
            raise SizingError(f"{corner}: the diode bank needs over {high:g} V to carry the reference")
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if excess(middle) < 0 else (low, middle)
        return (low + high) / 2

    def cell_current(self, corner, vdd, v_ramp):
        v_diode = self.diode_voltage(corner, vdd)
        return sum(self.tab.leak(corner, d.kind, d.w, d.l, v_diode, vdd - v_ramp)
                   for d in self.outputs)

    # ramp node

    def units(self, code):
        return FIXED_UNITS + code

    def unit_cap(self, corner):
        ca, dw = self.tab.mim(corner)
        side = self.bank["xc0"].w
        return ca * (side + dw) ** 2

    def ramp_cap(self, corner, code=MID_CODE):
        return self.units(code) * self.unit_cap(corner) + self.ramp_wire

    def ramp_terminals(self):
        # Devices with a source or drain on the top-level ramp net
        found = []
        for block, ports in self.nets.items():
            local = {port for port, net in ports.items() if net == "ramp"}
            for device in self.blocks[block].devices:
                if device.model.endswith("cap_mim_m3_1"):
                    continue
                for index, terminal in ((0, "d"), (2, "s")):
                    if device.nodes[index] in local:
                        found.append((device, terminal))
        return found

    def junction_leak(self, corner):
        # Signed, into the ramp: pdiff in an nwell at vdd feeds it, ndiff drains it
        total = 0.0
        for device, terminal in self.ramp_terminals():
            area, perimeter = device.params.get(f"a{terminal}"), device.params.get(f"p{terminal}")
            if area is None or perimeter is None:
                raise SizingError(f"{device.block} {device.name} has no a{terminal} or p{terminal}")
            per_area, per_edge = self.tab.junction(corner, device.kind)
            current = per_area * area + per_edge * perimeter
            total += current if device.kind.startswith("pfet") else -current
        return total

    def switch_leak(self, corner, vdd, v_ramp, code=MID_CODE):
        # Signed, into the ramp: the top reset nfet from its lifted middle node,
        # the off trim switches and the parking nfets of the on bits out of it
        tab = self.tab
        top = self.reset["xtop"]
        current = tab.leak(corner, top.kind, top.w, top.l, -v_ramp, vdd - v_ramp)
        for bit in range(3):
            tg_n, tg_p = self.bank[f"xtg{bit}n"], self.bank[f"xtg{bit}p"]
            park = self.bank[f"xpark{bit}"]
            if code >> bit & 1:
                current -= tab.leak(corner, park.kind, park.w, park.l, 0.0, v_ramp)
            else:
                current -= tab.leak(corner, tg_n.kind, tg_n.w, tg_n.l, 0.0, v_ramp)
                current -= tab.leak(corner, tg_p.kind, tg_p.w, tg_p.l, v_ramp - vdd, v_ramp)
        return current

    # comparator

    def stage_loads(self):
        schmitt = {d.name: d for d in self.blocks["dls_schmitt"].devices}
        restorer = {d.name: d for d in self.blocks["restorer"].devices}
        first = wire_cap(self.blocks, "busy") + gate_cap(schmitt["xup2"]) + gate_cap(schmitt["xdown2"])
        second = wire_cap(self.blocks, "cmp") + sum(gate_cap(restorer[name])
                                                    for name in ("xpa1", "xpb1", "xna1", "xnb1"))
        return first, second

    def delays(self, corner):
        first, second = self.stage_loads()
        tab = self.tab
        rise_up = tab.delay(corner, "first", "fall", first) + tab.delay(corner, "second", "rise", second)
        high = tab.delay(corner, "first", "rise", first) + tab.delay(corner, "second", "fall", second)
        return rise_up, high

    def period(self, corner, vdd=None, code=MID_CODE, steps=64):
        vdd = vdd or SUPPLIES[corner]
        v_high, _ = self.tab.thresholds(corner, "first", vdd)
        capacitance = self.ramp_cap(corner, code)
        junctions = self.junction_leak(corner)
        v_diode = self.diode_voltage(corner, vdd)
        inverse = []
        for index in range(steps + 1):
            v = RESET_LEVEL_V + (v_high - RESET_LEVEL_V) * index / steps
            charge = sum(self.tab.leak(corner, d.kind, d.w, d.l, v_diode, vdd - v) for d in self.outputs)
            net = charge + self.switch_leak(corner, vdd, v, code) + junctions
            if net <= 0:
                raise SizingError(f"{corner}, {vdd:g} V: the ramp stalls at {v:.3f} V "
                                  f"(net current {net:.3g} A)")
            inverse.append(1 / net)
        step = (v_high - RESET_LEVEL_V) / steps
        ramp_time = capacitance * step * (sum(inverse) - (inverse[0] + inverse[-1]) / 2)
        # The delay table runs at the corner's own supply only
        rise_up, high = self.delays(corner)
        return ramp_time + rise_up + high, ramp_time, v_high


# Rules

@dataclass
class Rule:
    pattern: str
    kind: str
    w: float
    l: float
    reason: str
    count: int = None
    check: bool = None

    def matches(self, name):
        return re.fullmatch(self.pattern, name) is not None


def smallest(values, label):
    if not values:
        raise SizingError(f"no tabulated geometry for {label}")
    return min(values)


def amps(value):
    for scale, unit in ((1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA"), (1e-15, "fA")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:.3g} A"


def seconds(value):
    for scale, unit in ((1.0, "s"), (1e-3, "ms"), (1e-6, "us"), (1e-9, "ns")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value / 1e-12:.3g} ps"


def shortest_quiet(tab, kind, limit_per_um=QUIET_LEAK_PER_UM):
    # Shortest length of the 1 um sweep whose off current at tt stays under the limit
    for length in tab.lengths("tt", kind, tables.SWEEP_W_UM):
        if per_um(tab, "tt", kind, tables.SWEEP_W_UM, length) < limit_per_um:
            return length
    raise SizingError(f"no {kind} length leaks under {amps(limit_per_um)}/um at tt")


def lowest_leak_length(tab, kind, corner="tt"):
    lengths = tab.lengths(corner, kind, tables.SWEEP_W_UM)
    return min(lengths, key=lambda l: per_um(tab, corner, kind, tables.SWEEP_W_UM, l))


def logic_length(tab):
    common = set(tab.lengths("tt", "nfet_01v8", 0.42)) & set(tab.lengths("tt", "pfet_01v8", 0.42))
    return smallest(common, "logic length at W = 0.42")


def isrc_rules(circuit, tab, notes):
    vdd = SUPPLIES["tt"]
    lines = []

    # output length and width
    out_lengths = tab.lengths("tt", "pfet_01v8_lvt", tables.SWEEP_W_UM)
    slopes = {l: dibl(tab, "tt", "pfet_01v8_lvt", tables.SWEEP_W_UM, l) for l in out_lengths}
    out_l = next((l for l in out_lengths if slopes[l] < OUTPUT_DIBL_PER_V), None)
    if out_l is None:
        raise SizingError("no pfet_01v8_lvt length has a DIBL slope under "
                          f"{OUTPUT_DIBL_PER_V:g}/V")
    out_w = smallest(tab.widths("tt", "pfet_01v8_lvt", out_l), "pfet_01v8_lvt output")
    lines.append(f"pfet_01v8_lvt DIBL slope at tt (1/V): "
                 + ", ".join(f"L={l:g} {slopes[l]:.2f}" for l in out_lengths))

    # output count from the period at tt
    v_high, v_low = tab.thresholds("tt", "first", vdd)
    rise_up, high = circuit.delays("tt")
    total, ramp_time, _ = circuit.period("tt")
    per_output = [circuit.cell_current("tt", vdd, v) / len(circuit.outputs)
                  for v in (RESET_LEVEL_V, v_high / 2, v_high)]
    budget = PERIOD_S - rise_up - high
    count = max(1, round(len(circuit.outputs) * ramp_time / budget)) if budget > 0 else None
    lines.append(f"current per output at tt, 1.8 V: {amps(per_output[0])} at the reset level, "
                 f"{amps(per_output[1])} at {v_high / 2:.2f} V, {amps(per_output[2])} at VH "
                 f"{v_high:.3f} V")
    cap = circuit.ramp_cap("tt")
    slope = len(circuit.outputs) * per_output[0] / cap
    lines.append(f"ramp slope into {cap * 1e12:.3f} pF: {slope:.3g} V/s at the reset level, "
                 f"{len(circuit.outputs) * per_output[2] / cap:.3g} V/s at VH")
    lines.append(f"period at tt: ramp {seconds(ramp_time)} + tup {seconds(rise_up)} + thi "
                 f"{seconds(high)} = {seconds(total)} ({1 / total:.3g} Hz, target {1 / PERIOD_S:g} Hz)")
    if count is None:
        lines.append(f"tup + thi exceed the {seconds(PERIOD_S)} period: no output count meets it")
        count = len(circuit.outputs)
    else:
        lines.append(f"outputs for {seconds(PERIOD_S)}: {len(circuit.outputs)} x "
                     f"{seconds(ramp_time)} / {seconds(budget)} = {count}")
    area = count * out_w * out_l
    lines.append(f"output gate area {area:g} um2 (at least {MISMATCH_AREA_UM2:g} um2 for mismatch)")
    if area < MISMATCH_AREA_UM2:
        notes.append(f"dls_isrc: output gate area {area:g} um2 is under {MISMATCH_AREA_UM2:g} um2")

    # reference mix
    steep_l = tab.lengths("tt", "nfet_01v8_lvt", 0.42)[0]
    steep_w = 0.42
    steep = [d for d in circuit.reference if re.fullmatch(r"xsteep\d+", d.name)]
    flat_lengths = [l for l in tab.lengths("tt", "nfet_01v8_lvt", tables.SWEEP_W_UM)
                    if l > steep_l and dibl(tab, "tt", "nfet_01v8_lvt", tables.SWEEP_W_UM, l) < FLAT_DIBL_PER_V]
    flat_l = smallest(flat_lengths, "flat reference length")
    flat_count = sum(1 for d in circuit.reference if re.fullmatch(r"xflat\d+", d.name))
    target = 2 * math.log(2) / vdd
    choices = {}
    for w in tab.widths("tt", "nfet_01v8_lvt", flat_l):
        flat = [Device("dls_isrc", f"xflat{index}", (), "sky130_fd_pr__nfet_01v8_lvt", w, flat_l,
                       {}, "", 0) for index in range(flat_count)]
        high_current = circuit.reference_current("tt", vdd, 0.0, steep + flat)
        low_current = circuit.reference_current("tt", vdd / 2, 0.0, steep + flat)
        choices[w] = (math.log(high_current / low_current) / (vdd / 2), high_current)
    flat_w = min(choices, key=lambda w: abs(choices[w][0] - target))
    lines.append(f"reference slope against VDD at tt (target 2 ln 2 / VDD = {target:.2f}/V): "
                 + ", ".join(f"flat W={w:g} {slope_:.2f}/V ({amps(current)})"
                             for w, (slope_, current) in choices.items()))
    for corner in CORNERS:
        supply = SUPPLIES[corner]
        v_diode = circuit.diode_voltage(corner, supply)
        reference = circuit.reference_current(corner, supply, v_diode)
        output = circuit.cell_current(corner, supply, RESET_LEVEL_V)
        lines.append(f"{corner}, {supply:g} V: reference {amps(reference)}, diode bank at "
                     f"{v_diode * 1e3:.1f} mV, output {amps(output)} "
                     f"({output / reference:.2f} of the reference)")

    reasons = {
        "out": f"L from DIBL under {OUTPUT_DIBL_PER_V:g}/V, {count} sets {1 / PERIOD_S:g} Hz",
        "diode": "matches the outputs, 1 to 2 mirror",
        "steep": f"shortest L, DIBL {dibl(tab, 'tt', 'nfet_01v8_lvt', tables.SWEEP_W_UM, steep_l):.2f}/V",
        "flat": f"W sets the mix slope near {target:.2f}/V",
    }
    rules = [
        Rule(r"xout\d+", "pfet_01v8_lvt", out_w, out_l, reasons["out"], count),
        Rule(r"xdiode\d+", "pfet_01v8_lvt", out_w, out_l, reasons["diode"], 2 * count),
        Rule(r"xsteep\d+", "nfet_01v8_lvt", steep_w, steep_l, reasons["steep"]),
        Rule(r"xflat\d+", "nfet_01v8_lvt", flat_w, flat_l, reasons["flat"]),
    ]
    return rules, lines


def unit_side(tab, corner="tt"):
    # Side of the square MIM unit that gives UNIT_CAP_F, to 0.01 um
    ca, dw = tab.mim(corner)
    return round(math.sqrt(UNIT_CAP_F / ca) - dw, 2)


def bank_rules(circuit, tab, notes):
    lines = []
    ca, dw = tab.mim("tt")
    side = unit_side(tab)
    lines.append(f"MIM at tt: {ca * 1e15:.3f} fF/um2, edge growth {dw:.3f} um, so a "
                 f"{side:g} um square gives {ca * (side + dw) ** 2 * 1e15:.2f} fF")
    for corner in CORNERS:
        unit = circuit.unit_cap(corner)
        lines.append(f"{corner}: unit {unit * 1e15:.1f} fF, C(0) {circuit.ramp_cap(corner, 0) * 1e12:.3f} pF, "
                     f"C(4) {circuit.ramp_cap(corner, 4) * 1e12:.3f} pF, C(7) "
                     f"{circuit.ramp_cap(corner, 7) * 1e12:.3f} pF with {circuit.ramp_wire * 1e15:g} fF of wire")

    # switch lengths and widths
    n_l = lowest_leak_length(tab, "nfet_01v8")
    n_widths = tab.widths("ff", "nfet_01v8", n_l)
    v_high_ff, _ = tab.thresholds("ff", "first", SUPPLIES["ff"])
    leaks = {w: tab.leak("ff", "nfet_01v8", w, n_l, 0.0, v_high_ff) for w in n_widths}
    n_w = min(leaks, key=leaks.get)
    ichg_ff = circuit.cell_current("ff", SUPPLIES["ff"], v_high_ff)
    lines.append(f"nfet_01v8 off current at ff, Vds = VH {v_high_ff:.2f} V, L={n_l:g}: "
                 + ", ".join(f"W={w:g} {amps(current)}" for w, current in leaks.items())
                 + f" (ichg at VH {amps(ichg_ff)}, {TRIM_LEAK_SHARE:.0%} is {amps(TRIM_LEAK_SHARE * ichg_ff)})")
    p_lengths = tab.lengths("ff", "pfet_01v8", tables.SWEEP_W_UM)
    p_l = next((l for l in p_lengths
                if per_um(tab, "ff", "pfet_01v8", tables.SWEEP_W_UM, l) * 0.42 < TRIM_LEAK_SHARE * ichg_ff), None)
    if p_l is None:
        raise SizingError("no pfet_01v8 length meets the trim switch leakage share at ff")
    p_w = smallest(tab.widths("ff", "pfet_01v8", p_l), "trim pfet")
    lvt = tab.leak("ff", "pfet_01v8_lvt", 0.42, 0.35, v_high_ff - SUPPLIES["ff"], v_high_ff)
    std = tab.leak("ff", "pfet_01v8", p_w, p_l, v_high_ff - SUPPLIES["ff"], v_high_ff)
    lines.append(f"off trim pfet at ff, ramp at VH, gate at vdd: pfet_01v8 {p_w:g}/{p_l:g} "
                 f"{amps(std)}, pfet_01v8_lvt 0.42/0.35 {amps(lvt)}")
    total = 0.0
    for bit in range(3):
        tg_n, tg_p = circuit.bank[f"xtg{bit}n"], circuit.bank[f"xtg{bit}p"]
        total += tab.leak("ff", tg_n.kind, tg_n.w, tg_n.l, 0.0, v_high_ff)
        total += tab.leak("ff", tg_p.kind, tg_p.w, tg_p.l, v_high_ff - SUPPLIES["ff"], v_high_ff)
    lines.append(f"all three switches off at ff, ramp at VH: {amps(total)}, "
                 f"{total / ichg_ff:.2%} of ichg (target 3 %)")
    if total / ichg_ff > 3 * TRIM_LEAK_SHARE:
        notes.append(f"ramp_bank: off switches leak {total / ichg_ff:.1%} of ichg at ff")
    ss_on = tab.leak("ss", "nfet_01v8", n_w, n_l, SUPPLIES["ss"], 0.1) / 0.1
    lines.append(f"on trim nfet at ss, 1.4 V, Vds 0.1 V: {1 / ss_on / 1e3:.3g} kOhm")
    inverter_l = n_l
    rules = [
        Rule(r"xc\d+", "cap_mim_m3_1", side, side, f"{UNIT_CAP_F * 1e15:g} fF unit", FIXED_UNITS),
        Rule(r"xu\d+[a-z]?", "cap_mim_m3_1", side, side, "trim units, 1 + 2 + 4", 7),
        Rule(r"xtg\d+n", "nfet_01v8", n_w, n_l, f"lowest off current at ff, {amps(leaks[n_w])}"),
        Rule(r"xtg\d+p", "pfet_01v8", p_w, p_l, "shortest standard pfet under the leak share"),
        Rule(r"xpark\d+", "nfet_01v8", 0.42, n_l, "minimum, only holds the plate"),
        Rule(r"xinv\d+n", "nfet_01v8", 0.42, inverter_l, "static, L with the lowest off current"),
        Rule(r"xinv\d+p", "pfet_01v8", 0.42, inverter_l, "static, the nfet's length"),
    ]
    return rules, lines


def schmitt_rules(circuit, tab, notes):
    lines = []
    first, second = circuit.stage_loads()
    loads = {"1": first, "2": second}
    lines.append(f"loads: busy {first * 1e15:.1f} fF, cmp {second * 1e15:.1f} fF (wire and gate area)")
    for corner in CORNERS:
        supply = SUPPLIES[corner]
        v_high, v_low = tab.thresholds(corner, "first", supply)
        rise_up, high = circuit.delays(corner)
        total, _, _ = circuit.period(corner)
        share = (rise_up + high) / total
        lines.append(f"{corner}, {supply:g} V: VH {v_high:.3f} V ({v_high / supply:.0%} of VDD), "
                     f"VL {v_low * 1e3:.0f} mV, tup {seconds(rise_up)}, thi {seconds(high)}, "
                     f"{share:.1%} of the {seconds(total)} period (target {DELAY_SHARE:.0%})")
        if v_low - RESET_LEVEL_V < 0.1:
            notes.append(f"dls_schmitt: VL {v_low * 1e3:.0f} mV at {corner} is within 100 mV "
                         f"of the {RESET_LEVEL_V * 1e3:g} mV reset level")
        if share > DELAY_SHARE:
            notes.append(f"dls_schmitt: tup + thi are {share:.1%} of the period at {corner}")
    if any(v / SUPPLIES["tt"] > 0.6 for v in (tab.thresholds("tt", "first", SUPPLIES["tt"])[0],)):
        notes.append("dls_schmitt: VH is far above VDD/2 at tt, so the window is "
                     f"{tab.thresholds('tt', 'first', SUPPLIES['tt'])[0]:.2f} V rather than 0.9 V")

    # header width from the trip current
    head_l = tab.lengths("tt", "nfet_01v8_lvt", 0.42)[0]
    head_widths = tab.widths("tt", "nfet_01v8_lvt", head_l)
    heads = {}
    for stage, load in loads.items():
        need = TRIP_CURRENT_PER_F * load
        found = [w for w in head_widths if tab.leak("tt", "nfet_01v8_lvt", w, head_l, 0.0, SUPPLIES["tt"]) >= need]
        heads[stage] = smallest(found, f"header carrying {amps(need)}")
        lines.append(f"header {stage} at tt needs {amps(need)}: "
                     + ", ".join(f"W={w:g} {amps(tab.leak('tt', 'nfet_01v8_lvt', w, head_l, 0.0, SUPPLIES['tt']))}"
                                 for w in head_widths))
    up_l = shortest_quiet(tab, "pfet_01v8")
    down_lengths = tab.lengths("tt", "nfet_01v8_lvt", tables.SWEEP_W_UM)
    down_l = min(down_lengths, key=lambda l: dibl(tab, "tt", "nfet_01v8_lvt", tables.SWEEP_W_UM, l))
    lvt_p_l = tab.lengths("tt", "pfet_01v8_lvt", 0.42)[0]
    busy_wire = wire_cap(circuit.blocks, "busy")
    hold_l = next((l for l in tab.lengths("tt", "pfet_01v8", 0.42)
                   if GATE_CAP_F_PER_UM2 * 0.42 * l >= busy_wire), None)
    if hold_l is None:
        raise SizingError("no pfet_01v8 length at W = 0.42 gives the hold capacitance")
    lines.append(f"hold gate {GATE_CAP_F_PER_UM2 * 0.42 * hold_l * 1e15:.1f} fF against "
                 f"{busy_wire * 1e15:g} fF of busy wire")
    rules = [
        Rule(r"xhead1", "nfet_01v8_lvt", heads["1"], head_l, f"carries over {amps(TRIP_CURRENT_PER_F * first)} at tt"),
        Rule(r"xhead2", "nfet_01v8_lvt", heads["2"], head_l, f"carries over {amps(TRIP_CURRENT_PER_F * second)} at tt"),
        Rule(r"xup1", "pfet_01v8", 0.42, up_l, "shortest standard pfet under 1 pA/um"),
        Rule(r"xup2", "pfet_01v8_lvt", 0.42, lvt_p_l, "minimum lvt"),
        Rule(r"xdown\d", "nfet_01v8_lvt", 0.42, down_l, "lowest DIBL lvt length"),
        Rule(r"xfoot\d", "pfet_01v8_lvt", 0.42, lvt_p_l, "minimum lvt"),
        Rule(r"xhold1", "pfet_01v8", 0.42, hold_l, "gate cap at least the busy wire"),
    ]
    return rules, lines


def restorer_rules(circuit, tab, notes):
    lines = []
    devices = {d.name: d for d in circuit.blocks["restorer"].devices}
    vdd = SUPPLIES["tt"]

    # starvers
    top_l = tab.lengths("tt", "pfet_01v8_lvt", 0.42)[0]
    tops = {w: tab.leak("tt", "pfet_01v8_lvt", w, top_l, 0.0, vdd) for w in tab.widths("tt", "pfet_01v8_lvt", top_l)}
    top_w = max((w for w, current in tops.items() if current <= FRONT_CURRENT_A), default=None)
    if top_w is None:
        raise SizingError("no pfet_01v8_lvt starver width stays under the front current")
    bottoms = {l: tab.leak("tt", "nfet_05v0_nvt", 1.0, l, 0.0, vdd) for l in tab.lengths("tt", "nfet_05v0_nvt", 1.0)}
    bottom_l = min(bottoms, key=lambda l: abs(math.log(bottoms[l] / tops[top_w])))
    lines.append("starver at Vgs = 0, tt: pfet_01v8_lvt "
                 + ", ".join(f"W={w:g} {amps(current)}" for w, current in tops.items())
                 + "; nfet_05v0_nvt W=1 " + ", ".join(f"L={l:g} {amps(c)}" for l, c in bottoms.items())
                 + f" (front at most {amps(FRONT_CURRENT_A)})")
    for corner in CORNERS:
        lines.append(f"{corner}: starvers {amps(off_current(tab, corner, devices['xtop1']))} and "
                     f"{amps(off_current(tab, corner, devices['xbot1']))}")

    # second stage length from its crowbar: the larger over the input swing
    # of the smaller of the pull-up and pull-down currents, each device
    # taking a quarter of the supply
    second_l = None
    crowbars = {}
    for l in sorted(set(tab.lengths("tt", "nfet_01v8", 0.42)) & set(tab.lengths("tt", "pfet_01v8", 0.42))):
        crowbars[l] = max(min(tab.leak("tt", "nfet_01v8", 0.42, l, v, vdd / 4),
                              tab.leak("tt", "pfet_01v8", 0.42, l, vdd - v, vdd / 4))
                          for v in tables.grid(0.0, vdd, tables.VGS_STEP))
        if second_l is None and crowbars[l] <= CROWBAR_A:
            second_l = l
    lines.append("second stage crowbar at tt: "
                 + ", ".join(f"L={l:g} {amps(c)}" for l, c in crowbars.items()))
    if second_l is None:
        raise SizingError(f"no second-stage length keeps the crowbar under {amps(CROWBAR_A)}")

    # output pair from the tck edge at ss
    reset = {d.name: d for d in circuit.blocks["reset_sw"].devices}
    load = (wire_cap(circuit.blocks, "tck") + BUF2_INPUT_F + gate_cap(reset["xnorpb"])
            + gate_cap(reset["xnorna"]))
    ss = SUPPLIES["ss"]
    def edge(kind, w, l):
        return 0.8 * ss * load / tab.leak("ss", kind, w, l, ss, ss / 2)
    out_n = min((w for w in tab.widths("ss", "nfet_01v8", 0.15) if edge("nfet_01v8", w, 0.15) <= EDGE_S), default=None)
    out_p = min((w for w in tab.widths("ss", "pfet_01v8", up_length(tab)) if edge("pfet_01v8", w, up_length(tab)) <= EDGE_S),
                default=None)
    if out_n is None or out_p is None:
        raise SizingError(f"no tabulated output width gives a {seconds(EDGE_S)} edge at ss")
    lines.append(f"tck load {load * 1e15:.1f} fF; edge at ss from the netlist pair: rise "
                 f"{seconds(edge('pfet_01v8', devices['xoutp'].w, devices['xoutp'].l))}, fall "
                 f"{seconds(edge('nfet_01v8', devices['xoutn'].w, devices['xoutn'].l))} "
                 f"(target {seconds(EDGE_S)})")
    quiet = up_length(tab)
    rules = [
        Rule(r"xtop1", "pfet_01v8_lvt", top_w, top_l, f"widest under {amps(FRONT_CURRENT_A)}, {amps(tops[top_w])} at tt"),
        Rule(r"xbot1", "nfet_05v0_nvt", 1.0, bottom_l, f"native, {amps(bottoms[bottom_l])} at tt, near the pfet starver"),
        Rule(r"x(pa|pb|pf)1", "pfet_01v8", 0.42, quiet, "shortest standard pfet under 1 pA/um"),
        Rule(r"x(na|nb|nf)1", "nfet_01v8", 0.42, 0.15, "minimum"),
        Rule(r"x(pa|pb|pf)2", "pfet_01v8", 0.42, second_l, f"crowbar under {amps(CROWBAR_A)}"),
        Rule(r"x(na|nb|nf)2", "nfet_01v8", 0.42, second_l, f"crowbar under {amps(CROWBAR_A)}"),
        Rule(r"xbufp", "pfet_01v8", 0.42, quiet, "minimum quiet pfet"),
        Rule(r"xbufn", "nfet_01v8", 0.42, 0.15, "minimum"),
        Rule(r"xoutp", "pfet_01v8", out_p, quiet, f"tck edge under {seconds(EDGE_S)} at ss"),
        Rule(r"xoutn", "nfet_01v8", out_n, 0.15, f"tck edge under {seconds(EDGE_S)} at ss"),
    ]
    return rules, lines


def up_length(tab):
    return shortest_quiet(tab, "pfet_01v8")


def reset_rules(circuit, tab, notes):
    lines = []
    devices = circuit.reset
    switch_l = lowest_leak_length(tab, "nfet_01v8")
    ss = SUPPLIES["ss"]
    v_high_ss, _ = tab.thresholds("ss", "first", ss)
    full = circuit.ramp_cap("ss", 7)
    steps = math.log(v_high_ss / RESET_LEVEL_V)
    times = {}
    for w in tab.widths("ss", "nfet_01v8", switch_l):
        resistance = 2 * 0.1 / tab.leak("ss", "nfet_01v8", w, switch_l, ss, 0.1)
        times[w] = (resistance, resistance * full * steps)
    switch_w = min((w for w, (_, time_) in times.items() if time_ <= DISCHARGE_S), default=None)
    if switch_w is None:
        raise SizingError(f"no reset switch width empties C(7) in {seconds(DISCHARGE_S)} at ss")
    lines.append(f"stack at ss, 1.4 V, emptying C(7) {full * 1e12:.2f} pF from VH {v_high_ss:.2f} V "
                 f"to {RESET_LEVEL_V * 1e3:g} mV: "
                 + ", ".join(f"W={w:g} {r / 1e3:.3g} kOhm {seconds(t)}" for w, (r, t) in times.items()))
    ff = SUPPLIES["ff"]
    v_high_ff, _ = tab.thresholds("ff", "first", ff)
    top = devices["xtop"]
    for corner in CORNERS:
        supply = SUPPLIES[corner]
        v_high, _ = tab.thresholds(corner, "first", supply)
        inflow = tab.leak(corner, top.kind, top.w, top.l, -RESET_LEVEL_V, supply - RESET_LEVEL_V)
        at_high = tab.leak(corner, top.kind, top.w, top.l, -v_high, supply - v_high)
        ichg = circuit.cell_current(corner, supply, v_high)
        junction = circuit.junction_leak(corner)
        share = max(inflow, at_high) / ichg
        lines.append(f"{corner}: top switch into the ramp {amps(inflow)} at 0 V, {amps(at_high)} at VH; "
                     f"ramp junctions {amps(junction)}; ichg at VH {amps(ichg)}; "
                     f"switch share {share:.2%} (target {RESET_LEAK_SHARE:.0%})")
        if corner == "ff" and share > RESET_LEAK_SHARE:
            notes.append(f"reset_sw: top switch leaks {share:.1%} of ichg at {corner}")

    # latch and gate ratios
    logic_l = logic_length(tab)
    latch = on_current(tab, "ss", devices["xset"]) / on_current(tab, "ss", devices["xkeepp"])
    driver = on_current(tab, "ss", devices["xdrvn"]) / on_current(tab, "ss", devices["xdrvp"])
    keeper = on_current(tab, "ff", devices["xkeepp"]) / off_current(tab, "ff", devices["xset"])
    lines.append(f"latch at ss: set nfet {latch:.1f} x the keeper pfet; driver nfet {driver:.1f} x its pfet; "
                 f"keeper at ff {keeper:.3g} x the set nfet's off current")
    rst_load = (gate_cap(devices["xtop"]) + gate_cap(devices["xbot"]) + gate_cap(devices["xlift"])
                + wire_cap(circuit.blocks, "rst"))
    widths = tab.widths("ss", "pfet_01v8", logic_l)
    rise = {w: 0.8 * ss * rst_load / tab.leak("ss", "pfet_01v8", w, logic_l, ss, ss / 2) for w in widths}
    buffer_w = min((w for w, t in rise.items() if t <= RST_EDGE_S), default=None)
    if buffer_w is None:
        raise SizingError(f"no rst buffer width rises in {seconds(RST_EDGE_S)} at ss")
    lines.append(f"rst load {rst_load * 1e15:.1f} fF; rise at ss: "
                 + ", ".join(f"W={w:g} {seconds(t)}" for w, t in rise.items()))
    longest = max(tab.lengths("tt", "nfet_01v8", 0.42))

    def ratio_w(device, ok):
        return device.w if ok else float("nan")

    rules = [
        Rule(r"xtop|xbot", "nfet_01v8", switch_w, switch_l,
             f"lowest off current per um, empties C(7) in {seconds(times[switch_w][1])} at ss"),
        Rule(r"xlift", "pfet_01v8", 0.42, switch_l, "minimum, the switch length"),
        Rule(r"xset", "nfet_01v8", ratio_w(devices["xset"], latch >= LATCH_RATIO), logic_l,
             f"{latch:.1f} x the keeper pfet at ss", check=latch >= LATCH_RATIO),
        Rule(r"xkeepp", "pfet_01v8", 0.42, switch_l,
             f"{keeper:.2g} x the set off current at ff"),
        Rule(r"xdrvn", "nfet_01v8", ratio_w(devices["xdrvn"], driver >= DRIVER_RATIO), logic_l,
             f"{driver:.0f} x the driver pfet at ss", check=driver >= DRIVER_RATIO),
        Rule(r"xdrvp|xkeepn", "pfet_01v8|nfet_01v8", 0.42, longest, "longest, weakest at power-up"),
        Rule(r"xclr[ab]|xnor(pa|pb|na|nb)|xbufn", "pfet_01v8|nfet_01v8", 0.42, logic_l, "minimum logic"),
        Rule(r"xbufp", "pfet_01v8", buffer_w, logic_l, f"rst rise under {seconds(RST_EDGE_S)} at ss"),
    ]
    return rules, lines


RULE_BUILDERS = {
    "dls_isrc": isrc_rules,
    "ramp_bank": bank_rules,
    "dls_schmitt": schmitt_rules,
    "restorer": restorer_rules,
    "reset_sw": reset_rules,
}


# Comparison with the netlists

def compare(block, rules):
    # Return (rule, devices, differences) for each rule, and raise when a
    # device has no rule
    groups = {id(rule): [] for rule in rules}
    for device in block.devices:
        rule = next((rule for rule in rules if rule.matches(device.name)), None)
        if rule is None:
            raise SizingError(f"{block.name}: no sizing rule for {device.name}")
        groups[id(rule)].append(device)
    results = []
    for rule in rules:
        devices = groups[id(rule)]
        differences = []
        if not devices:
            differences.append(f"no device matches {rule.pattern}")
        if rule.count is not None and devices and len(devices) != rule.count:
            differences.append(f"{len(devices)} devices, sizing gives {rule.count}")
        for device in devices:
            if re.fullmatch(rule.kind, device.kind) is None:
                differences.append(f"{device.name} is {device.kind}, sizing gives {rule.kind}")
            if rule.check is False:
                differences.append(f"{device.name} fails its ratio: {rule.reason}")
                continue
            if not (math.isclose(device.w, rule.w, abs_tol=1e-6)
                    and math.isclose(device.l, rule.l, abs_tol=1e-6)):
                differences.append(f"{device.name} is W={device.w:g} L={device.l:g}, "
                                   f"sizing gives W={rule.w:g} L={rule.l:g}")
        results.append((rule, devices, differences))
    return results


def names(devices):
    if len(devices) <= 2:
        return ",".join(device.name for device in devices)
    return f"{devices[0].name}..{devices[-1].name}"


def report(tab, blocks, out=sys.stdout):
    circuit = Circuit(blocks, tab)
    notes, differences = [], []
    for name in BLOCKS:
        rules, lines = RULE_BUILDERS[name](circuit, tab, notes)
        print(f"{name}", file=out)
        for line in lines:
            print(f"  {line}", file=out)
        for rule, devices, found in compare(blocks[name], rules):
            if not devices:
                differences += [f"{name}: {text}" for text in found]
                continue
            first = devices[0]
            mark = "  DIFFERS" if found else ""
            print(f"  {names(devices):<16} {first.kind:<16} W={first.w:<5g} L={first.l:<5g} "
                  f"x{len(devices):<2} {rule.reason}{mark}", file=out)
            differences += [f"{name}: {text}" for text in found]
        print(file=out)

    print("Supply at tt (estimate from the tables)", file=out)
    base, _, _ = circuit.period("tt")
    for vdd in tab.vtc_supplies("tt"):
        period, _, v_high = circuit.period("tt", vdd)
        change = base / period - 1
        print(f"  {vdd:g} V: VH {v_high:.3f} V, {1 / period:.3g} Hz, "
              f"{change:+.1%} against 1.8 V", file=out)
        if abs(change) > SUPPLY_CHANGE:
            notes.append(f"supply: frequency moves {change:+.1%} at {vdd:g} V, "
                         f"beyond the specification's {SUPPLY_CHANGE:.0%}")
    print("Frequency at each corner, mid code (estimate from the tables)", file=out)
    for corner in CORNERS:
        period, _, _ = circuit.period(corner)
        print(f"  {corner}: {1 / period:.3g} Hz", file=out)
        if not FREQUENCY_RANGE_HZ[0] <= 1 / period <= FREQUENCY_RANGE_HZ[1]:
            notes.append(f"frequency: {1 / period:.3g} Hz at {corner} is outside the "
                         f"specification's {FREQUENCY_RANGE_HZ[0]:g} to {FREQUENCY_RANGE_HZ[1]:g} Hz")
    print(file=out)

    print("Notes", file=out)
    for note in notes or ["none"]:
        print(f"  {note}", file=out)
    print("Netlist sizes that differ from the sizing rules", file=out)
    for text in differences or ["none"]:
        print(f"  {text}", file=out)
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fossa.sizing",
                                     description="Print the device sizes of ip/*.sp with the "
                                                 "table figures behind them.")
    parser.add_argument("--tables", default="build/tables", help="folder of the CSV tables")
    parser.add_argument("--ip", default=str(IP_DIR), help="folder of the block netlists")
    parser.add_argument("--strict", action="store_true",
                        help="exit with status 2 when a netlist size differs from its rule")
    args = parser.parse_args(argv)
    try:
        tab = Tables(args.tables)
        blocks = read_netlists(args.ip)
        differences = report(tab, blocks)
    except SizingError as exc:
        print(f"sizing: FAILED: {exc}", file=sys.stderr, flush=True)
        return 1
    if differences and args.strict:
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
