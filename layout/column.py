# ============================================================================
# column.py    data line column layouts from the kit's PCells
# ============================================================================

import importlib.util
import math
import os
import pathlib
import re

import pya

ROOT = pathlib.Path.cwd()

# Row count from the command line (klayout -rd rows=64), with the column's
# name and DL precharge from the script that types out its netlist
ROWS = int(globals().get("rows", 16))
script = importlib.util.spec_from_file_location("column_netlist", ROOT / "scripts" / "column.py")
column_netlist = importlib.util.module_from_spec(script)
script.loader.exec_module(column_netlist)
if ROWS not in column_netlist.COLUMNS:
    raise RuntimeError(f"no column of {ROWS} rows, only of "
                       f"{' or '.join(map(str, column_netlist.COLUMNS))}")
NAME, PRECHARGE = column_netlist.COLUMNS[ROWS]

OUTPUT = ROOT / "build" / "layout" / f"{NAME}.gds"
PICTURE = ROOT / "doc" / "nosdl_column.png"

# ============================================================================
# Floorplan
# ============================================================================
# Lengths in um. Every periphery row has a rail above it and its gate
# contacts below it, and one channel of Metal3 tracks between two rows takes
# the gates of the upper row and the drains and sources of the lower. Metal4
# lanes join the tracks of a net in several channels.

PITCH = 5.6
CELL_HEIGHT = 4.4
TRACK = 0.42
RISER = 0.2
DEVICE_GAP = 0.21
DEVICE_START = 0.85
RAIL_START = 0.5
LANE_START = 0.3
LANES = 13
HI_LANE = 4
HI_LOAD = 4.1
WELL_GAP = 1.85
PERIPHERY_TOP = -0.9

# Vertical Metal2 supply lanes (centre, width)
VSS_LANE = (0.0, 0.24)
VDD_LANE = (0.45, 0.24)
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
PERIPHERY = {**read_devices(PRECHARGE, "pre", {"LINE": "DL"}),
             **read_devices("nosdl_precharge", "hipre", {"LINE": "HI"}),
             **read_devices("nosdl_sense", "sense"),
             **read_devices("nosdl_wdrv", "wdrv")}

# Periphery rows from the array down: (supply rail, chains, first x). The
# devices of a chain share diffusion where they meet, so a chain holds devices
# of one width, and "dummy" copies its nearest device with every terminal on
# the rail. The latch pairs mirror about their middle, and the NMOS pair has a
# dummy at both ends, so both halves see the same neighbours. The VDD rows sit
# one row away from the VDDA row for the well spacing, and x is driven in the
# rows next to the gates that it drives, so that it spans one row. The two
# precharge devices share their VDDA strip only where they are alike, so the
# bank's wider DL precharge stands on its own.
if PERIPHERY["pre.XP1"]["w"] == PERIPHERY["hipre.XP1"]["w"]:
    PRECHARGE_CHAINS = [["pre.XP1", "hipre.XP1"]]
else:
    PRECHARGE_CHAINS = [["pre.XP1"], ["hipre.XP1"]]

# The macro column keeps the write driver in two rows of its own. The bank
# column draws it as one CMOS pair of rows, turned over so that its NMOS and
# not its well lies next to the VDDA row.
if ROWS == 16:
    WRITE_ROWS = [
        ("VSS", [["wdrv.XNI", "wdrv.XNG2", "wdrv.XNG1"], ["wdrv.XND"]], DEVICE_START),
        ("VDD", [["wdrv.XPG1", "wdrv.XPG2"], ["wdrv.XPT2", "wdrv.XPT1", "wdrv.XPI"]], RAIL_START),
    ]
else:
    WRITE_ROWS = [("VSS", "write", RAIL_START)]

PERIPHERY_ROWS = [
    ("VDDA", PRECHARGE_CHAINS, 1.75),
    *WRITE_ROWS,
    ("VDD",  "latch", RAIL_START),
    ("VSS",  [["sense.XNS", "sense.XNR"], ["sense.XNE"]], DEVICE_START),
    ("VDD",  "decision", 0.65),
]

# Inner nodes of the sense amplifier, whose wiring is budgeted, take their
# Metal4 lanes first
SENSE_NODES = {"x", "xb", "xx", "q", "qb", "foot"}

# Nets that cross the whole pitch, so that 16 columns abut into one line
ACROSS = {"HI", "PRE_N", "SE", "WDEN_N"}
PORTS = ["HI", "PRE_N", "SE", "WDEN_N", "DINB", "DOUT"]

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
TEXT = {"Metal1": layout.layer(8, 25), "Metal2": layout.layer(10, 25), "Metal3": layout.layer(30, 25)}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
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
    """Vias from Metal<lower> to Metal<upper>; pads names the metals that get a pad of their own."""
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
        master = layout.create_cell(kind, "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": "1"})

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
    bottom = 0.5

    def mos(name, x, y, flip=False):
        return Mos(cell, device[name]["kind"], device[name]["w"], device[name]["l"], x, y, flip)

    n3 = mos("cell.XN3", 0.25, bottom)
    n2 = mos("cell.XN2", n3.active.right + 0.25, bottom)
    # N1 sits right of N2, or further where P1, whose gate lines up with N1's,
    # is longer than N1 and would otherwise reach P2
    _, n1_active, n1_gate, _ = pcell("nmos", device["cell.XN1"]["w"], device["cell.XN1"]["l"])
    _, _, p1_gate, _ = pcell("pmos", device["cell.XP1"]["w"], device["cell.XP1"]["l"])
    _, p2_active, p2_gate, _ = pcell("pmos", device["cell.XP2"]["w"], device["cell.XP2"]["l"])
    p2_right = n2.gate.center().x - p2_gate.center().x + p2_active.right
    n1_x = n2.active.right + 0.25
    p1_left = n1_x - n1_active.left + n1_gate.center().x - p1_gate.center().x
    n1_x += math.ceil(max(0.0, p2_right + DEVICE_GAP - p1_left) / 0.005 - 1e-6) * 0.005
    n1 = mos("cell.XN1", n1_x, bottom)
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
    assert p1.active.left - p2.active.right >= DEVICE_GAP - 1e-6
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
    cross_y = (max(n1.active.top, n2.active.top) + p1.active.bottom) / 2 - 0.3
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
        via(cell, word_x, y, 1, 3)
        centred(cell, "Metal2", word_x, y, 0.6, 0.24)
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
    for (centre, width), y in ((VSS_LANE, 0), (VDDA_LANE, CELL_HEIGHT)):
        via(cell, centre, y, 1, 2)
        centred(cell, "Metal2", centre, y, width, 0.4)
    return cell, word_lines, dl_lane


# ============================================================================
# Periphery plan
# ============================================================================
# Device x positions do not depend on the heights of the rows, so every pin's
# x is known first. Channel r holds the gates of row r - 1, whose risers come
# down, and the drains and sources of row r, whose risers go up. Lanes are
# given by channel index, and each channel's tracks are then packed before
# anything is drawn.

def chain_devices(chain, rail):
    devices = [dict(PERIPHERY[entry], name=entry) if entry != "dummy" else None for entry in chain]
    for index, device in enumerate(devices):
        if device is None:
            model = next(devices[other] for other in sorted(range(len(devices)), key=lambda other: abs(other - index))
                         if devices[other] and not devices[other].get("dummy"))
            devices[index] = {"kind": model["kind"], "w": model["w"], "l": model["l"], "dummy": True,
                              "d": rail, "s": rail, "g": rail, "last": index == len(devices) - 1 and index > 0,
                              "inner": 0 < index < len(devices) - 1}
    return devices


def orient(devices):
    """Nets of each device's left and right strip, so that neighbours meet on a shared net."""
    ends = []
    for index, device in enumerate(devices):
        pair = (device["s"], device["d"])
        if index == 0:
            following = {devices[1]["s"], devices[1]["d"]} if len(devices) > 1 else set()
            ends.append(pair if pair[1] in following or pair[0] not in following else pair[::-1])
        elif pair[0] == ends[-1][1]:
            ends.append(pair)
        elif pair[1] == ends[-1][1]:
            ends.append(pair[::-1])
        else:
            raise RuntimeError(f"{device.get('name')} shares no net with its left neighbour")
    return ends


def inverters(pairs):
    """The sense amplifier's devices of a CMOS pair of rows, each PMOS checked
    to share its gate and drain with its NMOS, and a geometry of each device:
    its active box, its gate's x and its pins' x from the active's left edge."""
    device = {name: dict(PERIPHERY[f"sense.{name}"], name=f"sense.{name}")
              for pair in pairs for name in pair}
    for pmos, nmos in pairs:
        assert device[pmos]["g"] == device[nmos]["g"] and device[pmos]["d"] == device[nmos]["d"], \
            f"{pmos} and {nmos} are no inverter"

    def geometry(name):
        _, active, gate, pins = pcell(device[name]["kind"], device[name]["w"], device[name]["l"])
        return active, gate.center().x - active.left, [pin.center().x - active.left for pin in pins]
    return device, geometry


def plan_latch(x0):
    """The output latch and driver as one CMOS pair of rows, from x0: x of each device, and its pins."""
    device, geometry = inverters((("XPQ", "XNQ"), ("XPQB", "XNQB"), ("XPO", "XNO")))
    q, qb = device["XNQ"]["d"], device["XNQB"]["d"]
    assert device["XNQ"]["g"] == qb and device["XNQB"]["g"] == q and device["XNO"]["g"] == qb
    for half in ("XNQ", "XPQ"):
        assert all(device[half][key] == device[half + "B"][key] for key in ("w", "l")), f"{half} pair unmatched"

    # Gate columns: one inverter's gate, drain on its right; the other mirrored
    nq, nq_gate, nq_pins = geometry("XNQ")
    pq, pq_gate, _ = geometry("XPQ")
    dummy_x = x0
    first = dummy_x + nq_pins[1] - nq_pins[0] + nq_gate
    gap = max(nq.width() - nq_gate + DEVICE_GAP + nq_gate, pq.width() - pq_gate + DEVICE_GAP + pq_gate)
    second = first + gap
    po, po_gate, _ = geometry("XPO")
    no, no_gate, _ = geometry("XNO")
    right_dummy = second - nq_gate + nq_pins[1] - nq_pins[0]
    third = max(second - pq_gate + pq.width(), right_dummy + nq.width()) + DEVICE_GAP + max(po_gate, no_gate)

    dummy = {"kind": "nmos", "w": device["XNQ"]["w"], "l": device["XNQ"]["l"], "dummy": True}
    placed = [
        ("n", dict(dummy, g="VSS", s="VSS", d="VSS"), dummy_x, "VSS", "VSS"),
        ("n", device["XNQB"], first - nq_gate, "VSS", qb),
        ("n", device["XNQ"], second - nq_gate, q, "VSS"),
        ("n", dict(dummy, g="VSS", s="VSS", d="VSS", last=True), right_dummy, "VSS", "VSS"),
        ("n", device["XNO"], third - no_gate, "VSS", device["XNO"]["d"]),
        ("p", device["XPQB"], first - pq_gate, "VDD", qb),
        ("p", device["XPQ"], second - pq_gate, q, "VDD"),
        ("p", device["XPO"], third - po_gate, "VDD", device["XPO"]["d"]),
    ]
    right = max(x + pcell(d["kind"], d["w"], d["l"])[1].width() for _, d, x, _, _ in placed)
    assert right <= PITCH - 0.28, f"the latch is {right - x0:.2f} um wide"

    up = {device["XPO"]["d"]: [third - po_gate + geometry("XPO")[2][1]]}
    down = {qb: [first - nq_gate + nq_pins[1]], q: [second - nq_gate + nq_pins[0]]}
    pairs = [("sense.XPQB", "sense.XNQB", "lower"), ("sense.XPQ", "sense.XNQ", "upper"),
             ("sense.XPO", "sense.XNO", "upper")]
    return {"rail": "VDD", "pair": placed, "pairs": pairs}, up, down


def plan_decision(x0):
    """The deciding gate and its two restoring inverters as one CMOS pair of rows, from x0."""
    device, geometry = inverters((("XPX", "XNX"), ("XPY", "XNY"), ("XPZ", "XNZ")))
    x, xb, xx = device["XNX"]["d"], device["XNY"]["d"], device["XNZ"]["d"]
    assert device["XNY"]["g"] == x and device["XNZ"]["g"] == xb

    nx, nx_gate, nx_pins = geometry("XNX")
    px, px_gate, px_pins = geometry("XPX")
    ny, ny_gate, ny_pins = geometry("XNY")
    py, py_gate, py_pins = geometry("XPY")
    nz, nz_gate, nz_pins = geometry("XNZ")
    pz, pz_gate, pz_pins = geometry("XPZ")
    first = x0 + max(nx_gate, px_gate)
    second = max(first - nx_gate + nx.width() + DEVICE_GAP + ny_gate,
                 first - px_gate + px.width() + DEVICE_GAP + py_gate)
    # The second inverter's output xb is on its right, so the third one's
    # source strip faces it across a device gap; its gate contact goes left of
    # its own drain bar, next to the xb bar that drives it.
    third = max(second - ny_gate + ny.width() + DEVICE_GAP + nz_gate,
                second - py_gate + py.width() + DEVICE_GAP + pz_gate) + 0.45
    placed = [
        ("n", device["XNX"], first - nx_gate, x, device["XNX"]["s"]),
        ("n", device["XNY"], second - ny_gate, device["XNY"]["s"], xb),
        ("n", device["XNZ"], third - nz_gate, device["XNZ"]["s"], xx),
        ("p", device["XPX"], first - px_gate, x, device["XPX"]["s"]),
        ("p", device["XPY"], second - py_gate, device["XPY"]["s"], xb),
        ("p", device["XPZ"], third - pz_gate, device["XPZ"]["s"], xx),
    ]
    right = max(x + pcell(d["kind"], d["w"], d["l"])[1].width() for _, d, x, _, _ in placed)
    assert right <= PITCH - 0.28, f"the deciding gate is {right - x0:.2f} um wide"

    # The input's contact sits right of the drain bar, 0.45 um from its edge
    bar_right = max(first - nx_gate + nx_pins[0], first - px_gate + px_pins[0]) + 0.08
    up = {xb: [second - py_gate + py_pins[1]], xx: [third - pz_gate + pz_pins[1]],
          device["XPX"]["s"]: [first - px_gate + px_pins[1]]}
    down = {device["XNX"]["g"]: [bar_right + 0.45]}
    pairs = [("sense.XPX", "sense.XNX", "lower"), ("sense.XPY", "sense.XNY", "upper"),
             ("sense.XPZ", "sense.XNZ", "lower")]
    return {"rail": "VDD", "pair": placed, "pairs": pairs}, up, down


def plan_write(x0):
    """The write driver as one CMOS pair of rows, NMOS over PMOS, from x0."""
    placed = []

    def chain(side, names, x):
        devices = [dict(PERIPHERY[name], name=name) for name in names]
        shared = None
        for device, (left, right) in zip(devices, orient(devices)):
            _, active, _, pins = pcell(device["kind"], device["w"], device["l"])
            if shared is not None:
                x = shared - pins[0].center().x + active.left
            placed.append((side, device, x, left, right))
            shared = x - active.left + pins[1].center().x
        return x - active.left + active.right

    def find(name):
        side, device, x, left, right = next(entry for entry in placed if entry[1]["name"] == name)
        _, active, gate, pins = pcell(device["kind"], device["w"], device["l"])
        shift = x - active.left
        return {"gate": shift + gate.center().x, left: shift + pins[0].center().x,
                right: shift + pins[1].center().x}

    # XND on its own at the left, under no PMOS. The NMOS chain
    # VSS|XNG1|pd|XNG2|VSS|XNI|din lies under the PMOS chain
    # pd|XPG2|g1|XPG1|VDD|XPI|din, and DL|XPT2|t1|XPT1|VDD follows.
    first = chain("n", ["wdrv.XND"], x0) + DEVICE_GAP
    chain("n", ["wdrv.XNG1", "wdrv.XNG2", "wdrv.XNI"], first)
    end = chain("p", ["wdrv.XPG2", "wdrv.XPG1", "wdrv.XPI"], first)
    end = chain("p", ["wdrv.XPT2", "wdrv.XPT1"], end + DEVICE_GAP)
    assert end <= PITCH - 0.28, f"the write driver is {end - x0:.2f} um wide"

    joined = [("wdrv.XPG2", "wdrv.XNG1"), ("wdrv.XPG1", "wdrv.XNG2"), ("wdrv.XPI", "wdrv.XNI")]
    for pmos, nmos in joined:
        assert PERIPHERY[pmos]["g"] == PERIPHERY[nmos]["g"], f"{pmos} and {nmos} share no gate"
        assert abs(find(pmos)["gate"] - find(nmos)["gate"]) < 1e-6, f"{pmos} and {nmos} out of line"
    assert abs(find("wdrv.XPI")["din"] - find("wdrv.XNI")["din"]) < 1e-6, "din strips apart"
    row = {"rail": "VSS", "write": placed, "joined": joined}
    return row, {}, {"DL": [find("wdrv.XND")["DL"], find("wdrv.XPT2")["DL"]]}


def plan_rows(dl_x):
    rows, gates, strips = [], [], []
    for rail, chains, start in PERIPHERY_ROWS:
        if chains in ("latch", "decision", "write"):
            plan = {"latch": plan_latch, "decision": plan_decision, "write": plan_write}[chains]
            row, up, down = plan(start)
            rows.append(row)
            strips.append(up)
            gates.append(down)
            continue
        x = start
        placed, up, down = [], {}, {}
        for chain in chains:
            devices = chain_devices(chain, rail)
            previous = None
            for device, (left, right) in zip(devices, orient(devices)):
                _, active, gate, pins = pcell(device["kind"], device["w"], device["l"])
                if previous:
                    height, shared_x = previous
                    assert abs(active.height() - height) < 1e-6, f"{device.get('name')} differs in width"
                    x = shared_x - pins[0].center().x + active.left
                shift = x - active.left
                placed.append((device, x, left, right))
                if not device.get("dummy"):
                    for pin, net in zip(pins, (left, right)):
                        if net != rail:
                            xs = up.setdefault(net, [])
                            position = round(pin.center().x + shift, 3)
                            if position not in xs:
                                xs.append(position)
                    down.setdefault(device["g"], []).append(gate.center().x + shift)
                x += active.width() + DEVICE_GAP
                previous = (active.height(), pins[1].center().x + shift)
        assert x - DEVICE_GAP <= PITCH - 0.28, f"row of {chains[0][0]} is {x - DEVICE_GAP:.2f} um wide"
        rows.append({"rail": rail, "placed": placed})
        strips.append(up)
        gates.append(down)

    # Channel r: gates of row r - 1 from above, drains and sources of row r from below
    channels = []
    for index in range(len(rows) + 1):
        above = gates[index - 1] if index else {"DL": [dl_x]}
        below = strips[index] if index < len(rows) else {}
        channels.append({net: {"above": above.get(net, []), "below": below.get(net, [])}
                         for net in {**above, **below}})

    # A net with one pin in the whole periphery stays in its diffusion
    count = {}
    for nets in channels:
        for net, pins in nets.items():
            count[net] = count.get(net, 0) + len(pins["above"]) + len(pins["below"])
    local = {net for net, number in count.items() if number == 1 and net not in PORTS}
    for nets in channels:
        for net in local & set(nets):
            del nets[net]
    return rows, channels, local


def lane_x(slot):
    return LANE_START + TRACK * slot


def plan_lanes(channels):
    seen = {}
    for index, nets in enumerate(channels):
        for net in nets:
            first, last = seen.get(net, (index, index))
            seen[net] = (min(first, index), max(last, index))
    spans = {net: span for net, span in seen.items() if span[0] != span[1]}

    def overlap(net, other):
        return max(0, min(spans[net][1], spans[other][1]) - max(spans[net][0], spans[other][0]) + 1)

    # A lane costs the Metal3 that it adds in each of its channels, and each
    # channel that it runs beside another lane, which keeps the latch nodes
    # apart.
    def track_length(net, slot):
        return sum(max(0.0, min(xs) - lane_x(slot), lane_x(slot) - max(xs))
                   for xs in (channel[net]["above"] + channel[net]["below"]
                              for channel in channels if net in channel))

    lanes = {"HI": HI_LANE}
    for net in sorted(spans, key=lambda net: (net not in SENSE_NODES, spans[net][0] - spans[net][1])):
        if net in lanes:
            continue
        free = [slot for slot in range(LANES)
                if all(lanes[other] != slot or not overlap(net, other) for other in lanes)]
        if not free:
            raise RuntimeError(f"no Metal4 lane left for {net}")
        lanes[net] = min(free, key=lambda slot: track_length(net, slot) + PITCH / 4 * sum(
            overlap(net, other) for other in lanes if abs(lanes[other] - slot) == 1))
    return lanes, {net: span[0] for net, span in seen.items()}


def straight(nets, lanes, index, first_channel):
    """Nets with one pin from above right over one from below, joined by Metal2 alone: {net: x}."""
    found = {}
    for net, pins in nets.items():
        if (len(pins["above"]) != 1 or len(pins["below"]) != 1 or abs(pins["above"][0] - pins["below"][0]) > 0.005
                or net in lanes or net in PORTS and first_channel[net] == index):
            continue
        x = pins["above"][0]
        if all(abs(x - other_x) >= 0.435 for other, other_pins in nets.items() if other != net
               for other_x in other_pins["above"] + other_pins["below"]):
            found[net] = x
    return found


def pack(nets, lanes, index, first_channel):
    """Tracks of one channel, top first: {net: (track, x1, x2)}, their count,
    and the nets that cross the channel in Metal2 alone: {net: x}."""
    intervals = []
    skip = straight(nets, lanes, index, first_channel)
    for net, pins in nets.items():
        if net in skip:
            continue
        xs = pins["above"] + pins["below"] + ([lane_x(lanes[net])] if net in lanes else [])
        x1, x2 = min(xs) - 0.145, max(xs) + 0.145
        if x2 - x1 < 0.75:
            x1, x2 = (x1 + x2) / 2 - 0.375, (x1 + x2) / 2 + 0.375
        if net in ACROSS and first_channel[net] == index:
            x1, x2 = 0, PITCH
        group = 0 if not pins["below"] else 1 if pins["above"] else 2
        intervals.append((group, x1, x2, net))

    # A riser from above must end two tracks over any riser from below that
    # runs within 0.435 um of it, or their Metal2 ends would be too close.
    def clash(net, track, other, other_track):
        for upper, lower, upper_track, lower_track in ((net, other, track, other_track),
                                                       (other, net, other_track, track)):
            near = any(abs(a - b) < 0.435 for a in nets[upper]["above"] for b in nets[lower]["below"])
            if near and lower_track - upper_track < 2:
                return True
        return False

    # Two nets with pins on both sides can each need to lie above the other's
    # end, so a net that finds no track is moved ahead of the one that blocks it.
    order = [(x1, x2, net) for _, x1, x2, net in sorted(intervals)]
    for _ in range(len(order) ** 2 + 1):
        placed, blocked = {}, None
        for x1, x2, net in order:
            track = 0
            while blocked is None:
                taken = [other for other, (other_track, other_x1, other_x2) in placed.items()
                         if other_track == track and not (other_x2 + 0.25 <= x1 or x2 + 0.25 <= other_x1)
                         or clash(net, track, other, other_track)]
                if not taken:
                    break
                if track > 2 * len(order) + 2:
                    blocked = (net, taken[0])
                track += 1
            if blocked:
                break
            placed[net] = (track, x1, x2)
        if not blocked:
            return placed, 1 + max((track for track, _, _ in placed.values()), default=-1), skip
        names = [item[2] for item in order]
        item = order.pop(names.index(blocked[0]))
        order.insert(names.index(blocked[1]), item)
    raise RuntimeError(f"channel {index} cannot be packed")


# ============================================================================
# Periphery rows
# ============================================================================

def riser(top, x, y_from, y_to, vias):
    """Metal2 from a pin to its track, with one Via2 for pins closer than a riser pitch."""
    low, high = sorted((y_from, y_to))
    length = high - low + 0.29
    if length >= 0.6:
        extra = max(0.0, 0.73 - length) / 2
        rect(top, "Metal2", x - RISER / 2, low - 0.145 - extra, x + RISER / 2, high + 0.145 + extra)
    else:
        # A drain or source next to its track gets a wider stub for the Metal2
        # area, grown upwards, away from the gate contacts under its row.
        rect(top, "Metal2", x - 0.13, low - 0.145, x + 0.13, max(high + 0.145, low + 0.415))
    near = [other for other in vias if abs(other - x) < 0.5]
    if near:
        rect(top, "Metal2", min(x, near[0]) - 0.13, y_to - 0.155, max(x, near[0]) + 0.13, y_to + 0.42)
    else:
        centred(top, "Via2", x, y_to, 0.19)
        vias.append(x)


def draw_channel(top, nets, lanes, index, first_channel, top_y, tracks):
    """Tracks of one channel; also returns the nets that cross it in Metal2 alone."""
    placed, count, direct = pack(nets, lanes, index, first_channel)
    ys = {}
    for net, (number, x1, x2) in placed.items():
        y = top_y - TRACK * (number + 1)
        ys[net] = y
        rect(top, "Metal3", x1, y - 0.1, x2, y + 0.1)
        if net in lanes:
            centred(top, "Via3", lane_x(lanes[net]), y, 0.19)
        if net in PORTS and first_channel[net] == index:
            pins = nets[net]["above"] + nets[net]["below"]
            label(top, "Metal3", net, pins[0], y)
        tracks.setdefault(net, []).append(y)
    return ys, top_y - TRACK * count, direct


def draw_periphery(top, dl_lane, rows, channels, lanes, first_channel, local):
    tracks, rails, wells = {}, [], []
    dl_x = (dl_lane[0] + dl_lane[1]) / 2
    top_y = PERIPHERY_TOP
    gate_pins = [("DL", dl_x, 0.0)]
    previous = None
    for index in range(len(rows) + 1):
        ys, last_y, direct = draw_channel(top, channels[index], lanes, index, first_channel, top_y, tracks)
        vias = {net: [] for net in ys}
        for net, x, y in gate_pins:
            if net in direct:
                direct[net] = y
            elif net in ys:
                riser(top, x, y, ys[net], vias[net])

        def climb(x, pin_y, net):
            if net in direct:
                rect(top, "Metal2", x - RISER / 2, pin_y - 0.145, x + RISER / 2, direct[net] + 0.145)
            else:
                riser(top, x, pin_y, ys[net], vias[net])
        if index == 0:
            rect(top, "Metal2", dl_lane[0], ys["DL"] - 0.145, dl_lane[1], 0)
        if index == len(rows):
            for well_top, well_bottom, _ in wells:
                rect(top, "NWell", 0, well_bottom, PITCH, well_top)
            return tracks, rails, last_y

        row = rows[index]
        rail = row["rail"]
        pmos = rail != "VSS"
        gap = 0.65 if pmos else 0.55

        # Rail, under the tracks, the gate contacts above and any other well
        if "placed" in row:
            members = row["placed"]
        else:
            members = [(device, x) for _, device, x, *_ in row.get("pair", row.get("write"))
                       if device["kind"] == ("pmos" if pmos else "nmos")]
        pin_drop = min(pcell(device["kind"], device["w"], device["l"])[1].height()
                       for device, *_ in members) / 2
        rail_y = min(last_y + gap + pin_drop, top_y - 0.51 if index else -1.2)
        if pmos and wells and wells[-1][2] != rail:
            rail_y = min(rail_y, wells[-1][1] - WELL_GAP - 0.39)
        rails.append((rail, rail_y))
        rect(top, "Metal1", -0.2, rail_y - 0.15, PITCH + 0.2, rail_y + 0.15)
        taps(top, "n" if pmos else "p", rail_y, 0.3, PITCH - 0.3)
        lane = {"VSS": VSS_LANE, "VDD": VDD_LANE, "VDDA": VDDA_LANE}[rail][0]
        centred(top, "Via1", lane, rail_y, 0.19)

        if "write" in row:
            gate_pins, top_y, well = draw_write(top, row, rail_y, climb)
            assert not wells or wells[-1][1] - well[0] >= WELL_GAP - 1e-6, "write driver well too close"
            rails.append(("VDD", top_y))
            wells.append([*well, "VDD"])
            previous = "VDD"
            continue

        if "pair" in row:
            gate_pins, top_y, well_bottom = draw_pair(top, row, rail_y, set(ys) | set(direct),
                                                      set(channels[index + 1]), climb)
            rails.append(("VSS", top_y))
            if wells and previous == rail:
                wells[-1][1] = well_bottom
            else:
                wells.append([rail_y + 0.39, well_bottom, rail])
            previous = "VSS"
            continue

        # Devices, active tops in line under the rail
        row_top = rail_y - gap
        placed = []
        for device, x, left, right in row["placed"]:
            active = pcell(device["kind"], device["w"], device["l"])[1]
            mos = Mos(top, device["kind"], device["w"], device["l"], x, row_top - active.height())
            placed.append((device, mos, left, right))
        row_bottom = min(mos.active.bottom for _, mos, _, _ in placed)
        inner_dummy = any(device.get("dummy") and device.get("inner") for device, *_ in placed)
        gate_y = row_bottom - (0.62 if inner_dummy else 0.42)

        # Well over the row and its tap
        if pmos:
            if wells and previous == rail:
                wells[-1][1] = row_bottom - 0.31
            else:
                wells.append([rail_y + 0.39, row_bottom - 0.31, rail])

        gate_pins = []
        for device, mos, left, right in placed:
            gate_x = mos.gate.center().x
            rect(top, "GatPoly", mos.gate.left, gate_y, mos.gate.right, mos.gate.bottom + 0.05)
            poly_contact(top, gate_x, gate_y, mos.length)

            # Dummy, every terminal on the rail, the gate tied on the outer side.
            # A dummy between two devices has no outer side, so its tie runs
            # just under the row, and the row's gate contacts are lowered to
            # clear it.
            if device.get("dummy"):
                if device.get("inner"):
                    jog_y = row_bottom - 0.16
                    rect(top, "Metal1", mos.left.left, jog_y - 0.08, gate_x + 0.13, jog_y + 0.08)
                    rect(top, "Metal1", mos.left.left, jog_y - 0.08, mos.left.right, mos.left.bottom + 0.1)
                    rect(top, "Metal1", gate_x - 0.13, gate_y, gate_x + 0.13, jog_y + 0.08)
                else:
                    outer = mos.right if device.get("last") else mos.left
                    rect(top, "Metal1", min(outer.left, gate_x), gate_y - 0.18, max(outer.right, gate_x),
                         gate_y + 0.18)
                    rect(top, "Metal1", outer.left, gate_y, outer.right, outer.bottom + 0.1)
                for strip in (mos.left, mos.right):
                    rect(top, "Metal1", strip.left, strip.top - 0.1, strip.right, rail_y)
                continue

            for strip, net in ((mos.left, left), (mos.right, right)):
                if net == rail:
                    rect(top, "Metal1", strip.left, strip.top - 0.1, strip.right, rail_y)
                    continue
                pin_x = strip.center().x
                pin_y = strip.top - 0.145 if strip.height() >= 0.29 else strip.center().y
                centred(top, "Metal1", pin_x, pin_y, 0.26, 0.36)
                if net in local:
                    continue
                centred(top, "Via1", pin_x, pin_y, 0.19)
                climb(pin_x, pin_y, net)
            if device["g"] not in local:
                centred(top, "Via1", gate_x, gate_y, 0.19)
                gate_pins.append((device["g"], gate_x, gate_y))

        top_y = gate_y
        previous = rail


def draw_lanes(top, tracks, lanes):
    for net, slot in lanes.items():
        ys = tracks[net]
        rect(top, "Metal4", lane_x(slot) - 0.1, min(ys) - 0.145, lane_x(slot) + 0.1, max(ys) + 0.145)


# ============================================================================
# CMOS pairs of rows
# ============================================================================
# The deciding gate with its complement, and the latch with its output driver,
# each form a CMOS pair of rows: PMOS under a VDD rail, NMOS over a VSS rail,
# and the gates of each inverter joined in poly between them, as in a
# standard cell. Drains are joined by Metal1 bars and drive the gates in the
# pair through Metal2, so x and the latch nodes leave the pair only once.

def draw_pair(top, row, rail_y, above, below, climb):
    placed = []

    def place(kind, top_y):
        """The pair's devices of one side, their actives hanging from top_y."""
        for side, device, x, left, right in row["pair"]:
            if side == kind:
                active = pcell(device["kind"], device["w"], device["l"])[1]
                placed.append((side, device, Mos(top, device["kind"], device["w"], device["l"], x,
                                                 top_y - active.height()), left, right))

    p_top = rail_y - 0.65
    place("p", p_top)
    p_bottom = min(mos.active.bottom for side, _, mos, _, _ in placed)
    p_left = min(mos.active.left for side, _, mos, _, _ in placed)
    p_right = max(mos.active.right for side, _, mos, _, _ in placed)
    # One pSD over all PMOS, for the notches between PMOS of unequal width
    rect(top, "pSD", p_left - 0.18, p_bottom - 0.225, p_right + 0.18, p_top + 0.225)
    levels = {"upper": p_bottom - 0.38}
    levels["lower"] = levels["upper"] - 0.5
    dummy_y = levels["lower"] - 0.56
    n_top = dummy_y - 0.25
    place("n", n_top)
    n_bottom = min(mos.active.bottom for side, _, mos, _, _ in placed if side == "n")
    vss_y = n_bottom - 0.55

    # VSS rail under the NMOS
    rect(top, "Metal1", -0.2, vss_y - 0.15, PITCH + 0.2, vss_y + 0.15)
    taps(top, "p", vss_y, 0.3, PITCH - 0.3)
    centred(top, "Via1", VSS_LANE[0], vss_y, 0.19)

    # Strips on the rails, drain bars, and pins up through the VDD rail or
    # down through the VSS rail
    gate_pins, bars, nets, jogs = [], {}, {}, set()
    drives = {PERIPHERY[nmos]["g"]: levels[level] for _, nmos, level in row["pairs"]}
    for side, device, mos, left, right in placed:
        for strip, net in ((mos.left, left), (mos.right, right)):
            if side == "p" and net == "VDD":
                rect(top, "Metal1", strip.left, strip.top - 0.1, strip.right, rail_y)
            elif side == "n" and net == "VSS":
                rect(top, "Metal1", strip.left, vss_y, strip.right, strip.bottom + 0.1)
            else:
                nets.setdefault(net, []).append((side, strip))
    for net, strips in nets.items():
        upper = next((strip for side, strip in strips if side == "p"), None)
        lower = next((strip for side, strip in strips if side == "n"), None)
        if upper and lower:
            bars[net] = (min(upper.left, lower.left), max(upper.right, lower.right))
            if abs(upper.center().x - lower.center().x) < 0.2:
                rect(top, "Metal1", bars[net][0], lower.top - 0.1, bars[net][1], upper.bottom + 0.1)
            else:
                # Drains far apart get a bar with one step, at the height of
                # the Metal2 that it drives, rather than a plate
                jog_y = drives.get(net, (levels["upper"] + levels["lower"]) / 2)
                jogs.add(net)
                rect(top, "Metal1", lower.left, lower.top - 0.1, lower.right, jog_y)
                rect(top, "Metal1", bars[net][0], jog_y - 0.13, bars[net][1], jog_y + 0.13)
                rect(top, "Metal1", upper.left, jog_y, upper.right, upper.bottom + 0.1)
        if net in above:
            pin_y = upper.top - 0.145 if upper.height() >= 0.29 else upper.center().y
            centred(top, "Metal1", upper.center().x, pin_y, 0.26, 0.36)
            centred(top, "Via1", upper.center().x, pin_y, 0.19)
            climb(upper.center().x, pin_y, net)
        elif net in below:
            pin_y = lower.bottom + 0.145 if lower.height() >= 0.29 else lower.center().y
            centred(top, "Metal1", lower.center().x, pin_y, 0.26, 0.36)
            centred(top, "Via1", lower.center().x, pin_y, 0.19)
            gate_pins.append((net, lower.center().x, pin_y))

    # Gates: poly from each NMOS up to its PMOS, and a contact beside the drain bar
    devices = {device["name"]: mos for _, device, mos, _, _ in placed if not device.get("dummy")}
    contacts = {}
    for pmos, nmos, level in row["pairs"]:
        upper, lower = devices[pmos], devices[nmos]
        gate_x = lower.gate.center().x
        half = min(upper.gate.width(), lower.gate.width()) / 2
        rect(top, "GatPoly", gate_x - half, lower.gate.top - 0.05, gate_x + half, upper.gate.bottom + 0.05)
        bar = bars[PERIPHERY[nmos]["d"]]
        contact_x = bar[0] - 0.45 if bar[0] > gate_x else bar[1] + 0.45
        rect(top, "GatPoly", min(gate_x - half, contact_x - 0.15), levels[level] - 0.15,
             max(gate_x + half, contact_x + 0.15), levels[level] + 0.15)
        poly_contact(top, contact_x, levels[level])
        centred(top, "Via1", contact_x, levels[level], 0.19)
        contacts.setdefault(PERIPHERY[nmos]["g"], []).append((contact_x, levels[level]))

    # Inputs from outside leave downwards, the rest are driven by a bar in Metal2
    for net, points in contacts.items():
        if net not in bars:
            gate_pins += [(net, x, y) for x, y in points]
            continue
        level = points[0][1]
        bar_x = snap(sum(bars[net]) / 2)
        if net not in jogs:
            # A plain drain bar is narrower than a via's Metal1 enclosure
            centred(top, "Metal1", bar_x, level, 0.26, 0.36)
        centred(top, "Via1", bar_x, level, 0.19)
        xs = [x for x, _ in points] + [bar_x]
        rect(top, "Metal2", min(xs) - 0.145, level - 0.1, max(xs) + 0.145, level + 0.1)

    # Dummies, gate up to a contact tied to both strips
    for side, device, mos, _, _ in placed:
        if device.get("dummy"):
            gate_x = mos.gate.center().x
            rect(top, "GatPoly", mos.gate.left, mos.gate.top - 0.05, mos.gate.right, dummy_y)
            poly_contact(top, gate_x, dummy_y, mos.length)
            rect(top, "Metal1", mos.left.left, dummy_y - 0.18, mos.right.right, dummy_y + 0.18)
            for strip in (mos.left, mos.right):
                rect(top, "Metal1", strip.left, strip.top - 0.1, strip.right, dummy_y)
    return gate_pins, vss_y, p_bottom - 0.31


# ============================================================================
# Write driver pair
# ============================================================================
# The bank column's write driver: NMOS under a VSS rail, PMOS over a VDD rail
# of its own, and the gates of each input joined in poly between them. The
# inputs take two levels there, DINB, din and pd next to the NMOS and WDEN_N
# next to the PMOS. WDEN_N and DINB run in Metal3 straight over their gate
# contacts, so neither line drops through a channel.

# Levels from the NMOS down. They are 0.7 um apart, where the contacts need
# only 0.5 um, to keep DINB and pd further from the WDEN_N track.
WRITE_LEVELS      = (("DINB", "din", "pd"), ("WDEN_N",))
WRITE_LEVEL_PITCH = 0.7


def draw_write(top, row, rail_y, climb):
    heights = [pcell(device["kind"], device["w"], device["l"])[1].height()
               for side, device, *_ in row["write"] if side == "n"]
    n_bottom = rail_y - 0.55 - max(heights)
    levels = {}
    for index, nets in enumerate(WRITE_LEVELS):
        for net in nets:
            levels[net] = n_bottom - 0.38 - WRITE_LEVEL_PITCH * index
    p_top = min(levels.values()) - 0.38

    # Devices, NMOS bottoms and PMOS tops in line on either side of the gates
    devices = {}
    for side, device, x, left, right in row["write"]:
        active = pcell(device["kind"], device["w"], device["l"])[1]
        y = n_bottom if side == "n" else p_top - active.height()
        devices[device["name"]] = (side, device, Mos(top, device["kind"], device["w"], device["l"], x, y),
                                   left, right)
    pmos = [mos for side, _, mos, _, _ in devices.values() if side == "p"]
    p_bottom = min(mos.active.bottom for mos in pmos)
    vdd_y = p_bottom - 0.65
    rect(top, "pSD", min(mos.active.left for mos in pmos) - 0.18, p_bottom - 0.225,
         max(mos.active.right for mos in pmos) + 0.18, p_top + 0.225)

    # VDD rail over the PMOS
    rect(top, "Metal1", -0.2, vdd_y - 0.15, PITCH + 0.2, vdd_y + 0.15)
    taps(top, "n", vdd_y, 0.3, PITCH - 0.3)
    centred(top, "Via1", VDD_LANE[0], vdd_y, 0.19)

    # Strips on the rails, DL out of the pair, and a bar for each of din and
    # pd, pd's with a step at its level. DL leaves both drivers downwards,
    # XND's over the whole pair, because a DL track in the channel above
    # would run along PRE_N.
    strips, gate_pins = {}, []
    for side, device, mos, left, right in devices.values():
        for strip, net in ((mos.left, left), (mos.right, right)):
            if net == "VSS":
                rect(top, "Metal1", strip.left, strip.top - 0.1, strip.right, rail_y)
            elif net == "VDD":
                rect(top, "Metal1", strip.left, vdd_y, strip.right, strip.bottom + 0.1)
            elif net == "DL":
                pin_y = strip.top - 0.145 if strip.height() >= 0.29 else strip.center().y
                centred(top, "Metal1", strip.center().x, pin_y, 0.26, 0.36)
                centred(top, "Via1", strip.center().x, pin_y, 0.19)
                gate_pins.append(("DL", strip.center().x, pin_y))
            else:
                strips.setdefault(net, {})[side] = strip
    bars = {}
    for net, sides in strips.items():
        if len(sides) < 2:
            # The node inside a PMOS chain (g1, t1) needs the Metal1 area,
            # from a pad that grows away from the gate contacts
            strip = sides["p"]
            rect(top, "Metal1", strip.left - 0.05, strip.top - 0.36, strip.right + 0.05, strip.top)
            continue
        upper, lower = sides["n"], sides["p"]
        bars[net] = (min(upper.left, lower.left), max(upper.right, lower.right))
        if abs(upper.center().x - lower.center().x) < 0.005:
            rect(top, "Metal1", upper.left, lower.top - 0.1, upper.right, upper.bottom + 0.1)
        else:
            level = levels[net]
            rect(top, "Metal1", upper.left, level, upper.right, upper.bottom + 0.1)
            rect(top, "Metal1", lower.left, lower.top - 0.1, lower.right, level)

    # Joined gates, poly from each NMOS down to its PMOS, and the other gates
    # out to their net's level
    joined = {name for pair in row["joined"] for name in pair}
    for pmos_name, nmos_name in row["joined"]:
        upper, lower = devices[nmos_name][2], devices[pmos_name][2]
        half = min(upper.gate.width(), lower.gate.width()) / 2
        gate_x = upper.gate.center().x
        rect(top, "GatPoly", gate_x - half, lower.gate.top - 0.05, gate_x + half, upper.gate.bottom + 0.05)
    for name, (side, device, mos, _, _) in devices.items():
        if name not in joined:
            level = levels[device["g"]]
            if side == "n":
                rect(top, "GatPoly", mos.gate.left, level, mos.gate.right, mos.gate.bottom + 0.05)
            else:
                rect(top, "GatPoly", mos.gate.left, mos.gate.top - 0.05, mos.gate.right, level)

    # Gate contacts. DINB's lies between its two gates, over their rail
    # strip. WDEN_N has one on XPT1 and one right of the pd bar on XPG2. din's
    # sits on its bar, as far right as the poly spacing to the XPI gate
    # allows, and reaches the XPT2 gate in poly. pd's is on XND.
    gate = {name: mos.gate.center().x for name, (_, _, mos, _, _) in devices.items()}
    beside_pd = strips["pd"]["p"].right + 0.31
    beside_xpi = devices["wdrv.XPI"][2].gate.right + 0.185 + 0.15
    contacts = {"DINB": [((gate["wdrv.XPI"] + gate["wdrv.XPG1"]) / 2, ["wdrv.XPI", "wdrv.XPG1"])],
                "WDEN_N": [(max(gate["wdrv.XPG2"], beside_pd), ["wdrv.XPG2"]), (gate["wdrv.XPT1"], ["wdrv.XPT1"])],
                "din": [(beside_xpi, ["wdrv.XPT2"])],
                "pd": [(gate["wdrv.XND"], ["wdrv.XND"])]}
    for net, level in levels.items():
        points = []
        for contact_x, names in contacts[net]:
            contact_x = snap(contact_x)
            xs = [gate[name] for name in names] + [contact_x]
            rect(top, "GatPoly", min(xs) - 0.065, level - 0.15, max(xs) + 0.065, level + 0.15)
            poly_contact(top, contact_x, level)
            points.append(contact_x)

        if net in bars:
            rect(top, "Metal1", min(bars[net][0], *(x - 0.13 for x in points)), level - 0.13,
                 max(bars[net][1], *(x + 0.13 for x in points)), level + 0.13)
            continue

        # Inputs straight up to their Metal3, WDEN_N across the pitch
        for x in points:
            via(top, x, level, 1, 3)
            centred(top, "Metal2", x, level, 0.48, 0.3)
        if net in ACROSS:
            rect(top, "Metal3", 0, level - 0.1, PITCH, level + 0.1)
        else:
            rect(top, "Metal3", min(points) - 0.375, level - 0.1, max(points) + 0.375, level + 0.1)
        label(top, "Metal3", net, points[0], level)
    return gate_pins, vdd_y, (p_top + 0.31, vdd_y - 0.39)


# ============================================================================
# HI load
# ============================================================================
# The MIM lies over the top rows, above the Metal4 lanes. Its Metal5 plate
# reaches the VSS lane by a via stack above the first channel, and HI reaches
# the top plate through TopMetal1 from a stack on its lane under the MIM.

def draw_load(top):
    hi_x = lane_x(HI_LANE)
    tie_y = -0.3
    via(top, VSS_LANE[0], tie_y, 2, 5, pads=(3, 4))
    origin_x, origin_y = 0.3, tie_y - 4.7 + 0.1
    rect(top, "Metal5", -0.3, origin_y + 4.6, 0.5, tie_y + 0.4)
    mim = layout.create_cell("cmim", "SG13_dev", {"w": f"{HI_LOAD:g}u", "l": f"{HI_LOAD:g}u"})
    top.insert(pya.DCellInstArray(mim.cell_index(), pya.DTrans(origin_x, origin_y)))

    foot = origin_y - 1.51
    centred(top, "Via4", hi_x, foot, 0.19)
    centred(top, "Metal5", hi_x, foot, 0.62)
    centred(top, "TopVia1", hi_x, foot, 0.42)
    rect(top, "TopMetal1", hi_x - 0.82, foot - 0.82, hi_x + 0.82, origin_y + 1.0)


# ============================================================================
# Column
# ============================================================================

def picture(top):
    view = pya.LayoutView()
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.select_cell(top.cell_index(), index)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.add_missing_layers()
    view.zoom_fit()
    view.save_image(str(PICTURE), 220, 1400)


def main():
    bitcell, word_lines, dl_lane = draw_bitcell()
    top = layout.create_cell(NAME)
    for row in range(ROWS):
        if row % 2:
            trans = pya.DTrans(pya.DTrans.M0, 0, (row + 1) * CELL_HEIGHT)
        else:
            trans = pya.DTrans(0, row * CELL_HEIGHT)
        top.insert(pya.DCellInstArray(bitcell.cell_index(), trans))
        for name, y in word_lines.items():
            label(top, "Metal3", f"{name}{row}", PITCH / 2, trans.trans(pya.DPoint(PITCH / 2, y)).y)

    rows, channels, local = plan_rows((dl_lane[0] + dl_lane[1]) / 2)
    lanes, first_channel = plan_lanes(channels)
    tracks, rails, bottom = draw_periphery(top, dl_lane, rows, channels, lanes, first_channel, local)
    draw_lanes(top, tracks, lanes)
    draw_load(top)

    # Supply lanes through the periphery
    vdd = [y for net, y in rails if net == "VDD"]
    rect(top, "Metal2", VSS_LANE[0] - VSS_LANE[1] / 2, min(bottom, min(y for _, y in rails) - 0.15),
         VSS_LANE[0] + VSS_LANE[1] / 2, 0)
    rect(top, "Metal2", VDD_LANE[0] - VDD_LANE[1] / 2, min(vdd) - 0.15, VDD_LANE[0] + VDD_LANE[1] / 2, max(vdd) + 0.15)
    vdda = next(y for net, y in rails if net == "VDDA")
    rect(top, "Metal2", VDDA_LANE[0] - VDDA_LANE[1] / 2, vdda - 0.15, VDDA_LANE[0] + VDDA_LANE[1] / 2, 0)

    # Supply labels
    label(top, "Metal1", "VSS", PITCH / 2, 0)
    label(top, "Metal1", "VDDA", PITCH / 2, CELL_HEIGHT)
    label(top, "Metal1", "VDD", PITCH / 2, max(vdd))

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    box = top.dbbox()
    print(f"{NAME} {box.width():.2f} x {box.height():.2f} um, {len(lanes)} Metal4 lanes")
    # A picture of 64 rows at this size is a strip too thin to read, so only
    # the macro column is pictured
    if ROWS == 16 and os.environ.get("COLUMN_PICTURE", "1") != "0":
        picture(top)


main()
