# ----------------------------------------------------------------------
# test_capacitance.py   Bank capacitance check on small netlists
# ----------------------------------------------------------------------

import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "capacitance.tcl"
CASES = ROOT / "tests" / "cases" / "capacitance"


def run(tmp_path, netlist, manifest="bank.json"):
    result = subprocess.run(
        ["tclsh", str(SCRIPT), str(CASES / manifest), str(CASES / netlist), str(tmp_path / "run")],
        capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout.strip().splitlines()[-1]


# ---- band --------------------------------------------------------------
# The hand value of 8 units of 5 um by 5 um is 306.4 fF.

@pytest.mark.parametrize("netlist, passes", [
    ("ideal_275p7.spice", False),
    ("ideal_275p8.spice", True),
    ("ideal_336p9.spice", True),
    ("ideal_337p1.spice", False),
    ("ideal_153p2.spice", False),
    ("ideal_612p8.spice", False),
])
def test_band_edges(tmp_path, netlist, passes):
    status, line = run(tmp_path, netlist)
    assert line.startswith("capacitance: PASS" if passes else "capacitance: FAIL"), line
    assert status == (0 if passes else 1), line


def test_figures_printed(tmp_path):
    status, line = run(tmp_path, "ideal_336p9.spice")
    assert "measured 336.90 fF, hand 306.40 fF, ratio 1.0995" in line, line


def test_other_groups_grounded(tmp_path):
    status, line = run(tmp_path, "two_groups.spice")
    assert status == 0 and "measured 290.00 fF" in line, line


def test_inductor_is_no_capacitance(tmp_path):
    status, line = run(tmp_path, "inductor.spice")
    assert status == 1 and "which is not a capacitance" in line, line


# ---- inputs ------------------------------------------------------------

@pytest.mark.parametrize("manifest, netlist, expected", [
    ("absent.json", "ideal_336p9.spice", "manifest missing"),
    ("garbled.json", "ideal_336p9.spice", "manifest does not parse"),
    ("no_groups.json", "ideal_336p9.spice", "manifest lacks"),
    ("mirror.json", "ideal_336p9.spice", "not a capacitor bank"),
    ("bank.json", "absent.spice", "netlist missing"),
    ("bank.json", "garbled.spice", "no .subckt line"),
    ("bank.json", "no_t1.spice", "has no port T1"),
    ("bank.json", "unknown_model.spice", "FAIL"),
])
def test_bad_input(tmp_path, manifest, netlist, expected):
    status, line = run(tmp_path, netlist, manifest)
    assert status == 1 and expected in line, line


def test_no_arguments():
    result = subprocess.run(["tclsh", str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode == 2
