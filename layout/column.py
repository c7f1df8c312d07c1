# ============================================================================
# column.py    nosdl_column layout from the kit's PCells
# ============================================================================

import pathlib
import re

import pya

ROOT = pathlib.Path.cwd()
OUTPUT = ROOT / "build" / "layout" / "nosdl_column.gds"

# ============================================================================
# Floorplan
# ============================================================================
# Lengths in um. The pitch is set by the HI load, whose Metal5 plate is 5.3 um
# wide and needs 0.24 um to the next column's plate.

ROWS = 16
PITCH = 5.6
CELL_HEIGHT = 4.3
TRACK = 0.42
RISER = 0.2
DEVICE_GAP = 0.21
LANE_START = 0.6
HI_LOAD = 4.1

# Vertical Metal2 supply lanes (centre, width)
VSS_LANE = (0.0, 0.24)
VDD_LANE = (0.57, 0.24)
VDDA_LANE = (1.24, 0.24)

# ============================================================================
# Devices, read from the schematics
# ============================================================================

DEVICE = re.compile(r"^X(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_(nmos|pmos)\s+"
                    r"w=([\d.]+)u\s+l=([\d.]+)u\s+ng=1\b", re.M)


def read_devices(block, prefix, nets=None):
    nets = nets or {}
    found = {}
    for match in DEVICE.finditer((ROOT / "cells" / f"{block}.spice").read_text()):
        name, drain, gate, source, _, kind, width, length = match.groups()
        found[f"{prefix}.X{name}"] = {"kind": kind, "w": float(width), "l": float(length),
                                      "d": nets.get(drain, drain), "g": nets.get(gate, gate),
                                      "s": nets.get(source, source)}
    return found


BITCELL = read_devices("nosdl_cell", "cell")
PERIPHERY = {**read_devices("nosdl_precharge", "pre", {"LINE": "DL"}),
             **read_devices("nosdl_precharge", "hipre", {"LINE": "HI"}),
             **read_devices("nosdl_sense", "sense"),
             **read_devices("nosdl_wdrv", "wdrv")}

# Periphery rows from the array down: (supply rail, devices). A name ending in
# /2 is one half of a split device, and "dummy" copies the row's first half.
# The latch halves form a cross quad, each row with a dummy at both ends.
PERIPHERY_ROWS = [
    ("VDDA", ["pre.XP1", "hipre.XP1"]),
    ("VDD",  ["sense.XPD", "sense.XPH", "sense.XPW2", "sense.XPW4"]),
    ("VDD",  ["sense.XPW1", "sense.XPW3", "sense.XPN1", "sense.XPN2"]),
    ("VDD",  ["dummy", "sense.XPL/2", "sense.XPR/2", "dummy"]),
    ("VDD",  ["dummy", "sense.XPR/2", "sense.XPL/2", "dummy"]),
    ("VSS",  ["dummy", "sense.XNL/2", "sense.XNR/2", "dummy"]),
    ("VSS",  ["dummy", "sense.XNR/2", "sense.XNL/2", "dummy"]),
    ("VSS",  ["sense.XNF", "sense.XNE", "sense.XNI1", "sense.XNI2"]),
    ("VSS",  ["sense.XNT", "sense.XNP", "sense.XNN1", "sense.XNN2"]),
    ("VSS",  ["sense.XNA1", "sense.XNA2", "sense.XNA3", "sense.XNK1"]),
    ("VSS",  ["sense.XNK2", "sense.XNO", "wdrv.XNE1", "wdrv.XNE2"]),
    ("VSS",  ["wdrv.XNE3", "wdrv.XNI", "wdrv.XNT2", "wdrv.XNT1"]),
    ("VDD",  ["sense.XPA1", "sense.XPA2", "sense.XPA3", "sense.XPT"]),
    ("VDD",  ["sense.XPK1", "sense.XPK2", "sense.XPO", "wdrv.XPE1"]),
    ("VDD",  ["wdrv.XPE2", "wdrv.XPE3", "wdrv.XPI", "wdrv.XPT1"]),
    ("VDD",  ["wdrv.XPT2"]),
]

# Nets that cross the whole pitch, so that 16 columns abut into one line
ACROSS = {"HI", "PRE_N", "SE", "WDEN"}

# ============================================================================
# Layers and drawing helpers
# ============================================================================

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

LAYER = {name: layout.layer(*number) for name, number in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0)}.items()}
TEXT = {"Metal1": layout.layer(8, 25), "Metal3": layout.layer(30, 25)}


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYER[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def centred(cell, layer, x, y, width, height=None):
    height = width if height is None else height
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, layer, text, x, y):
    cell.shapes(TEXT[layer]).insert(pya.DText(text, x, y))


def poly_contact(cell, x, y, width=0.3):
    centred(cell, "GatPoly", x, y, max(width, 0.3), 0.3)
    centred(cell, "Cont", x, y, 0.16)
    centred(cell, "Metal1", x, y, 0.26, 0.36)


def via(cell, x, y, lower, upper, pads=()):
    """Vias from Metal<lower> to Metal<upper>; pads names the metals that get an own pad."""
    for level in range(lower, upper):
        centred(cell, f"Via{level}", x, y, 0.19)
    for level in pads:
        if level == 1:
            centred(cell, "Metal1", x, y, 0.26, 0.36)
        else:
            centred(cell, f"Metal{level}", x, y, 0.38)


def taps(cell, kind, y, x1, x2):
    """A tap strip under a rail: Activ, contacts every 0.6 um and pSD for a substrate tie."""
    rect(cell, "Activ", x1, y - 0.15, x2, y + 0.15)
    count = int((x2 - x1 - 0.3) / 0.6) + 1
    start = (x1 + x2) / 2 - (count - 1) * 0.3
    for index in range(count):
        centred(cell, "Cont", start + index * 0.6, y, 0.16)
    if kind == "p":
        rect(cell, "pSD", x1 - 0.3, y - 0.18, x2 + 0.3, y + 0.18)


# ============================================================================
# Kit transistors
# ============================================================================

PCELLS = {}


def pcell(kind, width, length):
    key = (kind, round(width, 3), round(length, 3))
    if key not in PCELLS:
        master = layout.create_cell(kind, "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": 1})

        def boxes(name):
            region = pya.Region(master.begin_shapes_rec(LAYER[name])).merged()
            return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]

        active = pya.DBox()
        for box in boxes("Activ"):
            active += box
        PCELLS[key] = (master, active, boxes("GatPoly")[0], sorted(boxes("Metal1"), key=lambda box: box.left))
    return PCELLS[key]


class Mos:
    """One kit transistor with its Activ's lower left corner at (x, y); flip puts the source on the right."""

    def __init__(self, cell, kind, width, length, x, y, flip=False):
        master, active, gate, strips = pcell(kind, width, length)
        if flip:
            trans = pya.DTrans(pya.DTrans.M90, x + active.right, y - active.bottom)
        else:
            trans = pya.DTrans(x - active.left, y - active.bottom)
        cell.insert(pya.DCellInstArray(master.cell_index(), trans))
        self.active = active.transformed(trans)
        self.gate = gate.transformed(trans)
        self.left, self.right = sorted((strip.transformed(trans) for strip in strips), key=lambda box: box.left)
        self.length = length


# ============================================================================
# Bit cell
# ============================================================================
# Inverter pairs N1/P1 and N2/P2 share vertical gates. The cross-coupling runs
# A in Metal1 and B in Metal2. N3 is the tail under N2, and the read and write
# access devices N5 and N4 sit on DL at the right. Odd rows are mirrored so
# that two rows share each VSS and VDDA rail.

def draw_bitcell():
    cell = layout.create_cell("nosdl_bitcell")
    device = BITCELL
    bottom = 0.45

    def mos(name, x, y, flip=False):
        return Mos(cell, device[name]["kind"], device[name]["w"], device[name]["l"], x, y, flip)

    n3 = mos("cell.XN3", 0.25, bottom)
    n2 = mos("cell.XN2", n3.active.right + 0.25, bottom)
    n1 = mos("cell.XN1", n2.active.right + 0.25, bottom)
    access = n1.active.right + 0.62
    n5 = mos("cell.XN5", access, bottom)
    read_y = n5.active.top + 0.22
    n4_poly_below = pcell("nmos", device["cell.XN4"]["w"], device["cell.XN4"]["l"])[2].bottom
    n4 = mos("cell.XN4", access, read_y + 0.15 + 0.18 - n4_poly_below)
    write_y = n4.active.top + 0.22

    # PMOS above the NMOS, gates in line
    nwell = n3.active.top + 0.31
    top = nwell + 0.34
    p1_gate = pcell("pmos", device["cell.XP1"]["w"], device["cell.XP1"]["l"])[2]
    p2_gate = pcell("pmos", device["cell.XP2"]["w"], device["cell.XP2"]["l"])[2]
    p1 = mos("cell.XP1", n1.gate.center().x - p1_gate.center().x, top)
    p2 = mos("cell.XP2", n2.gate.center().x - p2_gate.center().x, top)
    assert p1.active.left - p2.active.right >= DEVICE_GAP
    rect(cell, "NWell", 0, nwell, PITCH, CELL_HEIGHT)

    # Rails and ties
    rect(cell, "Metal1", -0.2, -0.15, PITCH + 0.2, 0.15)
    rect(cell, "Metal1", -0.2, CELL_HEIGHT - 0.15, PITCH + 0.2, CELL_HEIGHT + 0.15)
    taps(cell, "p", 0, 0.3, PITCH - 0.3)
    taps(cell, "n", CELL_HEIGHT, access - 0.2, PITCH - 0.3)
    rect(cell, "Metal1", n3.left.left, 0, n3.left.right, n3.left.bottom + 0.1)
    rect(cell, "Metal1", n1.right.left, 0, n1.right.right, n1.right.bottom + 0.1)
    rect(cell, "Metal1", p2.left.left, p2.left.top - 0.1, p2.left.right, CELL_HEIGHT)
    rect(cell, "Metal1", p1.right.left, p1.right.top - 0.1, p1.right.right, CELL_HEIGHT)

    # T, between N3 and N2
    rect(cell, "Metal1", n3.right.left, n2.left.bottom, n2.left.right, n2.left.top)

    # Gate columns A (N2, P2) and B (N1, P1), contacts at the crossing level
    cross_y = (n1.active.top + p1.active.bottom) / 2 - 0.3
    for lower, upper in ((n2, p2), (n1, p1)):
        rect(cell, "GatPoly", upper.gate.left, lower.gate.top - 0.05, upper.gate.right, upper.gate.bottom + 0.05)
        rect(cell, "GatPoly", lower.gate.left, lower.gate.top - 0.05, lower.gate.right, cross_y)
        poly_contact(cell, lower.gate.center().x, cross_y)

    # A: drains of N1 and P1 to the N2/P2 gate
    a_left, a_right = n1.left, p1.left
    rect(cell, "Metal1", a_left.left, a_left.top - 0.1, a_left.right, cross_y + 0.1)
    rect(cell, "Metal1", a_right.left, cross_y - 0.1, a_right.right, a_right.bottom + 0.1)
    rect(cell, "Metal1", n2.gate.center().x, cross_y - 0.1, max(a_left.right, a_right.right), cross_y + 0.1)

    # B: drains of N2 and P2, the N1/P1 gate and the access devices, in Metal2
    b_lower = (n2.right.center().x, n2.right.bottom + 0.25)
    b_upper = (p2.right.center().x, p2.right.center().y)
    via(cell, *b_lower, 1, 2, pads=(1,))
    via(cell, *b_upper, 1, 2, pads=(1,))
    b_x1 = min(b_lower[0], b_upper[0]) - 0.13
    b_x2 = max(b_lower[0], b_upper[0]) + 0.13
    rect(cell, "Metal2", b_x1, b_lower[1] - 0.15, b_x2, b_upper[1] + 0.15)
    via(cell, n1.gate.center().x, cross_y, 1, 2)
    access_b = n5.left.center().x
    rect(cell, "Metal1", n5.left.left, n5.left.bottom, n5.left.right, cross_y + 0.1)
    via(cell, access_b, cross_y, 1, 2, pads=(1,))
    rect(cell, "Metal2", b_x1, cross_y - 0.1, access_b + 0.15, cross_y + 0.1)

    # Word line gates, contacts left of the access devices
    word_x = access - 0.37
    for gate_device, y in ((n5, read_y), (n4, write_y)):
        rect(cell, "GatPoly", word_x - 0.15, y - 0.15, gate_device.gate.right, y + 0.15)
        rect(cell, "GatPoly", gate_device.gate.left, gate_device.gate.top - 0.05, gate_device.gate.right, y)
        poly_contact(cell, word_x, y)
        via(cell, word_x, y, 1, 3, pads=(2,))
    tail_y = n3.active.top + 0.38
    rect(cell, "GatPoly", n3.gate.left, n3.gate.top - 0.05, n3.gate.right, tail_y)
    poly_contact(cell, n3.gate.center().x, tail_y)
    via(cell, n3.gate.center().x, tail_y, 1, 3, pads=(2,))
    word_lines = {"RWL": read_y, "WWL": write_y, "WSB": tail_y}
    for y in word_lines.values():
        rect(cell, "Metal3", 0, y - 0.1, PITCH, y + 0.1)

    # DL, Metal2 over the access drains
    dl = []
    for access_device in (n5, n4):
        x, y = access_device.right.center().x, access_device.active.bottom + 0.15
        via(cell, x, y, 1, 2, pads=(1,))
        dl.append(x)
    dl_lane = (min(dl) - 0.105, max(dl) + 0.105)
    rect(cell, "Metal2", dl_lane[0], 0, dl_lane[1], CELL_HEIGHT)

    # Supply lanes cross the cell, tied at the rails in the array
    for centre, width in (VSS_LANE, VDDA_LANE):
        rect(cell, "Metal2", centre - width / 2, 0, centre + width / 2, CELL_HEIGHT)
    via(cell, VSS_LANE[0], 0, 1, 2)
    via(cell, VDDA_LANE[0], CELL_HEIGHT, 1, 2)
    return cell, word_lines, dl_lane


# ============================================================================
# Periphery rows
# ============================================================================

def row_devices(entries):
    devices = []
    for entry in entries:
        if entry == "dummy":
            devices.append(None)
            continue
        name, half = entry.removesuffix("/2"), entry.endswith("/2")
        device = dict(PERIPHERY[name])
        device["w"] = round(device["w"] / 2, 3) if half else device["w"]
        devices.append(device)
    first = next(device for device in devices if device)
    return [device or {"kind": first["kind"], "w": first["w"], "l": first["l"], "dummy": True} for device in devices]


def plan_rows():
    """Device x positions and the nets that each row sends up (drains, sources) and down (gates)."""
    plans = []
    for index, (rail, entries) in enumerate(PERIPHERY_ROWS):
        x = 1.75 if rail == "VDDA" else 0.9
        placed = []
        for device in row_devices(entries):
            placed.append((device, x))
            x += pcell(device["kind"], device["w"], device["l"])[1].width() + DEVICE_GAP
        assert x - DEVICE_GAP <= PITCH - 0.3, f"row {index} is {x:.2f} um wide"
        up = {device[end] for device, _ in placed if not device.get("dummy") for end in "sd"} - {rail}
        down = {device["g"] for device, _ in placed if not device.get("dummy")} - {rail}
        height = max(pcell(device["kind"], device["w"], device["l"])[1].height() for device, _ in placed)
        plans.append({"rail": rail, "placed": placed, "up": up, "down": down, "height": height})
    return plans


def order_tracks(up, down):
    """Tracks from the top: nets from the row above, then shared, then nets from the row below."""
    return sorted(down - up) + sorted(down & up) + sorted(up - down)


def draw_periphery(top, dl_lane):
    plans = plan_rows()
    channels = []
    for index in range(len(plans) + 1):
        up = set(plans[index]["up"]) if index < len(plans) else set()
        down = set(plans[index - 1]["down"]) if index else {"DL"}
        channels.append({"nets": order_tracks(up, down), "risers": []})

    # Rows from the array down
    cursor = -0.35
    rails = []
    for index, plan in enumerate(plans):
        channel = channels[index]
        channel["y"] = {net: cursor - 0.21 - TRACK * at for at, net in enumerate(channel["nets"])}
        cursor -= TRACK * len(channel["nets"])
        if index and plans[index - 1]["rail"] != plan["rail"] and "VDDA" in (plan["rail"], plans[index - 1]["rail"]):
            cursor -= 1.2
        rail_y = cursor - 0.35
        pmos = plan["rail"] != "VSS"
        row_y = rail_y - 0.15 - (0.55 if pmos else 0.4) - plan["height"]
        plan["y"], plan["rail_y"] = row_y, rail_y
        rails.append((plan["rail"], rail_y))
        cursor = row_y - 0.75

        rect(top, "Metal1", -0.2, rail_y - 0.15, PITCH + 0.2, rail_y + 0.15)
        taps(top, "n" if pmos else "p", rail_y, 0.3, PITCH - 0.3)
        if pmos:
            rect(top, "NWell", 0, row_y - 0.31, PITCH, rail_y + 0.39)
        lane = {"VSS": VSS_LANE, "VDD": VDD_LANE, "VDDA": VDDA_LANE}[plan["rail"]][0]
        via(top, lane, rail_y, 1, 2)

        for device, x in plan["placed"]:
            mos = Mos(top, device["kind"], device["w"], device["l"], x, row_y)
            gate_x, gate_y = mos.gate.center().x, row_y - 0.39
            rect(top, "GatPoly", mos.gate.left, gate_y, mos.gate.right, mos.gate.bottom + 0.05)
            poly_contact(top, gate_x, gate_y, mos.length)
            if device.get("dummy"):
                rect(top, "Metal1", mos.left.left, gate_y - 0.08, gate_x, gate_y + 0.08)
                rect(top, "Metal1", mos.left.left, gate_y, mos.left.right, mos.left.bottom + 0.1)
                for strip in (mos.left, mos.right):
                    rect(top, "Metal1", strip.left, strip.top - 0.1, strip.right, rail_y)
                continue
            for strip, net in ((mos.left, device["s"]), (mos.right, device["d"])):
                if net == plan["rail"]:
                    rect(top, "Metal1", strip.left, strip.top - 0.1, strip.right, rail_y)
                else:
                    x_pin, y_pin = strip.center().x, row_y + 0.18
                    via(top, x_pin, y_pin, 1, 2, pads=(1,))
                    channel["risers"].append((net, x_pin, y_pin))
            via(top, gate_x, gate_y, 1, 2)
            channels[index + 1]["risers"].append((device["g"], gate_x, gate_y))
    last = channels[-1]
    last["y"] = {net: cursor - 0.21 - TRACK * at for at, net in enumerate(last["nets"])}
    bottom = cursor - TRACK * len(last["nets"]) - 0.2

    # The array's DL comes down into the first channel
    dl_x = (dl_lane[0] + dl_lane[1]) / 2
    rect(top, "Metal2", dl_lane[0], channels[0]["y"]["DL"], dl_lane[1], 0)
    channels[0]["risers"].append(("DL", dl_x, None))

    # Risers and tracks
    segments = []
    for number, channel in enumerate(channels):
        for net, x, y in channel["risers"]:
            track_y = channel["y"][net]
            if y is not None:
                y1, y2 = sorted((y, track_y))
                rect(top, "Metal2", x - RISER / 2, y1 - 0.145, x + RISER / 2, y2 + 0.145)
                segments.append((number, net, x, y1, y2))
            via(top, x, track_y, 2, 3)
    for first in segments:
        for second in segments:
            if first < second and first[0] == second[0] and first[1] != second[1] and abs(first[2] - second[2]) < RISER + 0.21 \
                    and first[3] < second[4] + 0.5 and second[3] < first[4] + 0.5:
                print(f"warning: Metal2 risers of {first[1]} and {second[1]} meet in channel {first[0]} at x {first[2]:.2f}")
    return channels, rails, bottom


def draw_lanes(top, channels, hi_lane):
    """Metal4 lanes join the tracks of a net in several channels."""
    spans = {}
    for channel in channels:
        for net, y in channel["y"].items():
            low, high = spans.get(net, (y, y))
            spans[net] = (min(low, y), max(high, y))
    shared = {net: span for net, span in spans.items() if sum(net in channel["y"] for channel in channels) > 1}
    lanes = {}
    busy = []
    for net in sorted(shared, key=lambda net: (net != "HI", -shared[net][1])):
        low, high = shared[net]
        for index in ([hi_lane] if net == "HI" else range(12)):
            if index == hi_lane and net != "HI":
                continue
            if all(other != index or high < used_low - 0.3 or low > used_high + 0.3 for other, used_low, used_high in busy):
                lanes[net] = index
                busy.append((index, low, high))
                break
        else:
            raise RuntimeError(f"no Metal4 lane left for {net}")

    # Tracks
    for channel in channels:
        for net, y in channel["y"].items():
            xs = [x for name, x, _ in channel["risers"] if name == net]
            if net in lanes:
                xs.append(LANE_START + TRACK * lanes[net])
                via(top, xs[-1], y, 3, 4)
            x1, x2 = (0, PITCH) if net in ACROSS else (min(xs) - 0.145, max(xs) + 0.145)
            rect(top, "Metal3", x1, y - 0.1, x2, y + 0.1)
    for net, index in lanes.items():
        low, high = shared[net]
        x = LANE_START + TRACK * index
        rect(top, "Metal4", x - 0.1, low - 0.145, x + 0.1, high + 0.145)
    return lanes, spans


# ============================================================================
# HI load
# ============================================================================
# The MIM sits over the periphery below the HI tracks. Its top plate leaves on
# TopMetal1 to a TopVia1 landing on the HI lane, and its Metal5 plate reaches
# the VSS lane through a via stack at a rail.

def draw_load(top, channels, rails, lanes):
    hi_x = LANE_START + TRACK * lanes["HI"]
    hi_y = min(channel["y"]["HI"] for channel in channels if "HI" in channel["y"])
    plate_top = hi_y - 0.31 - 0.3
    origin_y = plate_top - 4.7
    mim = layout.create_cell("cmim", "SG13_dev", {"w": f"{HI_LOAD:g}u", "l": f"{HI_LOAD:g}u"})
    origin_x = (PITCH - HI_LOAD) / 2
    top.insert(pya.DCellInstArray(mim.cell_index(), pya.DTrans(origin_x, origin_y)))

    via(top, hi_x, hi_y, 4, 5, pads=(5,))
    centred(top, "Metal5", hi_x, hi_y, 0.62)
    centred(top, "TopVia1", hi_x, hi_y, 0.42)
    rect(top, "TopMetal1", hi_x - 0.82, origin_y + 3.94 - 1.0, hi_x + 0.82, hi_y + 0.63)

    rail_y = next(y for _, y in rails if origin_y + 0.5 < y < plate_top - 0.5)
    via(top, VSS_LANE[0], rail_y, 2, 5, pads=(3, 4, 5))
    return origin_y - 0.6


# ============================================================================
# Column
# ============================================================================

def main():
    bitcell, word_lines, dl_lane = draw_bitcell()
    top = layout.create_cell("nosdl_column")
    for row in range(ROWS):
        if row % 2:
            trans = pya.DTrans(pya.DTrans.M0, 0, (row + 1) * CELL_HEIGHT)
        else:
            trans = pya.DTrans(0, row * CELL_HEIGHT)
        top.insert(pya.DCellInstArray(bitcell.cell_index(), trans))
        for name, y in word_lines.items():
            label(top, "Metal3", f"{name}{row}", PITCH / 2, trans.trans(pya.DPoint(PITCH / 2, y)).y)

    channels, rails, bottom = draw_periphery(top, dl_lane)
    lanes, spans = draw_lanes(top, channels, hi_lane=4)
    draw_load(top, channels, rails, lanes)

    # Supply lanes through the periphery
    first_vdd = max(y for net, y in rails if net == "VDD")
    rect(top, "Metal2", VSS_LANE[0] - VSS_LANE[1] / 2, bottom, VSS_LANE[0] + VSS_LANE[1] / 2, 0)
    rect(top, "Metal2", VDD_LANE[0] - VDD_LANE[1] / 2, bottom, VDD_LANE[0] + VDD_LANE[1] / 2, first_vdd + 0.15)
    vdda_rail = next(y for net, y in rails if net == "VDDA")
    rect(top, "Metal2", VDDA_LANE[0] - VDDA_LANE[1] / 2, vdda_rail - 0.15, VDDA_LANE[0] + VDDA_LANE[1] / 2, 0)

    # Port labels
    label(top, "Metal1", "VSS", PITCH / 2, 0)
    label(top, "Metal1", "VDDA", PITCH / 2, CELL_HEIGHT)
    label(top, "Metal1", "VDD", PITCH / 2, first_vdd)
    for net in ("HI", "PRE_N", "SE", "WDEN", "DINB", "DOUT"):
        channel = next(channel for channel in channels if net in channel["y"])
        xs = [x for name, x, _ in channel["risers"] if name == net] or [PITCH / 2]
        label(top, "Metal3", net, xs[0], channel["y"][net])

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    box = top.dbbox()
    print(f"nosdl_column {box.width():.2f} x {box.height():.2f} um, {len(lanes)} Metal4 lanes")


main()
