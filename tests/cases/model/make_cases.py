# Synthetic parameter files and loop records for the model tests
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tests.cases.casefiles import wrdata_text, write_files  # noqa: E402

# A constant 10 pA into 1 pF from V0 = 10 mV to VH = 310 mV takes exactly
# 30 ms. tup and thi add 1 ms and 2 ms, so T = 33 ms at the corner. The
# current doubles for every 0.4 V and every 70 C, its logarithm linear in
# both, and the delays scale with it.
CURRENT, CRAMP, V0, VH, VL, TUP, THI = 10e-12, 1e-12, 0.01, 0.31, 0.15, 1e-3, 2e-3
CORNER_VDD, CORNER_TEMP = 1.8, 35.0
LEVELS, TEMPS = [1.4, 1.6, 1.8, 2.0], [0.0, 35.0, 70.0]
RAMP_V = [0.0, 0.2, 0.4, 0.6]
LEAK_V = [0.0, 0.3, 0.6]


def current_at(vdd, temp):
    return CURRENT * 2.0 ** ((vdd - CORNER_VDD) / 0.4 + (temp - CORNER_TEMP) / 70.0)


def point(vdd, temp, code=4, cramp=CRAMP):
    return {"vdd": vdd, "temp": temp, "code": code, "vh": VH, "vl": VL, "cramp": cramp,
            "ramp_v": RAMP_V, "ichg": [current_at(vdd, temp)] * len(RAMP_V),
            "leak_v": LEAK_V, "ileak": [0.0] * len(LEAK_V)}


def parameters():
    points = [point(vdd, temp) for vdd in LEVELS for temp in TEMPS]
    # codes step Cramp by 10 % of its code 4 value
    points += [point(CORNER_VDD, CORNER_TEMP, code, CRAMP * (6 + code) / 10.0)
               for code in range(8) if code != 4]
    return {"corner": "tt", "vdd": CORNER_VDD, "temp": CORNER_TEMP,
            "delays": {"v0": V0, "tup": TUP, "thi": THI, "vdd": CORNER_VDD, "temp": CORNER_TEMP},
            "levels": LEVELS, "temps": TEMPS, "points": points, "noise_pct": 0.05}


# Loop record: the ramp rises at 10 V/s from V0 after each tck fall, tck rises
# 1 ms after the VH crossing and stays high 2 ms, at 1.8 V.
LOOP_VDD, LOOP_PERIOD = 1.8, 33e-3
LOOP_START = 5e-3


def loop_record(swap=False):
    """Breakpoints of ramp and tck, sampled on a 0.25 ms grid and at every corner."""
    ramp_time = (VH - V0) / (CURRENT / CRAMP)
    edge = 10e-6
    corners_ramp, corners_tck = [(0.0, 0.0), (LOOP_START, V0)], [(0.0, 0.0)]
    for cycle in range(5):
        start = LOOP_START + cycle * LOOP_PERIOD
        rise = start + ramp_time + TUP
        fall = rise + THI
        corners_ramp += [(rise, V0 + CURRENT / CRAMP * (ramp_time + TUP)), (rise + edge, V0),
                         (start + LOOP_PERIOD, V0)]
        corners_tck += [(rise - edge, 0.0), (rise + edge, LOOP_VDD), (fall - edge, LOOP_VDD),
                        (fall + edge, 0.0)]
    end = LOOP_START + 5 * LOOP_PERIOD
    breaks = [moment for moment, _ in corners_ramp + corners_tck]
    time = np.unique(np.round(np.concatenate([np.arange(0.0, end, 0.25e-3), breaks]), 9))
    ramp = np.interp(time, *zip(*corners_ramp))
    tck = np.interp(time, *zip(*corners_tck))
    if swap:
        tck = LOOP_VDD - tck
    return wrdata_text([("time", time), ("v(ramp)", ramp), ("v(tck)", tck), ("v(busy)", LOOP_VDD - tck)])


# Probe sweep, written by the tests into their own scratch folder, so that no
# simulator output format is committed. The input rises at 0.01 V/s from 0.2 V, and busy falls
# linearly from 1.8 V to 0.9 V at 0.3 V, so it passes 80 % of 1.8 V at
# 0.24 V with a gain of -9. The tripped copy jumps from 1.5 V to the rail
# between 0.23 and 0.24 V.
PROBE_VDD, PROBE_AT, PROBE_GAIN = 1.8, 0.24, -9.0


def probe_raw(trip=False, cut=False):
    levels = np.round(np.arange(0.2, 0.3001, 0.0005), 5)
    busy = 1.8 + PROBE_GAIN * (levels - 0.2)
    compare = 0.01 + 0.0 * levels
    if trip:
        tripped = levels >= 0.24 - 1e-9
        busy = np.where(tripped, 0.001, np.minimum(busy, 1.5))
        compare = np.where(tripped, 1.8, compare)
    vectors = {"time": (levels - 0.2) / 0.01, "v(probe)": levels, "v(pbusy)": busy, "v(pcmp)": compare,
               "v(xprobe.mid)": 2 * levels, "v(target)": 1.44 + 0.0 * levels}
    lines = ["Title: * probe sweep", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(vectors)}", f"No. Points: {len(levels)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
              for index, name in enumerate(vectors)]
    lines.append("Values:")
    for point in range(len(levels)):
        for index, values in enumerate(vectors.values()):
            lines.append(f"{point if index == 0 else ''}\t{values[point]:.15e}")
    if cut:
        lines = lines[:-7]
    return "\n".join(lines) + "\n"


def write_cases(root):
    text = json.dumps(parameters(), indent=1) + "\n"
    swapped = parameters()
    for entry in swapped["points"]:
        entry["vh"], entry["vl"] = entry["vl"], entry["vh"]
    write_files({
        "good.json": text,
        "truncated.json": text[: len(text) // 2],
        "garbled.json": text.replace('"cramp": 1e-12', '"cramp": "1e-12 F"', 1),
        "swapped.json": json.dumps(swapped, indent=1) + "\n",
        "loop/loop.dat": loop_record(),
        "loop_swapped/loop.dat": loop_record(swap=True),
    }, root)


if __name__ == "__main__":
    write_cases(Path(__file__).resolve().parent)
