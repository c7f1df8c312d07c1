# ============================================================================
# test_layout_rules.py    tests of the LU.b and wide-metal spacing script
# ============================================================================

import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import rules  # noqa: E402

TOP = "nosdl_column"

ACTIV       = (1, 0)
PSD         = (14, 0)
NSD_BLOCK   = (7, 21)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)

BOTH_ORDERS = pytest.mark.parametrize("mirror", [False, True],
                                      ids=["as_drawn", "mirrored"])


def draw(path, boxes, mirror=False, top=TOP):
    # Boxes are (layer, x1, y1, x2, y2) in um. Mirroring about x = 0 swaps
    # left and right.
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for source, x1, y1, x2, y2 in boxes:
        if mirror:
            x1, x2 = -x2, -x1
        cell.shapes(layout.layer(*source)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def count(tmp_path, boxes, mirror=False):
    return rules.measure(draw(tmp_path / "case.gds", boxes, mirror), TOP)


def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)],
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1, y1, x2, y2)]


@BOTH_ORDERS
@pytest.mark.parametrize("farthest, expected", [(19.0, 0), (21.0, 1)])
def test_n_plus_beside_tie(tmp_path, mirror, farthest, expected):
    # The tie's edge is at x = 1 and the far edge of N+ at 1 + farthest.
    boxes = tie(0, 0, 1, 40) + [(ACTIV, farthest, 19, 1 + farthest, 21)]
    figures = count(tmp_path, boxes, mirror)
    assert figures["lu_b_violations"] == expected


@BOTH_ORDERS
def test_n_plus_partly_beyond_reach(tmp_path, mirror):
    # The near end is at 10 um and the far end at 25 um from the tie.
    boxes = tie(0, 0, 1, 40) + [(ACTIV, 11, 19, 26, 21)]
    figures = count(tmp_path, boxes, mirror)
    assert figures["lu_b_violations"] == 1


@pytest.mark.parametrize("offset, expected", [(14.0, 0), (15.0, 1)])
def test_n_plus_diagonal_to_tie(tmp_path, offset, expected):
    # The far corner of N+ is 19.8 um (14 um on each axis) or 21.2 um
    # (15 um) from the corner of the tie.
    boxes = tie(0, 0, 1, 1) + [(ACTIV, offset, offset, 1 + offset, 1 + offset)]
    assert count(tmp_path, boxes)["lu_b_violations"] == expected


def test_each_n_plus_area_counted(tmp_path):
    boxes = tie(0, 0, 1, 1) + [(ACTIV, 30, 0, 31, 1), (ACTIV, -31, 0, -30, 1),
                               (ACTIV, 10, 0, 11, 1)]
    assert count(tmp_path, boxes)["lu_b_violations"] == 2


def test_n_plus_without_any_tie(tmp_path):
    boxes = [(ACTIV, 0, 0, 1, 1), (ACTIV, 3, 0, 4, 1)]
    assert count(tmp_path, boxes)["lu_b_violations"] == 2


@pytest.mark.parametrize("well", [NWELL, PWELL_BLOCK], ids=["nwell", "pwell_block"])
def test_activ_in_well_is_neither_n_plus_nor_tie(tmp_path, well):
    far_in_well = [(ACTIV, 30, 0, 31, 1), (well, 29, -1, 32, 2)]
    assert count(tmp_path, tie(0, 0, 1, 1) + far_in_well)["lu_b_violations"] == 0

    tie_in_well = tie(0, 0, 1, 1) + [(well, -1, -1, 2, 2), (ACTIV, 5, 0, 6, 1)]
    assert count(tmp_path, tie_in_well)["lu_b_violations"] == 1


def test_activ_under_nsd_block_is_not_n_plus(tmp_path):
    boxes = tie(0, 0, 1, 1) + [(ACTIV, 30, 0, 31, 1), (NSD_BLOCK, 29, -1, 32, 2)]
    assert count(tmp_path, boxes)["lu_b_violations"] == 0


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def pair(layer, width, gap, length=5.0, neighbour=0.2, run=None):
    # A line of the given width at x = 0, and a neighbour to its right with
    # the given gap, overlapping it over run (the whole length by default).
    run = length if run is None else run
    return [(layer, 0, 0, width, length),
            (layer, width + gap, 0, width + gap + neighbour, run)]


@BOTH_ORDERS
@pytest.mark.parametrize("gap, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_space(tmp_path, mirror, gap, expected):
    figures = count(tmp_path, pair(METAL1, 0.5, gap), mirror)
    assert figures["wide_space_violations"] == expected


@BOTH_ORDERS
@pytest.mark.parametrize("layer", [METAL2, METAL3, METAL4, METAL5],
                         ids=["metal2", "metal3", "metal4", "metal5"])
@pytest.mark.parametrize("gap, expected", [(0.23, 1), (0.25, 0)])
def test_upper_metal_wide_space(tmp_path, mirror, layer, gap, expected):
    figures = count(tmp_path, pair(layer, 0.5, gap, neighbour=0.3), mirror)
    assert figures["wide_space_violations"] == expected


@BOTH_ORDERS
@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.1, 1)])
def test_parallel_run(tmp_path, mirror, run, expected):
    short_neighbour = pair(METAL1, 0.5, 0.21, run=run)
    assert count(tmp_path, short_neighbour, mirror)["wide_space_violations"] == expected

    short_wide_line = [(METAL1, 0, 0, 0.5, run), (METAL1, 0.71, -2, 0.91, 5)]
    assert count(tmp_path, short_wide_line, mirror)["wide_space_violations"] == expected


@BOTH_ORDERS
@pytest.mark.parametrize("layer, width, gap, expected", [
    (METAL1, 0.30, 0.21, 0),
    (METAL1, 0.32, 0.21, 1),
    (METAL2, 0.39, 0.23, 0),
    (METAL2, 0.41, 0.23, 1),
], ids=["metal1_narrow", "metal1_wide", "metal2_narrow", "metal2_wide"])
def test_narrow_line_not_counted(tmp_path, mirror, layer, width, gap, expected):
    boxes = pair(layer, width, gap, neighbour=0.2)
    assert count(tmp_path, boxes, mirror)["wide_space_violations"] == expected


@BOTH_ORDERS
@pytest.mark.parametrize("layer", [METAL1, METAL3], ids=["metal1", "metal3"])
@pytest.mark.parametrize("width, run, gap, expected", [
    (11.0, 12.0, 0.55, 1),
    (11.0, 12.0, 0.65, 0),
    (9.5, 12.0, 0.55, 0),
    (11.0, 9.5, 0.55, 0),
], ids=["fails", "passes", "narrower", "shorter"])
def test_ten_micron_rule(tmp_path, mirror, layer, width, run, gap, expected):
    boxes = pair(layer, width, gap, length=12.0, neighbour=0.5, run=run)
    assert count(tmp_path, boxes, mirror)["wide_space_violations"] == expected


@BOTH_ORDERS
@pytest.mark.parametrize("width, run, gap, expected", [
    (6.0, 60.0, 4.9, 1),
    (6.0, 60.0, 5.1, 0),
    (4.5, 60.0, 4.9, 0),
    (6.0, 45.0, 4.9, 0),
], ids=["fails", "passes", "narrower", "shorter"])
def test_topmetal2_wide_space(tmp_path, mirror, width, run, gap, expected):
    boxes = pair(TOPMETAL2, width, gap, length=60.0, neighbour=2.0, run=run)
    assert count(tmp_path, boxes, mirror)["wide_space_violations"] == expected


def test_gap_between_two_wide_lines_counted_once(tmp_path):
    boxes = pair(METAL1, 11.0, 0.21, length=12.0, neighbour=11.0)
    assert count(tmp_path, boxes)["wide_space_violations"] == 1


def test_notch_of_wide_line(tmp_path):
    # A wide spine with a narrow branch 0.21 um beside it, joined at the foot
    boxes = [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.5, 0, 3, 0.5),
             (METAL1, 0.71, 0.5, 0.91, 5)]
    assert count(tmp_path, boxes)["wide_space_violations"] == 1


def test_lines_on_different_metals_not_compared(tmp_path):
    boxes = [(METAL1, 0, 0, 0.5, 5), (METAL2, 0.71, 0, 0.91, 5)]
    assert count(tmp_path, boxes)["wide_space_violations"] == 0


def test_shapes_in_child_cells(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    child = layout.create_cell("line")
    child.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 0.2, 5))
    top.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 0.5, 5))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0.71, 0)))
    path = str(tmp_path / "child.gds")
    layout.write(path)
    assert rules.measure(path, TOP)["wide_space_violations"] == 1


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_prints_both_figures(tmp_path):
    boxes = (tie(0, 0, 1, 40) + [(ACTIV, 21, 19, 22, 21)]
             + pair(METAL1, 0.5, 0.21) + pair(METAL2, 0.5, 0.23))
    result = run_script(draw(tmp_path / "case.gds", boxes), TOP)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "lu_b_violations = 1\nwide_space_violations = 2\n"


def test_single_top_cell_needs_no_name(tmp_path):
    result = run_script(draw(tmp_path / "case.gds", pair(METAL1, 0.5, 0.21)))
    assert result.returncode == 0, result.stderr
    assert "wide_space_violations = 1" in result.stdout


def garbled(directory):
    path = directory / "garbled.gds"
    path.write_text("not a layout\n")
    return path


def truncated(directory):
    whole = draw(directory / "whole.gds", pair(METAL1, 0.5, 0.21))
    with open(whole, "rb") as stream:
        data = stream.read()
    path = directory / "truncated.gds"
    path.write_bytes(data[:len(data) // 2])
    return path


def no_top_cell(directory):
    path = directory / "empty.gds"
    db.Layout().write(str(path))
    return path


def two_top_cells(directory):
    layout = db.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 500, 5000))
    path = directory / "two.gds"
    layout.write(str(path))
    return path


def no_shapes(directory):
    return draw(directory / "blank.gds", [])


@pytest.mark.parametrize("make, top", [
    (lambda directory: directory / "missing.gds", TOP),
    (garbled, TOP),
    (truncated, TOP),
    (no_top_cell, TOP),
    (lambda directory: draw(directory / "other.gds", pair(METAL1, 0.5, 0.21)), "wrong_cell"),
    (two_top_cells, None),
    (no_shapes, TOP),
], ids=["missing", "garbled", "truncated", "no_top_cell", "wrong_top_cell",
        "two_top_cells", "no_shapes"])
def test_bad_input_fails(tmp_path, make, top):
    arguments = [make(tmp_path)] + ([top] if top else [])
    result = run_script(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "rules.py" in result.stderr


# ----------------------------------------------------------------------------
# Ports against the extracted netlist
# ----------------------------------------------------------------------------

def labelled(path, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TOP)
    metal = layout.layer(*METAL2)
    cell.shapes(metal).insert(db.DBox(0, 0, 10, 10))
    for index, label in enumerate(labels):
        cell.shapes(metal).insert(db.DText(label, db.DTrans(db.DVector(index, 1))))
    layout.write(str(path))
    return str(path)


def netlist(path, ports):
    path.write_text(f"* extracted\n.subckt {TOP} {ports[0]}\n+ {' '.join(ports[1:])}\n"
                    "m1 a b c d sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    return str(path)


def test_netlist_ports_labelled(tmp_path):
    gds = labelled(tmp_path / "case.gds", ["DL", "VSS", "VDD"])
    result = run_script(gds, TOP, "--netlist", netlist(tmp_path / "x.spice", ["DL", "vdd", "VSS"]))
    assert result.returncode == 0, result.stderr
    assert "lu_b_violations = 0" in result.stdout


@pytest.mark.parametrize("case", ["unlabelled_port", "other_subckt", "missing_netlist"])
def test_netlist_mismatch_fails(tmp_path, case):
    gds = labelled(tmp_path / "case.gds", ["DL", "VSS"])
    path = tmp_path / "x.spice"
    if case == "unlabelled_port":
        netlist(path, ["DL", "VDD", "VSS"])
    elif case == "other_subckt":
        path.write_text(".subckt nokit_column DL VSS\n.ends\n")
    result = run_script(gds, TOP, "--netlist", path)
    assert result.returncode != 0
    assert "rules.py:" in result.stderr
