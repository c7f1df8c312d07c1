# ============================================================================
# test_snm.py    tests of the butterfly largest-square script
# ============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import snm  # noqa: E402

VDD = 1.2
SWEEP = np.linspace(0.0, VDD, 1201)


def step(threshold):
    return SWEEP, np.where(SWEEP < threshold, VDD, 0.0)


def line(zero_at):
    return SWEEP, np.clip(VDD * (1.0 - SWEEP / zero_at), 0.0, VDD)


def write_curve(path, curve):
    np.savetxt(path, np.column_stack(curve))


def run_script(directory):
    script = os.path.join(ROOT, "benches", "snm.py")
    return subprocess.run([sys.executable, script], cwd=directory,
                          env=dict(os.environ, SIGNOFF_DIR=str(directory)),
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_ideal_steps_give_half_supply():
    lobe_a, lobe_b = snm.lobes(step(VDD / 2), step(VDD / 2))
    assert lobe_a == pytest.approx(VDD / 2, abs=2e-3)
    assert lobe_b == pytest.approx(VDD / 2, abs=2e-3)


def test_straight_lines_give_sixth_of_supply():
    # Both inverters fall linearly from VDD at 0 to 0 at VDD/2. The largest
    # square runs from (0, VDD/2) to (VDD/6, 2 VDD/3).
    lobe_a, lobe_b = snm.lobes(line(VDD / 2), line(VDD / 2))
    assert lobe_a == pytest.approx(VDD / 6, abs=2e-3)
    assert lobe_b == pytest.approx(VDD / 6, abs=2e-3)


# ----------------------------------------------------------------------------
# Unequal lobes, both orders
# ----------------------------------------------------------------------------

def test_low_switching_inverter_a_shrinks_lobe_a():
    lobe_a, lobe_b = snm.lobes(step(0.4), step(0.6))
    assert lobe_a == pytest.approx(0.4, abs=2e-3)
    assert lobe_b == pytest.approx(0.6, abs=2e-3)


def test_high_switching_inverter_a_shrinks_lobe_b():
    lobe_a, lobe_b = snm.lobes(step(0.8), step(0.6))
    assert lobe_a == pytest.approx(0.6, abs=2e-3)
    assert lobe_b == pytest.approx(0.4, abs=2e-3)


def test_script_prints_smaller_lobe(tmp_path):
    for first, second, expected in ((0.4, 0.6, 400.0), (0.8, 0.6, 400.0),
                                    (0.6, 0.9, 300.0)):
        write_curve(tmp_path / "snm_inverter_a.dat", step(first))
        write_curve(tmp_path / "snm_inverter_b.dat", step(second))
        result = run_script(tmp_path)
        assert result.returncode == 0, result.stderr
        figures = dict(line.split(" = ") for line in result.stdout.split("\n") if " = " in line)
        assert float(figures["read_snm_mv"]) == pytest.approx(expected, abs=2.0)


def test_read_upset_closes_lobe_a():
    # Inverter B never pulls below 0.7 V, above inverter A's 0.4 V switch.
    upset = (SWEEP, np.where(SWEEP < 0.6, VDD, 0.7))
    lobe_a, lobe_b = snm.lobes(step(0.4), upset)
    assert lobe_a < 0
    assert lobe_b > 0.3


def test_stuck_inverter_a_closes_lobe_b():
    # Inverter A never pulls below 0.7 V, above inverter B's 0.6 V switch.
    stuck = (SWEEP, np.where(SWEEP < 0.4, VDD, 0.7))
    lobe_a, lobe_b = snm.lobes(stuck, step(0.6))
    assert lobe_b < 0
    assert lobe_a > 0.3


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    write_curve(tmp_path / "snm_inverter_a.dat", step(0.6))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "snm_inverter_b.dat" in result.stderr
    assert "read_snm" not in result.stdout


def test_garbled_file_fails(tmp_path):
    write_curve(tmp_path / "snm_inverter_a.dat", step(0.6))
    garbled = os.path.join(ROOT, "tests", "cases", "snm_garbled.dat")
    (tmp_path / "snm_inverter_b.dat").write_text(open(garbled).read())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "read_snm" not in result.stdout


def test_empty_file_fails(tmp_path):
    write_curve(tmp_path / "snm_inverter_a.dat", step(0.6))
    (tmp_path / "snm_inverter_b.dat").write_text("")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "read_snm" not in result.stdout
