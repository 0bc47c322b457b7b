# ----------------------------------------------------------------------
# test_bdi_figures.py   BDI bench figures on hand-made data
# ----------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "bdi_figures.py"
CASES = ROOT / "tests" / "cases" / "bdi"

sys.path.insert(0, str(ROOT / "benches"))

import bdi_figures  # noqa: E402


def run(bench, case, environment=None):
    arguments = ["python3", str(SCRIPT), bench] + ([str(CASES / case)] if case else [])
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=60,
                            env=environment or dict(os.environ, SIGNOFF_DIR=""))
    lines = result.stdout.strip().splitlines()
    figures = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if equals:
            figures.setdefault(name, []).append(float(value))
    return result.returncode, lines, figures


# ---- phase margin --------------------------------------------------------
# T = A0 / ((1 + j f / 1 Hz)(1 + j f / 10 kHz)) with A0 = 14142.1 crosses
# 0 dB at 10 kHz, where the phase is -(90 - atan(1e-4)) - 45 degrees, so the
# margin is 45.0057 degrees.

def test_two_pole_loop_against_hand():
    status, lines, figures = run("bdi_loop", "loop_two_pole")
    assert status == 0, lines
    assert figures["pm_deg"] == [pytest.approx(45.0057, abs=0.01)]
    assert figures["ugf_hz"] == [pytest.approx(1e4, rel=2e-3)]
    assert lines[0].startswith("case 0: 25 nA with C_det 2 pF, 45.01 deg at "), lines


def test_probe_readings_give_loop_gain():
    # Each run reading 2T + 1 gives T, and Middlebrook's form of one ideal
    # voltage run (T_i infinite) gives T_v.
    assert bdi_figures.tian(-(2 * 5 + 1), 1, 1 / (2 * 5 + 2)) == pytest.approx(5)
    assert bdi_figures.tian(-7 + 2j, 1, 1e-12) == pytest.approx(7 - 2j, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_of_three_crossings(order):
    # |T| crosses 0 dB at 14.1, 141 and 1414 Hz, with phases of -130, -100
    # and -145 degrees there, so the margins are 50, 80 and 35 degrees.
    frequencies = [10, 20, 100, 200, 1000, 2000]
    magnitudes = [2, 0.5, 0.5, 2, 2, 0.5]
    phases = [-130, -130, -100, -100, -145, -145]
    gains = [magnitude * complex(math.cos(math.radians(phase)), math.sin(math.radians(phase)))
             for magnitude, phase in zip(magnitudes, phases)]
    if order < 0:
        phases = [-145, -145, -100, -100, -130, -130]
        gains = [magnitude * complex(math.cos(math.radians(phase)), math.sin(math.radians(phase)))
                 for magnitude, phase in zip(magnitudes, phases)]
    # a start of 30 dB at 1 Hz with a phase of -10 degrees
    frequencies = [1] + frequencies
    gains = [31.6 * complex(math.cos(math.radians(-10)), math.sin(math.radians(-10)))] + gains
    margin, crossing = bdi_figures.phase_margin(frequencies, gains)
    assert margin == pytest.approx(35, abs=1e-9)
    assert crossing == pytest.approx(1414.2 if order > 0 else 14.142, rel=1e-3)


@pytest.mark.parametrize("case, expected", [
    ("loop_sign_swapped", "so the loop does not feed back negatively there"),
    ("loop_no_crossing", "stays above 0 dB up to 1000 Hz"),
    ("loop_garbled", "loop_0.dat line 6 holds a field that is not a number"),
    ("loop_no_run", "data missing"),
    ("loop_real", "holds real probe readings"),
    ("absent", "loop_cases.dat"),
])
def test_loop_bad_data(case, expected):
    status, lines, figures = run("bdi_loop", case)
    assert status == 1 and lines[-1].startswith("bdi figures: FAIL bdi_loop: ") and expected in lines[-1], lines
    assert "pm_deg" not in figures


def test_gain_below_one_at_start():
    with pytest.raises(bdi_figures.Failure, match="not above 0 dB"):
        bdi_figures.phase_margin([1, 10], [0.5 + 0j, 0.1 + 0j])


def test_frequencies_not_rising():
    with pytest.raises(bdi_figures.Failure, match="do not rise"):
        bdi_figures.phase_margin([10, 1], [5 + 0j, 0.1 + 0j])


# ---- static input node and gain ----------------------------------------
# The input node spans 1.79998 to 1.80004 V, 0.06 mV, and the least gain
# is 1000, 60 dB, at the opposite end of the file from the highest gate.

@pytest.mark.parametrize("case", ["dc_first_extremes", "dc_last_extremes"])
def test_dc_extremes_in_either_order(case):
    status, lines, figures = run("bdi_dc", case)
    assert status == 0, lines
    assert figures["vin_static_mv"] == [pytest.approx(0.06, rel=1e-6)]
    assert figures["gain_db"] == [pytest.approx(60, rel=1e-9)]
    assert figures["gate_low_v"] == [pytest.approx(0.91)]
    assert figures["gate_high_v"] == [pytest.approx(1.44)]


@pytest.mark.parametrize("case, expected", [
    ("dc_two_levels", "holds 2 levels of VINT, not 3"),
    ("dc_short_sweep", "the currents do not run from 25 nA to 50 uA"),
    ("dc_zero_gain", "a gain that is not positive"),
    ("dc_garbled", "dc.dat line 4 has 5 fields, not 6"),
    ("absent", "data missing"),
])
def test_dc_bad_data(case, expected):
    status, lines, figures = run("bdi_dc", case)
    assert status == 1 and expected in lines[-1], lines
    assert not figures


# ---- injection ---------------------------------------------------------
# One LSB of charge is 6.1 pF x 0.5 V / 256 = 11.914 fC, so 1 mV on 2 pF
# is 0.16787 LSB. The bowed exponent carries 28 c / 3 = 0.2 LSB of bend,
# the other a straight 1 mV ramp. The 25 nA run falls by 10 mV, 1.6787 LSB,
# and the ends of the runs span 1.79 V to 1.8 V + 1 mV + 16 c. The reversed
# file puts the 25 nA run first.

@pytest.mark.parametrize("case", ["int_bow_k0", "int_bow_k1", "int_bow_k1_reversed"])
def test_injection_against_hand(case):
    status, lines, figures = run("bdi_int", case)
    assert status == 0, lines
    curvature = 0.2 * 3 / 28 / 167.8689
    assert figures["inj_lsb"] == [pytest.approx(0.2, rel=1e-6)]
    assert figures["inj_total_lsb"] == [pytest.approx(1.67869, rel=1e-5)]
    assert figures["vin_move_mv"] == [pytest.approx((0.011 + 16 * curvature) * 1e3, rel=1e-6)]
    assert lines[0].startswith("start: input node within 10 mV of VDET at 1.800000 V in every run"), lines
    bowed = 0 if "k0" in case else 1
    assert f"exponent {bowed}: 9 points" in lines[1 + bowed] and lines[1 + bowed].endswith("bend 0.2000 LSB")
    assert lines[2 - bowed].endswith("bend 0.0000 LSB")


@pytest.mark.parametrize("case, expected", [
    ("int_four_points", "exponent 1 has 4 points, fewer than 5"),
    ("int_no_smallest", "holds no run at 25 nA"),
    ("int_garbled", "int.dat line 8 holds a field that is not a number"),
    ("int_no_runs", "data missing"),
    ("int_no_setup", "int_setup.dat"),
])
def test_int_bad_data(case, expected):
    status, lines, figures = run("bdi_int", case)
    assert status == 1 and lines[-1].startswith("bdi figures: FAIL bdi_int: ") and expected in lines[-1], lines
    assert not figures


def test_int_start_off_vdet():
    # The 25 nA run starts 10.001 mV below VDET.
    status, lines, figures = run("bdi_int", "int_bad_start")
    assert status == 1 and not figures, lines
    assert "run 19 at 25 nA starts with the input node at 1.789999 V and VDET at 1.800000 V" in lines[-1], lines


# ---- kick ----------------------------------------------------------------

def test_kick_start_near_vdet():
    status, lines, figures = run("bdi_kick", "kick_start_near")
    assert status == 0 and not figures, lines
    assert lines == ["start: input node within 10 mV of VDET at 1.800000 V in every run, "
                     "farthest run 1 at 25 nA at 1.799900 V (-0.100 mV)"]


def test_kick_start_railed():
    status, lines, figures = run("bdi_kick", "kick_start_railed")
    assert status == 1 and "input node at 1.000034 V and VDET at 1.800000 V, -799.966 mV apart" in lines[-1], lines


# ---- start-up --------------------------------------------------------------
# The 25 nA wave leaves the 1 mV band for the last time between 1.802 V at
# 200 us and 1.800 V at 201 us, so it enters at 200.5 us, 190.5 us after
# the ramp. The 50 uA wave rises from 1.797 V at 139 us to 1.800 V at
# 140 us and enters at 139.667 us, 129.667 us after the ramp.

SLOW = 190.5
FAST = 129.0 + 2 / 3


@pytest.mark.parametrize("case, low, high", [
    ("startup_low_slower", SLOW, FAST),
    ("startup_high_slower", FAST, SLOW),
])
def test_startup_worst_in_either_order(case, low, high):
    status, lines, figures = run("bdi_startup", case)
    assert status == 0, lines
    assert figures["startup_25na_us"] == [pytest.approx(low, rel=1e-5)]
    assert figures["startup_50ua_us"] == [pytest.approx(high, rel=1e-5)]
    assert figures["startup_us"] == [pytest.approx(SLOW, rel=1e-5)]
    assert lines[0].startswith("25 nA: IIN settles at 1.800000 V, moving 0.0000 mV over the last 100 us, "
                               f"within 1 mV {low:.2f} us after the ramp; gate "), lines


@pytest.mark.parametrize("case, expected", [
    ("startup_still_inside", SLOW),
    ("startup_band_inside", SLOW),
    # 1.001 mV off at 300 us, back at 1.800 V at 310 us
    ("startup_band_past", 290 + 10 * 1e-6 / 1.001e-3),
])
def test_startup_band_edges(case, expected):
    status, lines, figures = run("bdi_startup", case)
    assert status == 0, lines
    assert figures["startup_25na_us"] == [pytest.approx(expected, rel=1e-6)]
    assert figures["startup_us"] == [pytest.approx(expected, rel=1e-6)]


def test_startup_gate_at_ramp_end():
    status, lines, figures = run("bdi_startup", "startup_low_slower")
    assert lines[0].endswith("gate 0.1000 V at the end of the ramp and 1.3700 V settled"), lines
    assert lines[1].endswith("gate 0.1100 V at the end of the ramp and 0.9400 V settled"), lines


@pytest.mark.parametrize("case, expected", [
    ("startup_still_past", "the run at 25 nA: IIN still moves by 0.1010 mV over the last 100 us, more than 0.1 mV"),
    ("startup_short", "the run at 25 nA: the run ends at 100 us, less than 100 us after the ramp ends at 10 us"),
    ("startup_one_current", "holds no run at 50 uA"),
    ("startup_no_run", "data missing"),
    ("startup_garbled", "startup_0.dat line 5 holds a field that is not a number"),
    ("absent", "startup_cases.dat"),
])
def test_startup_bad_data(case, expected):
    status, lines, figures = run("bdi_startup", case)
    assert status == 1 and lines[-1].startswith("bdi figures: FAIL bdi_startup: ") and expected in lines[-1], lines
    assert not figures


def test_settling_times_not_rising():
    with pytest.raises(bdi_figures.Failure, match="do not rise"):
        bdi_figures.settling([0, 2e-4, 1e-4], [0, 1.8, 1.8], 1e-5)


# ---- command -----------------------------------------------------------

def test_run_folder_from_signoff(tmp_path):
    status, lines, figures = run("bdi_dc", None, dict(os.environ, SIGNOFF_DIR=str(CASES / "dc_first_extremes")))
    assert status == 0 and figures["gain_db"] == [pytest.approx(60)], lines


def test_no_run_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    status, lines, figures = run("bdi_int", None, environment)
    assert status == 1 and "SIGNOFF_DIR is not set" in lines[-1], lines
