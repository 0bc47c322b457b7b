# ----------------------------------------------------------------------
# test_mc.py   Mismatch statistics of make mc and their run
# ----------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "mc.py"
CASES = ROOT / "tests" / "cases" / "mc"
STUB = CASES / "stubbed_mc.py"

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


# ---- workers -----------------------------------------------------------

@pytest.mark.parametrize("text", ["1", "2", "12"])
def test_workers_taken(text):
    assert mc.workers(text) == int(text)


@pytest.mark.parametrize("text", ["0", "-2", "two", "", "1.5", " 2", "+2"])
def test_workers_refused(text):
    with pytest.raises(Failure, match="is not a positive whole number"):
        mc.workers(text)


# ---- stubbed samples -----------------------------------------------------
# The samples are answered in this process from a table of figures, so
# that the report, the sample decks and the worker count are tested
# without ngspice.

# matplotlib builds its font cache in every new folder, so the runs share one.
@pytest.fixture(scope="module", autouse=True)
def font_cache(tmp_path_factory):
    folder = tmp_path_factory.mktemp("matplotlib")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("MPLCONFIGDIR", str(folder))
        yield folder


class RecordedPool:
    sizes = []

    def __init__(self, processes):
        RecordedPool.sizes.append(processes)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def imap_unordered(self, function, items):
        return reversed([function(item) for item in items])


def stubbed(monkeypatch, capsys, tmp_path, figures, *options):
    def offset_figures(folder):
        seed = int(Path(folder).name.split("_")[-1])
        if figures[seed] is None:
            raise Failure(f"stubbed failure of seed {seed}")
        return figures[seed]

    RecordedPool.sizes = []
    monkeypatch.setattr(mc.spice_run, "simulate", lambda lines, folder, name, stepping=False: "")
    monkeypatch.setattr(mc.comparator_figures, "offset_figures", offset_figures)
    monkeypatch.setattr(mc.multiprocessing, "Pool", RecordedPool)
    monkeypatch.setattr(sys, "argv", [
        str(SCRIPT), str(ROOT / "signoff" / "pixel_slice.toml"), "--samples", str(len(figures)),
        "--deck", str(CASES / "offset.spice"), "--netlist", str(CASES / "mant_comp.spice"),
        "--run", str(tmp_path / "run"), *options])
    status = mc.main()
    return status, capsys.readouterr().out


def figures_of(vos, lag):
    return {seed: {"vos_mv": one, "lag_mv": two} for seed, (one, two) in enumerate(zip(vos, lag), 1)}


def table_row(report, name):
    rows = [line.split() for line in report.splitlines() if line.startswith(name + " ")]
    assert len(rows) == 1, report
    return rows[0][1:]


@pytest.mark.parametrize("vos, lag", [
    ([-17.0, -19.0, -18.0], [-17.6, -17.7, -17.5]),
    ([-18.0, -19.0, -17.0], [-17.5, -17.7, -17.6]),
])
def test_report_of_stubbed_samples(monkeypatch, capsys, tmp_path, vos, lag):
    # vos_mv mean -18, squares 1 + 1 + 0 over 2; lag_mv mean -17.6, sigma 0.1
    status, output = stubbed(monkeypatch, capsys, tmp_path, figures_of(vos, lag))
    assert status == 0, output
    assert "mc: PASS 3 of 3 samples on the given netlist" in output, output
    report = (tmp_path / "run" / "mc_pixel_slice.rst").read_text()
    assert "seeds 1 to 3" in report and "27 C and 2.25 V" in report and "mos_tt_mismatch" in report, report
    assert table_row(report, "vos_mv") == ["-18.000", "1.000", "-19.000", "-17.000"]
    assert table_row(report, "lag_mv") == ["-17.600", "0.100", "-17.700", "-17.500"]
    assert ".. image:: mc_pixel_slice.png" in report
    assert (tmp_path / "run" / "mc_pixel_slice.png").read_bytes()[:4] == b"\x89PNG"


def test_sample_decks_carry_their_seeds(monkeypatch, capsys, tmp_path):
    decks = {}
    monkeypatch.setattr(mc.spice_run, "simulate",
                        lambda lines, folder, name, stepping=False: decks.setdefault(Path(folder).name, lines))
    monkeypatch.setattr(mc.comparator_figures, "offset_figures", lambda folder: {"vos_mv": 1.0, "lag_mv": 1.0})
    monkeypatch.setattr(mc.multiprocessing, "Pool", RecordedPool)
    monkeypatch.setattr(sys, "argv", [
        str(SCRIPT), str(ROOT / "signoff" / "pixel_slice.toml"), "--samples", "2",
        "--deck", str(CASES / "offset.spice"), "--netlist", str(CASES / "mant_comp.spice"),
        "--run", str(tmp_path / "run")])
    mc.main()
    assert sorted(decks) == ["sample_001", "sample_002"]
    assert ".option seed=2" in decks["sample_002"] and ".lib cornerMOShv.lib mos_tt_mismatch" in decks["sample_002"]
    assert "xdut VINT VLOW DIS BEGIN_MANT RESET IB VDD VSS mant_comp" in decks["sample_001"]


def test_failed_stubbed_sample(monkeypatch, capsys, tmp_path):
    figures = figures_of([-17.0, -19.0, -18.0], [-17.6, -17.7, -17.5])
    figures[2] = None
    status, output = stubbed(monkeypatch, capsys, tmp_path, figures)
    assert status == 1 and "mc: sample 2 failed: stubbed failure of seed 2" in output, output
    report = (tmp_path / "run" / "mc_pixel_slice.rst").read_text()
    assert "1 of 3 samples failed, seeds 2." in report, report
    assert table_row(report, "vos_mv") == ["-17.500", f"{math.sqrt(0.5):.3f}", "-18.000", "-17.000"]


def test_figures_without_lag(monkeypatch, capsys, tmp_path):
    status, output = stubbed(monkeypatch, capsys, tmp_path, {1: {"vos_mv": -17.0}, 2: {"vos_mv": -18.0}})
    assert status == 1 and "mc: sample 2 failed: the bench's figures hold no lag_mv" in output, output
    assert "mc: FAIL 0 values" in output, output


def test_every_sample_failed_leaves_no_report(monkeypatch, capsys, tmp_path):
    (tmp_path / "run").mkdir()
    for name in ("mc_pixel_slice.rst", "mc_pixel_slice.png"):
        (tmp_path / "run" / name).write_text("an earlier run\n")
    status, output = stubbed(monkeypatch, capsys, tmp_path, {1: None, 2: None})
    assert status == 1 and "mc: FAIL 0 values, fewer than the 2" in output, output
    assert sorted(path.name for path in (tmp_path / "run").glob("mc_*")) == []


@pytest.mark.parametrize("options, samples, processes", [
    ((), 4, mc.JOBS),
    (("--jobs", "3"), 4, 3),
    (("--jobs", "1"), 4, 1),
    (("--jobs", "3"), 2, 2),
])
def test_jobs_reach_the_pool(monkeypatch, capsys, tmp_path, options, samples, processes):
    figures = figures_of([-17.0 - seed for seed in range(samples)], [-17.5] * samples)
    status, output = stubbed(monkeypatch, capsys, tmp_path, figures, *options)
    assert status == 0, output
    assert RecordedPool.sizes == [processes]
    assert f"mc: {samples} samples in {tmp_path / 'run'}, {processes} at a time" in output, output


@pytest.mark.parametrize("jobs", ["0", "two", ""])
def test_bad_jobs_refused_before_the_run(monkeypatch, capsys, tmp_path, jobs):
    status, output = stubbed(monkeypatch, capsys, tmp_path, {1: None, 2: None}, "--jobs", jobs)
    assert status == 1 and f"mc: FAIL --jobs {jobs!r} is not a positive whole number" in output, output
    assert RecordedPool.sizes == [] and not (tmp_path / "run").exists()


# ---- make mc -----------------------------------------------------------
# make runs in a scratch git tree that holds the committed report in doc/
# and an earlier report in build/mc/, both tracked. PYTHON is the stub, so
# the samples are answered at once from the figures it lists.

def git(folder, *arguments):
    done = subprocess.run(["git", "-c", "user.name=sandbox", "-c", "user.email=sandbox@nokit.invalid",
                           *arguments], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, GIT_CONFIG_NOSYSTEM="1", GIT_CONFIG_GLOBAL=os.devnull))
    assert done.returncode == 0, done.stderr
    return done.stdout.strip()


@pytest.fixture
def tree(tmp_path):
    folder = tmp_path / "tree"
    (folder / "build" / "benches").mkdir(parents=True)
    (folder / "build" / "mc").mkdir()
    (folder / "doc").mkdir()
    for name in ("scripts", "signoff", "benches"):
        (folder / name).symlink_to(ROOT / name)
    shutil.copy(CASES / "offset.spice", folder / "build" / "benches" / "offset.spice")
    for name in ("mc_pixel_slice.rst", "mc_pixel_slice.png"):
        shutil.copy(ROOT / "doc" / name, folder / "doc" / name)
        (folder / "build" / "mc" / name).write_text("an earlier run\n")
    git(folder, "init", "-q")
    git(folder, "add", "doc", "build/mc")
    git(folder, "commit", "-q", "-m", "tree")
    return folder


def make(folder, *arguments, failing=""):
    environment = dict(os.environ, MC_STUB_FAIL=failing)
    environment.pop("MAKEFLAGS", None)
    done = subprocess.run(["make", "--no-print-directory", "-f", str(ROOT / "Makefile"), "-C", str(folder),
                           f"PYTHON={sys.executable} {STUB}", *arguments],
                          capture_output=True, text=True, env=environment, timeout=300)
    return done.returncode, done.stdout + done.stderr


def snapshot(folder):
    return {path.name: path.read_bytes() for path in sorted((folder / "doc").iterdir())}


@pytest.mark.parametrize("jobs, processes", [(None, 2), ("3", 3)])
def test_make_mc_leaves_doc_untouched(tree, jobs, processes):
    before = snapshot(tree)
    status, output = make(tree, "mc", "N=4", *([f"JOBS={jobs}"] if jobs else []))
    assert status == 0, output
    assert f"mc: 4 samples in build/mc, {processes} at a time" in output, output
    assert "mc: PASS 4 of 4 samples on the extracted netlist" in output, output
    assert snapshot(tree) == before
    report = (tree / "build" / "mc" / "mc_pixel_slice.rst").read_text()
    assert "``make mc BLOCK=pixel_slice N=4``" in report and "seeds 1 to 4" in report, report
    # vos_mv -19 to -16 by the stub
    assert table_row(report, "vos_mv")[2:] == ["-19.000", "-16.000"]


@pytest.mark.parametrize("jobs", ["0", "-2", "two", "", "1.5"])
def test_make_mc_refuses_jobs(tree, jobs):
    before = snapshot(tree)
    status, output = make(tree, "mc", "N=2", f"JOBS={jobs}")
    assert status != 0 and f"mc: FAIL --jobs {jobs!r} is not a positive whole number" in output, output
    assert snapshot(tree) == before
    assert not list(tree.glob("build/mc/sample_*"))


def test_make_mc_doc_copies_a_passing_run(tree):
    status, output = make(tree, "mc-doc", "N=3")
    assert status == 0, output
    assert "make mc-doc: doc/mc_pixel_slice.rst and doc/mc_pixel_slice.png now hold the 3-sample run" in output
    for name in ("mc_pixel_slice.rst", "mc_pixel_slice.png"):
        assert (tree / "doc" / name).read_bytes() == (tree / "build" / "mc" / name).read_bytes()
    assert "seeds 1 to 3" in (tree / "doc" / "mc_pixel_slice.rst").read_text()


def test_make_mc_doc_after_a_failed_sample(tree):
    before = snapshot(tree)
    status, output = make(tree, "mc-doc", "N=3", failing="2")
    assert status != 0 and "mc: sample 2 failed: stubbed failure of seed 2" in output, output
    assert "make mc-doc:" not in output
    assert snapshot(tree) == before


# ---- commit stamp --------------------------------------------------------

def test_stamp_of_a_clean_tree(tree):
    head = git(tree, "rev-parse", "--short", "HEAD")
    status, output = make(tree, "mc", "N=2")
    assert status == 0, output
    report = (tree / "build" / "mc" / "mc_pixel_slice.rst").read_text()
    assert f"at commit {head}, with" in report, report
    # the run rewrote the tracked report, so a stamp read after it would differ
    assert git(tree, "status", "--porcelain", "--untracked-files=no") != ""


def test_stamp_of_a_changed_tree(tree):
    head = git(tree, "rev-parse", "--short", "HEAD")
    with open(tree / "doc" / "mc_pixel_slice.rst", "a") as stream:
        stream.write("a local change\n")
    status, output = make(tree, "mc", "N=2")
    assert status == 0, output
    report = (tree / "build" / "mc" / "mc_pixel_slice.rst").read_text()
    assert f"at commit {head} with uncommitted changes, with" in report, report


def test_stamp_outside_a_repository(tmp_path):
    assert mc.commit(tmp_path) == "an unknown commit"


# ---- runs of ngspice -----------------------------------------------------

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
         "--params", str(params), "--run", str(tmp_path / "run"), *map(str, options)],
        capture_output=True, text=True, env=dict(os.environ, HOME=str(tmp_path)))
    return result.returncode, result.stdout


def test_two_samples_report(tmp_path, netlists):
    status, output = run(tmp_path, netlists, "--samples", 2, "--jobs", 2)
    assert status == 0, output
    assert "mc: PASS 2 of 2 samples on the given netlist" in output, output
    assert "lag_mv mean" in output, output
    report = (tmp_path / "run" / "mc_pixel_slice.rst").read_text()
    assert "seeds 1 to 2" in report and "2.25 V" in report, report
    assert (tmp_path / "run" / "mc_pixel_slice.png").read_bytes()[:4] == b"\x89PNG"


def test_failed_sample_fails_the_run(tmp_path, netlists):
    status, output = run(tmp_path, netlists, "--samples", 2, "--jobs", 2,
                         params=CASES / "params_rising.spice")
    assert status == 1, output
    assert "mc: sample 1 failed" in output and "mc: sample 2 failed" in output, output
    assert (tmp_path / "run" / "sample_001" / "offset.log").is_file()


def test_one_sample_refused(tmp_path, netlists):
    status, output = run(tmp_path, netlists, "--samples", 1)
    assert status == 1 and "mc: FAIL N = 1 is below the 2 samples" in output, output


def test_missing_deck(tmp_path, netlists):
    result = subprocess.run(["python3", str(SCRIPT), "--deck", str(tmp_path / "none.spice"),
                             "--netlist", str(netlists / "xschem" / "mant_comp.spice"),
                             "--run", str(tmp_path / "run")],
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


@pytest.mark.parametrize("line", [
    "Warning: source stepping failed",
    "Error: no such vector dis",
    'doAnalyses: TRAN:  Timestep too small; time = 1.5839e-05, timestep = 6.25e-21: trouble with node "xdut.tail"',
    "tran simulation(s) aborted",
])
def test_failed_runs_refused_with_stepping(line):
    with pytest.raises(Failure, match="ngspice reported"):
        spice_run.check_output(GMIN + line + "\n", "run.log", stepping=True)


FALLBACK = GMIN.replace("Note: Source stepping completed\n", "Warning: source stepping failed\n"
                        "Note: Transient op started\nNote: Transient op finished successfully\n")


def test_transient_fallback_accepted_only_where_asked():
    spice_run.check_output(FALLBACK, "run.log", fallback=True)
    with pytest.raises(Failure, match="source stepping failed"):
        spice_run.check_output(FALLBACK, "run.log", stepping=True)


@pytest.mark.parametrize("line", [
    "Error: no such vector dis",
    'doAnalyses: TRAN:  Timestep too small; time = 7.10122e-05, timestep = 1.25e-18: trouble with node "xdut.fl"',
    "tran simulation(s) aborted",
])
def test_failed_runs_refused_with_fallback(line):
    with pytest.raises(Failure, match="ngspice reported"):
        spice_run.check_output(FALLBACK + line + "\n", "run.log", fallback=True)


# ---- fresh mismatch draws ------------------------------------------------
# Samples 58 and 82 of signoff sim's draw with --seed 20261220 ran at these
# ngspice seeds, and both once stopped the offset bench with a time step too
# small. The deck of make mc reaches the same mismatch from the same seed.
FRESH_SEEDS = [612200058, 612200082]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    path, kind = mc.cell_netlist(ROOT / "signoff" / "pixel_slice.toml", "build")
    assert kind == "extracted"
    cell = tmp_path_factory.mktemp("extracted") / "mant_comp.spice"
    cell.write_text("\n".join(mc.subcircuit(spice_run.read(path, "extracted netlist"))) + "\n")
    return cell


@pytest.mark.parametrize("seed", FRESH_SEEDS)
def test_fresh_draw_sample_runs(tmp_path, netlists, extracted, seed):
    library, temp, vdd = mc.condition(ROOT / "signoff" / "pixel_slice.limits.toml")
    body = mc.with_sweep(mc.bench_body((netlists / "benches" / "offset.spice").read_text()))
    lines = mc.sample_deck(seed, library, temp, vdd, ROOT / "benches" / "params.spice", extracted, body)
    _, figures, reason = mc.run_sample((seed, lines, tmp_path / "run"))
    assert figures is not None, reason
    assert -30 < figures["vos_mv"] < 30 and abs(figures["lag_mv"]) < 30, figures
