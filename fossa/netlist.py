# Netlist reader for ip/

import re
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
IP_DIR = REPO / "ip"
BLOCKS = ("dls_isrc", "ramp_bank", "dls_schmitt", "restorer", "power_hold", "reset_sw")

# Area gate capacitance for tox about 4.1 nm; overlap and fringe are left
# out, so gate loads read low by 20 to 30 %
GATE_CAP_F_PER_UM2 = 8.5e-15


class NetlistError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    block: str
    name: str
    nodes: tuple
    model: str
    w: float
    l: float
    params: dict
    text: str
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
        raise NetlistError(f"{where}: cannot read the number {text!r}")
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
        if head == ".include":
            # every file in ip/ is read in its own right
            continue
        if head == ".subckt":
            if block is not None or len(fields) < 2:
                raise NetlistError(f"{where}: unexpected .subckt")
            block = Block(fields[1], tuple(fields[2:]), [], [], {})
            continue
        if head == ".ends":
            if block is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            blocks[block.name] = block
            block = None
            continue
        if block is None:
            raise NetlistError(f"{where}: line outside a subcircuit: {text}")
        if head.startswith("c") and len(fields) == 4:
            block.capacitors[(fields[1], fields[2])] = spice_number(fields[3], where)
            continue
        if not head.startswith("x"):
            raise NetlistError(f"{where}: unparsed line: {text}")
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
            raise NetlistError(f"{where}: {fields[0]} has no w or l")
        block.devices.append(Device(block.name, fields[0], tuple(positional[:-1]), model,
                                    values["w"], values["l"], values, " ".join(params),
                                    comment.strip(), number))
    if block is not None:
        raise NetlistError(f"{path}: subcircuit {block.name} has no .ends")
    return blocks


def read_netlists(ip_dir=IP_DIR):
    blocks = {}
    paths = sorted(Path(ip_dir).glob("*.sp"))
    if not paths:
        raise NetlistError(f"no netlists in {ip_dir}")
    for path in paths:
        blocks.update(read_netlist(path))
    for name in (*BLOCKS, "fossa_tick"):
        if name not in blocks:
            raise NetlistError(f"subcircuit {name} is not in {ip_dir}")
    return blocks


def top_nets(blocks):
    # Map each block's ports to the top-level nets it connects to
    nets = {}
    for name, ports, model in blocks["fossa_tick"].instances:
        if model not in blocks:
            raise NetlistError(f"fossa_tick: {name} instances unknown subcircuit {model}")
        if len(ports) != len(blocks[model].ports):
            raise NetlistError(f"fossa_tick: {name} has {len(ports)} nets for {model}'s "
                               f"{len(blocks[model].ports)} ports")
        nets[model] = dict(zip(blocks[model].ports, ports))
    return nets


def wire_cap(blocks, net):
    return sum(value for (first, second), value in blocks["fossa_tick"].capacitors.items()
               if net in (first, second))


def gate_cap(device):
    return GATE_CAP_F_PER_UM2 * device.area
