#!/usr/bin/env python3
# ============================================================================
# rules.py    latch-up and wide-metal spacing counts of a layout
# ============================================================================

import math
import sys

import klayout.db as db

import wiring

# ----------------------------------------------------------------------------
# IHP SG13G2 layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

ACTIV       = (1, 0)
PSD         = (14, 0)
NSD_BLOCK   = (7, 21)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

# ----------------------------------------------------------------------------
# Rules (um)
# ----------------------------------------------------------------------------

LU_B_REACH = 20.0

# Each rule applies beside the part of a line that is wider than "width",
# where the parallel run is longer than "run".
#   rule      layer        GDS        width    run    space
WIDE_RULES = [
    ("M1.e",   "Metal1",    (8, 0),     0.30,   1.0,   0.22),
    ("M1.f",   "Metal1",    (8, 0),    10.00,  10.0,   0.60),
    ("M2.e",   "Metal2",    (10, 0),    0.39,   1.0,   0.24),
    ("M2.f",   "Metal2",    (10, 0),   10.00,  10.0,   0.60),
    ("M3.e",   "Metal3",    (30, 0),    0.39,   1.0,   0.24),
    ("M3.f",   "Metal3",    (30, 0),   10.00,  10.0,   0.60),
    ("M4.e",   "Metal4",    (50, 0),    0.39,   1.0,   0.24),
    ("M4.f",   "Metal4",    (50, 0),   10.00,  10.0,   0.60),
    ("M5.e",   "Metal5",    (67, 0),    0.39,   1.0,   0.24),
    ("M5.f",   "Metal5",    (67, 0),   10.00,  10.0,   0.60),
    ("TM2.bR", "TopMetal2", (134, 0),   5.00,  50.0,   5.00),
]

# The reach is a 128-gon inscribed in the 20 um circle. It falls short of the
# circle by at most 8 nm, so no N+ point beyond 20 um can pass.
DISC_VERTICES = 128


class RulesError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layout input
# ----------------------------------------------------------------------------

def load(path, name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RulesError(f"cannot read {path}: {error}")

    tops = layout.top_cells()
    names = ", ".join(cell.name for cell in tops)
    if not tops:
        raise RulesError(f"{path} holds no top cell")
    if name is None:
        if len(tops) > 1:
            raise RulesError(f"{path} has several top cells ({names}), name one")
        return layout, tops[0]
    for cell in tops:
        if cell.name == name:
            return layout, cell
    raise RulesError(f"{name} is not a top cell of {path} (top cells: {names})")


def shapes(layout, cell, source):
    index = layout.find_layer(*source)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def disc(radius):
    # Truncation toward zero keeps every vertex inside the circle.
    return db.Polygon([
        db.Point(int(radius * math.cos(2 * math.pi * k / DISC_VERTICES)),
                 int(radius * math.sin(2 * math.pi * k / DISC_VERTICES)))
        for k in range(DISC_VERTICES)])


def lu_b_parts(layout, cell):
    def layer(source):
        return shapes(layout, cell, source)

    # Outside NWell and PWell.block
    activ = layer(ACTIV)
    psd = layer(PSD)
    wells = layer(NWELL) + layer(PWELL_BLOCK)

    n_plus = activ - psd - layer(NSD_BLOCK) - wells
    ties = (activ & psd) - wells
    reach = ties.minkowski_sum(disc(to_dbu(layout, LU_B_REACH))).merged()
    return (n_plus - reach).merged()


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def wide_space_gaps(layout, cell):
    layers = dict.fromkeys((rule[1], rule[2]) for rule in WIDE_RULES)
    gaps = []
    for name, source in layers:
        metal = shapes(layout, cell, source)
        found = []
        for rule, _, layer, width, run, space in WIDE_RULES:
            if layer != source:
                continue
            half = to_dbu(layout, width) // 2
            wide = metal.sized(-half).sized(half)

            # Shielding is off because the wide part lies on its own line,
            # which KLayout then takes as a shield, and gaps between two
            # wide lines go unseen.
            pairs = metal.separation_check(
                wide, to_dbu(layout, space),
                metrics=db.Metrics.Projection,
                min_projection=to_dbu(layout, run) + 1,
                shielded=False)
            found.append((rule, pairs.polygons()))

        # One gap can be found from both lines and by both rules of a layer,
        # so the markers are merged before they are counted.
        markers = db.Region()
        for _, region in found:
            markers += region
        for marker in markers.merged().each():
            rules = [rule for rule, region in found
                     if not region.interacting(db.Region(marker)).is_empty()]
            gaps.append((f"{name} {', '.join(rules)}", marker))
    return gaps


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

def measure(path, name=None, report=None):
    layout, cell = load(path, name)
    return measure_cell(layout, cell, path, report)


def measure_cell(layout, cell, path, report=None):
    sources = {ACTIV} | {rule[2] for rule in WIDE_RULES}
    if all(shapes(layout, cell, source).is_empty() for source in sources):
        raise RulesError(f"{cell.name} in {path} holds no Activ or metal")

    parts = lu_b_parts(layout, cell)
    gaps = wide_space_gaps(layout, cell)

    if report:
        for part in parts.each():
            report(f"LU.b  N+ beyond {LU_B_REACH:g} um of a tie "
                   f"at {where(layout, part)}")
        for label, marker in gaps:
            report(f"wide  {label} space too small at "
                   f"{where(layout, marker)}")

    return {"lu_b_violations": parts.count(),
            "wide_space_violations": len(gaps)}


# ----------------------------------------------------------------------------
# Ports against the extracted netlist
# ----------------------------------------------------------------------------

# The counts must come from the layout that was extracted, so every port of
# the top cell's subcircuit in that netlist must be labelled in the top cell.
def subckt_ports(netlist, name):
    try:
        ports, _ = wiring.subckt(wiring.read(netlist), name)
    except wiring.WiringError as error:
        raise RulesError(f"{netlist}: {error}")
    return ports


def unlabelled_ports(layout, cell, ports):
    labels = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            labels.add(shape.text.string.upper())
    return [port for port in ports if port.upper() not in labels]


def where(layout, polygon):
    center = polygon.bbox().center()
    return f"({center.x * layout.dbu:.3f}, {center.y * layout.dbu:.3f}) um"


def main(arguments):
    netlist = None
    if len(arguments) > 2 and arguments[-2] == "--netlist":
        netlist = arguments[-1]
        arguments = arguments[:-2]
    if len(arguments) not in (1, 2) or (netlist and len(arguments) != 2):
        sys.exit("usage: rules.py GDS [TOPCELL] [--netlist EXTRACTED]")
    try:
        layout, cell = load(*arguments)
        figures = measure_cell(layout, cell, arguments[0],
                               report=lambda line: print(line, file=sys.stderr))
        if netlist:
            missing = unlabelled_ports(layout, cell, subckt_ports(netlist, cell.name))
            if missing:
                raise RulesError(f"ports of {cell.name} in {netlist} with no label "
                                 f"in the layout: {', '.join(missing)}")
    except RulesError as error:
        sys.exit(f"rules.py: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
