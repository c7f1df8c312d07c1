# ============================================================================
# test_macro.py    checks of the generated macro netlist and states
# ============================================================================

import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("netlist", ROOT / "scripts" / "netlist.py")
netlist = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(netlist)


def text_of(lines):
    return "\n".join(lines) + "\n"


def test_committed_macro_is_current():
    assert (ROOT / "cells" / "nosdl_macro.spice").read_text() == text_of(netlist.macro())


@pytest.mark.parametrize("name", sorted(netlist.STATES))
def test_committed_states_are_current(name):
    description, words = netlist.STATES[name]
    expected = text_of(netlist.initial_state(name, description, words))
    assert (ROOT / "benches" / name).read_text() == expected


def test_each_row_decodes_its_own_address():
    rows = re.findall(r"^XR(\d+) (\S+) (\S+) (\S+) (\S+) .* RWL(\d+) WWL(\d+) WSB(\d+) VDD VSS nosdl_rowdrv$",
                      text_of(netlist.macro()), re.MULTILINE)
    assert len(rows) == 16
    for row, *selects, rwl, wwl, wsb in rows:
        row = int(row)
        assert int(rwl) == int(wwl) == int(wsb) == row
        for bit, select in enumerate(selects):
            assert select == (f"AT{bit}" if row >> bit & 1 else f"AC{bit}")


def test_every_column_gets_its_own_data_bit():
    columns = re.findall(r"^XC(\d+) .* DINB(\d+) DOUT(\d+) VDD VDDA VSS nosdl_column$",
                         text_of(netlist.macro()), re.MULTILINE)
    assert sorted(int(bit) for bit, _, _ in columns) == list(range(16))
    for bit, din, dout in columns:
        assert bit == din == dout


def test_read_state_holds_a_lone_zero():
    description, words = netlist.STATES["macro_state_read.spice"]
    text = text_of(netlist.initial_state("macro_state_read.spice", description, words))
    assert "v(xmacro.xc0.xcell0_a)=0 v(xmacro.xc0.xcell0_b)={vdd}" in text
    assert "v(xmacro.xc1.xcell0_a)={vdd} v(xmacro.xc1.xcell0_b)=0" in text
    assert "v(xmacro.xc0.xcell1_a)={vdd} v(xmacro.xc0.xcell1_b)=0" in text
