# ----------------------------------------------------------------------
# test_pm_check.py   Probe phase margin against the broken loop
# ----------------------------------------------------------------------

import cmath
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

import netlisted

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "pm_check.py"
CASES = ROOT / "tests" / "cases" / "pm"
PARAMS = ROOT / "benches" / "params.spice"


def run(tmp_path, deck, params=PARAMS, limits=None):
    arguments = ["--params", str(params), "--run", str(tmp_path / "run")]
    if limits:
        arguments += ["--limits", str(ROOT / "tests" / "cases" / "rout" / limits)]
    result = subprocess.run(
        ["python3", str(SCRIPT), str(deck), *arguments],
        capture_output=True, text=True, timeout=600,
        env=dict(os.environ, HOME=str(tmp_path)))
    return result.returncode, result.stdout.strip().splitlines()[-1]


def margin(gate_load):
    """Phase margin of the toy loop at 25 nA and 2 pF: 1 uS into 1 TOhm
    and 2 pF plus the gate load, then 0.75 uS into C_det."""
    def gain(frequency):
        omega = 2 * math.pi * frequency
        return 1e-6 / (1e-12 + 1j * omega * (2e-12 + gate_load)) * 0.75e-6 / (0.75e-6 + 1j * omega * 2e-12)
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(gain(low)))


# ---- band --------------------------------------------------------------
# The broken loop drops the gate load from the op-amp output, so a gate
# load of 0.32 pF raises the probe's margin 2.91 deg above it and 0.34 pF
# by 3.08 deg.

def test_toy_loop_against_hand(tmp_path):
    # The gate carries 1 fF, which the probe sees and the broken loop does not.
    status, line = run(tmp_path, CASES / "toy_loop.spice")
    assert status == 0 and line.startswith("pm check: PASS tt 25 nA with C_det 2 pF"), line
    probe, broken = (float(value) for value in re.findall(r"(?:probe|broken loop) (\S+) deg", line))
    assert probe == pytest.approx(margin(1e-15), abs=0.02), line
    assert broken == pytest.approx(margin(0), abs=0.02), line


@pytest.mark.parametrize("deck, passes, difference", [
    ("gate_load_2p91.spice", True, "+2.91"),
    ("gate_load_3p08.spice", False, "+3.08"),
])
def test_band_edge(tmp_path, deck, passes, difference):
    status, line = run(tmp_path, CASES / deck)
    assert line.startswith("pm check: PASS" if passes else "pm check: FAIL"), line
    assert f"difference {difference} deg, band 3 deg" in line, line
    assert status == (0 if passes else 1)


def test_hand_differences():
    assert margin(0.32e-12) - margin(0) == pytest.approx(2.91, abs=0.005)
    assert margin(0.34e-12) - margin(0) == pytest.approx(3.08, abs=0.005)


def test_probe_turned_round(tmp_path):
    status, line = run(tmp_path, CASES / "probe_reversed.spice")
    assert status == 1 and "so the loop does not feed back negatively there" in line, line


# ---- inputs ------------------------------------------------------------

@pytest.mark.parametrize("deck, params, expected", [
    ("absent.spice", PARAMS, "deck missing"),
    ("garbled.spice", PARAMS, "the deck holds 0 elements Vprobe, not one"),
    ("no_probe.spice", PARAMS, "the deck holds 0 elements Vprobe, not one"),
    ("no_loop_data.spice", PARAMS, "data missing"),
    ("nokit_model.spice", PARAMS, "ngspice exited with 1"),
    ("toy_loop.spice", CASES / "absent.spice", "parameters missing"),
])
def test_bad_input(tmp_path, deck, params, expected):
    status, line = run(tmp_path, CASES / deck, params)
    assert status == 1 and line.startswith("pm check: FAIL") and expected in line, line


@pytest.mark.parametrize("limits, expected", [
    ("absent.toml", "limits missing"),
    ("limits_garbled.toml", "limits do not parse"),
    ("limits_no_tt.toml", "no corner tt"),
])
def test_bad_limits(tmp_path, limits, expected):
    status, line = run(tmp_path, CASES / "toy_loop.spice", limits=limits)
    assert status == 1 and expected in line, line


# ---- project bench -----------------------------------------------------

def test_bdi_loop_bench(tmp_path):
    status, line = run(tmp_path, netlisted.bench(tmp_path, "bdi_loop", "bdi_amp", "bdi"))
    assert status == 0 and line.startswith("pm check: PASS tt 25 nA with C_det 2 pF"), line
