# ----------------------------------------------------------------------
# test_fol_pm_check.py   Follower probe margin against the broken loop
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
SCRIPT = ROOT / "scripts" / "fol_pm_check.py"
CASES = ROOT / "tests" / "cases" / "fol_pm"
PARAMS = ROOT / "benches" / "params.spice"


def run(tmp_path, deck, params=PARAMS):
    result = subprocess.run(
        ["python3", str(SCRIPT), str(deck), "--params", str(params), "--run", str(tmp_path / "run")],
        capture_output=True, text=True, timeout=600, env=dict(os.environ, HOME=str(tmp_path)))
    return result.returncode, result.stdout.strip().splitlines()[-1]


def margin(input_load):
    """Phase margin of the toy follower: 0.3 uS into 1 GOhm and 1 pF, then
    1 mS into 10 kOhm and 20 pF plus the inverting input's load."""
    def gain(frequency):
        s = 2j * math.pi * frequency
        return 0.3e-6 / (1e-9 + s * 1e-12) * 1e-3 / (1e-4 + s * (20e-12 + input_load))
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(gain(low)))


# ---- band --------------------------------------------------------------
# The broken loop drops the inverting input's load from the output, so
# 3.2 pF there lowers the probe's margin 2.93 deg under it and 3.4 pF
# 3.10 deg.

def test_toy_follower_against_hand(tmp_path):
    status, line = run(tmp_path, CASES / "toy_follower.spice")
    assert status == 0 and line.startswith("follower pm check: PASS tt input 0.200 V"), line
    probe, broken = (float(value) for value in re.findall(r"(?:probe|broken loop) (\S+) deg", line))
    assert probe == pytest.approx(margin(1e-15), abs=0.02), line
    assert broken == pytest.approx(margin(0), abs=0.02), line


@pytest.mark.parametrize("deck, passes, difference", [
    ("gate_load_3p2.spice", True, "-2.93"),
    ("gate_load_3p4.spice", False, "-3.10"),
])
def test_band_edge(tmp_path, deck, passes, difference):
    status, line = run(tmp_path, CASES / deck)
    assert line.startswith("follower pm check: PASS" if passes else "follower pm check: FAIL"), line
    assert f"difference {difference} deg, band 3 deg" in line, line
    assert status == (0 if passes else 1)


def test_hand_differences():
    assert margin(3.2e-12) - margin(0) == pytest.approx(-2.93, abs=0.005)
    assert margin(3.4e-12) - margin(0) == pytest.approx(-3.10, abs=0.005)


def test_output_turned_round(tmp_path):
    status, line = run(tmp_path, CASES / "output_inverted.spice")
    assert status == 1 and "so the loop does not feed back negatively there" in line, line


# ---- inputs ------------------------------------------------------------

@pytest.mark.parametrize("deck, params, expected", [
    ("absent.spice", PARAMS, "deck missing"),
    ("garbled.spice", PARAMS, "the deck holds 0 elements Vprobe, not one"),
    ("no_probe.spice", PARAMS, "the deck holds 0 elements Vprobe, not one"),
    ("no_input.spice", PARAMS, "the deck holds 0 elements Vin, not one"),
    ("no_loop_data.spice", PARAMS, "data missing"),
    ("levels_without_scale.spice", PARAMS, "not one voltage"),
    ("nokit_model.spice", PARAMS, "ngspice exited with 1"),
    ("toy_follower.spice", CASES / "absent.spice", "parameters missing"),
])
def test_bad_input(tmp_path, deck, params, expected):
    status, line = run(tmp_path, CASES / deck, params)
    assert status == 1 and line.startswith("follower pm check: FAIL") and expected in line, line


# ---- project bench -----------------------------------------------------

def test_follower_ac_bench(tmp_path):
    status, line = run(tmp_path, netlisted.bench(tmp_path, "follower_ac", "follower"))
    assert status == 0 and line.startswith("follower pm check: PASS tt input"), line
