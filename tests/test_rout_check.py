# ----------------------------------------------------------------------
# test_rout_check.py   Output resistance against its small-signal value
# ----------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

import netlisted

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "rout_check.py"
CASES = ROOT / "tests" / "cases" / "rout"


def run(tmp_path, deck, params="params_linear.spice", limits=None):
    arguments = ["--params", str(CASES / params), "--run", str(tmp_path / "run")]
    if limits:
        arguments += ["--limits", str(CASES / limits)]
    result = subprocess.run(
        ["python3", str(SCRIPT), str(deck), *arguments],
        capture_output=True, text=True, timeout=600,
        env=dict(os.environ, HOME=str(tmp_path)))
    return result.returncode, result.stdout.strip().splitlines()[-1]


# ---- band --------------------------------------------------------------
# The cubic sink has a slope of 26 GOhm at vmid, and its bow sets the
# chord from vlow to vhigh to the ratio in the file name.

@pytest.mark.parametrize("params, passes, ratio", [
    ("params_ratio_0p79.spice", False, "0.790"),
    ("params_ratio_0p81.spice", True, "0.810"),
    ("params_linear.spice", True, "1.000"),
    ("params_ratio_1p19.spice", True, "1.190"),
    ("params_ratio_1p21.spice", False, "1.210"),
])
def test_band_edges(tmp_path, params, passes, ratio):
    status, line = run(tmp_path, CASES / "cubic.spice", params)
    assert line.startswith("rout check: PASS" if passes else "rout check: FAIL"), line
    assert f"ac 26.00 GOhm at vmid, ratio {ratio}," in line, line
    assert status == (0 if passes else 1), line


def test_bench_figure_of_reversed_sign(tmp_path):
    status, line = run(tmp_path, CASES / "swapped_sign.spice")
    assert status == 1 and "dc -26.00 GOhm" in line, line


def test_bench_figure_off_by_two(tmp_path):
    status, line = run(tmp_path, CASES / "factor_two.spice")
    assert status == 1 and "ratio 0.500" in line, line


def test_device_that_sources(tmp_path):
    status, line = run(tmp_path, CASES / "cubic.spice", "params_sourcing.spice")
    assert status == 1 and "so the device sources current" in line, line


# ---- inputs ------------------------------------------------------------

@pytest.mark.parametrize("deck, params, expected", [
    ("absent.spice", "params_linear.spice", "deck missing"),
    ("garbled.spice", "params_linear.spice", "0 .dc lines"),
    ("no_sweep.spice", "params_linear.spice", "0 .dc lines"),
    ("no_figure.spice", "params_linear.spice", "no single rout_gohm figure"),
    ("nokit_model.spice", "params_linear.spice", "ngspice exited with 1"),
    ("cubic.spice", "absent.spice", "parameters missing"),
])
def test_bad_input(tmp_path, deck, params, expected):
    status, line = run(tmp_path, CASES / deck, params)
    assert status == 1 and expected in line, line


@pytest.mark.parametrize("limits, expected", [
    ("absent.toml", "limits missing"),
    ("limits_garbled.toml", "limits do not parse"),
    ("limits_no_tt.toml", "no corner tt"),
])
def test_bad_limits(tmp_path, limits, expected):
    status, line = run(tmp_path, CASES / "cubic.spice", limits=limits)
    assert status == 1 and expected in line, line


# ---- project bench -----------------------------------------------------

def test_dis_dc_bench(tmp_path):
    status, line = run(tmp_path, netlisted.bench(tmp_path, "dis_dc", "dis_source"),
                       ROOT / "benches" / "params.spice")
    assert status == 0, line
