# ----------------------------------------------------------------------
# test_comparator_figures.py   Comparator bench figures on hand cases
# ----------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "comparator_figures.py"
CASES = ROOT / "tests" / "cases" / "comparators"

sys.path.insert(0, str(ROOT / "benches"))

import comparator_figures  # noqa: E402
from bdi_figures import Failure  # noqa: E402


def run(bench, case):
    result = subprocess.run(["python3", str(SCRIPT), bench, str(CASES / case)],
                            capture_output=True, text=True)
    return result.returncode, result.stdout


def printed(output, name):
    lines = [line for line in output.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1, output
    return float(lines[0].split("=")[1])


# ---- offset ------------------------------------------------------------
# The cases' searches bisect 470 to 530 mV around a ramp trip point of
# 495.8 mV, and their DC sweeps put TRIP at half the supply at 500.1 mV.

def test_offset_against_hand():
    status, output = run("offset", "offset_good")
    assert status == 0, output
    # 13 trials leave 60 mV / 2^11 = 29.3 uV around 495.8 mV
    assert printed(output, "vos_mv") == pytest.approx(-4.2, abs=0.03)
    assert printed(output, "lag_mv") == pytest.approx(-4.3, abs=0.03)
    assert printed(output, "dc_vos_mv") == pytest.approx(0.1, abs=1e-6)


def test_offset_trials_in_either_order():
    good = comparator_figures.offset_figures(CASES / "offset_good")
    reordered = comparator_figures.offset_figures(CASES / "offset_reordered")
    assert reordered["bracket"] == good["bracket"]
    assert reordered["lag_mv"] == pytest.approx(good["lag_mv"], abs=1e-9)


@pytest.mark.parametrize("case, passes", [
    ("offset_width_49p8", True),
    ("offset_width_50p2", False),
    ("offset_coarse", False),
    ("offset_trials_24", True),
    ("offset_trials_25", False),
])
def test_offset_search_limits(case, passes):
    status, output = run("offset", case)
    assert (status == 0) == passes, output
    if not passes:
        assert output.startswith("comparator figures: FAIL offset:"), output


@pytest.mark.parametrize("case, reason", [
    ("offset_low_end_open", "outside the bracket"),
    ("offset_high_end_tripped", "outside the bracket"),
    ("offset_not_monotonic", "not monotonic"),
    ("offset_half_outcome", "neither 0 nor 1"),
    ("offset_dc_no_crossing", "does not fall through"),
    ("offset_dc_reversed", "does not fall through"),
    ("offset_dc_twice", "3 times, not once"),
    ("offset_no_search", "data missing"),
    ("offset_no_dc", "data missing"),
    ("offset_garbled", "not a number"),
])
def test_offset_refuses(case, reason):
    status, output = run("offset", case)
    assert status == 1 and reason in output, output


def test_no_folder():
    result = subprocess.run(["python3", str(SCRIPT), "offset"], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1 and "SIGNOFF_DIR is not set" in result.stdout


# ---- crossing ----------------------------------------------------------

def test_crossing_either_direction():
    inputs = [0.50, 0.51, 0.52, 0.53]
    outputs = [2.0, 1.5, 0.5, 0.0]
    # 1.0 V lies halfway from 1.5 V to 0.5 V, at 0.515 V
    assert comparator_figures.crossing(inputs, outputs, 1.0) == pytest.approx(0.515)
    assert comparator_figures.crossing(inputs[::-1], outputs[::-1], 1.0) == pytest.approx(0.515)


def test_crossing_refuses_a_sweep_that_turns():
    with pytest.raises(Failure, match="one direction"):
        comparator_figures.crossing([0.5, 0.52, 0.51], [2.0, 1.0, 0.0], 1.0)


# ---- exp_offset --------------------------------------------------------

def test_exp_offset_against_hand():
    status, output = run("exp_offset", "exp_offset_good")
    assert status == 0, output
    # 15 trials leave 60 mV / 2^13 = 7.3 uV around 1001.7 mV
    assert printed(output, "vos_mv") == pytest.approx(1.7, abs=0.008)


@pytest.mark.parametrize("case", ["exp_offset_low_end_above", "exp_offset_sense_swapped"])
def test_exp_offset_refuses(case):
    status, output = run("exp_offset", case)
    assert status == 1 and "outside the bracket" in output, output


# ---- exp_delay ---------------------------------------------------------

@pytest.mark.parametrize("case", ["delay_greatest_first", "delay_greatest_last"])
def test_delay_spread_either_order(case):
    status, output = run("exp_delay", case)
    assert status == 0, output
    # 4.62 ns - 4.47 ns
    assert printed(output, "spread_ps") == pytest.approx(150.0, abs=1e-6)
    assert printed(output, "delay_ns") == pytest.approx(4.62, abs=1e-9)


def test_delay_least_margin():
    status, output = run("exp_delay", "delay_least_margin")
    assert status == 0, output
    assert printed(output, "margin_ns") == pytest.approx(1.2, abs=1e-9)
    assert printed(output, "spread_ps") == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("case, reason", [
    ("delay_one_slope", "no run at 8.2 mV/ns"),
    ("delay_least_overdrive_20p1", "do not span 20 mV to 500 mV"),
    ("delay_most_overdrive_short", "do not span 20 mV to 500 mV"),
    ("delay_stray_slope", "neither slope"),
    ("delay_negative", "does not follow its strobe edge"),
])
def test_delay_refuses(case, reason):
    status, output = run("exp_delay", case)
    assert status == 1 and reason in output, output
