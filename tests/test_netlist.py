# ----------------------------------------------------------------------
# test_netlist.py   xschem netlisting step on good and broken schematics
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "netlist.tcl"
CASES = ROOT / "tests" / "cases" / "xschem"


def run(tmp_path, *schematics, path=None, stub=None):
    home = tmp_path / "home"
    home.mkdir(exist_ok=True)
    environment = dict(os.environ, HOME=str(home), XSCHEM_USER_LIBRARY_PATH=str(CASES))
    if path:
        environment["PATH"] = f"{path}:{environment['PATH']}"
    if stub:
        environment["XSCHEM_STUB"] = stub
    result = subprocess.run(
        ["tclsh", str(SCRIPT), "-build", str(tmp_path / "build"), *map(str, schematics)],
        capture_output=True, text=True, env=environment, timeout=600)
    return result.returncode, result.stdout.strip().splitlines()


def case(name):
    return CASES / name


# ---- good schematics ---------------------------------------------------

def test_good_cell_passes(tmp_path):
    status, lines = run(tmp_path, case("good.sch"))
    assert status == 0, lines
    netlist = (tmp_path / "build" / "xschem" / "good.spice").read_text()
    assert re.search(r"(?m)^\.subckt good D G S$", netlist), netlist
    assert re.search(r"(?m)^MM1 D G S S sg13_hv_nmos w=2u l=1u ng=1 m=1$", netlist), netlist


def test_good_bench_passes(tmp_path):
    status, lines = run(tmp_path, case("benches/good_bench.sch"))
    assert status == 0, lines
    netlist = (tmp_path / "build" / "benches" / "good_bench.spice").read_text()
    assert re.search(r"(?m)^xdut D G 0 good$", netlist), netlist


def test_empty_home_left_as_it_was(tmp_path):
    status, lines = run(tmp_path, case("good.sch"))
    assert status == 0, lines
    assert list((tmp_path / "home").iterdir()) == []


# ---- missing symbols ---------------------------------------------------

def test_made_up_kit_symbol(tmp_path):
    status, lines = run(tmp_path, case("nokit.sch"))
    assert status == 1
    assert "netlist: FAIL tests/cases/xschem/nokit.sch: symbol sg13g2_pr/nokit_nmos.sym not found" in lines[0]
    assert not (tmp_path / "build" / "xschem" / "nokit.spice").exists()


def test_missing_instance_only_in_netlist(tmp_path):
    status, lines = run(tmp_path, case("good.sch"), path=CASES / "stub", stub="missing")
    assert status == 1
    assert "netlist holds '*  M1 -  nokit_nmos  IS MISSING !!!!'" in lines[0]


def test_stale_netlist_removed(tmp_path):
    stale = tmp_path / "build" / "xschem" / "nokit.spice"
    stale.parent.mkdir(parents=True)
    stale.write_text(".subckt nokit D G S\nR1 D S 1k\n.ends\n")
    status, lines = run(tmp_path, case("nokit.sch"))
    assert status == 1 and not stale.exists(), lines


# ---- empty netlists ----------------------------------------------------

def test_empty_cell(tmp_path):
    status, lines = run(tmp_path, case("empty.sch"))
    assert status == 1 and "FAIL tests/cases/xschem/empty.sch" in lines[0], lines


def test_cell_of_pins_alone(tmp_path):
    status, lines = run(tmp_path, case("pins_only.sch"))
    assert status == 1 and "empty netlist" in lines[0], lines


def test_empty_bench(tmp_path):
    status, lines = run(tmp_path, case("benches/empty_bench.sch"))
    assert status == 1 and "empty netlist" in lines[0], lines


# ---- device under test -------------------------------------------------

@pytest.mark.parametrize("schematic, expected", [
    ("benches/dut_absent.sch", "no instance of its dut good in the netlist"),
    ("benches/other_dut.sch", "no instance of its dut cint in the netlist"),
    ("benches/no_dut_attribute.sch", "no dut=CELL in the K block"),
])
def test_bench_without_its_dut(tmp_path, schematic, expected):
    status, lines = run(tmp_path, case(schematic))
    assert status == 1 and expected in lines[0], lines
    assert not list((tmp_path / "build" / "benches").glob("*.spice"))


# ---- xschem runs -------------------------------------------------------

def test_xschem_exit_status(tmp_path):
    status, lines = run(tmp_path, case("benches/undriven.sch"))
    assert status == 1 and "xschem exited with 10" in lines[0], lines


def test_no_netlist_written(tmp_path):
    status, lines = run(tmp_path, case("good.sch"), path=CASES / "stub")
    assert status == 1 and "xschem wrote no netlist" in lines[0], lines


# ---- inputs ------------------------------------------------------------

@pytest.mark.parametrize("schematic, expected", [
    ("absent.sch", "schematic missing"),
    ("garbled.sch", "not an xschem schematic"),
    ("no_symbol.sch", "no symbol no_symbol.sym beside it"),
    ("pin_renamed.sch", "xschem exited with 10"),
])
def test_bad_input(tmp_path, schematic, expected):
    status, lines = run(tmp_path, case(schematic))
    assert status == 1 and expected in lines[0], lines


def test_every_failure_reported(tmp_path):
    status, lines = run(tmp_path, case("nokit.sch"), case("good.sch"), case("absent.sch"))
    assert status == 1
    assert lines[0].startswith("netlist: FAIL tests/cases/xschem/nokit.sch: "), lines
    assert lines[1].startswith("netlist: tests/cases/xschem/good.sch -> "), lines
    assert lines[2] == "netlist: FAIL tests/cases/xschem/absent.sch: schematic missing", lines
    assert lines[3] == "netlist: 3 schematics, 2 failed", lines


def test_xschem_not_on_path(tmp_path):
    result = subprocess.run(
        [shutil.which("tclsh"), str(SCRIPT), "-build", str(tmp_path / "build"), str(case("good.sch"))],
        capture_output=True, text=True, env=dict(os.environ, PATH=str(tmp_path)))
    assert result.returncode == 1 and "xschem is not on PATH" in result.stdout, result.stdout


@pytest.mark.parametrize("arguments", [["-rcfile", "x"], ["-build"]])
def test_usage(arguments):
    result = subprocess.run(["tclsh", str(SCRIPT), *arguments], capture_output=True, text=True)
    assert result.returncode == 2 and result.stdout.startswith("usage:"), result.stdout


# ---- project schematics ------------------------------------------------
# The discharge source must netlist to this circuit, device names aside.

DIS_SOURCE = sorted([
    "IB IB VSS VSS sg13_hv_nmos w=1u l=10u ng=1 m=2",
    "C IB VSS VSS sg13_hv_nmos w=1u l=10u ng=1 m=2",
    "D IB C VSS sg13_hv_nmos w=10u l=2u ng=1 m=8",
    "OUT DIS D VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1",
    "D DIS VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1",
    "VSS IB VSS VSS sg13_hv_nmos w=10u l=5u ng=1 m=4",
])


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("project")
    status, lines = run(tmp_path)
    assert status == 0, lines
    return tmp_path / "build"


def test_dis_source_circuit(project):
    netlist = (project / "xschem" / "dis_source.spice").read_text()
    assert re.search(r"(?m)^\.subckt dis_source IB OUT DIS VDD VSS$", netlist), netlist
    devices = [line.split(None, 1)[1] for line in netlist.splitlines() if line[:1] in "MX"]
    assert sorted(devices) == DIS_SOURCE


def test_cint_circuit(project):
    netlist = (project / "xschem" / "cint.spice").read_text()
    assert re.search(r"(?m)^\.subckt cint TOP BOT$", netlist), netlist
    params = dict(re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)\s*$",
                             (ROOT / "benches" / "params.spice").read_text()))
    device = (f"cap_cmim w={params['cint_w']}u l={params['cint_l']}u "
              f"m={params['cint_units']}")
    assert re.search(rf"(?m)^C\S+ TOP BOT {device}$", netlist), netlist


def test_dis_dc_deck(project):
    deck = (project / "benches" / "dis_dc.spice").read_text()
    assert re.search(r"(?m)^xdut IB OUT VDD VDD VSS dis_source$", deck), deck
    assert re.search(r"(?m)^\.dc Vout \{vlow\} \{vhigh\} ", deck), deck
