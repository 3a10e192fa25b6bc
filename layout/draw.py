# fossa-tick core layout

import argparse
import math
import sys
from pathlib import Path

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20), "lvtn": (125, 44),
    "hvntm": (125, 20), "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5),
          "met5": (72, 5)}

CONTACT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
DIFF_PAST_POLY = 0.29
IMPLANT_ENCLOSURE = 0.125
ENDCAP = 0.13
GATE_PAD = 0.25


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer_number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))
    return (x0, y0, x1, y1)


def label(cell, layer, text, x, y):
    layer_number, texttype = LABELS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))


def row(span, size, pitch, margin):
    """Centres of as many cuts of SIZE at PITCH as fit in SPAN less MARGIN each end."""
    count = max(1, int((span - size - 2 * margin) // pitch + 1e-9) + 1)
    start = -(count - 1) * pitch / 2
    return [start + index * pitch for index in range(count)]


def cuts(cell, layer, x0, y0, x1, y1, pitch, margin=0.0):
    # a line of contact squares along the longer side of the box
    size = CONTACT
    half = size / 2
    if x1 - x0 >= y1 - y0:
        y, base = snap((y0 + y1) / 2), snap((x0 + x1) / 2)
        for offset in row(x1 - x0, size, pitch, margin):
            x = round(base + offset, 3)
            rect(cell, layer, x - half, y - half, x + half, y + half)
    else:
        x, base = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
        for offset in row(y1 - y0, size, pitch, margin):
            y = round(base + offset, 3)
            rect(cell, layer, x - half, y - half, x + half, y + half)


# Devices

KINDS = {
    "nfet_01v8": {"implant": "nsdm", "head_gap": 0.19, "extra": ()},
    "nfet_01v8_lvt": {"implant": "nsdm", "head_gap": 0.19, "extra": ("lvtn",)},
    "pfet_01v8": {"implant": "psdm", "head_gap": 0.235, "extra": ()},
    "pfet_01v8_lvt": {"implant": "psdm", "head_gap": 0.235, "extra": ("lvtn",)},
    "nfet_05v0_nvt": {"implant": "nsdm", "head_gap": 0.19, "extra": ("lvtn", "hvi", "hvntm")},
}


def mosfet(cell, kind, w, l, x, y, flip=False, reach=DIFF_PAST_POLY):
    """Draw one finger at (x, y), the channel centre: gate vertical, source on
    the left, drain on the right, gate contact above (below when flipped).
    REACH is the diffusion past the gate. Returns the met1 pin boxes and the
    extent of the device's implant."""
    if kind not in KINDS:
        raise ValueError(f"no drawing for {kind}")
    part = gdstk.Cell("part")
    pins, extent = draw_mosfet(part, KINDS[kind], w, l, reach)
    sign = -1 if flip else 1
    for polygon in part.polygons:
        if flip:
            polygon.mirror((0, 0), (1, 0))
        polygon.translate(snap(x), snap(y))
        cell.add(polygon)

    def move(box):
        low, high = sorted((sign * box[1], sign * box[3]))
        return (box[0] + snap(x), low + snap(y), box[2] + snap(x), high + snap(y))

    return {name: move(box) for name, box in pins.items()}, move(extent)


def draw_mosfet(cell, kind, w, l, reach=DIFF_PAST_POLY):
    half_w, half_l = w / 2, l / 2
    edge = half_l + reach

    # diffusion and gate
    rect(cell, "diff", -edge, -half_w, edge, half_w)
    head = max(l, 0.33) / 2
    contact_low = half_w + kind["head_gap"]
    contact_high = contact_low + CONTACT
    rect(cell, "poly", -half_l, -half_w - ENDCAP, half_l, contact_low - 0.08)
    rect(cell, "poly", -head, contact_low - 0.08, head, contact_high + 0.08)

    # gate contact
    licons = row(2 * head, CONTACT, LICON_PITCH, 0.08)
    for x in licons:
        rect(cell, "licon", x - CONTACT / 2, contact_low, x + CONTACT / 2, contact_high)
    span = max(licons) - min(licons) + CONTACT
    rect(cell, "npc", -span / 2 - 0.1, contact_low - 0.1, span / 2 + 0.1, contact_high + 0.1)
    # li1 bridges the whole head; the met1 pad stays narrow so that source
    # and drain lines can pass beside it
    rect(cell, "li", -head, contact_low, head, contact_high)
    rect(cell, "mcon", -CONTACT / 2, contact_low, CONTACT / 2, contact_high)
    gate = rect(cell, "met1", -GATE_PAD, contact_low - 0.03, GATE_PAD, contact_high + 0.03)

    # source and drain columns
    pins = {"g": gate}
    for side, sign in (("s", -1), ("d", 1)):
        outer = sign * (edge - 0.06)
        inner = outer - sign * CONTACT
        x0, x1 = sorted((inner, outer))
        for y in row(w, CONTACT, LICON_PITCH, 0.06):
            rect(cell, "licon", x0, y - CONTACT / 2, x1, y + CONTACT / 2)
        li_half = max(half_w + 0.02, 0.23)
        rect(cell, "li", x0, -li_half, x1, li_half)
        for y in row(w, CONTACT, MCON_PITCH, 0.06):
            rect(cell, "mcon", x0, y - CONTACT / 2, x1, y + CONTACT / 2)
        metal_half = max(half_w, 0.185)
        pins[side] = rect(cell, "met1", x0 - 0.03, -metal_half, x1 + 0.03, metal_half)

    # implants and markers
    rect(cell, kind["implant"], -edge - IMPLANT_ENCLOSURE, -half_w - IMPLANT_ENCLOSURE,
         edge + IMPLANT_ENCLOSURE, half_w + IMPLANT_ENCLOSURE)
    if "lvtn" in kind["extra"]:
        rect(cell, "lvtn", -half_l - 0.18, -half_w - 0.18, half_l + 0.18, half_w + 0.18)
    if "hvi" in kind["extra"]:
        rect(cell, "hvi", -edge - 0.185, -half_w - 0.185, edge + 0.185, half_w + 0.185)
        rect(cell, "hvntm", -edge - 0.185, -half_w - 0.185, edge + 0.185, half_w + 0.185)
    extent = (-edge - IMPLANT_ENCLOSURE, -half_w - ENDCAP, edge + IMPLANT_ENCLOSURE,
              contact_high + 0.1)
    return pins, extent


def tap(cell, kind, x0, x1, y):
    """A horizontal tap strip from x0 to x1 whose lower edge is at y, with
    its contacts up to met1. kind p ties the substrate, n an nwell (which the
    caller draws). Returns the met1 box."""
    height = CONTACT + 0.12
    rect(cell, "tap", x0, y, x1, y + height)
    implant = "psdm" if kind == "p" else "nsdm"
    rect(cell, implant, x0 - IMPLANT_ENCLOSURE, y - IMPLANT_ENCLOSURE,
         x1 + IMPLANT_ENCLOSURE, y + height + IMPLANT_ENCLOSURE)
    middle = y + height / 2
    cuts(cell, "licon", x0, middle - CONTACT / 2, x1, middle + CONTACT / 2, LICON_PITCH, 0.12)
    rect(cell, "li", x0, y, x1, y + height)
    cuts(cell, "mcon", x0, middle - CONTACT / 2, x1, middle + CONTACT / 2, MCON_PITCH, 0.06)
    return rect(cell, "met1", x0, middle - 0.145, x1, middle + 0.145)


# Via cuts and the metal they land on, from each layer to the next one up
VIAS = {
    "met1": ("via1", 0.15, 0.085, "met2", 0.085),
    "met2": ("via2", 0.2, 0.085, "met3", 0.065),
    "met3": ("via3", 0.2, 0.09, "met4", 0.065),
    "met4": ("via4", 0.8, 0.19, "met5", 0.31),
}
ORDER = ("met1", "met2", "met3", "met4", "met5")


# Half side of the smallest square pad that meets each metal's minimum area
PAD = {"met1": 0.145, "met2": 0.13, "met3": 0.25, "met4": 0.25, "met5": 0.8}


def via(cell, bottom, top, x, y):
    """Stack of single cuts centred at (x, y) from metal BOTTOM up to TOP,
    with a square pad on each metal."""
    start, stop = ORDER.index(bottom), ORDER.index(top)
    for layer in ORDER[start:stop]:
        cut, size, below, above, over = VIAS[layer]
        half = size / 2
        rect(cell, cut, x - half, y - half, x + half, y + half)
        low = max(half + below, PAD[layer])
        rect(cell, layer, x - low, y - low, x + low, y + low)
        high = max(half + over, PAD[above])
        rect(cell, above, x - high, y - high, x + high, y + high)


MIM_BOTTOM_MARGIN = 0.2
MIM_TOP_INSET = 0.195
VIA3_PITCH = 0.4


def mim(cell, side, x, y):
    """One cap_mim_m3_1 plate of SIDE square, centred at (x, y): capm with
    its met4 top plate and via3 array. The met3 bottom plate is the
    caller's. Returns the met4 box."""
    half = side / 2
    rect(cell, "capm", x - half, y - half, x + half, y + half)
    inner = half - MIM_TOP_INSET
    top = rect(cell, "met4", x - inner, y - inner, x + inner, y + inner)
    span = 2 * (half - 0.36) + 0.2
    for dx in row(span, 0.2, VIA3_PITCH, 0.0):
        for dy in row(span, 0.2, VIA3_PITCH, 0.0):
            rect(cell, "via3", x + dx - 0.1, y + dy - 0.1, x + dx + 0.1, y + dy + 0.1)
    return top


def wire(cell, layer, points, width):
    """Orthogonal path through POINTS as rectangles of WIDTH."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"{layer} segment {(x0, y0)} to {(x1, y1)} is not orthogonal")
        rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half,
             max(x0, x1) + half, max(y0, y1) + half)


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


# Ramp bank

BANK_PITCH = 10.4
BANK_SIDE = 6.92
BANK_ORIGIN = (1.0, 14.8)
# 4 x 4 units, top row first: F fixed on the ramp, 0 to 2 the trim bits,
# D dummies tied to vss. The 4-unit and 2-unit groups share the array's centre.
BANK_MAP = ("1FFD", "F22F", "F22D", "D0F1")
BANK_BUSES = {"ramp": 10.2, "plate2": 11.2, "plate1": 12.2, "plate0": 13.2}
CHANNEL_PITCH = 0.8
# wide met4 plates need 0.4 um to other met4, and via pads are 0.5 um
CHANNEL_GAP = 0.7


def ramp_bank(library):
    cell = gdstk.Cell("ramp_bank")
    library.add(cell)
    side, pitch = BANK_SIDE, BANK_PITCH
    x_origin, y_origin = BANK_ORIGIN
    inset = side - MIM_TOP_INSET

    # bottom plates, one per unit, joined by straps that keep clear of the
    # channel wires and stubs above them
    right = x_origin + 3 * pitch + inset + CHANNEL_GAP + 3 * CHANNEL_PITCH + 0.65
    top = y_origin + 3 * pitch + side + 0.3
    margin = 0.3
    for r in range(4):
        y = y_origin + (3 - r) * pitch
        for c in range(4):
            x = x_origin + c * pitch
            rect(cell, "met3", x - margin, y - margin, x + side + margin, y + side + margin)
        rect(cell, "met3", 0.1, y + 0.5, x_origin + 3 * pitch + side, y + 1.3)
    rect(cell, "met3", 0.1, y_origin - margin, 0.9, top)
    for name, y in BANK_BUSES.items():
        rect(cell, "met3", 1.4, y - 0.25, right, y + 0.25)
    label(cell, "met3", "ramp", right - 0.5, BANK_BUSES["ramp"])

    # units, each top plate on its own channel wire down to its bus
    nets = {"F": "ramp", "0": "plate0", "1": "plate1", "2": "plate2"}
    for r, line in enumerate(BANK_MAP):
        for c, code in enumerate(line):
            x = x_origin + c * pitch
            y = y_origin + (3 - r) * pitch
            plate = mim(cell, side, x + side / 2, y + side / 2)
            wire_x = x + inset + CHANNEL_GAP + (3 - r) * CHANNEL_PITCH
            wire_y = y + side / 2
            wire(cell, "met4", [(plate[2] - 0.1, wire_y), (wire_x, wire_y)], 0.5)
            if code == "D":
                rect(cell, "met3", x + side, wire_y - 0.35, wire_x + 0.35, wire_y + 0.35)
                via(cell, "met3", "met4", wire_x, wire_y)
                continue
            bus = BANK_BUSES[nets[code]]
            wire(cell, "met4", [(wire_x, wire_y), (wire_x, bus)], 0.3)
            via(cell, "met3", "met4", wire_x, bus)

    # switches: inverter, park and transfer devices of each bit
    rect(cell, "nwell", 0.0, 0.0, right, 2.9)
    vdd = tap(cell, "n", 0.3, right - 0.3, 0.3)
    vss = tap(cell, "p", 0.3, right - 0.3, 5.1)
    label(cell, "met1", "vdd", 0.6, centre(vdd)[1])
    label(cell, "met1", "vss", 0.6, centre(vss)[1])
    for bit in range(3):
        x = 1.0 + 13.0 * bit
        invp, _ = mosfet(cell, "pfet_01v8", 0.42, 1.0, x + 1.2, 1.8)
        invn, _ = mosfet(cell, "nfet_01v8", 0.42, 1.0, x + 1.2, 4.2)
        park, _ = mosfet(cell, "nfet_01v8", 0.42, 8.0, x + 7.0, 6.4)
        gate, _ = mosfet(cell, "nfet_01v8", 0.42, 8.0, x + 7.0, 8.2)

        # trim to the inverter and transfer gates
        trim_x = x + 1.2
        top_y = centre(gate["g"])[1]
        wire(cell, "met2", [(trim_x, centre(invp["g"])[1]), (trim_x, top_y)], 0.3)
        for pin in (invp["g"], invn["g"]):
            via(cell, "met1", "met2", trim_x, centre(pin)[1])
        via(cell, "met1", "met2", trim_x, top_y)
        wire(cell, "met1", [(trim_x, top_y), (gate["g"][0] + 0.2, top_y)], 0.23)
        label(cell, "met2", f"trim{bit}", trim_x, 3.2)

        # inverter output to the park gate
        out_x = centre(invn["d"])[0]
        via(cell, "met1", "met2", out_x, centre(invp["d"])[1])
        via(cell, "met1", "met2", out_x, centre(invn["d"])[1])
        park_y = centre(park["g"])[1]
        wire(cell, "met2", [(out_x, centre(invp["d"])[1]), (out_x, park_y),
                            (park["g"][0] + 0.2, park_y)], 0.3)
        via(cell, "met1", "met2", park["g"][0] + 0.2, park_y)

        # supplies
        wire(cell, "met1", [(centre(invp["s"])[0], centre(invp["s"])[1]),
                            (centre(invp["s"])[0], centre(vdd)[1])], 0.23)
        source_x, source_y = centre(invn["s"])
        via(cell, "met1", "met2", source_x, source_y)
        wire(cell, "met2", [(source_x, source_y), (source_x, centre(vss)[1])], 0.3)
        via(cell, "met1", "met2", source_x, centre(vss)[1])
        wire(cell, "met1", [(centre(park["s"])[0], centre(park["s"])[1]),
                            (centre(park["s"])[0], centre(vss)[1])], 0.23)

        # plate: park drain up to the transfer source and on to its bus
        plate_x = centre(park["d"])[0]
        via(cell, "met1", "met2", plate_x, centre(park["d"])[1])
        via(cell, "met1", "met2", plate_x, centre(gate["d"])[1])
        wire(cell, "met2", [(plate_x, centre(park["d"])[1]), (plate_x, centre(gate["d"])[1])], 0.3)
        bus = BANK_BUSES[f"plate{bit}"]
        wire(cell, "met2", [(plate_x, centre(gate["d"])[1]), (plate_x, bus)], 0.3)
        via(cell, "met2", "met3", plate_x, bus)

        # ramp: transfer drain to the ramp bus
        ramp_x = centre(gate["s"])[0]
        via(cell, "met1", "met2", ramp_x, centre(gate["s"])[1])
        wire(cell, "met2", [(ramp_x, centre(gate["s"])[1]), (ramp_x, BANK_BUSES["ramp"])], 0.3)
        via(cell, "met2", "met3", ramp_x, BANK_BUSES["ramp"])

    # bottom plates to vss
    via(cell, "met1", "met3", 0.5, centre(vss)[1])
    wire(cell, "met3", [(0.5, centre(vss)[1]), (0.5, y_origin)], 0.5)
    return cell


# Current cell

STACK_PITCH = 2.0


def stack(cell, kind, w, l, x, roles, y0=3.0):
    """Devices of one kind one above another at x, from y0 up. A dummy
    (role None) has its source, gate and drain shorted on met1."""
    devices = []
    for index, role in enumerate(roles):
        pins, extent = mosfet(cell, kind, w, l, x, y0 + index * STACK_PITCH)
        if role is None:
            gate_y = centre(pins["g"])[1]
            for side in ("s", "d"):
                column = centre(pins[side])[0]
                rect(cell, "met1", column - 0.115, pins[side][1], column + 0.115, gate_y + 0.115)
            wire(cell, "met1", [(centre(pins["s"])[0], gate_y), (centre(pins["d"])[0], gate_y)], 0.23)
        devices.append((role, pins, extent))
    return devices


def dls_isrc(library):
    cell = gdstk.Cell("dls_isrc")
    library.add(cell)

    # mirror: eight diode units and two ramp copies between end dummies
    px = 5.0
    roles = [None, "diode", "diode", "out", "diode", "diode", "diode", "diode", "out",
             "diode", "diode", None]
    pfets = stack(cell, "pfet_01v8", 1.0, 8.0, px, roles)
    # well taps at both ends keep every pdiff within 15 um of one
    top = pfets[-1][2][3]
    rect(cell, "nwell", px - 4.7, 0.4, px + 4.7, top + 1.1)
    vdd = tap(cell, "n", px - 4.2, px + 4.2, 0.8)
    upper = tap(cell, "n", px - 4.2, px + 4.2, top + 0.4)
    label(cell, "met1", "vdd", px, centre(vdd)[1])
    source_x = centre(pfets[0][1]["s"])[0]
    wire(cell, "met1", [(source_x, centre(vdd)[1]), (source_x, centre(upper)[1])], 0.23)
    bias_x, out_x = px + 5.2, px + 6.2
    for role, pins, _ in pfets:
        if role is None:
            continue
        gate_x, gate_y = centre(pins["g"])
        via(cell, "met1", "met2", gate_x, gate_y)
        wire(cell, "met2", [(gate_x, gate_y), (bias_x, gate_y)], 0.3)
        drain_x, drain_y = centre(pins["d"])
        if role == "diode":
            via(cell, "met1", "met2", drain_x, drain_y)
            wire(cell, "met2", [(drain_x, drain_y), (bias_x, drain_y)], 0.3)
        else:
            via(cell, "met1", "met3", drain_x, drain_y)
            wire(cell, "met3", [(drain_x, drain_y), (out_x, drain_y)], 0.3)
    drains = [centre(pins["d"])[1] for role, pins, _ in pfets if role == "out"]
    wire(cell, "met3", [(out_x, min(drains)), (out_x, max(drains))], 0.3)
    label(cell, "met3", "out", out_x, max(drains))

    # natives: source on nbias, drain on bias, gate on vss
    nx = 16.0
    natives = stack(cell, "nfet_05v0_nvt", 1.0, 4.0, nx, [None, "set", "set", "set", "set", None])
    high = natives[-1][2][3]
    rect(cell, "hvi", nx - 3.4, 0.2, nx + 3.4, high + 0.4)
    rect(cell, "hvntm", nx - 3.4, 0.2, nx + 3.4, high + 0.4)
    low_tap = tap(cell, "p", nx - 3.0, nx + 3.0, 0.8)
    wire(cell, "met2", [(nx, centre(low_tap)[1]), (nx, centre(natives[-1][1]["g"])[1])], 0.3)
    via(cell, "met1", "met2", nx, centre(low_tap)[1])
    set_source_x, set_drain_x = nx - 2.8, nx + 2.8
    for role, pins, _ in natives:
        via(cell, "met1", "met2", *centre(pins["g"]))
        if role is None:
            continue
        for side, column in (("s", set_source_x), ("d", set_drain_x)):
            x, y = centre(pins[side])
            via(cell, "met1", "met2", x, y)
            wire(cell, "met2", [(x, y), (column, y)], 0.3)
    rows = [centre(pins["s"])[1] for role, pins, _ in natives if role]
    for column in (set_source_x, set_drain_x):
        wire(cell, "met2", [(column, min(rows)), (column, max(rows))], 0.3)

    # foot diodes: source on vss, gate and drain on nbias
    fx = 24.5
    feet = stack(cell, "nfet_01v8", 1.0, 4.0, fx, [None, "foot", "foot", "foot", "foot", None])
    foot_tap = tap(cell, "p", fx - 2.5, fx + 2.5, 0.8)
    wire(cell, "met1", [(centre(low_tap)[0], centre(low_tap)[1]), (centre(foot_tap)[0], centre(foot_tap)[1])], 0.29)
    label(cell, "met1", "vss", fx, centre(foot_tap)[1])
    foot_source_x = centre(feet[0][1]["s"])[0]
    wire(cell, "met1", [(foot_source_x, centre(foot_tap)[1]), (foot_source_x, feet[-1][1]["s"][3])], 0.23)
    nbias_x = fx + 2.8
    for role, pins, _ in feet:
        if role is None:
            continue
        for point in (centre(pins["g"]), centre(pins["d"])):
            via(cell, "met1", "met2", *point)
            wire(cell, "met2", [point, (nbias_x, point[1])], 0.3)
    rows = [centre(pins["d"])[1] for role, pins, _ in feet if role]
    wire(cell, "met2", [(nbias_x, min(rows)), (nbias_x, max(rows) + 0.82)], 0.3)

    # nbias and bias across the columns on met3
    nbias_y = high + 1.2
    for x in (set_source_x, nbias_x):
        wire(cell, "met2", [(x, max(rows)), (x, nbias_y)], 0.3)
        via(cell, "met2", "met3", x, nbias_y)
    wire(cell, "met3", [(set_source_x, nbias_y), (nbias_x, nbias_y)], 0.5)
    label(cell, "met3", "nbias", nbias_x, nbias_y)
    bias_y = 2.2
    gates = [centre(pins["d"])[1] for role, pins, _ in pfets if role == "diode"]
    wire(cell, "met2", [(bias_x, bias_y), (bias_x, max(gates) + 0.82)], 0.3)
    wire(cell, "met2", [(set_drain_x, bias_y), (set_drain_x, max(rows))], 0.3)
    for x in (bias_x, set_drain_x):
        via(cell, "met2", "met3", x, bias_y)
    wire(cell, "met3", [(bias_x, bias_y), (set_drain_x, bias_y)], 0.5)
    label(cell, "met2", "bias", bias_x, max(gates))
    return cell


# Two-row cells

ROW_REACH = 0.55
# room between two nwells on different nets, with their margins
WELL_GAP = 2.8
TRACK_PITCH = 0.9
VERTICAL = 0.2


class RowCell:
    """A pfet row in an nwell over an nfet row, and between them one met3
    track for each signal net, in the order given. Devices are listed left
    to right as (kind, w, l, source, gate, drain)."""

    def __init__(self, library, name, pfets, nfets, tracks, shift=0.0, start=0.6):
        self.shift = shift
        self.start = start
        self.cell = gdstk.Cell(name)
        library.add(self.cell)
        self.tracks = list(tracks)
        self.verticals = []
        self.spans = {}
        self.build(pfets, nfets)

    def place_row(self, devices, start=0.6):
        """Centres left to right. A pfet whose body is not vdd (a seventh
        field) sits in a well of its own, so those come last, after a gap
        for the well spacing."""
        cursor, places, island = start, [], None
        for kind, w, l, *nets in devices:
            body = nets[3] if len(nets) > 3 else None
            if body and island is None:
                island = cursor + WELL_GAP / 2
                cursor += WELL_GAP
            thick = "hvi" in KINDS[kind]["extra"]
            half = l / 2 + ROW_REACH + IMPLANT_ENCLOSURE
            cursor += 1.0 if thick else 0.0
            places.append((cursor + half, kind, w, l, nets[:3]))
            cursor += 2 * half + (1.3 if thick else 0.3)
        if island is not None:
            self.island = (island, body)
        return places, cursor

    def build(self, pfets, nfets):
        cell = self.cell
        nfet_places, nfet_end = self.place_row(nfets, self.start)
        pfet_places, pfet_end = self.place_row(pfets, self.start + self.shift)
        self.right = max(nfet_end, pfet_end) + 1.0

        # rows and taps
        self.vss = tap(cell, "p", 0.5, self.right - 0.5, 0.3)
        bottom = 1.4
        heads = []
        pins = []
        for x, kind, w, l, nets in nfet_places:
            device, extent = mosfet(cell, kind, w, l, x, bottom + w / 2, reach=ROW_REACH)
            heads.append(extent[3])
            pins.append(("n", device, nets))
        first_track = max(heads) + 0.8
        last_track = first_track + (len(self.tracks) - 1) * TRACK_PITCH
        widest = max(w for _, _, w, _, _ in pfet_places)
        upper = last_track + 0.9 + widest + KINDS["pfet_01v8"]["head_gap"] + CONTACT + 0.08
        for x, kind, w, l, nets in pfet_places:
            device, _ = mosfet(cell, kind, w, l, x, upper - w / 2, flip=True, reach=ROW_REACH)
            pins.append(("p", device, nets))
        well_low, well_high = upper - widest - 0.6, upper + 0.8 + CONTACT + 0.12 + 0.4
        island = getattr(self, "island", None)
        main_right = island[0] - WELL_GAP / 2 + 0.3 if island else self.right
        self.vdd = tap(cell, "n", 0.5, main_right - 0.5, upper + 0.8)
        rect(cell, "nwell", 0.0, well_low, main_right, well_high)
        if island:
            # the other well and its tap, tied to its own net through a track
            left = island[0] + WELL_GAP / 2 - 0.3
            rect(cell, "nwell", left, well_low, self.right, well_high)
            well_tap = tap(cell, "n", left + 0.5, self.right - 0.5, upper + 0.8)
            self.well_tap = (island[1], well_tap)
        self.track_y = {net: first_track + index * TRACK_PITCH for index, net in enumerate(self.tracks)}

        # one implant over each row, so no notch is left between devices
        low_x = min(x - l / 2 - ROW_REACH for x, _, _, l, _ in nfet_places) - IMPLANT_ENCLOSURE
        high_x = max(x + l / 2 + ROW_REACH for x, _, _, l, _ in nfet_places) + IMPLANT_ENCLOSURE
        tallest = max(w for _, _, w, _, _ in nfet_places)
        rect(cell, "nsdm", low_x, bottom - IMPLANT_ENCLOSURE, high_x, bottom + tallest + IMPLANT_ENCLOSURE)
        low_x = min(x - l / 2 - ROW_REACH for x, _, _, l, _ in pfet_places) - IMPLANT_ENCLOSURE
        high_x = max(x + l / 2 + ROW_REACH for x, _, _, l, _ in pfet_places) + IMPLANT_ENCLOSURE
        rect(cell, "psdm", low_x, upper - widest - IMPLANT_ENCLOSURE, high_x, upper + IMPLANT_ENCLOSURE)

        # pins to rails, or to their track
        for row, device, nets in pins:
            for side, net in zip(("s", "g", "d"), nets):
                self.connect(row, side, device[side], net)
        if island:
            net, box = self.well_tap
            x = box[2] - 0.5
            via(cell, "met1", "met2", x, centre(box)[1])
            wire(cell, "met2", [(x, centre(box)[1]), (x, self.track_y[net])], VERTICAL)
            self.verticals.append((x, self.track_y[net], centre(box)[1], net))
        self.check_verticals()
        self.land()
        label(cell, "met1", "vdd", 1.0, centre(self.vdd)[1])
        label(cell, "met1", "vss", 1.0, centre(self.vss)[1])

    def connect(self, row, side, box, net):
        cell = self.cell
        x = (box[0] + box[2]) / 2
        rail = {"n": ("vss", self.vss), "p": ("vdd", self.vdd)}[row]
        island = getattr(self, "island", None)
        in_island = row == "p" and island is not None and x > island[0]
        if side != "g" and net == rail[0] and not in_island:
            end = box[1] if row == "n" else box[3]
            wire(cell, "met1", [(x, end), (x, centre(rail[1])[1])], 0.23)
            return
        if net not in self.track_y:
            raise ValueError(f"{self.cell.name}: net {net} has no track")
        if side == "g":
            y = (box[1] + box[3]) / 2
        else:
            y = box[3] - 0.13 if row == "n" else box[1] + 0.13
        track = self.track_y[net]
        via(cell, "met1", "met2", x, y)
        wire(cell, "met2", [(x, y), (x, track)], VERTICAL)
        self.verticals.append((x, min(y, track), max(y, track), net))

    def land(self):
        """Drop each net's verticals onto its track. A vertical close to one
        that already has a via2 joins it on met2 instead of taking its own
        cut, which would sit too close."""
        landed = {}
        for x, _, _, net in sorted(self.verticals):
            track = self.track_y[net]
            cuts = landed.setdefault(net, [])
            near = [other for other in cuts if abs(other - x) < 0.85]
            if near:
                wire(self.cell, "met2", [(near[0], track), (x, track)], 0.37)
            else:
                via(self.cell, "met2", "met3", x, track)
                cuts.append(x)
            low, high = self.spans.get(net, (x, x))
            self.spans[net] = (min(low, x), max(high, x))
        for net, (low, high) in self.spans.items():
            y = self.track_y[net]
            rect(self.cell, "met3", low - 0.25, y - 0.15, high + 0.25, y + 0.15)

    def check_verticals(self):
        for index, (x0, low0, high0, net0) in enumerate(self.verticals):
            for x1, low1, high1, net1 in self.verticals[index + 1:]:
                if net0 != net1 and abs(x0 - x1) < 0.45 and low0 < high1 + 0.3 and low1 < high0 + 0.3:
                    raise ValueError(f"{self.cell.name}: {net0} and {net1} verticals meet at x {x0:.2f}")

    def rail_track(self, net, x=None):
        """Tie a rail's track to its tap, by default near the right end of
        the cell, the vdd tie inside the vss one."""
        if x is None:
            x = self.right - (0.8 if net == "vss" else 1.6)
        rail = self.vdd if net == "vdd" else self.vss
        y = self.track_y[net]
        via(self.cell, "met2", "met3", x, y)
        wire(self.cell, "met2", [(x, y), (x, centre(rail)[1])], 0.3)
        via(self.cell, "met1", "met2", x, centre(rail)[1])
        low, high = self.spans.get(net, (x, x))
        rect(self.cell, "met3", min(low, x) - 0.25, y - 0.15, max(high, x) + 0.25, y + 0.15)

    def ports(self, names):
        for net in names:
            low, _ = self.spans[net]
            label(self.cell, "met3", net, low, self.track_y[net])


def dls_schmitt(library):
    pfets = [
        ("pfet_01v8", 4.0, 0.5, "vdd", "bias", "busy"),
        ("pfet_01v8", 1.0, 0.5, "vdd", "busy", "top2"),
        ("pfet_01v8", 4.0, 0.5, "top2", "bias", "cmp"),
    ]
    nfets = [
        ("nfet_01v8", 0.42, 1.0, "mid", "in", "busy"),
        ("nfet_01v8", 0.42, 1.0, "vss", "in", "mid"),
        ("nfet_01v8", 1.0, 0.5, "wide", "cmp", "busy"),
        ("nfet_01v8", 2.1, 1.0, "vss", "in", "wide"),
        ("nfet_01v8", 2.1, 1.0, "vss", "in", "wide"),
        ("nfet_01v8", 2.1, 1.0, "vss", "in", "wide"),
        ("nfet_01v8", 0.42, 0.5, "foot2", "busy", "cmp"),
        ("nfet_01v8", 0.42, 1.0, "vss", "busy", "cmp"),
        ("nfet_01v8", 4.0, 4.0, "vss", "nbias", "foot2"),
    ]
    tracks = ["in", "mid", "wide", "foot2", "nbias", "cmp", "busy", "top2", "bias"]
    rows = RowCell(library, "dls_schmitt", pfets, nfets, tracks)
    rows.ports(["in", "busy", "cmp", "bias", "nbias"])
    return rows.cell


def reset_sw(library):
    pfets = [
        ("pfet_01v8", 0.42, 0.5, "norm", "ensb", "vdd"),
        ("pfet_01v8", 1.0, 0.35, "clr", "en", "vdd"),
        ("pfet_01v8", 0.42, 4.0, "ens", "ensb", "vdd"),
        ("pfet_01v8", 0.42, 1.0, "vdd", "ens", "ensb"),
        ("pfet_01v8", 0.42, 0.5, "norm", "tck", "norh"),
        ("pfet_01v8", 1.0, 0.35, "clr", "rstb", "ensb"),
        ("pfet_01v8", 0.42, 1.0, "vdd", "rst", "mid"),
        ("pfet_01v8", 1.0, 0.5, "vdd", "rstb", "rst"),
        ("pfet_01v8", 0.42, 0.5, "rstb", "hold", "norh"),
    ]
    nfets = [
        ("nfet_01v8", 1.0, 0.5, "ensb", "en", "vss"),
        ("nfet_01v8", 0.42, 4.0, "ensb", "ens", "vss"),
        ("nfet_01v8", 0.42, 0.5, "rstb", "tck", "vss"),
        ("nfet_01v8", 0.42, 0.5, "rstb", "ensb", "vss"),
        ("nfet_01v8", 2.0, 2.0, "vss", "tck", "vss"),
        ("nfet_01v8_lvt", 2.0, 0.5, "vss", "hold", "tck"),
        ("nfet_01v8", 1.0, 0.5, "vss", "ensb", "ens"),
        ("nfet_01v8", 0.42, 0.5, "vss", "hold", "rstb"),
        ("nfet_01v8", 0.42, 0.5, "vss", "rstb", "rst"),
        ("nfet_01v8", 0.42, 1.0, "vss", "rst", "mid"),
        ("nfet_01v8", 0.42, 1.0, "mid", "rst", "ramp"),
    ]
    tracks = ["en", "ensb", "mid", "ramp", "clr", "ens", "tck", "norm", "hold", "rstb", "norh", "rst"]
    rows = RowCell(library, "reset_sw", pfets, nfets, tracks)
    rows.ports(["en", "tck", "hold", "ramp", "rst"])
    return rows.cell


# track orders and pfet row shifts that keep every pfet vertical clear of
# the nfet verticals beside it
TRACKS_RESTORER = ["downmid", "keepmid", "lateb", "latebn", "latebp", "laten", "rstarm", "upmid", "vdd", "late", "latep", "out", "s2", "in", "hold", "keephighmid", "s1", "setarm", "sethold", "upmid2", "vss"]
SHIFT_RESTORER = 0.05
TRACKS_HOLD = ["rise", "dip", "dipmid", "hold", "vdd", "mem", "bias", "rep", "alive", "lift"]
SHIFT_HOLD = 0.0


def restorer(library):
    pfets = [
        ("pfet_01v8", 0.42, 0.35, "vdd", "hold", "sethold"),
        ("pfet_01v8", 0.42, 0.35, "sethold", "late", "setarm"),
        ("pfet_01v8", 0.42, 0.5, "setarm", "in", "s1"),
        ("pfet_01v8_lvt", 0.42, 1.0, "upmid", "s1", "upmid2"),
        ("pfet_01v8_lvt", 0.42, 1.0, "upmid2", "s1", "in"),
        ("pfet_01v8", 0.42, 0.5, "vdd", "lateb", "upmid"),
        ("pfet_01v8_lvt", 0.84, 1.0, "vdd", "vdd", "keephighmid"),
        ("pfet_01v8", 0.42, 0.5, "keephighmid", "s2", "s1"),
        ("pfet_01v8", 0.84, 0.35, "vdd", "s1", "s2"),
        ("pfet_01v8", 0.84, 0.35, "vdd", "s2", "out"),
        ("pfet_01v8", 0.42, 0.5, "vdd", "s2", "latep"),
        ("pfet_01v8", 0.42, 4.0, "latep", "vss", "late"),
        ("pfet_01v8", 0.42, 0.5, "vdd", "out", "latebp"),
        ("pfet_01v8", 0.42, 4.0, "latebp", "vss", "lateb"),
    ]
    nfets = [
        ("nfet_01v8", 0.42, 0.5, "rstarm", "in", "s1"),
        ("nfet_01v8", 0.42, 0.5, "vss", "late", "rstarm"),
        ("nfet_01v8", 0.42, 0.5, "keepmid", "s2", "s1"),
        ("nfet_01v8", 0.42, 0.5, "vss", "hold", "s1"),
        ("nfet_01v8_lvt", 0.42, 0.5, "downmid", "s1", "in"),
        ("nfet_01v8", 0.42, 0.5, "vss", "lateb", "downmid"),
        ("nfet_01v8", 0.42, 0.35, "vss", "s1", "s2"),
        ("nfet_01v8", 1.0, 0.5, "vss", "s2", "out"),
        ("nfet_01v8", 2.0, 0.15, "vss", "hold", "out"),
        ("nfet_01v8", 0.42, 4.0, "laten", "vdd", "late"),
        ("nfet_01v8", 0.42, 0.5, "vss", "s2", "laten"),
        ("nfet_01v8", 0.42, 4.0, "latebn", "vdd", "lateb"),
        ("nfet_01v8", 0.42, 0.5, "vss", "out", "latebn"),
        ("nfet_05v0_nvt", 0.42, 4.0, "vss", "vss", "keepmid"),
    ]
    tracks = TRACKS_RESTORER
    rows = RowCell(library, "restorer", pfets, nfets, tracks, shift=SHIFT_RESTORER)
    rows.rail_track("vss")
    rows.rail_track("vdd")
    rows.ports(["in", "hold", "out"])
    return rows.cell


def power_hold(library):
    pfets = [
        ("pfet_01v8", 5.1, 11.8, "vdd", "rise", "vdd"),
        ("pfet_01v8", 1.0, 8.0, "vdd", "bias", "rep"),
        ("pfet_01v8", 1.0, 8.0, "vdd", "bias", "rep"),
        ("pfet_01v8", 0.42, 0.5, "rep", "alive", "alive"),
        ("pfet_01v8", 2.0, 1.0, "vdd", "rep", "vdd"),
        ("pfet_01v8", 5.1, 7.6, "vdd", "hold", "vdd"),
        ("pfet_01v8", 0.42, 8.0, "vdd", "hold", "alive"),
        ("pfet_01v8_lvt", 1.2, 4.0, "vdd", "alive", "lift"),
        ("pfet_01v8_lvt", 1.2, 4.0, "lift", "alive", "hold"),
        ("pfet_01v8", 0.42, 1.0, "vdd", "mem", "mem", "mem"),
        ("pfet_01v8", 0.42, 0.5, "mem", "vdd", "dip", "mem"),
    ]
    nfets = [
        ("nfet_01v8", 5.0, 7.0, "vss", "mem", "vss"),
        ("nfet_01v8", 0.42, 16.0, "dipmid", "vdd", "dip"),
        ("nfet_01v8", 0.42, 16.0, "vss", "vdd", "dipmid"),
        ("nfet_01v8", 0.42, 4.0, "vss", "rise", "rise"),
        ("nfet_01v8", 0.42, 4.0, "vss", "rise", "alive"),
        ("nfet_01v8", 0.42, 4.0, "vss", "rise", "alive"),
        ("nfet_01v8", 0.42, 1.0, "vss", "dip", "alive"),
        ("nfet_01v8", 0.42, 4.0, "vss", "alive", "hold"),
    ]
    # the well on mem sits at the right end, so vdd is tied at the left
    rows = RowCell(library, "power_hold", pfets, nfets, TRACKS_HOLD, shift=SHIFT_HOLD, start=2.0)
    rows.rail_track("vdd", x=0.9)
    rows.ports(["bias", "hold"])
    return rows.cell


# Top level

PLACES = {
    "ramp_bank": (0.0, 0.0),
    "power_hold": (2.0, -25.5),
    "dls_schmitt": (50.0, 2.0),
    "dls_isrc": (50.0, 25.0),
    "reset_sw": (50.0, 55.0),
    "restorer": (-1.0, 70.0),
}
VSS_RAIL, VDD_RAIL = 44.6, 47.8
# met3 lanes in the gap and right of the column, met4 across the cells
LANES = {"hold": 43.3, "bias": 45.5, "busy": 46.5, "ramp": 49.0, "tck": 81.0, "nbias": 82.0}
# power_hold lies under the others, so its ports climb on met4 to these
# heights above it before they turn to their lanes
EXITS = {"hold": -1.6, "bias": -0.8}


def pin(cells, name, text):
    """Top-level position and layer of a leaf's port label."""
    x0, y0 = PLACES[name]
    for item in cells[name].labels:
        if item.text == text:
            layer = next(key for key, value in LABELS.items() if value == (item.layer, item.texttype))
            return x0 + item.origin[0], y0 + item.origin[1], layer
    raise ValueError(f"{name} has no port {text}")


def fossa_core(library, cells):
    cell = gdstk.Cell("fossa_core")
    library.add(cell)
    for name, place in PLACES.items():
        cell.add(gdstk.Reference(cells[name], place))

    # nets on met3 lanes with met4 branches to each port
    nets = {
        "ramp": [("ramp_bank", "ramp"), ("dls_schmitt", "in"), ("dls_isrc", "out"), ("reset_sw", "ramp")],
        "busy": [("dls_schmitt", "busy"), ("restorer", "in")],
        "bias": [("dls_schmitt", "bias"), ("dls_isrc", "bias"), ("power_hold", "bias")],
        "hold": [("power_hold", "hold"), ("reset_sw", "hold"), ("restorer", "hold")],
        "tck": [("restorer", "out"), ("reset_sw", "tck")],
        "nbias": [("dls_schmitt", "nbias"), ("dls_isrc", "nbias")],
    }
    for net, ports in nets.items():
        lane = LANES[net]
        levels = []
        for name, text in ports:
            x, y, layer = pin(cells, name, text)
            via(cell, layer, "met4", x, y)
            if name == "power_hold":
                wire(cell, "met4", [(x, y), (x, EXITS[net])], 0.3)
                y = EXITS[net]
            wire(cell, "met4", [(x, y), (lane, y)], 0.3)
            via(cell, "met3", "met4", lane, y)
            levels.append(y)
        top = max(levels) + (2.0 if net == "tck" else 0.0)
        wire(cell, "met3", [(lane, min(levels)), (lane, top)], 0.3)
        if net != "tck":
            label(cell, "met3", net, lane, min(levels))
    x, y = LANES["tck"], max(pin(cells, "restorer", "out")[1], 0) + 2.0
    via(cell, "met3", "met4", x, y)
    label(cell, "met4", "tck", x, y)

    # pins that leave the core as they are
    for name, text in (("reset_sw", "en"), ("ramp_bank", "trim0"), ("ramp_bank", "trim1"),
                       ("ramp_bank", "trim2")):
        x, y, layer = pin(cells, name, text)
        via(cell, layer, "met4", x, y)
        label(cell, "met4", text, x, y)

    # supply rails and their taps
    low, high = -28.5, 100.0
    for net, x in (("vss", VSS_RAIL), ("vdd", VDD_RAIL)):
        rect(cell, "met5", x - 0.8, low, x + 0.8, high)
        label(cell, "met5", net, x, high - 1.0)
    for name in PLACES:
        for net, rail in (("vss", VSS_RAIL), ("vdd", VDD_RAIL)):
            x, y, _ = pin(cells, name, net)
            if name == "dls_isrc" and net == "vss":
                # the cell's vss strip shares its height with the vdd strip
                wire(cell, "met1", [(x, y), (x, y - 1.2), (rail, y - 1.2)], 0.29)
                via(cell, "met1", "met5", rail, y - 1.2)
                continue
            wire(cell, "met1", [(x, y), (rail, y)], 0.29)
            via(cell, "met1", "met5", rail, y)

    # grounded substrate guard around the core
    left, right, bottom, top = -2.5, 84.5, -28.0, 99.5
    for x0, y0, x1, y1 in ((left, bottom, right, bottom + 0.29), (left, top - 0.29, right, top)):
        tap(cell, "p", x0, x1, y0)
    for x in (left, right - 0.29):
        rect(cell, "tap", x, bottom, x + 0.29, top)
        rect(cell, "psdm", x - IMPLANT_ENCLOSURE, bottom - IMPLANT_ENCLOSURE,
             x + 0.29 + IMPLANT_ENCLOSURE, top + IMPLANT_ENCLOSURE)
        rect(cell, "li", x, bottom, x + 0.29, top)
        cuts(cell, "licon", x + 0.06, bottom + 0.6, x + 0.23, top - 0.6, LICON_PITCH, 0.12)
        cuts(cell, "mcon", x + 0.06, bottom + 0.6, x + 0.23, top - 0.6, MCON_PITCH, 0.12)
        rect(cell, "met1", x, bottom, x + 0.29, top)
    wire(cell, "met1", [(VSS_RAIL, bottom + 0.145), (VSS_RAIL, bottom + 0.145)], 0.29)
    via(cell, "met1", "met5", VSS_RAIL, bottom + 0.145)
    return cell


CELLS = {"ramp_bank": ramp_bank, "dls_isrc": dls_isrc, "dls_schmitt": dls_schmitt, "reset_sw": reset_sw, "restorer": restorer, "power_hold": power_hold}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/draw.py",
                                     description="Draw the fossa-tick core.")
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    cells = {}
    for name, builder in CELLS.items():
        library = gdstk.Library(name)
        cells[name] = builder(library)
        path = out / f"{name}.gds"
        library.write_gds(path)
        print(f"draw: wrote {path}", flush=True)

    # the core, with every leaf as a cell of its own
    library = gdstk.Library("fossa_core")
    for leaf in cells.values():
        library.add(leaf)
    fossa_core(library, cells)
    path = out / "fossa_core.gds"
    library.write_gds(path)
    print(f"draw: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
