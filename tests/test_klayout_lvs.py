# ----------------------------------------------------------------------
# test_klayout_lvs.py   The kit's LVS deck on good and broken mirrors
# ----------------------------------------------------------------------

import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "scripts" / "klayout_lvs.py"
CASES = REPO / "tests" / "cases" / "klayout_lvs"
MIRROR = "mirror_n_w2_l2_r1_4_d1_psub"

sys.path.insert(0, str(REPO / "scripts"))
import klayout_lvs  # noqa: E402


# ---- helpers -----------------------------------------------------------

def built_gds(cell):
    folder = Path(os.environ.get("OPHLAY_BUILD", "build"))
    if not folder.is_absolute():
        folder = REPO / folder
    path = folder / "gds" / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is not built: build the cells first")
    return path


# A copy of the statement's mirror under the case's own top cell name.
def mirror_copy(build, case):
    layout = db.Layout()
    layout.read(str(built_gds(MIRROR)))
    layout.top_cell().name = case
    (build / "gds").mkdir(parents=True, exist_ok=True)
    layout.write(str(build / "gds" / f"{case}.gds"))


def check(tmp_path, config, pending=None, environment=None, cases=(), options=()):
    build = tmp_path / "build"
    for case in cases:
        mirror_copy(build, case)
    arguments = [sys.executable, str(SCRIPT), str(config), "--root", str(REPO),
                 "--build", str(build), "--run", str(tmp_path / "run"),
                 "--pending", str(pending or CASES / "none.pending"), *options]
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=900,
                            env=environment or dict(os.environ))
    return result.returncode, result.stdout.strip().splitlines()


def line_of(lines, cell):
    found = [line for line in lines if re.match(rf"klayout lvs: \w+ {cell}\b", line)]
    assert len(found) == 1, lines
    return found[0]


# ---- mirror cases in one run -------------------------------------------

CASE_CELLS = ["mirror_good", "mirror_wrong_width", "mirror_no_dummy", "mirror_port_renamed",
              "mirror_nokit", "mirror_garbled_device", "mirror_garbled", "mirror_no_schematic",
              "mirror_pending", "mirror_stale"]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("klayout_lvs")
    status, lines = check(folder, CASES / "cases.toml", CASES / "cases.pending", cases=CASE_CELLS)
    return status, lines, folder


def test_statement_mirror_passes(cases):
    assert line_of(cases[1], "mirror_good").startswith("klayout lvs: PASS mirror_good (")


@pytest.mark.parametrize("cell, expected", [
    ("mirror_wrong_width", ["layout only $", "sg13_hv_nmos L=2 W=8",
                            "schematic only M2 sg13_hv_nmos L=2 W=10"]),
    ("mirror_no_dummy", ["devices differ, layout only $", "sg13_hv_nmos L=2 W=4"]),
    ("mirror_port_renamed", ["ports differ, layout B D1 D2 S, schematic B D2 DREF S"]),
    ("mirror_nokit", ["XM1 calls nokit_nmos, which is neither a .subckt"]),
    ("mirror_garbled_device", ["'M' element must have four nodes"]),
    ("mirror_garbled", ["the schematic holds no .subckt mirror_garbled"]),
    ("mirror_no_schematic", ["schematic missing"]),
    ("mirror_absent", ["GDS missing"]),
])
def test_broken_mirror_fails(cases, cell, expected):
    line = line_of(cases[1], cell)
    assert line.startswith(f"klayout lvs: FAIL {cell}: "), line
    assert all(part in line for part in expected), line


def test_pending_rows(cases):
    lines = cases[1]
    assert line_of(lines, "mirror_pending").startswith("klayout lvs: PENDING mirror_pending: ")
    assert "must leave the pending list" in line_of(lines, "mirror_stale")
    assert "names no listed cell" in line_of(lines, "mirror_unlisted")


def test_count_and_exit(cases):
    status, lines, _ = cases
    assert lines[-1] == "klayout lvs: 1 passed, 10 failed, 1 pending", lines
    assert status == 1


def test_one_run_folder_a_cell(cases):
    folders = sorted(path.name for path in (cases[2] / "run").iterdir())
    assert folders == sorted(CASE_CELLS + ["mirror_absent"])
    assert (cases[2] / "run" / "mirror_good" / "mirror_good.lvsdb").is_file()


# ---- exit status -------------------------------------------------------

def test_wrong_width_alone_fails(tmp_path):
    status, lines = check(tmp_path, CASES / "wrong_width.toml", cases=["mirror_wrong_width"])
    assert status == 1 and lines[-1] == "klayout lvs: 0 passed, 1 failed, 0 pending", lines


def test_pending_failure_does_not_fail(tmp_path):
    status, lines = check(tmp_path, CASES / "pass_and_pending.toml",
                          CASES / "pass_and_pending.pending", cases=["mirror_good", "mirror_pending"])
    assert status == 0 and lines[-1] == "klayout lvs: 1 passed, 0 failed, 1 pending", lines


# ---- inputs and kit ----------------------------------------------------

@pytest.mark.parametrize("config, expected", [
    ("absent.toml", "configuration missing"),
    ("garbled.toml", "configuration does not parse"),
    ("no_cells.toml", "lists no [[cell]]"),
    ("twice.toml", "cell mirror_good is listed twice"),
])
def test_bad_configuration(tmp_path, config, expected):
    status, lines = check(tmp_path, CASES / config)
    assert status == 1 and lines[-1].startswith("klayout lvs: FAIL") and expected in lines[-1], lines


def test_pending_list_missing(tmp_path):
    status, lines = check(tmp_path, CASES / "wrong_width.toml", CASES / "absent.pending")
    assert status == 1 and "pending list missing" in lines[-1], lines


@pytest.mark.parametrize("kit, expected", [
    (None, "PDK_ROOT is not set"),
    ("empty", "the kit's LVS deck is missing"),
    ("no_table", "no PREFIX_MAP of device letters"),
])
def test_deck_that_cannot_run(tmp_path, kit, expected):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if kit:
        deck = tmp_path / "nokit" / klayout_lvs.DECK_FOLDER
        deck.mkdir(parents=True)
        if kit == "no_table":
            (deck / "run_lvs.py").write_text("raise SystemExit(0)\n")
            (deck / "rule_decks").mkdir()
            (deck / "rule_decks" / "globals.lvs").write_text("CUSTOM_READER = %w[M C]\n")
        environment["PDK_ROOT"] = str(tmp_path / "nokit")
    status, lines = check(tmp_path, CASES / "wrong_width.toml", environment=environment,
                          cases=["mirror_wrong_width"])
    assert status == 1 and expected in lines[-1], lines


# ---- workers -----------------------------------------------------------

@pytest.mark.parametrize("jobs", ["0", "-2", "two", "", "1.5"])
def test_bad_jobs_refused_before_the_run(tmp_path, jobs):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "earlier").write_text("an earlier run\n")
    status, lines = check(tmp_path, CASES / "wrong_width.toml", options=["--jobs", jobs])
    assert status == 1 and lines == [f"klayout lvs: FAIL --jobs {jobs!r} is not a positive whole number"], lines
    assert (tmp_path / "run" / "earlier").is_file()


class RecordedExecutor(concurrent.futures.ThreadPoolExecutor):
    sizes = []

    def __init__(self, workers):
        RecordedExecutor.sizes.append(workers)
        super().__init__(workers)


@pytest.mark.parametrize("options, workers", [((), klayout_lvs.JOBS), (("--jobs", "3"), 3), (("--jobs", "1"), 1)])
def test_jobs_reach_the_pool(monkeypatch, capsys, tmp_path, options, workers):
    RecordedExecutor.sizes = []
    monkeypatch.setattr(klayout_lvs.concurrent.futures, "ThreadPoolExecutor", RecordedExecutor)
    monkeypatch.setattr(klayout_lvs, "judge", lambda cell, *rest: ("PASS", cell))
    monkeypatch.setattr(sys, "argv", [str(SCRIPT), str(CASES / "pass_and_pending.toml"), "--root", str(REPO),
                                      "--build", str(tmp_path / "build"), "--run", str(tmp_path / "run"),
                                      "--pending", str(CASES / "none.pending"), *options])
    status = klayout_lvs.main()
    lines = capsys.readouterr().out.splitlines()
    assert status == 0 and RecordedExecutor.sizes == [workers]
    assert lines[0] == f"klayout lvs: 2 cells, {workers} at a time", lines
    assert lines[-1] == "klayout lvs: 2 passed, 0 failed, 0 pending", lines


# make runs in a scratch folder whose block lists two cells that have no
# GDS, so each fails at once without the deck.
@pytest.mark.parametrize("jobs, expected", [
    (None, "klayout lvs: 2 cells, 2 at a time"),
    ("3", "klayout lvs: 2 cells, 3 at a time"),
    ("0", "klayout lvs: FAIL --jobs '0' is not a positive whole number"),
    ("two", "klayout lvs: FAIL --jobs 'two' is not a positive whole number"),
])
def test_make_passes_jobs(tmp_path, jobs, expected):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "scripts").symlink_to(REPO / "scripts")
    shutil.copy(CASES / "pass_and_pending.toml", tmp_path / "signoff" / "jobs.toml")
    environment = {key: value for key, value in os.environ.items() if key != "MAKEFLAGS"}
    done = subprocess.run(["make", "--no-print-directory", "-f", str(REPO / "Makefile"), "-C", str(tmp_path),
                           "klayout-lvs", "BLOCK=jobs", f"BUILD={tmp_path / 'build'}",
                           *([f"JOBS={jobs}"] if jobs is not None else [])],
                          capture_output=True, text=True, env=environment, timeout=120)
    lines = done.stdout.splitlines()
    assert done.returncode != 0 and expected in lines, done.stdout + done.stderr
    if "FAIL --jobs" not in expected:
        assert "klayout lvs: FAIL mirror_good: GDS missing" in done.stdout, done.stdout


# ---- schematic form ----------------------------------------------------

@pytest.fixture(scope="module")
def prefixes():
    return klayout_lvs.find_deck()[1]


def test_deck_letters(prefixes):
    assert prefixes["sg13_hv_nmos"] == "M" and prefixes["cap_cmim"] == "C"


def test_kit_calls_become_elements(prefixes):
    text = ("* bank\n.subckt bank T1 C B\nXC1 T1 C cap_cmim w=4.000u l=4.000u m=4\n"
            "XM1 C T1 C B sg13_hv_pmos w=1u\n+ l=0.4u ng=1 m=2\n.ends bank\n")
    lines = klayout_lvs.reference_netlist(text, "bank", prefixes).splitlines()
    assert lines[2] == "CC1 T1 C cap_cmim w=4.000u l=4.000u m=4"
    assert lines[3] == "MM1 C T1 C B sg13_hv_pmos w=1u l=0.4u ng=1 m=2"


def test_own_subcircuit_call_is_kept(prefixes):
    text = (".subckt unit D G S B\nMM1 D G S B sg13_hv_nmos w=1u l=1u\n.ends\n"
            ".subckt top A B\nXU1 A A B B unit\n.ends\n")
    assert "XU1 A A B B unit" in klayout_lvs.reference_netlist(text, "top", prefixes)


@pytest.mark.parametrize("text, expected", [
    (".subckt top A B\nR1 A B 1k\n.ends\n", "R1 is no device of the kit's deck (1k)"),
    (".subckt top A B\nV1 A B 1\n.ends\n", "V1 is no device of the kit's deck"),
    (".subckt top A B\n.ends\n", "the schematic holds no device"),
    (".subckt top A B\nX1 A B\n.ends\n", "X1 calls B, which is neither"),
])
def test_schematic_the_deck_cannot_compare(prefixes, text, expected):
    with pytest.raises(klayout_lvs.Failure, match=re.escape(expected)):
        klayout_lvs.reference_netlist(text, "top", prefixes)


# ---- built units -------------------------------------------------------

# The generator's own D, G and S labels reach the parent's net names in
# the deck's flat mode.
def test_built_units_carry_no_labels():
    layout = db.Layout()
    layout.read(str(built_gds(MIRROR)))
    units = [cell for cell in layout.each_cell() if cell.name.startswith("sg13_hv_")]
    assert units
    for cell in units:
        texts = [shape.text_string for index in layout.layer_indexes()
                 for shape in cell.shapes(index).each() if shape.is_text()]
        assert texts == [], f"{cell.name} carries labels {texts}"
