# ============================================================================
# test_wiring.py    tests of the sense amplifier wiring check
# ============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "wiring.py")
CASES = os.path.join(ROOT, "tests", "cases", "wiring")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import wiring  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def measure(name):
    return wiring.sense_wiring(case(name), schematics=CASES)


# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

def test_inner_nets_of_the_stand_in():
    assert wiring.inner_nets("nosdl_sense", CASES) == ["foot", "x"]


def test_inner_nets_of_the_sense_amplifier():
    nets = wiring.inner_nets("nosdl_sense")
    assert {"x", "xb", "q", "qb", "foot"} <= set(nets)
    assert not {"DL", "HI", "SE", "DOUT", "VDD", "VSS"} & set(nets)


def test_sense_instance_of_the_column():
    assert wiring.instances("nosdl_column", "nosdl_sense") == ["xsense"]


# ----------------------------------------------------------------------------
# Sums
# ----------------------------------------------------------------------------

def test_sums_every_capacitor_on_a_net():
    totals = measure("extracted.spice")
    assert totals["xsense_x"] == pytest.approx(1.25)
    assert totals["xsense_foot"] == pytest.approx(1.35)


def test_values_with_and_without_suffix():
    assert wiring.value("2.5e-16") == pytest.approx(2.5e-16)
    assert wiring.value("1.1f") == pytest.approx(1.1e-15)
    assert wiring.value("3MEG") == pytest.approx(3e6)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["missing_net.spice", "garbled.spice", "no_capacitors.spice",
                                  "absent.spice"])
def test_unusable_netlist_fails(name):
    with pytest.raises(wiring.WiringError):
        measure(name)


def test_unreadable_value_fails():
    with pytest.raises(wiring.WiringError):
        wiring.value("1.1x")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def test_script_prints_the_largest_net():
    result = run_script(case("extracted.spice"), "--cells", CASES)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "sense_wiring_max_ff = 1.350"


def test_script_fails_on_nets_of_the_column_it_lacks():
    # The column's own sense amplifier has q, qb and xb, which the stand-in
    # netlist does not hold.
    result = run_script(case("extracted.spice"))
    assert result.returncode != 0
    assert "sense_wiring_max_ff" not in result.stdout


def test_script_fails_on_a_missing_file():
    result = run_script(case("absent.spice"), "--cells", CASES)
    assert result.returncode != 0
    assert "sense_wiring_max_ff" not in result.stdout


def test_script_reads_the_column_that_it_is_given():
    result = run_script(case("extracted.spice"), "--cells", CASES, "--top", "nosdl_column")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "sense_wiring_max_ff = 1.350"


def test_script_fails_on_a_column_that_is_not_there():
    # The stand-in cells hold no bank column
    result = run_script(case("extracted.spice"), "--cells", CASES, "--top", "nosdl_column64")
    assert result.returncode != 0
    assert "sense_wiring_max_ff" not in result.stdout
