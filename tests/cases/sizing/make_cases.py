# Synthetic cell tables
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from fossa.tables import COLUMNS  # noqa: E402

# A constant ramp current at each point, so the ramp time is C x VH / I
CURRENT_A = {"tt": 3e-12, "ss": 0.5e-12, "ff": 40e-12}
TEMP_FACTOR = {0.0: 0.25, 27.0: 1.0, 70.0: 6.0}
SUPPLY_FACTOR = {1.4: 0.98, 1.8: 1.0, 1.95: 1.01}
V_HIGH, V_LOW = 0.3, 0.2
C_RAMP_F = 1e-12
AREA_CAP_F_PER_UM2 = {"typical": 2e-15, "high": 2.3e-15, "low": 1.7e-15}
EDGE_GROWTH_UM = 0.15
# The comparator's currents are copies of the cell's, so they scale with it
SWITCH_MOVE, SWITCH_HOLD = 30.0, 1.5
LOW_RATIO_POINT = ("ff", 1.95, 70.0)
CANDIDATES = ("dls_isrc", "lvt_zero")


def current(process, vdd, temp, candidate="dls_isrc"):
    scale = 2.0 if candidate == "lvt_zero" and temp == 70.0 else 1.0
    return CURRENT_A[process] * TEMP_FACTOR[temp] * SUPPLY_FACTOR[vdd] * scale


def tables():
    rows = {name: [] for name in COLUMNS}
    for process in CURRENT_A:
        for vdd in SUPPLY_FACTOR:
            for temp in TEMP_FACTOR:
                for candidate in CANDIDATES:
                    value = current(process, vdd, temp, candidate)
                    rows["reference"].append([process, vdd, temp, candidate, 4 * value, -0.16, 0.55])
                    for step in range(7):
                        rows["cell"].append([process, vdd, temp, candidate, step * 0.1, value])
                for step in range(7):
                    rows["leak"].append([process, vdd, temp, "bank", step * 0.1, 0.0])
                rows["comparator"].append([process, vdd, temp, V_HIGH, V_LOW, C_RAMP_F])
                move = SWITCH_MOVE * current(process, vdd, temp)
                for stage, edge in (("first", "fall"), ("first", "rise"),
                                    ("second", "rise"), ("second", "fall")):
                    hold = SWITCH_HOLD * current(process, vdd, temp)
                    if (process, vdd, temp) == LOW_RATIO_POINT and edge == "fall":
                        hold = move / 4
                    rows["switching"].append([process, vdd, temp, stage, edge, move, hold])
    for corner, area in AREA_CAP_F_PER_UM2.items():
        for side in (5.0, 20.0):
            rows["mim"].append([corner, side, area * (side + EDGE_GROWTH_UM) ** 2])
    return rows


def write(folder, rows, skip=(), garble=None):
    folder.mkdir(parents=True, exist_ok=True)
    for name, table in rows.items():
        if name in skip:
            continue
        with open(folder / f"{name}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS[name])
            for index, row in enumerate(table):
                fields = [value if isinstance(value, str) else f"{value:.7g}" for value in row]
                if garble == name and index == 1:
                    fields[-1] = "nan?"
                writer.writerow(fields)


def write_cases(root):
    rows = tables()
    write(root / "complete", rows)
    write(root / "missing", rows, skip=("switching",))
    write(root / "garbled", rows, garble="comparator")


if __name__ == "__main__":
    write_cases(Path(__file__).resolve().parent)
    print("wrote tests/cases/sizing")
