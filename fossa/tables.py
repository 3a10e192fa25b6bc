# Cell and device tables

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fossa.netlist import IP_DIR, read_netlist

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = "sky130A/libs.tech/combined"

# Every process at both supply ends and the nominal supply, at both
# temperature ends and 27 C, then the skewed processes at nominal
PROCESSES = ("tt", "ss", "ff")
SUPPLIES = (1.4, 1.8, 1.95)
TEMPERATURES = (0.0, 27.0, 70.0)
SKEWED = ("sf", "fs")
CAP_CORNERS = ("typical", "high", "low")

RAMP_STOP_V, RAMP_STEP_V = 0.6, 0.01
CAP_PROBE_V = 0.15
SWEEP_STEP_V = 0.001
MIM_SIDES_UM = (5.0, 20.0)
OPTIONS = "gmin=1e-16 abstol=1e-16 chgtol=1e-18 reltol=1e-4"

# Candidate current cells, each copied into the ramp by the same 8:3 mirror
# of pfet_01v8 units. The first is ip/dls_isrc.sp itself.
UNIT = "w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58"
SETTERS = {
    "native_zero": ["xset bias vss vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 "
                    "ad=0.29 as=0.29 pd=2.58 ps=2.58"],
    "lvt_stack": ["xset bias vss nbias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 "
                  "ad=0.29 as=0.29 pd=2.58 ps=2.58",
                  "xfoot nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 "
                  "ad=0.29 as=0.29 pd=2.58 ps=2.58"],
    "lvt_zero": ["xset bias vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 "
                 "ad=0.29 as=0.29 pd=2.58 ps=2.58"],
}
CANDIDATES = ("dls_isrc", *SETTERS, "pfet_lvt_zero")

# Switching probes: the stage output that is split into its pull-up and
# pull-down sides, the level of each other node, and which side starts the
# move. "vh" and "v0" stand for the comparator's rising threshold and 0 V.
STAGES = (
    ("first", "fall", "busy", {"in": "vh", "cmp": "vdd"}, "down"),
    ("first", "rise", "busy", {"in": "v0", "cmp": "vdd"}, "up"),
    ("second", "rise", "cmp", {"busy": "v0"}, "up"),
    ("second", "fall", "cmp", {"busy": "vdd"}, "down"),
)

# Off devices with a terminal on the ramp, as the top level wires them at
# mid code (100): the trim switches of bits 0 and 1, the parking device of
# bit 2 and the top reset device under its lifted middle node
RAMP_LEAKERS = ("trim", "park", "reset")

COLUMNS = {
    "cell": ("process", "vdd", "temp", "candidate", "v_ramp", "i_out"),
    "reference": ("process", "vdd", "temp", "candidate", "i_ref", "v_set", "v_diode"),
    "comparator": ("process", "vdd", "temp", "v_high", "v_low", "c_ramp_f"),
    "leak": ("process", "vdd", "temp", "device", "v_ramp", "i_into_ramp"),
    "switching": ("process", "vdd", "temp", "stage", "edge", "i_move", "i_hold"),
    "mim": ("cap_corner", "side_um", "cap_f"),
}
TEXT_COLUMNS = {"process", "candidate", "device", "stage", "edge", "cap_corner"}
TABLES = tuple(COLUMNS)

LOG_PROBLEMS = re.compile(r"error|no such|aborted|too small|singular|cannot|failed|not found|"
                          r"unknown|no convergence|fatal", re.IGNORECASE)


# A failed stepping method is harmless when ngspice reports that a later
# method found the operating point
RECOVERED = (
    (re.compile(r"dynamic gmin stepping failed", re.IGNORECASE),
     re.compile(r"(true gmin|source) stepping completed", re.IGNORECASE)),
)


class TableError(ValueError):
    pass


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    process: str
    vdd: float
    temp: float

    @property
    def name(self):
        return f"{self.process}_{self.vdd:g}V_{self.temp:g}C"


def points():
    grid = [Point(process, vdd, temp) for process in PROCESSES
            for vdd in SUPPLIES for temp in TEMPERATURES]
    return grid + [Point(process, 1.8, 27.0) for process in SKEWED]


def log(message):
    print(f"tables: {message}", flush=True)


# Deck text

def model_lines(process, cap_corner="typical"):
    root = PDK_ROOT / COMBINED
    if not root.is_dir():
        raise FileNotFoundError(f"{root} is missing")
    parameter = {"typical": "nom", "high": "high", "low": "low"}[cap_corner]
    rescap = {"typical": "res_typical__cap_typical", "high": "res_high__cap_high",
              "low": "res_low__cap_low"}[cap_corner]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{parameter}.spice",
             f"continuous/parameters_cap_{parameter}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_diodes.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        path = root / name
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing")
        lines.append(f".include {path}")
    return lines


def deck_header(title, process, vdd, temp, cap_corner="typical"):
    return [f"* {title}", *model_lines(process, cap_corner), f".option {OPTIONS}",
            f".temp {temp:g}", f".param vdd={vdd:g}"]


def control_block(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            *lines, ".endc", ".end"]


def include(cell):
    path = IP_DIR / f"{cell}.sp"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    return f".include {path}"


def candidate_subckt(name):
    # The mirror and ramp copy of ip/dls_isrc.sp around another current setter
    if name in SETTERS:
        lines = [f".subckt {name} vdd vss out bias nbias", *SETTERS[name]]
        lines += [f"xdiode{k} bias bias vdd vdd sky130_fd_pr__pfet_01v8 {UNIT}" for k in range(8)]
        lines += [f"xout{k} out bias vdd vdd sky130_fd_pr__pfet_01v8 {UNIT}" for k in range(3)]
        if "nbias" not in " ".join(SETTERS[name]):
            lines.append("rtie nbias vss 1")
        return lines + [f".ends {name}"]
    if name == "pfet_lvt_zero":
        # The first cut's output: lvt pfets at Vgs = 0 straight into the ramp
        lines = [f".subckt {name} vdd vss out bias nbias",
                 *[f"xout{k} out vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 "
                   f"ad=0.29 as=0.29 pd=2.58 ps=2.58" for k in range(4)],
                 "rbias bias vdd 1", "rtie nbias vss 1"]
        return lines + [f".ends {name}"]
    raise TableError(f"unknown candidate {name}")


def split_subckt(cell, output, new_name):
    """The cell with its output split: pfet channels on OUTPUT_up, nfet
    channels on OUTPUT_down, gates left on OUTPUT."""
    block = read_netlist(IP_DIR / f"{cell}.sp")[cell]
    lines = [f".subckt {new_name} {' '.join(block.ports)} {output}_up {output}_down"]
    for device in block.devices:
        nodes = list(device.nodes)
        side = "up" if device.kind.startswith("pfet") else "down"
        for index in (0, 2):
            if nodes[index] == output:
                nodes[index] = f"{output}_{side}"
        lines.append(f"{device.name} {' '.join(nodes)} {device.model} {device.text}")
    return lines + [f".ends {new_name}"]


# ngspice runs

def run_ngspice(folder, lines, outputs):
    """Run one deck in a fresh folder and check its log and outputs.

    No wall-clock limit is set: every deck is a DC run.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as exc:
        raise SimulationError("ngspice is not on PATH") from exc
    (folder / "deck.log").write_text(result.stdout)
    problems = log_problems(result.stdout)
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or f"exit status {result.returncode}"
        raise SimulationError(f"{folder}: ngspice failed: {detail}")
    for name in outputs:
        if not (folder / name).is_file():
            raise SimulationError(f"{folder}: ngspice wrote no {name}")
    return folder


def log_problems(text):
    problems = []
    for line in text.splitlines():
        if not LOG_PROBLEMS.search(line):
            continue
        if any(failure.search(line) and recovery.search(text) for failure, recovery in RECOVERED):
            continue
        problems.append(line.strip())
    return problems


def read_columns(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path}: no data rows")
    header = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as exc:
        raise SimulationError(f"{path}: unparsed number") from exc
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path}: rows do not match the header {header}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-finite value")
    return {name: data[:, index] for index, name in enumerate(header)}


def first_crossing(x, y, level, direction):
    above = y >= level
    index = np.flatnonzero(~above[:-1] & above[1:]) if direction == "rise" else \
        np.flatnonzero(above[:-1] & ~above[1:])
    if len(index) == 0:
        return None
    k = index[0]
    return float(x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


# Point deck

def point_deck(point):
    """Ramp current of every candidate, thresholds and off leakage."""
    lines = deck_header(f"fossa tables {point.name}", point.process, point.vdd, point.temp)
    lines += [include(cell) for cell in ("dls_isrc", "ramp_bank", "reset_sw")]
    for name in CANDIDATES[1:]:
        lines += candidate_subckt(name)
    lines += ["vsup vdd 0 {vdd}", "vramp ramp 0 0"]

    # candidates into the swept ramp, each through its own ammeter
    for index, name in enumerate(CANDIDATES):
        lines += [f"vout{index} ramp out{index} 0",
                  f"vref{index} vdd top{index} 0",
                  f"x{index} top{index} 0 out{index} bias{index} nbias{index} {name}"]

    # off devices on the ramp at mid code, each through its own ammeter
    lines += ["vtrim ramp rtrim 0", "xbank vdd 0 rtrim 0 0 vdd ramp_bank",
              "vreset ramp rreset 0", "xreset vdd 0 vdd 0 0 rreset rst reset_sw"]

    probes = [f"i(vout{k})" for k in range(len(CANDIDATES))] + ["i(vtrim)", "i(vreset)"]
    control = [
        "op",
        *[f"let iref{k} = -i(vref{k}) - i(vout{k})" for k in range(len(CANDIDATES))],
        *[f"let vset{k} = v(nbias{k})" for k in range(len(CANDIDATES))],
        *[f"let vdiode{k} = v(vdd) - v(bias{k})" for k in range(len(CANDIDATES))],
        "wrdata reference.txt " + " ".join(f"iref{k} vset{k} vdiode{k}"
                                           for k in range(len(CANDIDATES))),
        f"dc vramp 0 {RAMP_STOP_V:g} {RAMP_STEP_V:g}",
        "wrdata ramp.txt " + " ".join(probes),
    ]
    return lines + control_block(control)


def threshold_deck(point):
    """The ramp node as the top level wires it: thresholds and capacitance.

    The comparator sits alone with the cell and the bank, because in a
    larger deck the operating point can start the sweep with cmp half way
    up. The reset switch's few fF of junction on the ramp are left out.
    """
    lines = deck_header(f"fossa thresholds {point.name}", point.process, point.vdd, point.temp)
    lines += [include(cell) for cell in ("dls_isrc", "dls_schmitt", "ramp_bank")]
    lines += ["vsup vdd 0 {vdd}", f"vramp ramp 0 dc {CAP_PROBE_V:g} ac 1",
              "xsource vdd 0 ramp bias nbias dls_isrc",
              "xbank vdd 0 ramp 0 0 vdd ramp_bank",
              "xcompare vdd 0 bias nbias ramp busy cmp dls_schmitt",
              ".nodeset v(busy)={vdd} v(cmp)=0"]
    control = [
        "op", "ac lin 1 1k 1k", "let cramp = abs(imag(i(vramp))) / (2 * pi * 1k)",
        "wrdata cap.txt cramp", "destroy all",
        f"dc vramp 0 {RAMP_STOP_V:g} {SWEEP_STEP_V:g}", "wrdata up.txt v(busy)", "destroy all",
        f"dc vramp {RAMP_STOP_V:g} 0 -{SWEEP_STEP_V:g}", "wrdata down.txt v(busy)",
    ]
    return lines + control_block(control)


def point_rows(point, work):
    folder = run_ngspice(work / point.name, point_deck(point), ["reference.txt", "ramp.txt"])
    key = {"process": point.process, "vdd": point.vdd, "temp": point.temp}
    rows = {name: [] for name in ("cell", "reference", "comparator", "leak")}

    reference = read_columns(folder / "reference.txt")
    ramp = read_columns(folder / "ramp.txt")
    voltage = ramp[next(iter(ramp))]
    for index, name in enumerate(CANDIDATES):
        rows["reference"].append({**key, "candidate": name,
                                  "i_ref": float(reference[f"iref{index}"][0]),
                                  "v_set": -float(reference[f"vset{index}"][0]),
                                  "v_diode": float(reference[f"vdiode{index}"][0])})
        for v, current in zip(voltage, ramp[f"i(vout{index})"]):
            rows["cell"].append({**key, "candidate": name, "v_ramp": float(v),
                                 "i_out": -float(current)})
    for device, probe in (("bank", "i(vtrim)"), ("reset", "i(vreset)")):
        for v, current in zip(voltage, ramp[probe]):
            rows["leak"].append({**key, "device": device, "v_ramp": float(v),
                                 "i_into_ramp": -float(current)})

    # thresholds where busy crosses half the supply
    folder = run_ngspice(work / f"{point.name}_thresholds", threshold_deck(point),
                         ["cap.txt", "up.txt", "down.txt"])
    capacitance = float(read_columns(folder / "cap.txt")["cramp"][0])
    up, down = read_columns(folder / "up.txt"), read_columns(folder / "down.txt")
    v_high = first_crossing(up["v-sweep"], up["v(busy)"], point.vdd / 2, "fall")
    v_low = first_crossing(down["v-sweep"][::-1], down["v(busy)"][::-1], point.vdd / 2, "fall")
    if v_high is None or v_low is None:
        raise SimulationError(f"{folder}: busy does not switch in both directions")
    rows["comparator"].append({**key, "v_high": v_high, "v_low": v_low, "c_ramp_f": capacitance})
    return rows


# Switching probes

def switching_deck(point, v_high):
    lines = deck_header(f"fossa switching {point.name}", point.process, point.vdd, point.temp)
    lines += [include("dls_isrc"), *split_subckt("dls_schmitt", "busy", "probe_busy"),
              *split_subckt("dls_schmitt", "cmp", "probe_cmp")]
    lines += ["vsup vdd 0 {vdd}", "xsource vdd 0 ramp bias nbias dls_isrc", "vramp ramp 0 0"]
    levels = {"vh": v_high, "v0": 0.0, "vdd": point.vdd}
    control = ["op"]
    for index, (stage, edge, output, drives, _) in enumerate(STAGES):
        cell = "probe_busy" if output == "busy" else "probe_cmp"
        nodes = {"in": f"in{index}", "busy": f"busy{index}", "cmp": f"cmp{index}"}
        ports = ["vdd", "0", "bias", "nbias", nodes["in"], nodes["busy"], nodes["cmp"],
                 f"up{index}", f"down{index}"]
        lines.append(f"x{index} {' '.join(ports)} {cell}")
        for node, level in drives.items():
            lines.append(f"v{node}{index} {nodes[node]} 0 {levels[level]:.6g}")
        half = point.vdd / 2
        lines += [f"vmid{index} {nodes[output]} 0 {half:.6g}",
                  f"vup{index} up{index} 0 {half:.6g}", f"vdown{index} down{index} 0 {half:.6g}"]
        control += [f"let up{index} = i(vup{index})", f"let down{index} = -i(vdown{index})"]
    for node in ("in", "busy", "cmp"):
        for index, (_, _, output, drives, _) in enumerate(STAGES):
            if node != output and node not in drives:
                lines.append(f"r{node}{index} {node}{index} 0 1e15")
    control.append("wrdata switching.txt " + " ".join(
        f"up{k} down{k}" for k in range(len(STAGES))))
    return lines + control_block(control)


def switching_rows(point, v_high, work):
    folder = run_ngspice(work / f"{point.name}_switching", switching_deck(point, v_high),
                         ["switching.txt"])
    data = read_columns(folder / "switching.txt")
    rows = []
    for index, (stage, edge, _, _, mover) in enumerate(STAGES):
        up, down = abs(float(data[f"up{index}"][0])), abs(float(data[f"down{index}"][0]))
        move, hold = (up, down) if mover == "up" else (down, up)
        rows.append({"process": point.process, "vdd": point.vdd, "temp": point.temp,
                     "stage": stage, "edge": edge, "i_move": move, "i_hold": hold})
    return rows


# MIM capacitance

def mim_rows(cap_corner, work):
    lines = deck_header(f"fossa mim {cap_corner}", "tt", 1.8, 27.0, cap_corner)
    probes = []
    for index, side in enumerate(MIM_SIDES_UM):
        lines += [f"vc{index} top{index} 0 dc 0 ac 1",
                  f"xc{index} top{index} 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}"]
        probes.append(f"i(vc{index})")
    control = ["ac lin 1 1k 1k", "wrdata mim.txt " + " ".join(f"imag({p})" for p in probes)]
    folder = run_ngspice(work / f"mim_{cap_corner}", lines + control_block(control), ["mim.txt"])
    data = read_columns(folder / "mim.txt")
    rows = []
    for index, side in enumerate(MIM_SIDES_UM):
        capacitance = abs(float(data[f"imag(i(vc{index}))"][0])) / (2 * math.pi * 1e3)
        if not 1e-16 < capacitance < 1e-11:
            raise SimulationError(f"{folder}: {side:g} um square reads {capacitance:.3g} F")
        rows.append({"cap_corner": cap_corner, "side_um": side, "cap_f": capacitance})
    return rows


# Table files

def format_value(value):
    return value if isinstance(value, str) else f"{value:.7g}"


def write_table(name, rows, out_dir):
    columns = COLUMNS[name]
    for row in rows:
        for column in columns:
            value = row[column]
            if not isinstance(value, str) and not math.isfinite(value):
                raise SimulationError(f"{name}: non-finite {column} in {row}")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{name}.csv"
    temporary = path.with_suffix(".csv.part")
    with open(temporary, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([format_value(row[column]) for column in columns])
    temporary.replace(path)
    return path


def load(name, folder):
    path = Path(folder) / f"{name}.csv"
    if not path.is_file():
        raise TableError(f"{name} is missing ({path}); run python3 -m fossa.tables")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if tuple(header or ()) != COLUMNS[name]:
            raise TableError(f"{name} is garbled: header {header}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(header):
                raise TableError(f"{name} is garbled: line {number} has {len(fields)} fields")
            row = {}
            for column, field in zip(header, fields):
                if column in TEXT_COLUMNS:
                    if not field.strip():
                        raise TableError(f"{name} is garbled: empty {column} on line {number}")
                    row[column] = field.strip()
                    continue
                try:
                    value = float(field)
                except ValueError:
                    raise TableError(f"{name} is garbled: {column} {field!r} "
                                     f"on line {number}") from None
                if not math.isfinite(value):
                    raise TableError(f"{name} is garbled: {column} is not finite on line {number}")
                row[column] = value
            rows.append(row)
    if not rows:
        raise TableError(f"{name} is garbled: no data rows")
    return rows


def build(out_dir, jobs, work_dir):
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    grid = points()

    def run(point):
        started = time.monotonic()
        rows = point_rows(point, work_dir)
        v_high = rows["comparator"][0]["v_high"]
        rows["switching"] = switching_rows(point, v_high, work_dir)
        log(f"{point.name}: VH {v_high:.3f} V in {time.monotonic() - started:.1f} s")
        return rows

    tables = {name: [] for name in TABLES}
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        for rows in pool.map(run, grid):
            for name, part in rows.items():
                tables[name] += part
        for rows in pool.map(lambda corner: mim_rows(corner, work_dir), CAP_CORNERS):
            tables["mim"] += rows
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    for name in TABLES:
        path = write_table(name, tables[name], out_dir)
        log(f"wrote {path} ({len(tables[name])} rows)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fossa.tables",
                                     description="Write the cell and device tables.")
    parser.add_argument("--out", default="build/tables", help="folder for the CSV tables")
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs")
    parser.add_argument("--work", default=None, help="folder for the decks and logs")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    started = time.monotonic()
    try:
        build(args.out, args.jobs, args.work or str(Path(args.out) / "work"))
    except (SimulationError, TableError, FileNotFoundError) as exc:
        print(f"tables: FAILED: {exc}", file=sys.stderr, flush=True)
        return 1
    log(f"done in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
