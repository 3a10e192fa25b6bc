# Synthetic sizing tables
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from fossa.tables import COLUMNS  # noqa: E402

CORNERS = ("tt", "ss", "ff")
LEAK_AT_ZERO = {0.5: 2e-13, 1.0: 5e-14}
VGS = (0.0, 0.05)
VDS = (0.1, 0.9, 1.4, 1.8, 1.95)
DECADE_V = 0.1
DIBL_PER_V = 0.5
AREA_CAP_F_PER_UM2 = 2e-15
EDGE_GROWTH_UM = 0.15
DELAYS_S = {3: 1e-3, 10: 2e-3}


def leak(length, vgs, vds):
    return LEAK_AT_ZERO[length] * 10 ** (vgs / DECADE_V) * math.exp(DIBL_PER_V * vds)


def tables():
    rows = {name: [] for name in COLUMNS}
    for corner in CORNERS:
        for length in LEAK_AT_ZERO:
            for vgs in VGS:
                for vds in VDS:
                    rows["leak_vgs"].append([corner, "nfet_01v8", 1, length, vgs, vds,
                                             leak(length, vgs, vds)])
            rows["leak_vds"].append([corner, "nfet_01v8", 1, length, 0.1, leak(length, 0, 0.1)])
            rows["leak_diode"].append([corner, "nfet_01v8", 1, length, 0.005, 1e-15])
        rows["junction"].append([corner, "ndiff_psub", "nfet_01v8", 2e-15, 4e-16])
        for side in (5, 20):
            capacitance = AREA_CAP_F_PER_UM2 * (side + EDGE_GROWTH_UM) ** 2
            rows["mim"].append([corner, "typical", side, side, capacitance])
        for load, delay in DELAYS_S.items():
            rows["dls_delay"].append([corner, "first", load, "fall", delay, 1e-5, 1.8, 0, 5e-15])
        rows["dls_vtc"].append([corner, "first", 1.8, 1.5, 2.4, 1.6, 0.02, 1.8, 0])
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


def write_cases(folder):
    folder = Path(folder)
    rows = tables()
    write(folder / "complete", rows)
    write(folder / "missing", rows, skip=("leak_diode",))
    write(folder / "garbled", rows, garble="dls_delay")


if __name__ == "__main__":
    write_cases(Path(__file__).resolve().parent)
    print("sizing cases written")
