# ----------------------------------------------------------------------
# test_track_check.py   Follower tracking error against the hand value
# ----------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

import netlisted

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "track_check.py"
CASES = ROOT / "tests" / "cases" / "track"
sys.path.insert(0, str(ROOT / "scripts"))

import track_check  # noqa: E402
from spice_run import Failure  # noqa: E402


# ---- band --------------------------------------------------------------

@pytest.mark.parametrize("bench, passes", [
    (1.299e-3, True),
    (1.301e-3, False),
    (0.701e-3, True),
    (0.699e-3, False),
    (-1.0e-3, False),
    (2.0e-3, False),
    (0.5e-3, False),
])
def test_band(bench, passes):
    passed, text = track_check.judge(bench, 1.0e-3)
    assert passed == passes, text


def test_band_of_a_negative_error():
    assert track_check.judge(-1.2e-3, -1.0e-3)[0]
    assert not track_check.judge(1.0e-3, -1.0e-3)[0]


def test_zero_hand_value_refused():
    with pytest.raises(Failure, match="exactly zero"):
        track_check.judge(1e-3, 0.0)


# ---- hand value ----------------------------------------------------------
# A loop gain of 999 from the probe's voltage run, with a current run that
# reads ip = 1e-12 as an output of no resistance would, output devices of 1 mS and 0.5 mS against the
# 10 kOhm load, so R = 1 / (1.5 mS + 0.1 mS) = 625 Ohm and 0.625 Ohm
# closed. 100 uA out of the follower lowers an offset of 1 mV by 62.5 uV.

def reads(**changes):
    figures = {"va_re": 999.0, "va_im": 0.0, "vg_re": -1.0, "vg_im": 0.0, "ip_re": 1e-12, "ip_im": 0.0,
               "gds_0": 1e-3, "gds_1": 0.5e-3, "load_ohm": 1e4, "load_current": 100e-6,
               "error_open": 1e-3}
    figures.update(changes)
    return figures


def test_hand_value_against_hand():
    hand, loop, closed = track_check.hand_error(reads())
    assert loop == pytest.approx(999.0, rel=1e-6)
    assert closed == pytest.approx(0.625, rel=1e-6)
    assert hand == pytest.approx(1e-3 - 62.5e-6, rel=1e-6)


def test_hand_value_sinking():
    hand, _, _ = track_check.hand_error(reads(load_current=-100e-6))
    assert hand == pytest.approx(1e-3 + 62.5e-6, rel=1e-6)


@pytest.mark.parametrize("changes, reason", [
    ({"va_im": 200.0}, "not a positive real gain"),
    ({"va_re": -999.0}, "not a positive real gain"),
    ({"gds_0": -2e-3}, "not positive"),
    ({"load_ohm": 0.0}, "not positive"),
    ({"vg_re": 0.0}, "probe is not in the loop"),
])
def test_hand_value_refuses(changes, reason):
    with pytest.raises(Exception, match=reason):
        track_check.hand_error(reads(**changes))


# ---- bench data ----------------------------------------------------------

def copy_case(tmp_path, data="follower_dc.dat"):
    (tmp_path / "follower_dc_setup.dat").write_text((CASES / "follower_dc_setup.dat").read_text())
    (tmp_path / "follower_dc.dat").write_text((CASES / data).read_text())
    return tmp_path


def test_bench_error_at_the_rail(tmp_path):
    error, figures = track_check.bench_error(copy_case(tmp_path), 2.3)
    assert error == pytest.approx(1.2e-3, abs=1e-9)
    assert figures["track_err_mv"] == pytest.approx(1.2, abs=1e-6)


def test_bench_error_off_the_grid(tmp_path):
    with pytest.raises(Failure, match="holds 0 points at 2.3020 V"):
        track_check.bench_error(copy_case(tmp_path), 2.302)


def test_bench_error_garbled(tmp_path):
    with pytest.raises(Exception, match="not a number"):
        track_check.bench_error(copy_case(tmp_path, "follower_dc_garbled.dat"), 2.3)


def test_bench_error_missing(tmp_path):
    (tmp_path / "follower_dc_setup.dat").write_text((CASES / "follower_dc_setup.dat").read_text())
    with pytest.raises(Exception, match="data missing"):
        track_check.bench_error(tmp_path, 2.3)


# ---- decks ---------------------------------------------------------------

def run(tmp_path, deck, seed=track_check.SEED):
    result = subprocess.run(
        ["python3", str(SCRIPT), str(deck), "--run", str(tmp_path / "run"), "--seed", str(seed)],
        capture_output=True, text=True, timeout=600,
        env=dict(os.environ, HOME=str(tmp_path), PDK="ihp-sg13g2"))
    return result.returncode, result.stdout.strip().splitlines()[-1]


@pytest.mark.parametrize("deck, expected", [
    ("absent.spice", "deck missing"),
    ("garbled.spice", "the deck holds 0 elements xdut, not one"),
    ("no_tie.spice", "does not tie its inverting input to its output"),
    ("no_load.spice", "the deck holds 0 elements Rload, not one"),
    ("nokit_model.spice", "ngspice exited with 1"),
])
def test_bad_deck(tmp_path, deck, expected):
    status, line = run(tmp_path, CASES / deck)
    assert status == 1 and line.startswith("track check: FAIL") and expected in line, line


def test_follower_dc_bench(tmp_path):
    status, line = run(tmp_path, netlisted.bench(tmp_path, "follower_dc", "follower"))
    assert status == 0 and line.startswith("track check: PASS tt 2.5 V seed 3 input 2.300 V"), line


# Seed 6 has an offset of 5 uV at the upper rail, so the load's share is
# most of its error, and the small-signal hand value of that share is
# under half of what the bench reads.
@pytest.mark.xfail(strict=True, reason="the load's share of the error is most of it at seed 6")
def test_follower_dc_bench_seed_6(tmp_path):
    status, line = run(tmp_path, netlisted.bench(tmp_path, "follower_dc", "follower"), seed=6)
    assert status == 0, line
