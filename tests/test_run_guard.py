# ----------------------------------------------------------------------
# test_run_guard.py   Run guard on hand-made starts
# ----------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "run_guard.py"
CASES = ROOT / "tests" / "cases" / "guard"

sys.path.insert(0, str(ROOT / "benches"))

import run_guard  # noqa: E402


def run(case):
    folder = CASES / case
    result = subprocess.run(["python3", str(SCRIPT), str(folder / "setup.dat"), str(folder / "runs.dat")],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout.strip().splitlines()


# ---- limit ---------------------------------------------------------------
# VDET is 1.8 V, and each case holds one run 10.001 mV or 9.999 mV off it.

@pytest.mark.parametrize("case, start, offset", [
    ("above_past", "1.810001", "+10.001"),
    ("below_past", "1.789999", "-10.001"),
])
def test_just_past_the_limit(case, start, offset):
    status, lines = run(case)
    assert status == 1, lines
    assert lines[-1] == (f"run guard: FAIL run 1 at 25 nA starts with the input node at {start} V "
                         f"and VDET at 1.800000 V, {offset} mV apart, more than 10 mV")


@pytest.mark.parametrize("case, start, offset", [
    ("above_inside", "1.809999", "+9.999"),
    ("below_inside", "1.790001", "-9.999"),
])
def test_just_inside_the_limit(case, start, offset):
    status, lines = run(case)
    assert status == 0, lines
    assert lines[-1] == ("run guard: PASS input node within 10 mV of VDET at 1.800000 V in every run, "
                         f"farthest run 1 at 25 nA at {start} V ({offset} mV)")


# ---- farthest run ----------------------------------------------------------
# Offsets of +1, +3 and -7 mV, or +1, -4 and +12 mV, listed both ways round.

@pytest.mark.parametrize("case, named", [
    ("farthest_last", "run 3 at 50 uA at 1.793000 V (-7.000 mV)"),
    ("farthest_first", "run 1 at 50 uA at 1.793000 V (-7.000 mV)"),
])
def test_farthest_of_several(case, named):
    status, lines = run(case)
    assert status == 0 and lines[-1].endswith(f"farthest {named}"), lines


@pytest.mark.parametrize("case, named", [
    ("refused_last", "run 3 at 50 uA starts with the input node at 1.812000 V"),
    ("refused_first", "run 1 at 50 uA starts with the input node at 1.812000 V"),
])
def test_refused_run_is_named(case, named):
    status, lines = run(case)
    assert status == 1 and lines[-1].startswith(f"run guard: FAIL {named}"), lines


@pytest.mark.parametrize("order", [1, -1])
def test_check_takes_the_farthest(order):
    starts = [("near", 1.8005), ("far", 1.7931), ("middle", 1.805)][::order]
    assert run_guard.check(1.8, starts) == ("far", 1.7931)


@pytest.mark.parametrize("order", [1, -1])
def test_check_names_the_worst_of_two_refused(order):
    starts = [("low", 1.789), ("high", 1.812)][::order]
    with pytest.raises(run_guard.Refused, match=r"^high starts .* \+12\.000 mV apart"):
        run_guard.check(1.8, starts)


# ---- bad data ------------------------------------------------------------

@pytest.mark.parametrize("case, expected", [
    ("no_runs", "data missing: "),
    ("garbled", "runs.dat line 3 holds a field that is not a number"),
    ("two_references", "setup.dat holds 2 rows, not one"),
])
def test_bad_data(case, expected):
    status, lines = run(case)
    assert status == 1 and lines[-1].startswith("run guard: FAIL ") and expected in lines[-1], lines


def test_no_starts():
    with pytest.raises(run_guard.Refused, match="no run start"):
        run_guard.check(1.8, [])
