# ----------------------------------------------------------------------
# test_static_check.py   Static input movement against the hand gain
# ----------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

import netlisted

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "static_check.py"
CASES = ROOT / "tests" / "cases" / "static"
PARAMS = ROOT / "benches" / "params.spice"

sys.path.insert(0, str(ROOT / "scripts"))

import static_check  # noqa: E402
from spice_run import Failure  # noqa: E402


def run(tmp_path, deck, params=PARAMS, limits=None):
    arguments = ["--params", str(params), "--run", str(tmp_path / "run")]
    if limits:
        arguments += ["--limits", str(ROOT / "tests" / "cases" / "rout" / limits)]
    result = subprocess.run(
        ["python3", str(SCRIPT), str(deck), *arguments],
        capture_output=True, text=True, timeout=600,
        env=dict(os.environ, HOME=str(tmp_path)))
    return result.returncode, result.stdout.strip().splitlines()[-1]


# ---- hand gain -----------------------------------------------------------
# fold:   1 / (19 nS + 1 nS) = 50 MOhm
# upper:  6.667 GOhm + 50 MOhm + (0.5 + 0.25) uS x 6.667 GOhm x 50 MOhm = 256.72 GOhm
# lower:  1 GOhm + 0.1 GOhm + 0.8 uS x 1 GOhm x 0.1 GOhm = 81.1 GOhm
# gain:   0.3 uS x (256.72 || 81.1 GOhm) = 0.3 uS x 61.630 GOhm = 18489

HAND = {
    ("input", "gm"): 3e-7, ("input", "gds"): 1e-9, ("input", "gmb"): 7e-8,
    ("fold", "gm"): 5.7e-7, ("fold", "gds"): 1.9e-8, ("fold", "gmb"): 2.9e-7,
    ("cascode", "gm"): 5e-7, ("cascode", "gds"): 1.5e-10, ("cascode", "gmb"): 2.5e-7,
    ("mirror", "gm"): 6e-7, ("mirror", "gds"): 1e-9, ("mirror", "gmb"): 2e-7,
    ("sink", "gm"): 4e-7, ("sink", "gds"): 1e-8, ("sink", "gmb"): 1.4e-7,
}


def test_gain_against_hand():
    assert static_check.hand_gain(HAND) == pytest.approx(18489.07, rel=1e-6)


def test_gain_of_a_device_reading_zero():
    with pytest.raises(Failure, match="gds of the sink device is 0, not positive"):
        static_check.hand_gain(HAND | {("sink", "gds"): 0.0})


@pytest.mark.parametrize("ratio, passes", [(0.69, False), (0.71, True), (1.29, True), (1.31, False)])
def test_band_edges(ratio, passes):
    assert static_check.within(ratio) == passes


# ---- operating point output --------------------------------------------

def test_operating_point_read():
    gate, values = static_check.read_point((CASES / "op_good.txt").read_text())
    assert gate == pytest.approx(0.9410497)
    assert values["cascode", "gds"] == pytest.approx(1.294686697549e-10)
    assert static_check.hand_gain(values) == pytest.approx(18256, rel=1e-3)


@pytest.mark.parametrize("case, expected", [
    ("op_no_gds.txt", "no single @n.xdut.xamp.xm6.nsg13_hv_pmos[gds]"),
    ("op_gm_twice.txt", "no single @n.xdut.xamp.xm2.nsg13_hv_nmos[gm]"),
    ("op_gds_garbled.txt", "reads 9.25368o162204e-09, which is not a number"),
])
def test_operating_point_broken(case, expected):
    with pytest.raises(Failure) as failure:
        static_check.read_point((CASES / case).read_text())
    assert expected in str(failure.value)


def test_operating_point_negative():
    gate, values = static_check.read_point((CASES / "op_gds_negative.txt").read_text())
    with pytest.raises(Failure, match="gds of the fold device is -1.1953e-08, not positive"):
        static_check.hand_gain(values)


# ---- inputs ------------------------------------------------------------

@pytest.mark.parametrize("deck, params, expected", [
    (CASES / "absent.spice", PARAMS, "deck missing"),
    (ROOT / "tests" / "cases" / "pm" / "no_loop_data.spice", PARAMS, "data missing"),
    (ROOT / "tests" / "cases" / "pm" / "nokit_model.spice", PARAMS, "ngspice exited with 1"),
    (ROOT / "tests" / "cases" / "pm" / "toy_loop.spice", CASES / "absent.spice", "parameters missing"),
])
def test_bad_input(tmp_path, deck, params, expected):
    status, line = run(tmp_path, deck, params)
    assert status == 1 and line.startswith("static check: FAIL") and expected in line, line


def test_bad_limits(tmp_path):
    status, line = run(tmp_path, ROOT / "tests" / "cases" / "pm" / "toy_loop.spice", limits="limits_no_tt.toml")
    assert status == 1 and "no corner tt" in line, line


# ---- project bench -----------------------------------------------------

def test_bdi_dc_bench(tmp_path):
    status, line = run(tmp_path, netlisted.bench(tmp_path, "bdi_dc", "bdi_amp", "bdi"))
    assert status == 0 and line.startswith("static check: PASS tt vin_static "), line
