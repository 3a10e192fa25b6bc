# Top-level routing capacitance of the drawn core
import argparse
import sys
from collections import defaultdict
from pathlib import Path

# Each shared net of the core and the leaf ports that it joins
NETS = {
    "ramp": [("dls_isrc", "out"), ("ramp_bank", "ramp"), ("dls_schmitt", "in"), ("reset_sw", "ramp")],
    "bias": [("dls_isrc", "bias"), ("dls_schmitt", "bias"), ("power_hold", "bias")],
    "nbias": [("dls_isrc", "nbias"), ("dls_schmitt", "nbias")],
    "busy": [("dls_schmitt", "busy"), ("restorer", "in")],
    "hold": [("power_hold", "hold"), ("restorer", "hold"), ("reset_sw", "hold")],
    "tck": [("restorer", "out"), ("reset_sw", "tck")],
}


def net_caps(path):
    """Total extracted capacitance on each net of a netlist, to every other net."""
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run signoff run signoff/fossa_core.toml")
    totals = defaultdict(float)
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise ValueError(f"{path}:{number}: unparsed capacitor {line.strip()!r}")
        value = float(fields[3])
        for net in fields[1:3]:
            totals[net] += value
    return totals


def routing(folder):
    # The core's capacitance on a net less what each leaf's own extraction holds
    core = net_caps(folder / "fossa_core.spice")
    leaves = {}
    result = {}
    for net, ports in NETS.items():
        inside = 0.0
        for cell, port in ports:
            if cell not in leaves:
                leaves[cell] = net_caps(folder / f"{cell}.spice")
            inside += leaves[cell].get(port, 0.0)
        if net not in core:
            raise ValueError(f"net {net} is not in the core's extraction")
        result[net] = core[net] - inside
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fossa.routing",
                                     description="Print the core's top-level wire loads.")
    parser.add_argument("--netlists", default="build/signoff/fossa_core/netlists",
                        help="folder of the extracted netlists")
    args = parser.parse_args(argv)
    try:
        loads = routing(Path(args.netlists))
    except (FileNotFoundError, ValueError) as error:
        print(f"routing: FAILED: {error}", file=sys.stderr)
        return 1
    for net, value in loads.items():
        print(f"cwire{net} {net} vss {value * 1e15:.1f}f")
    return 0


if __name__ == "__main__":
    sys.exit(main())
