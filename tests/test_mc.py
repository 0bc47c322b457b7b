# ----------------------------------------------------------------------
# test_mc.py   Mismatch statistics of make mc and their run
# ----------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "mc.py"
CASES = ROOT / "tests" / "cases" / "mc"

sys.path.insert(0, str(ROOT / "scripts"))

import mc  # noqa: E402
import spice_run  # noqa: E402
from spice_run import Failure  # noqa: E402


# ---- statistics --------------------------------------------------------

@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0, 4.0], [4.0, 3.0, 2.0, 1.0], [3.0, 1.0, 4.0, 2.0]])
def test_statistics_against_hand(values):
    # mean 2.5, squares 2.25 + 0.25 + 0.25 + 2.25 = 5 over n - 1 = 3
    mean, sigma, least, most = mc.statistics(values)
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    assert (least, most) == (1.0, 4.0)


def test_statistics_of_two_and_one():
    assert mc.statistics([-1.0, 1.0])[1] == pytest.approx(math.sqrt(2))
    with pytest.raises(Failure, match="fewer than the 2"):
        mc.statistics([1.0])


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "1.0"])
def test_statistics_refuse_a_value(bad):
    with pytest.raises(Failure, match="not a finite number"):
        mc.statistics([1.0, bad, 2.0])


# ---- configuration -----------------------------------------------------

def test_condition_of_the_offset_row():
    assert mc.condition(CASES / "limits_offset.toml") == ("tt_mismatch", 27, 2.25)
    assert mc.condition(ROOT / "signoff" / "pixel_slice.limits.toml") == ("tt_mismatch", 27, 2.25)


@pytest.mark.parametrize("limits, reason", [
    (CASES / "limits_no_offset.toml", "0 rows of offset.vos_mv"),
    (ROOT / "tests" / "cases" / "rout" / "limits_garbled.toml", "do not parse"),
    (ROOT / "tests" / "cases" / "rout" / "limits_no_tt.toml", "no corner tt"),
    (CASES / "absent.toml", "missing"),
])
def test_condition_refuses(limits, reason):
    with pytest.raises(Failure, match=reason):
        mc.condition(limits)


# ---- netlists ----------------------------------------------------------

def test_subcircuit_calls_the_kit_devices():
    lines = mc.subcircuit(".subckt mant_comp A B\nMMA O1 A T VDD sg13_hv_pmos w=8u l=1u ng=1 m=2\n"
                          "C1 A B 1f\n.ends\n")
    assert lines[1] == "XMMA O1 A T VDD sg13_hv_pmos w=8u l=1u ng=1 m=2"
    assert lines[2] == "C1 A B 1f"


def test_subcircuit_of_another_cell():
    with pytest.raises(Failure, match="no .subckt mant_comp"):
        mc.subcircuit((CASES / "other_cell.spice").read_text())


def test_bench_body_drops_the_deck_cells():
    deck = "* title\nxdut A B mant_comp\n.subckt mant_comp A B\nXM1 A B A B sg13_hv_nmos\n.ends\n.end\n"
    assert mc.bench_body(deck) == ["xdut A B mant_comp"]


# ---- runs --------------------------------------------------------------

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    done = subprocess.run(["tclsh", str(ROOT / "scripts" / "netlist.tcl"), "-build", str(build),
                           str(ROOT / "xschem" / "mant_comp.sch"), str(ROOT / "benches" / "offset.sch")],
                          capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert done.returncode == 0, done.stdout
    return build


def run(tmp_path, netlists, *options, params=ROOT / "benches" / "params.spice"):
    result = subprocess.run(
        ["python3", str(SCRIPT), str(ROOT / "signoff" / "pixel_slice.toml"),
         "--deck", str(netlists / "benches" / "offset.spice"),
         "--netlist", str(netlists / "xschem" / "mant_comp.spice"),
         "--params", str(params), "--run", str(tmp_path / "run"), "--doc", str(tmp_path / "doc"),
         *map(str, options)],
        capture_output=True, text=True, env=dict(os.environ, HOME=str(tmp_path)))
    return result.returncode, result.stdout


def test_two_samples_report(tmp_path, netlists):
    status, output = run(tmp_path, netlists, "--samples", 2, "--jobs", 2)
    assert status == 0, output
    assert "mc: PASS 2 of 2 samples on the given netlist" in output, output
    report = (tmp_path / "doc" / "mc_pixel_slice.rst").read_text()
    assert "seeds 1 to 2" in report and "2.25 V" in report, report
    assert (tmp_path / "doc" / "mc_pixel_slice.png").read_bytes()[:4] == b"\x89PNG"


def test_failed_sample_fails_the_run(tmp_path, netlists):
    status, output = run(tmp_path, netlists, "--samples", 2, "--jobs", 2,
                         params=CASES / "params_rising.spice")
    assert status == 1, output
    assert "mc: sample 1 failed" in output and "mc: sample 2 failed" in output, output


def test_one_sample_refused(tmp_path, netlists):
    status, output = run(tmp_path, netlists, "--samples", 1)
    assert status == 1 and "mc: FAIL N = 1 is below the 2 samples" in output, output


def test_missing_deck(tmp_path, netlists):
    result = subprocess.run(["python3", str(SCRIPT), "--deck", str(tmp_path / "none.spice"),
                             "--netlist", str(netlists / "xschem" / "mant_comp.spice"),
                             "--run", str(tmp_path / "run"), "--doc", str(tmp_path / "doc")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "mc: FAIL offset deck missing" in result.stdout, result.stdout


# ---- netlist -------------------------------------------------------------

def test_schematic_when_asked(tmp_path):
    config = tmp_path / "block.toml"
    config.write_text('[[cell]]\nname = "mant_comp"\nschematic = "build/xschem/mant_comp.spice"\n')
    path, kind = mc.cell_netlist(config, "build", schematic=True)
    assert kind == "schematic" and path == ROOT / "build" / "xschem" / "mant_comp.spice"


def test_netlist_of_a_missing_cell(tmp_path):
    config = tmp_path / "block.toml"
    config.write_text('[[cell]]\nname = "exp_comp"\n')
    with pytest.raises(Failure, match="lists 0 cells mant_comp"):
        mc.cell_netlist(config, "build", schematic=True)


# ---- operating points ----------------------------------------------------

GMIN = "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n"


def test_source_stepping_accepted_only_where_asked():
    spice_run.check_output(GMIN, "run.log", stepping=True)
    with pytest.raises(Failure, match="gmin stepping failed"):
        spice_run.check_output(GMIN, "run.log")


@pytest.mark.parametrize("line", ["Warning: source stepping failed", "Error: no such vector dis"])
def test_failed_runs_refused_with_stepping(line):
    with pytest.raises(Failure, match="ngspice reported"):
        spice_run.check_output(GMIN + line + "\n", "run.log", stepping=True)
