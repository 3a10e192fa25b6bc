# Device and gate tables

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[1]
LIMITS = REPO / "signoff" / "fossa_tick.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# Devices that ip/*.sp uses: kind, and the lengths swept at SWEEP_W_UM. The
# first length is the device's minimum.
DEVICES = {
    "nfet_01v8": ("n", (0.15, 0.5, 1.0, 2.0, 4.0)),
    "nfet_01v8_lvt": ("n", (0.15, 0.25, 0.5, 1.0, 2.0)),
    "pfet_01v8": ("p", (0.15, 0.35, 0.5, 1.0, 2.0, 4.0)),
    "pfet_01v8_lvt": ("p", (0.35, 0.5, 1.0, 2.0, 4.0)),
    "nfet_05v0_nvt": ("n", (0.9, 2.0, 4.0)),
}
SWEEP_W_UM = 1.0

# Each (device, W, L) that ip/*.sp uses is swept at its own width too,
# because the leakage per um of a narrow device differs several times from
# the 1 um figure (a 0.42/0.35 pfet_01v8 leaks about 40 times more per um).
NETLIST_GEOMETRIES = (
    ("nfet_01v8", 0.42, 0.15), ("nfet_01v8", 1.0, 0.15), ("nfet_01v8", 0.42, 0.5),
    ("nfet_01v8", 1.0, 0.5), ("nfet_01v8", 0.42, 1.0), ("nfet_01v8", 0.5, 1.0),
    ("nfet_01v8", 2.0, 1.0), ("nfet_01v8", 0.42, 4.0),
    ("nfet_01v8_lvt", 0.42, 0.15), ("nfet_01v8_lvt", 3.0, 0.15),
    ("nfet_01v8_lvt", 2.0, 0.25), ("nfet_01v8_lvt", 0.42, 0.5),
    ("pfet_01v8", 0.42, 0.35), ("pfet_01v8", 2.0, 0.35), ("pfet_01v8", 0.42, 0.5),
    ("pfet_01v8", 1.0, 0.5), ("pfet_01v8", 0.42, 1.0), ("pfet_01v8", 0.42, 4.0),
    ("pfet_01v8_lvt", 0.42, 0.35), ("pfet_01v8_lvt", 2.0, 0.35),
    ("pfet_01v8_lvt", 1.0, 2.0),
    ("nfet_05v0_nvt", 1.0, 2.0),
)

# The gate sweep reaches -2 V so that a gate held at one rail while the
# channel sits near the other (super-cutoff) stays inside the table, and the
# highest supply so that the on-resistance of a switch can be read from it.
VGS_START, VGS_STOP, VGS_STEP = -2.0, 1.95, 0.05
LEAK_VDS_LOW = 0.1
LEAK_VDS_COARSE_STEP = 0.25
VDS_STEP = 0.05
DIFFUSION_UM = 0.29
LOADS_FF = (3, 10)

# Diode-connected sweep: gate on drain, from DIODE_STEP to DIODE_STOP
DIODE_STOP, DIODE_STEP = 0.5, 0.005

# MIM squares (um) whose two capacitances give the area capacitance and the
# edge growth; lib sections that carry each cap corner
MIM_SIDES_UM = (5.0, 20.0)
MIM_SECTIONS = {"typical": "tt", "high": "hh", "low": "ll"}
VTC_TT_SUPPLIES = (1.4, 1.8, 1.95)

# Junction test diffusions (area um2, perimeter um): a square and a long stripe
JUNCTION_SHAPES = ((1.0e4, 400.0), (1.0e3, 4001.0))

# DLS edge windows in seconds (fall of out, rise of out) at the largest load
# Longer ss windows take steps so large that the picoamp nodes drift
DLS_WINDOWS = {"tt": (4.0, 40.0), "ss": (30.0, 120.0), "ff": (0.25, 4.0)}
DLS_STEPS_PER_WINDOW = 4000
SETTLE_TOLERANCE_V = 1e-3
INTERNAL_SETTLE_TOLERANCE_V = 5e-3

# DLS threshold ramp, seconds for 0 to VDD and back; a second copy runs the
# ramp four times faster
VTC_PERIODS = {"tt": 1.5, "ss": 30.0, "ff": 0.06}
VTC_RATE_FACTOR = 4
VTC_STEPS_PER_PERIOD = 4000

LOG_PROBLEMS = re.compile(
    r"error|no such|aborted|too small|singular|cannot|failed|not found|unknown|"
    r"no convergence|fatal",
    re.IGNORECASE,
)
# A failed stepping method is harmless when ngspice reports that a later
# method found the operating point
RECOVERED = (
    (re.compile(r"dynamic gmin stepping failed", re.IGNORECASE),
     re.compile(r"(true gmin|source) stepping completed", re.IGNORECASE)),
)
TEXT_COLUMNS = {"corner", "device", "edge", "junction", "stage", "cap_corner"}
TABLES = ("leak_vgs", "leak_vds", "leak_diode", "junction", "mim", "dls_delay", "dls_vtc")
COLUMNS = {
    "leak_vgs": ("corner", "device", "w_um", "l_um", "vgs", "vds", "id_per_um"),
    "leak_vds": ("corner", "device", "w_um", "l_um", "vds", "id_per_um"),
    "leak_diode": ("corner", "device", "w_um", "l_um", "v", "id_per_um"),
    "mim": ("corner", "cap_corner", "w_um", "l_um", "cap_f"),
    "junction": ("corner", "junction", "device", "per_um2", "per_um"),
    "dls_delay": ("corner", "stage", "load_ff", "edge", "delay_s", "transition_s",
                  "v_high", "v_low", "supply_charge_c"),
    "dls_vtc": ("corner", "stage", "vdd", "ramp_s", "rate_v_per_s", "v_rise_threshold",
                "v_fall_threshold", "v_high", "v_low"),
}


class TableError(ValueError):
    pass


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str = "typical"


@dataclass(frozen=True)
class Fet:
    device: str
    w: float
    l: float


# One DLS inverter as ip/dls_schmitt.sp draws it: header mnh and footer mpf
# with their bodies on their own sources, pull-up mpu, pull-down mnd, and in
# the first stage the power-up hold capacitor mhold from out to vdd.
DLS_DEFAULTS = {
    "mnh": Fet("nfet_01v8_lvt", 3.0, 0.15),
    "mpu": Fet("pfet_01v8", 0.42, 0.35),
    "mnd": Fet("nfet_01v8_lvt", 0.42, 0.5),
    "mpf": Fet("pfet_01v8_lvt", 0.42, 0.35),
    "mhold": Fet("pfet_01v8", 0.42, 1.0),
    "mpu_bulk": "y",
}

# The first stage compares the ramp (its thresholds set the ramp window); the
# second has an lvt pull-up on the vdd body and no hold capacitor.
DLS_STAGES = {
    "first": DLS_DEFAULTS,
    "second": dict(DLS_DEFAULTS, mpu=Fet("pfet_01v8_lvt", 0.42, 0.35), mpu_bulk="vdd",
                   mhold=None),
}


def log(message):
    print(f"tables: {message}", flush=True)


# Corners and model files

def locked_corners(path=LIMITS):
    if not Path(path).is_file():
        raise FileNotFoundError(f"corner file {path} is missing")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]),
                            float(entry["vdd"]), float(entry["temp"]),
                            str(entry.get("cap", "typical")))
        except (KeyError, TypeError, ValueError) as exc:
            raise TableError(f"{path}: bad [[corner]] entry {entry!r}") from exc
        if corner.cap not in MIM_SECTIONS:
            raise TableError(f"{path}: corner {corner.name} has unknown cap corner {corner.cap}")
        corners[corner.name] = corner
    for name in ("tt", "ss", "ff"):
        if name not in corners:
            raise TableError(f"{path}: corner {name} is not defined")
    return corners


def model_library(kit="sky130A", pdk_root=None):
    root = Path(pdk_root) if pdk_root else PDK_ROOT
    library = root / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    spinit = root / kit / "libs.tech" / "combined" / "spinit"
    for path in (library, spinit):
        if not path.is_file():
            raise FileNotFoundError(f"kit {kit}: {path} is missing")
    return library, spinit


def lengths_for(device):
    if device not in DEVICES:
        raise KeyError(f"unknown device {device}")
    return DEVICES[device][1]


def geometries():
    # The W = 1 um length sweep of each device, then the netlist sizes
    fets = [Fet(device, SWEEP_W_UM, length) for device in DEVICES for length in lengths_for(device)]
    for device, w, l in NETLIST_GEOMETRIES:
        if device not in DEVICES:
            raise KeyError(f"netlist geometry uses unknown device {device}")
        if Fet(device, w, l) not in fets:
            fets.append(Fet(device, w, l))
    return fets


def grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return [round(start + index * step, 6) for index in range(count)]


def vds_grid(vdd):
    return grid(VDS_STEP, math.floor(vdd / VDS_STEP + 1e-9) * VDS_STEP, VDS_STEP)


# Deck text

def diffusion(w):
    area = DIFFUSION_UM * w
    perimeter = 2 * (w + DIFFUSION_UM)
    return f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


def fet_line(name, drain, gate, source, bulk, fet, geometry=None):
    geometry = geometry or diffusion(fet.w)
    return (f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{fet.device} "
            f"w={fet.w:.6g} l={fet.l:.6g} {geometry}")


def deck_header(title, corner, library, options="", section=None):
    return [
        title,
        f".lib {library} {section or corner.process}",
        f".option gmin=1e-16 abstol=1e-16 chgtol=1e-18 {options}".rstrip(),
        f".temp {corner.temp:g}",
    ]


def control_block(lines):
    return [".control", "set num_threads=1", "set wr_singlescale",
            "set wr_vecnames", *lines, ".endc", ".end"]


def dls_inverter_subckt(name="fossa_dls_inv", mnh=None, mpu=None, mnd=None,
                        mpf=None, mhold=None, mpu_bulk=None):
    # Nodes as in ip/dls_schmitt.sp: y is the header source (top), x the
    # footer source (foot); mnh and mpf carry their bodies on y and x.
    mnh = mnh or DLS_DEFAULTS["mnh"]
    mpu = mpu or DLS_DEFAULTS["mpu"]
    mnd = mnd or DLS_DEFAULTS["mnd"]
    mpf = mpf or DLS_DEFAULTS["mpf"]
    mpu_bulk = mpu_bulk or DLS_DEFAULTS["mpu_bulk"]
    if mpu_bulk not in ("y", "vdd"):
        raise TableError(f"pull-up body must be on y or vdd, not {mpu_bulk}")
    lines = [
        f".subckt {name} in out vdd vss",
        fet_line("mnh", "vdd", "out", "y", "y", mnh),
        fet_line("mpu", "out", "in", "y", mpu_bulk, mpu),
        fet_line("mnd", "out", "in", "x", "vss", mnd),
        fet_line("mpf", "vss", "out", "x", "x", mpf),
    ]
    if mhold is not None:
        lines.append(fet_line("mhold", "vdd", "out", "vdd", "vdd", mhold))
    return lines + [".ends"]


def stage_subckts(stages):
    lines = []
    for stage, sizes in stages.items():
        lines += dls_inverter_subckt(f"fossa_dls_{stage}", **sizes)
    return lines


# ngspice runs

def run_ngspice(folder, lines, outputs, spinit):
    """Run one deck in a fresh folder and check its log and outputs.

    No wall-clock limit is set: every deck is bounded by its stop time and
    maximum step instead.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(spinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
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


def read_wrdata(path, count):
    # Read a wr_singlescale file: scale column first, then count vectors
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path}: no data rows")
    header = lines[0].split()
    if len(header) != count + 1:
        raise SimulationError(f"{path}: expected {count + 1} columns, header has {len(header)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != count + 1:
            raise SimulationError(f"{path}:{number}: expected {count + 1} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as exc:
            raise SimulationError(f"{path}:{number}: unparsed number") from exc
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-finite value")
    return data


# Channel leakage

def leak_devices():
    # Each device gets its own zero-volt source in series with its source pin
    # and the bulk goes straight to ground, so the drain and source junctions
    # and GIDL are kept out of the measured channel current.
    lines, probes = [], []
    for index, fet in enumerate(geometries()):
        tag = f"{fet.device}_{index}"
        kind = DEVICES[fet.device][0]
        if kind == "n":
            lines.append(fet_line(tag, "dn", "gn", f"s_{tag}", "0", fet))
            lines.append(f"vs_{tag} s_{tag} 0 0")
        else:
            lines.append(fet_line(tag, "dp", "gp", f"s_{tag}", "0", fet))
            lines.append(f"vs_{tag} 0 s_{tag} 0")
        probes.append((fet, f"i(vs_{tag})"))
    return lines, probes


def leak_vds_values(corner):
    # A low drain voltage, VDD / 2, every supply the corner's threshold deck
    # runs at, and a coarse grid between so that a mirror output can be read
    # over the whole ramp
    values = {LEAK_VDS_LOW, round(corner.vdd / 2, 6), round(corner.vdd, 6)}
    values |= {round(vdd, 6) for vdd in vtc_supplies(corner)}
    values |= set(grid(LEAK_VDS_LOW, max(vtc_supplies(corner)), LEAK_VDS_COARSE_STEP))
    return tuple(sorted(values))


def mirrored_drive(vgs, vds):
    # Drive pfet gates and drains at minus the nfet values so that a positive
    # sweep value always moves every device towards on
    return [
        f"vg gn 0 {vgs:.6g}",
        f"vd dn 0 {vds:.6g}",
        "eg gp 0 gn 0 -1",
        "ed dp 0 dn 0 -1",
    ]


def leak_vgs_rows(corner, library, spinit, work):
    devices, probes = leak_devices()
    vectors = " ".join(probe for _, probe in probes)
    vgs_values = grid(VGS_START, VGS_STOP, VGS_STEP)
    vds_values = leak_vds_values(corner)
    lines = deck_header(f"fossa leak_vgs {corner.name}", corner, library)
    lines += mirrored_drive(0.0, vds_values[0]) + devices
    control = []
    for index, vds in enumerate(vds_values):
        control += [f"alter vd dc = {vds:.6g}",
                    f"dc vg {VGS_START} {VGS_STOP + VGS_STEP / 10:.6g} {VGS_STEP}",
                    f"wrdata vgs_{index}.txt {vectors}"]
    outputs = [f"vgs_{index}.txt" for index in range(len(vds_values))]
    folder = run_ngspice(work / f"{corner.name}_leak_vgs", lines + control_block(control),
                         outputs, spinit)
    rows = []
    for index, vds in enumerate(vds_values):
        data = read_wrdata(folder / outputs[index], len(probes))
        check_scale(data[:, 0], vgs_values, folder / outputs[index])
        rows += per_um_rows(corner, probes, data, "vgs", vgs_values, vds=vds)
    return rows


def per_um_rows(corner, probes, data, swept, values, **fixed):
    """Table rows of each probed device's current per um of width."""
    rows = []
    for column, (fet, _) in enumerate(probes, start=1):
        for value, current in zip(values, data[:, column]):
            rows.append({"corner": corner.name, "device": fet.device, "w_um": fet.w,
                         "l_um": fet.l, swept: value, **fixed, "id_per_um": current / fet.w})
    return rows


def leak_vds_rows(corner, library, spinit, work):
    devices, probes = leak_devices()
    vectors = " ".join(probe for _, probe in probes)
    vds_values = vds_grid(max(vtc_supplies(corner)))
    lines = deck_header(f"fossa leak_vds {corner.name}", corner, library)
    lines += mirrored_drive(0.0, vds_values[-1]) + devices
    control = [f"dc vd {VDS_STEP} {vds_values[-1] + VDS_STEP / 10:.6g} {VDS_STEP}",
               f"wrdata vds.txt {vectors}"]
    folder = run_ngspice(work / f"{corner.name}_leak_vds", lines + control_block(control),
                         ["vds.txt"], spinit)
    data = read_wrdata(folder / "vds.txt", len(probes))
    check_scale(data[:, 0], vds_values, folder / "vds.txt")
    return per_um_rows(corner, probes, data, "vds", vds_values)


def leak_diode_rows(corner, library, spinit, work):
    # Gate on drain, as a mirror's input device sits; the source probe and
    # the grounded bulk are as in the other leakage decks
    lines, probes = [], []
    for index, fet in enumerate(geometries()):
        tag = f"{fet.device}_{index}"
        if DEVICES[fet.device][0] == "n":
            lines.append(fet_line(tag, "dn", "dn", f"s_{tag}", "0", fet))
            lines.append(f"vs_{tag} s_{tag} 0 0")
        else:
            lines.append(fet_line(tag, "dp", "dp", f"s_{tag}", "0", fet))
            lines.append(f"vs_{tag} 0 s_{tag} 0")
        probes.append((fet, f"i(vs_{tag})"))
    values = grid(DIODE_STEP, DIODE_STOP, DIODE_STEP)
    header = deck_header(f"fossa leak_diode {corner.name}", corner, library)
    header += [f"vd dn 0 {DIODE_STEP:.6g}", "ed dp 0 dn 0 -1"]
    control = [f"dc vd {DIODE_STEP:.6g} {DIODE_STOP + DIODE_STEP / 10:.6g} {DIODE_STEP:.6g}",
               f"wrdata diode.txt {' '.join(probe for _, probe in probes)}"]
    folder = run_ngspice(work / f"{corner.name}_leak_diode",
                         header + lines + control_block(control), ["diode.txt"], spinit)
    data = read_wrdata(folder / "diode.txt", len(probes))
    check_scale(data[:, 0], values, folder / "diode.txt")
    return per_um_rows(corner, probes, data, "v", values)


def check_scale(scale, expected, path):
    if len(scale) != len(expected) or not np.allclose(scale, expected, atol=1e-6):
        raise SimulationError(f"{path}: sweep points do not match the table grid")


# Junction leakage

def junction_rows(corner, library, spinit, work):
    # Drain and source sit at the same voltage and the gate at the source, so
    # the drain source carries only the drain junction current.
    lines = deck_header(f"fossa junction {corner.name}", corner, library)
    lines += [f"vdd vdd 0 {corner.vdd:.6g}"]
    probes = []
    for device, (kind, _) in DEVICES.items():
        for index, (area, perimeter) in enumerate(JUNCTION_SHAPES):
            tag = f"{device}_{index}"
            geometry = f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
            fet = Fet(device, 1.0, 1.0)
            if kind == "n":
                lines.append(fet_line(tag, f"d_{tag}", "vdd", "vdd", "0", fet, geometry))
                lines.append(f"vj_{tag} vdd d_{tag} 0")
            else:
                lines.append(fet_line(tag, f"d_{tag}", "0", "0", "vdd", fet, geometry))
                lines.append(f"vj_{tag} d_{tag} 0 0")
            probes.append(f"i(vj_{tag})")
    control = ["op", "let run = 1", f"wrdata junction.txt run {' '.join(probes)}"]
    folder = run_ngspice(work / f"{corner.name}_junction", lines + control_block(control),
                         ["junction.txt"], spinit)
    data = read_wrdata(folder / "junction.txt", len(probes) + 1)
    if data.shape[0] != 1:
        raise SimulationError(f"{folder}: expected one operating point")
    currents = data[0, 2:]
    shapes = np.array(JUNCTION_SHAPES)
    rows = []
    for index, (device, (kind, _)) in enumerate(DEVICES.items()):
        pair = currents[2 * index:2 * index + 2]
        if np.any(pair <= 0):
            raise SimulationError(f"{folder}: {device} junction current is not a reverse current")
        per_um2, per_um = np.linalg.solve(shapes, pair)
        rows.append({"corner": corner.name,
                     "junction": "ndiff_psub" if kind == "n" else "pdiff_nwell",
                     "device": device, "per_um2": per_um2, "per_um": per_um})
    return rows


# MIM capacitance

def mim_rows(corner, library, spinit, work):
    # Read C from the current of a 1 V, 1 kHz AC source on each square, with
    # the lib section that carries the corner's cap corner
    section = MIM_SECTIONS[corner.cap]
    lines = deck_header(f"fossa mim {corner.name}", corner, library, section=section)
    probes = []
    for index, side in enumerate(MIM_SIDES_UM):
        lines += [f"vc{index} top{index} 0 dc 0 ac 1",
                  f"xc{index} top{index} 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}"]
        probes.append(f"i(vc{index})")
    control = ["ac lin 1 1k 1k",
               f"wrdata mim.txt {' '.join(f'imag({probe})' for probe in probes)}"]
    folder = run_ngspice(work / f"{corner.name}_mim", lines + control_block(control),
                         ["mim.txt"], spinit)
    data = read_wrdata(folder / "mim.txt", len(probes))
    if data.shape[0] != 1:
        raise SimulationError(f"{folder}: expected one frequency point")
    rows = []
    for index, side in enumerate(MIM_SIDES_UM):
        capacitance = abs(data[0, 1 + index]) / (2 * math.pi * 1e3)
        if not 1e-16 < capacitance < 1e-11:
            raise SimulationError(f"{folder}: {side:g} um square reads {capacitance:.3g} F")
        rows.append({"corner": corner.name, "cap_corner": corner.cap, "w_um": side,
                     "l_um": side, "cap_f": capacitance})
    return rows


# DLS inverter delay

def dls_copies(stages):
    return [(stage, load) for stage in stages for load in LOADS_FF]


def dls_delay_deck(corner, library, windows, stages):
    fall_window, rise_window = windows
    pre = fall_window / 2
    rise_edge = pre
    fall_edge = pre + fall_window
    stop = fall_edge + rise_window
    step = min(fall_window, rise_window) / DLS_STEPS_PER_WINDOW
    vdd = corner.vdd

    # Gear integration is used because trapezoidal rings in the supply current
    # at the picoamp level once the nodes have settled.
    lines = deck_header(f"fossa dls_delay {corner.name}", corner, library, "method=gear")
    lines += stage_subckts(stages)
    vectors = []
    for index, (stage, load) in enumerate(dls_copies(stages)):
        lines += [
            f"vdd{index} vdd{index} 0 {vdd:.6g}",
            f"vin{index} src{index} 0 pwl(0 0 {rise_edge:.9g} 0 {rise_edge + 1e-6:.9g} {vdd:.6g} "
            f"{fall_edge:.9g} {vdd:.6g} {fall_edge + 1e-6:.9g} 0)",
            f"rin{index} src{index} in{index} 10k",
            f"xinv{index} in{index} out{index} vdd{index} 0 fossa_dls_{stage}",
            f"cload{index} out{index} 0 {load}f",
        ]
        vectors += [f"v(in{index})", f"v(out{index})", f"v(xinv{index}.x)",
                    f"v(xinv{index}.y)", f"i(vdd{index})"]
    control = [f"tran {step:.6g} {stop:.9g} 0 {step:.6g}",
               f"wrdata dls.txt {' '.join(vectors)}"]
    return lines + control_block(control), (rise_edge, fall_edge, stop), len(vectors)


def crossing(time_s, signal, level, start, direction):
    # Return the first time after start at which signal passes level going up
    # (direction +1) or down (direction -1), interpolated linearly
    index = np.searchsorted(time_s, start)
    values = direction * (signal[index:] - level)
    hits = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    if len(hits) == 0:
        return None
    k = index + hits[0]
    fraction = (level - signal[k]) / (signal[k + 1] - signal[k])
    return time_s[k] + fraction * (time_s[k + 1] - time_s[k])


def value_at(time_s, signal, when):
    return float(np.interp(when, time_s, signal))


def settle_problems(time_s, signals, start, end, label):
    problems = []
    for name, signal, tolerance in signals:
        drift = abs(value_at(time_s, signal, end) - value_at(time_s, signal, end - (end - start) / 4))
        if drift > tolerance:
            problems.append(f"{label} {name} still moves {drift * 1e3:.2f} mV over the last quarter")
    return problems


def edge_measures(time_s, vin, vout, supply, vdd, edge_time, end, v_high, v_low, edge):
    direction = 1 if edge == "rise" else -1
    swing = v_high - v_low
    t_in = crossing(time_s, vin, vdd / 2, edge_time, -direction)
    t_out = crossing(time_s, vout, v_low + 0.5 * swing, edge_time, direction)
    low_level, high_level = v_low + 0.2 * swing, v_low + 0.8 * swing
    first, second = (low_level, high_level) if edge == "rise" else (high_level, low_level)
    t_first = crossing(time_s, vout, first, edge_time, direction)
    t_second = crossing(time_s, vout, second, edge_time, direction)
    if None in (t_in, t_out, t_first, t_second):
        return None

    # Subtract the settled leakage of the new state to keep only the charge
    # that the edge itself draws
    mask = (time_s >= edge_time) & (time_s <= end)
    drawn = -supply[mask]
    tail = time_s[mask] >= end - (end - edge_time) / 20
    static = float(np.mean(drawn[tail]))
    charge = float(np.trapezoid(drawn - static, time_s[mask]))
    return t_out - t_in, abs(t_second - t_first), charge


def dls_delay_rows(corner, library, spinit, work, stages=None, attempts=2):
    stages = stages or DLS_STAGES
    windows = DLS_WINDOWS[corner.name] if corner.name in DLS_WINDOWS else DLS_WINDOWS["tt"]
    for attempt in range(attempts):
        lines, (rise_edge, fall_edge, stop), count = dls_delay_deck(corner, library, windows, stages)
        folder = run_ngspice(work / f"{corner.name}_dls_delay", lines, ["dls.txt"], spinit)
        data = read_wrdata(folder / "dls.txt", count)
        rows, problems = dls_delay_measure(corner, data, rise_edge, fall_edge, stop, stages)
        if not problems:
            return rows
        log(f"{corner.name} dls_delay: " + "; ".join(problems))
        if attempt + 1 < attempts:
            windows = tuple(4 * window for window in windows)
            log(f"{corner.name} dls_delay: retrying with windows {windows[0]:g} s and {windows[1]:g} s")
    raise SimulationError(f"{corner.name} dls_delay: the DLS inverter did not settle")


def dls_delay_measure(corner, data, rise_edge, fall_edge, stop, stages):
    time_s = data[:, 0]
    rows, problems = [], []
    for index, (stage, load) in enumerate(dls_copies(stages)):
        vin, vout, vx, vy, supply = (data[:, 1 + 5 * index + k] for k in range(5))
        label = f"{stage} stage {load} fF"
        nodes = lambda: [("out", vout, SETTLE_TOLERANCE_V),
                         ("x", vx, INTERNAL_SETTLE_TOLERANCE_V),
                         ("y", vy, INTERNAL_SETTLE_TOLERANCE_V)]
        problems += settle_problems(time_s, nodes(), 0.0, rise_edge, f"{label} before the first edge,")
        problems += settle_problems(time_s, nodes(), rise_edge, fall_edge, f"{label} after the output fall,")
        problems += settle_problems(time_s, nodes(), fall_edge, stop, f"{label} after the output rise,")
        v_start = value_at(time_s, vout, rise_edge)
        v_low = value_at(time_s, vout, fall_edge)
        v_high = value_at(time_s, vout, stop)
        if abs(v_high - v_start) > SETTLE_TOLERANCE_V:
            problems.append(f"{label} high level {v_high:.4f} V differs from {v_start:.4f} V before the edges")
        if v_high - v_low < 0.1 * corner.vdd:
            raise SimulationError(f"{corner.name} dls_delay {label}: the output does not switch "
                                  f"(high {v_high:.4f} V, low {v_low:.4f} V)")
        for edge, start, end in (("fall", rise_edge, fall_edge), ("rise", fall_edge, stop)):
            measures = edge_measures(time_s, vin, vout, supply, corner.vdd, start, end,
                                     v_high, v_low, edge)
            if measures is None:
                problems.append(f"{label} output {edge} has no complete crossing")
                continue
            delay, transition, charge = measures
            rows.append({"corner": corner.name, "stage": stage, "load_ff": load, "edge": edge,
                         "delay_s": delay, "transition_s": transition,
                         "v_high": v_high, "v_low": v_low, "supply_charge_c": charge})
    return rows, problems


# DLS inverter switching thresholds

def vtc_supplies(corner):
    return VTC_TT_SUPPLIES if corner.name == "tt" else (corner.vdd,)


def vtc_wave(span, vdd):
    # Hold at 0, rise over span / 2, hold at vdd, fall over span / 2, hold at
    # 0; each hold is a quarter span. Returns the pwl text and the start and end
    # of the rising and the falling segment.
    hold, ramp = span / 4, span / 2
    times = (0.0, hold, hold + ramp, 2 * hold + ramp, 2 * hold + 2 * ramp, 3 * hold + 2 * ramp)
    levels = (0.0, 0.0, vdd, vdd, 0.0, 0.0)
    text = " ".join(f"{time:.9g} {level:.6g}" for time, level in zip(times, levels))
    return f"pwl({text})", (times[1], times[2]), (times[3], times[4]), times[5]


def dls_vtc_deck(corner, library, period, stages):
    # Each stage and supply gets a copy at the full ramp period and one
    # VTC_RATE_FACTOR times faster, to show how far the ramp rate moves the
    # thresholds, plus two copies held at the input rails for the settled levels.
    supplies = vtc_supplies(corner)
    spans = (period, period / VTC_RATE_FACTOR)
    stop = vtc_wave(period, 1.0)[3]
    step = spans[1] / VTC_STEPS_PER_PERIOD
    lines = deck_header(f"fossa dls_vtc {corner.name}", corner, library, "method=gear")
    lines += stage_subckts(stages)
    vectors, copies, nodesets = [], [], []
    for index, vdd in enumerate(supplies):
        lines.append(f"vdd{index} vdd{index} 0 {vdd:.6g}")
        for stage in stages:
            tag = f"{stage}{index}"
            for rate, span in enumerate(spans):
                lines += [f"vin{tag}r{rate} in{tag}r{rate} 0 {vtc_wave(span, vdd)[0]}",
                          f"x{tag}r{rate} in{tag}r{rate} out{tag}r{rate} vdd{index} 0 "
                          f"fossa_dls_{stage}"]
                vectors += [f"v(in{tag}r{rate})", f"v(out{tag}r{rate})"]
                nodesets.append(f"v(out{tag}r{rate})={vdd:.6g}")
            lines += [f"xhigh{tag} 0 outhigh{tag} vdd{index} 0 fossa_dls_{stage}",
                      f"xlow{tag} vdd{index} outlow{tag} vdd{index} 0 fossa_dls_{stage}"]
            vectors += [f"v(outhigh{tag})", f"v(outlow{tag})"]
            nodesets += [f"v(outhigh{tag})={vdd:.6g}", f"v(outlow{tag})=0"]
            copies.append((stage, vdd))
    # Start from the settled output levels (uic): at ss the operating point
    # search ends on a half-switched state that then drifts for the whole run
    lines += [f".ic {' '.join(nodesets[start:start + 8])}" for start in range(0, len(nodesets), 8)]
    control = [f"tran {step:.6g} {stop:.9g} 0 {step:.6g} uic",
               f"wrdata vtc.txt {' '.join(vectors)}"]
    return lines + control_block(control), copies, spans, len(vectors)


def thresholds(time_s, vin, vout, span, mid):
    # Input levels at which the output crosses mid on the rising and on the
    # falling input segment; an output that crosses only in the hold after a
    # segment gives the rail the input stopped at.
    _, rising, falling, stop = vtc_wave(span, 1.0)
    t_fall = crossing(time_s, vout, mid, rising[0], -1)
    if t_fall is None or t_fall > falling[0]:
        return None
    t_rise = crossing(time_s, vout, mid, falling[0], 1)
    if t_rise is None or t_rise > stop:
        return None
    return value_at(time_s, vin, t_fall), value_at(time_s, vin, t_rise)


def dls_vtc_rows(corner, library, spinit, work, stages=None, period=None):
    stages = stages or DLS_STAGES
    period = period or VTC_PERIODS.get(corner.name, VTC_PERIODS["tt"])
    lines, copies, spans, count = dls_vtc_deck(corner, library, period, stages)
    folder = run_ngspice(work / f"{corner.name}_dls_vtc", lines, ["vtc.txt"], spinit)
    data = read_wrdata(folder / "vtc.txt", count)
    time_s = data[:, 0]
    rows = []
    columns = 2 * len(spans) + 2
    for index, (stage, vdd) in enumerate(copies):
        base = 1 + columns * index
        held = base + 2 * len(spans)
        label = f"{corner.name} dls_vtc {stage} stage {vdd:g} V"
        # The held copies start from their .ic levels: judge the second half
        late = time_s >= time_s[-1] / 2
        v_high, v_low = data[-1, held], data[-1, held + 1]
        drift = max(np.ptp(data[late, held]), np.ptp(data[late, held + 1]))
        if drift > SETTLE_TOLERANCE_V:
            raise SimulationError(f"{label}: held copies drift {drift * 1e3:.2f} mV")
        if v_high - v_low < 0.1 * vdd:
            raise SimulationError(f"{label}: the output does not switch "
                                  f"(high {v_high:.4f} V, low {v_low:.4f} V)")
        mid = (v_high + v_low) / 2
        found = []
        for rate, span in enumerate(spans):
            levels = thresholds(time_s, data[:, base + 2 * rate], data[:, base + 2 * rate + 1],
                                span, mid)
            if levels is None:
                raise SimulationError(f"{label}: the output does not cross {mid:.4f} V within "
                                      f"the {span:g} s ramp and the hold after it")
            found.append(levels)
            rows.append({"corner": corner.name, "stage": stage, "vdd": vdd, "ramp_s": span,
                         "rate_v_per_s": 2 * vdd / span, "v_rise_threshold": levels[0],
                         "v_fall_threshold": levels[1], "v_high": v_high, "v_low": v_low})
        shift = max(abs(found[0][0] - found[1][0]), abs(found[0][1] - found[1][1]))
        log(f"{label}: thresholds {found[0][0]:.4f} V up, {found[0][1]:.4f} V down, "
            f"{shift * 1e3:.1f} mV from the {VTC_RATE_FACTOR}x faster ramp")
    return rows


# CSV output and reader

def format_value(value):
    if isinstance(value, str):
        return value
    return f"{value:.7g}"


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


def load(table_name, build_dir="build/tables"):
    name = table_name[:-4] if table_name.endswith(".csv") else table_name
    path = Path(build_dir) / f"{name}.csv"
    if not path.is_file():
        raise FileNotFoundError(f"table {path} is missing; run python3 -m fossa.tables")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if not header or any(not column.strip() for column in header):
            raise TableError(f"{path}: missing or empty header")
        if name in COLUMNS and tuple(header) != COLUMNS[name]:
            raise TableError(f"{path}: header {header} does not match {list(COLUMNS[name])}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(header):
                raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            row = {}
            for column, field in zip(header, fields):
                if column in TEXT_COLUMNS:
                    if not field.strip():
                        raise TableError(f"{path}:{number}: empty {column}")
                    row[column] = field.strip()
                    continue
                try:
                    value = float(field)
                except ValueError as exc:
                    raise TableError(f"{path}:{number}: {column} is not a number: {field!r}") from exc
                if not math.isfinite(value):
                    raise TableError(f"{path}:{number}: {column} is not finite")
                row[column] = value
            rows.append(row)
    if not rows:
        raise TableError(f"{path}: no data rows")
    return rows


def bracket(values, target, label):
    values = sorted(values)
    for value in values:
        if math.isclose(value, target, rel_tol=0, abs_tol=1e-9):
            return value, value, 0.0
    if target < values[0] or target > values[-1]:
        raise ValueError(f"{label} {target:g} is outside the table ({values[0]:g} to {values[-1]:g})")
    for low, high in zip(values, values[1:]):
        if low < target < high:
            return low, high, (target - low) / (high - low)
    raise ValueError(f"{label} {target:g} cannot be bracketed")


def interpolate_leak(rows, corner, device, l_um, vgs, vds, w_um=SWEEP_W_UM):
    # Interpolate ln(current) linearly in vgs and vds and in ln(L), so an
    # exponential subthreshold curve is reproduced exactly between points.
    # The width must be one the table holds: narrow-width effects do not scale.
    table = {}
    for row in rows:
        if (row.get("corner") == corner and row.get("device") == device and "vgs" in row
                and math.isclose(row["w_um"], w_um, rel_tol=0, abs_tol=1e-9)):
            table[(row["l_um"], round(row["vgs"], 6), round(row["vds"], 6))] = row["id_per_um"]
    if not table:
        raise ValueError(f"no leak_vgs rows for {device} W={w_um:g} at corner {corner}")
    lengths = sorted({key[0] for key in table})
    gates = sorted({key[1] for key in table})
    drains = sorted({key[2] for key in table})
    l_pair = bracket(lengths, l_um, "l_um")
    g_pair = bracket(gates, vgs, "vgs")
    d_pair = bracket(drains, vds, "vds")
    if l_pair[0] != l_pair[1]:
        l_pair = (l_pair[0], l_pair[1],
                  math.log(l_um / l_pair[0]) / math.log(l_pair[1] / l_pair[0]))
    total = 0.0
    for length, l_weight in ((l_pair[0], 1 - l_pair[2]), (l_pair[1], l_pair[2])):
        for gate, g_weight in ((g_pair[0], 1 - g_pair[2]), (g_pair[1], g_pair[2])):
            for drain, d_weight in ((d_pair[0], 1 - d_pair[2]), (d_pair[1], d_pair[2])):
                weight = l_weight * g_weight * d_weight
                if weight == 0:
                    continue
                current = table.get((length, gate, drain))
                if current is None:
                    raise ValueError(f"{device} {corner}: no point at L={length:g} vgs={gate:g} vds={drain:g}")
                if current <= 0:
                    raise ValueError(f"{device} {corner}: current {current:g} A at L={length:g} "
                                     f"vgs={gate:g} vds={drain:g} cannot be log-interpolated")
                total += weight * math.log(current)
    return math.exp(total)


def dibl_slope(rows, corner, device, l_um, vdd, vgs=0.0, w_um=SWEEP_W_UM):
    # d ln(I)/d Vds between VDD / 2 and VDD
    high, low = round(vdd, 6), round(vdd / 2, 6)
    return (math.log(interpolate_leak(rows, corner, device, l_um, vgs, high, w_um))
            - math.log(interpolate_leak(rows, corner, device, l_um, vgs, low, w_um))) / (high - low)


# Summary of figures

def summary(build_dir="build/tables"):
    lines = []
    leak = load("leak_vgs", build_dir)
    supplies = {name: corner.vdd for name, corner in locked_corners().items()}
    corners = [name for name in ("tt", "ss", "ff") if any(row["corner"] == name for row in leak)]
    lines.append(f"Ioff per um at Vgs = 0, Vds = VDD, W = {SWEEP_W_UM:g} um (A/um)")
    for device in DEVICES:
        for length in lengths_for(device):
            figures = [f"{name} {interpolate_leak(leak, name, device, length, 0.0, supplies[name]):.3g}"
                       for name in corners]
            lines.append(f"  {device} L={length:g}: " + ", ".join(figures))
    lines.append("DIBL slope d ln(I)/d Vds at Vgs = 0 between VDD/2 and VDD (1/V)")
    for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        for length in lengths_for(device):
            figures = [f"{name} {dibl_slope(leak, name, device, length, supplies[name]):.3f}"
                       for name in corners]
            lines.append(f"  {device} L={length:g}: " + ", ".join(figures))
    lines.append("Junction reverse current at VDD")
    for row in load("junction", build_dir):
        lines.append(f"  {row['corner']} {row['device']} ({row['junction']}): "
                     f"{row['per_um2']:.3g} A/um2, {row['per_um']:.3g} A/um")
    lines.append("MIM capacitance")
    for row in load("mim", build_dir):
        lines.append(f"  {row['corner']} cap {row['cap_corner']} {row['w_um']:g} x {row['l_um']:g} um: "
                     f"{row['cap_f'] * 1e15:.2f} fF")
    lines.append("DLS inverter edges (delay, 20-80% transition, supply charge)")
    for row in load("dls_delay", build_dir):
        lines.append(f"  {row['corner']} {row['stage']} {row['load_ff']:g} fF {row['edge']}: "
                     f"{row['delay_s']:.4g} s, {row['transition_s']:.4g} s, "
                     f"{row['supply_charge_c']:.3g} C (high {row['v_high']:.3f} V, low {row['v_low']:.3f} V)")
    lines.append("DLS inverter thresholds (input rising, input falling)")
    for row in load("dls_vtc", build_dir):
        lines.append(f"  {row['corner']} {row['stage']} {row['vdd']:g} V, ramp {row['ramp_s']:g} s "
                     f"({row['rate_v_per_s']:.3g} V/s): {row['v_rise_threshold']:.3f} V, "
                     f"{row['v_fall_threshold']:.3f} V (out {row['v_low']:.3f} to {row['v_high']:.3f} V)")
    return "\n".join(lines)


# Command line

BUILDERS = {
    "dls_delay": dls_delay_rows,
    "dls_vtc": dls_vtc_rows,
    "leak_vgs": leak_vgs_rows,
    "leak_vds": leak_vds_rows,
    "leak_diode": leak_diode_rows,
    "junction": junction_rows,
    "mim": mim_rows,
}


def check_levels(delay_rows, vtc_rows, corners):
    # Compare the settled levels of the two DLS decks at each corner's own supply
    for corner in corners:
        for stage in DLS_STAGES:
            delay = [row for row in delay_rows
                     if row["corner"] == corner.name and row["stage"] == stage]
            vtc = [row for row in vtc_rows
                   if row["corner"] == corner.name and row["stage"] == stage
                   and math.isclose(row["vdd"], corner.vdd)]
            if not delay or not vtc:
                raise SimulationError(f"{corner.name} {stage} stage: no rows to compare the "
                                      "settled levels of the delay and threshold decks")
            for key in ("v_high", "v_low"):
                gap = abs(delay[0][key] - vtc[0][key])
                if gap > 5 * SETTLE_TOLERANCE_V:
                    raise SimulationError(f"{corner.name} {stage} stage: {key} differs by "
                                          f"{gap * 1e3:.1f} mV between the delay and threshold decks")


def build(out_dir, corner_names, jobs, work_dir, kit="sky130A"):
    corners = locked_corners()
    for name in corner_names:
        if name not in corners:
            raise TableError(f"unknown corner {name}")
    library, spinit = model_library(kit)
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    tasks = [(kind, corners[name]) for kind in BUILDERS for name in corner_names]

    def run(task):
        kind, corner = task
        started = time.monotonic()
        log(f"{corner.name} {kind}: started")
        rows = BUILDERS[kind](corner, library, spinit, work_dir)
        log(f"{corner.name} {kind}: {len(rows)} rows in {time.monotonic() - started:.1f} s")
        return task, rows

    # Cancel the queued decks on the first failure rather than run them all
    results = {kind: [] for kind in BUILDERS}
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        for (kind, corner), rows in pool.map(run, tasks):
            results[kind].append((corner.name, rows))
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    order = {name: index for index, name in enumerate(corner_names)}
    tables = {kind: [row for _, rows in sorted(parts, key=lambda part: order[part[0]])
                     for row in rows]
              for kind, parts in results.items()}
    check_levels(tables["dls_delay"], tables["dls_vtc"], [corners[name] for name in corner_names])
    for kind in TABLES:
        path = write_table(kind, tables[kind], out_dir)
        log(f"wrote {path} ({len(tables[kind])} rows)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fossa.tables",
                                     description="Write the SKY130 device and DLS gate tables.")
    parser.add_argument("--out", default="build/tables", help="folder for the CSV tables")
    parser.add_argument("--corner", action="extend", nargs="+", choices=("tt", "ss", "ff"),
                        help="corners to run (default: all three)")
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs (at most 2)")
    parser.add_argument("--work", default=None,
                        help="folder for the ngspice decks and logs (default: OUT/work)")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 2:
        parser.error("--jobs must be 1 or 2")
    corner_names = list(dict.fromkeys(args.corner or ["tt", "ss", "ff"]))
    work_dir = args.work or str(Path(args.out) / "work")
    started = time.monotonic()
    try:
        build(args.out, corner_names, args.jobs, work_dir)
        print(summary(args.out), flush=True)
    except (SimulationError, TableError, FileNotFoundError) as exc:
        print(f"tables: FAILED: {exc}", file=sys.stderr, flush=True)
        return 1
    log(f"done in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
