# Synthetic extractions for the routing tests
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from fossa.routing import NETS  # noqa: E402

# Every leaf port holds 2 fF to vss. The core holds that again, plus 3 fF of
# routing to vss and 1 fF to the next net, so each net routes 5 fF.
PORT_F, ROUTE_F, COUPLING_F = 2e-15, 3e-15, 1e-15
HEADER = "* written by tests/cases/routing/make_cases.py\n"


def netlists():
    leaves = {}
    for net, ports in NETS.items():
        for cell, port in ports:
            lines = leaves.setdefault(cell, [])
            lines.append(f"C{len(lines)} {port} vss {PORT_F:.6g}")
    core = []
    names = list(NETS)
    for index, net in enumerate(names):
        core.append(f"Cl{index} {net} vss {PORT_F * len(NETS[net]):.6g}")
        core.append(f"Cr{index} {net} vss {ROUTE_F:.6g}")
        core.append(f"Cx{index} {net} {names[(index + 1) % len(names)]} {COUPLING_F:.6g}")
    return leaves, core


def write_cases(root):
    leaves, core = netlists()
    for folder in ("good", "garbled"):
        path = root / folder
        path.mkdir(parents=True, exist_ok=True)
        for cell, lines in leaves.items():
            (path / f"{cell}.spice").write_text(HEADER + "\n".join(lines) + "\n")
        text = HEADER + "\n".join(core) + "\n"
        if folder == "garbled":
            text += "C99 ramp\n"
        (path / "fossa_core.spice").write_text(text)


if __name__ == "__main__":
    write_cases(Path(__file__).resolve().parent)
    print("wrote tests/cases/routing")
