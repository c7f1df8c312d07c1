# ============================================================================
# test_column.py    checks of the generated column netlist
# ============================================================================

import importlib.util
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("column", ROOT / "scripts" / "column.py")
column = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(column)


def subckt_ports(text):
    match = re.search(r"^\.subckt nosdl_column\n((?:\+.*\n)+)", text, re.MULTILINE)
    assert match, "no nosdl_column header"
    return " ".join(line[1:] for line in match.group(1).splitlines()).split()


def test_committed_netlist_is_current():
    committed = (ROOT / "cells" / "nosdl_column.spice").read_text()
    assert committed == column.netlist()


def test_port_order():
    ports = subckt_ports(column.netlist())
    expected = (
        [f"RWL{i}" for i in range(16)]
        + [f"WWL{i}" for i in range(16)]
        + [f"WSB{i}" for i in range(16)]
        + ["HI", "PRE_N", "SE", "WDEN_N", "DINB", "DOUT", "VDD", "VDDA", "VSS"]
    )
    assert ports == expected


def test_every_cell_on_its_own_row():
    text = column.netlist()
    cells = re.findall(r"^xcell\d+\s+(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) nosdl_cell$", text, re.MULTILINE)
    assert len(cells) == 16
    for row, (line, rwl, wwl, wsb, supply, ground) in enumerate(cells):
        assert (line, rwl, wwl, wsb, supply, ground) == ("DL", f"RWL{row}", f"WWL{row}", f"WSB{row}", "VDDA", "VSS")


def test_array_and_precharge_on_vdda():
    text = column.netlist()
    assert re.search(r"^xpre\s+DL PRE_N VDDA nosdl_precharge$", text, re.MULTILINE)
    assert re.search(r"^xhipre\s+HI PRE_N VDDA nosdl_precharge$", text, re.MULTILINE)
    assert re.search(r"^xsense\s+DL HI SE DOUT VDD VSS nosdl_sense$", text, re.MULTILINE)
