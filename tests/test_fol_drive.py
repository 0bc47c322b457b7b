# ----------------------------------------------------------------------
# test_fol_drive.py   Follower output drive at the slow corner
# ----------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

import netlisted

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "fol_drive.py"
CASES = ROOT / "tests" / "cases" / "fol_drive"
sys.path.insert(0, str(ROOT / "scripts"))

import fol_drive  # noqa: E402
from spice_run import Failure  # noqa: E402


def sweep(errors, step=1e-6, idle=None):
    idle = idle or [20e-6] * len(errors)
    return [{"load_a": index * step, "error_v": error, "idle_a": current}
            for index, (error, current) in enumerate(zip(errors, idle))]


# ---- drive -------------------------------------------------------------

def test_drive_just_past_the_limit():
    assert fol_drive.drive(sweep([0.0, 4.999e-3, 5.001e-3])) == pytest.approx(1.5e-6, rel=1e-9)


def test_drive_at_the_limit():
    assert fol_drive.drive(sweep([0.0, 5.0e-3])) == pytest.approx(1e-6, rel=1e-9)


def test_drive_just_short_of_the_limit_fails():
    with pytest.raises(Failure, match="stays under 5 mV up to 1 uA"):
        fol_drive.drive(sweep([0.0, 4.999e-3]))


def test_drive_of_a_negative_error():
    assert fol_drive.drive(sweep([0.0, -4.0e-3, -6.0e-3])) == pytest.approx(1.5e-6, rel=1e-9)


def test_drive_takes_the_first_crossing():
    assert fol_drive.drive(sweep([0.0, 6e-3, 1e-3, 7e-3])) == pytest.approx(5 / 6 * 1e-6, rel=1e-9)
    assert fol_drive.drive(sweep([0.0, 1e-3, 7e-3, 6e-3])) == pytest.approx(1e-6 + 4 / 6 * 1e-6, rel=1e-9)


def test_drive_over_the_limit_at_no_load():
    assert fol_drive.drive(sweep([5.001e-3, 6e-3])) == 0.0


# ---- idle current and budget ---------------------------------------------

def test_idle_current_between_points():
    rows = sweep([0.0, 1e-3, 2e-3], step=100e-6, idle=[20e-6, 10e-6, 2e-6])
    assert fol_drive.idle_at(rows, 92.5e-6) == pytest.approx(10.75e-6, rel=1e-9)


def test_idle_current_past_the_sweep_fails():
    with pytest.raises(Failure, match="does not reach a load of 300 uA"):
        fol_drive.idle_at(sweep([0.0, 1e-3, 2e-3], step=100e-6), 300e-6)


def side(drive, budget):
    return {"drive": drive, "budget": budget, "load": 92.5e-6, "idle": 10e-6}


@pytest.mark.parametrize("drive, passes", [(133.26e-6, True), (133.24e-6, False)])
def test_budget_just_past(drive, passes):
    passed, text = fol_drive.judge({"sink": side(drive, 133.25e-6), "source": side(300e-6, 133.25e-6)})
    assert passed == passes, text


def test_budget_fails_on_either_side():
    low, high = side(100e-6, 133.25e-6), side(300e-6, 133.25e-6)
    assert not fol_drive.judge({"sink": low, "source": high})[0]
    assert not fol_drive.judge({"sink": high, "source": low})[0]
    assert fol_drive.judge({"sink": high, "source": high})[0]


def test_figures_of_a_sweep_against_hand():
    figures = fol_drive.side_figures(fol_drive.read_sweep(CASES / "sweep_sink.dat"), 92.5e-6)
    assert figures["drive"] == pytest.approx(250e-6, rel=1e-9)
    assert figures["idle"] == pytest.approx(10.75e-6, rel=1e-9)
    assert figures["budget"] == pytest.approx(1.3 * 103.25e-6, rel=1e-9)


# ---- sweep data ----------------------------------------------------------

@pytest.mark.parametrize("name, reason", [
    ("absent.dat", "data missing"),
    ("sweep_garbled.dat", "not a number"),
    ("sweep_falling.dat", "does not rise"),
    ("sweep_late_start.dat", "not at no load"),
    ("sweep_no_idle.dat", "no column idle_a"),
])
def test_bad_sweep(name, reason):
    with pytest.raises(Exception, match=reason):
        fol_drive.read_sweep(CASES / name)


@pytest.mark.parametrize("text, value", [("10k", 1e4), ("10e3", 1e4), ("1meg", 1e6), ("2.5kohm", 2.5e3)])
def test_resistance(text, value):
    assert fol_drive.ohms(text) == pytest.approx(value)


def test_resistance_garbled():
    with pytest.raises(Failure, match="not a resistance"):
        fol_drive.ohms("ten_kohm")


# ---- decks ---------------------------------------------------------------

def run(tmp_path, deck):
    result = subprocess.run(
        ["python3", str(SCRIPT), str(deck), "--run", str(tmp_path / "run")],
        capture_output=True, text=True, timeout=600,
        env=dict(os.environ, HOME=str(tmp_path), PDK="ihp-sg13g2"))
    return result.returncode, result.stdout.strip().splitlines()[-1]


@pytest.mark.parametrize("deck, expected", [
    ("absent.spice", "deck missing"),
    ("garbled.spice", "the deck holds 0 elements xdut, not one"),
    ("no_load.spice", "the deck holds 0 elements Rload, not one"),
    ("load_elsewhere.spice", "does not load the output OUT"),
    ("load_garbled.spice", "not a resistance"),
    ("nokit_model.spice", "ngspice exited with 1"),
])
def test_bad_deck(tmp_path, deck, expected):
    status, line = run(tmp_path, CASES / deck)
    assert status == 1 and line.startswith("follower drive: FAIL") and expected in line, line


def test_follower_dc_bench(tmp_path):
    status, line = run(tmp_path, netlisted.bench(tmp_path, "follower_dc", "follower"))
    assert status == 0 and line.startswith("follower drive: PASS ss 2.25 V 85 C"), line
