# ----------------------------------------------------------------------
# test_netlist.py   xschem netlisting step on good and broken schematics
# ----------------------------------------------------------------------

import json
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


# xschem wraps a long .subckt line onto lines that start with +, and the
# ports on them are compared with the symbol's as well.
@pytest.mark.parametrize("stub, expected", [
    ("wrapped", None),
    ("wrapped_wrong", ".subckt good D G SOURCE differs from the symbol's good D G S"),
])
def test_wrapped_subckt_line(tmp_path, stub, expected):
    status, lines = run(tmp_path, case("good.sch"), path=CASES / "stub", stub=stub)
    if expected is None:
        assert status == 0, lines
    else:
        assert status == 1 and expected in lines[0], lines


# The instance of a bench's device under test can be wrapped the same way.
def test_wrapped_instance_line(tmp_path):
    status, lines = run(tmp_path, case("benches/good_bench.sch"), path=CASES / "stub",
                        stub="wrapped_instance")
    assert status == 0, lines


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
    "VSS VSS VSS VSS sg13_hv_nmos w=1u l=10u ng=1 m=4",
    "C C C VSS sg13_hv_nmos w=10u l=2u ng=1 m=2",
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


# ---- BDI input ---------------------------------------------------------
# The op-amp and the input must netlist to these circuits, device names
# aside, with their dummies as the layout draws them.

BDI_AMP = sorted([
    "IB IB VSS VSS sg13_hv_nmos w=1u l=5u ng=1 m=2",
    "TAIL IB VSS VSS sg13_hv_nmos w=1u l=5u ng=1 m=2",
    "BP IB VSS VSS sg13_hv_nmos w=1u l=5u ng=1 m=2",
    "BP BP VDD VDD sg13_hv_pmos w=1u l=5u ng=1 m=4",
    "FL BP VDD VDD sg13_hv_pmos w=1u l=5u ng=1 m=6",
    "FR BP VDD VDD sg13_hv_pmos w=1u l=5u ng=1 m=6",
    "FL INP TAIL VSS sg13_hv_nmos w=4u l=2u ng=1 m=2",
    "FR INN TAIL VSS sg13_hv_nmos w=4u l=2u ng=1 m=2",
    "X BP FL VDD sg13_hv_pmos w=10u l=2u ng=1 m=4",
    "OUT BP FR VDD sg13_hv_pmos w=10u l=2u ng=1 m=4",
    "NL X VSS VSS sg13_hv_nmos w=1u l=5u ng=1 m=2",
    "X X NL VSS sg13_hv_nmos w=10u l=2u ng=1 m=4",
    "NR X VSS VSS sg13_hv_nmos w=1u l=5u ng=1 m=2",
    "OUT X NR VSS sg13_hv_nmos w=10u l=2u ng=1 m=4",
    "OUT VSS cap_cmim w=20u l=20u m=4",
    "VSS VSS VSS VSS sg13_hv_nmos w=1u l=5u ng=1 m=4",
    "TAIL TAIL TAIL VSS sg13_hv_nmos w=4u l=2u ng=1 m=2",
    "VSS VSS VSS VSS sg13_hv_nmos w=1u l=5u ng=1 m=4",
    "NL NL NL VSS sg13_hv_nmos w=10u l=2u ng=1 m=2",
    "NR NR NR VSS sg13_hv_nmos w=10u l=2u ng=1 m=2",
    "VDD VDD VDD VDD sg13_hv_pmos w=1u l=5u ng=1 m=4",
    "FL FL FL VDD sg13_hv_pmos w=10u l=2u ng=1 m=2",
    "FR FR FR VDD sg13_hv_pmos w=10u l=2u ng=1 m=2",
])

BDI_OWN = sorted([
    "D CG_GATE IIN IIN sg13_hv_pmos w=8u l=1u ng=1 m=8",
    "IIN IIN IIN IIN sg13_hv_pmos w=8u l=1u ng=1 m=2",
    "INTB INT VDD VDD sg13_hv_pmos w=10u l=0.4u ng=1 m=1",
    "INTB INT VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1",
    "D INT VINT VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1",
    "D INTB VINT VDD sg13_hv_pmos w=10u l=0.4u ng=1 m=1",
    "D INTB VDUMP VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1",
    "D INT VDUMP VDD sg13_hv_pmos w=10u l=0.4u ng=1 m=1",
])


def subcircuits(netlist):
    """{name: (ports, element lines)} of every .subckt in the netlist."""
    found, name = {}, None
    for line in netlist.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            found[name] = (words[2:], [])
        elif words[:1] == [".ends"]:
            name = None
        elif name and words and line[0] not in "*.":
            found[name][1].append(words)
    return found


def devices(elements):
    return sorted(" ".join(words[1:]) for words in elements)


def flattened(circuits, name, nodes=None, path=""):
    """Device lines of a subcircuit with its instances expanded, as a flat
    extraction sees them. A net inside an instance is named by its path."""
    ports, elements = circuits[name]
    nodes = nodes or {port: port for port in ports}
    lines = []
    for words in elements:
        if words[0][0] in "Xx" and words[-1] in circuits:
            inner_ports = circuits[words[-1]][0]
            inner = {port: nodes.get(net, path + net) for port, net in zip(inner_ports, words[1:-1])}
            lines += flattened(circuits, words[-1], inner, f"{path}{words[0]}/")
        else:
            count = 2 if words[0][0] in "Cc" else 4
            nets = [nodes.get(net, path + net) for net in words[1:count + 1]]
            lines.append([path + words[0], *nets, *words[count + 1:]])
    return lines


def test_bdi_amp_circuit(project):
    circuits = subcircuits((project / "xschem" / "bdi_amp.spice").read_text())
    assert circuits["bdi_amp"][0] == "INP INN OUT IB VDD VSS".split()
    assert devices(circuits["bdi_amp"][1]) == BDI_AMP


def test_bdi_circuit(project):
    circuits = subcircuits((project / "xschem" / "bdi.spice").read_text())
    assert circuits["bdi"][0] == "IIN VDET AMP_OUT CG_GATE VINT VDUMP INT IB VDD VSS".split()
    amp = [words for words in circuits["bdi"][1] if words[-1] == "bdi_amp"]
    assert [words[1:] for words in amp] == [["VDET", "IIN", "AMP_OUT", "IB", "VDD", "VSS", "bdi_amp"]], amp
    assert devices([words for words in circuits["bdi"][1] if words[-1] != "bdi_amp"]) == BDI_OWN


def test_bdi_flattens_through_its_op_amp(project):
    # The layout is extracted flat, so the netlist must carry the op-amp's
    # subcircuit and expand into every device once.
    circuits = subcircuits((project / "xschem" / "bdi.spice").read_text())
    assert "bdi_amp" in circuits
    flat = flattened(circuits, "bdi")
    names = [words[0] for words in flat]
    assert len(names) == len(set(names)) == len(BDI_AMP) + len(BDI_OWN)
    outside = {"INP": "VDET", "INN": "IIN", "OUT": "AMP_OUT", "IB": "IB", "VDD": "VDD", "VSS": "VSS"}
    expected = []
    for line in BDI_AMP:
        words = line.split()
        count = 2 if words[2] == "cap_cmim" else 4
        expected.append(" ".join([outside.get(net, "XAMP/" + net) for net in words[:count]] + words[count:]))
    inside = sorted(" ".join(words[1:]) for words in flat if words[0].startswith("XAMP/"))
    assert inside == sorted(expected)


def test_bdi_loop_breaks_the_loop_between_the_pins_of_bdi(project):
    deck = (project / "benches" / "bdi_loop.spice").read_text()
    top = deck.split("\n.control")[0].split("\n.subckt")[0]
    assert not re.search(r"(?m)^XM", top), top
    assert re.search(r"(?m)^xdut IIN VDET A G VINT VDUMP INT IB VDD VSS bdi$", deck), deck
    assert re.search(r"(?m)^Vprobe A G dc 0 ac 1$", deck), deck
    assert re.search(r"(?m)^Iprobe 0 A dc 0 ac 0$", deck), deck


@pytest.mark.parametrize("bench", ["bdi_dc", "bdi_int", "bdi_kick"])
def test_bdi_benches_close_the_loop_outside_the_cell(project, bench):
    deck = (project / "benches" / f"{bench}.spice").read_text()
    assert re.search(r"(?m)^xdut IIN VDET G G VINT VDUMP INT IB VDD VSS bdi$", deck), deck
    assert re.search(r"(?m)^Ibias VDD IB \{ibdi\}$", deck), deck
    assert re.search(r"(?m)^Iin VSS IIN ", deck), deck


def test_bdi_iq_holds_the_op_amp_with_its_output_held(project):
    deck = (project / "benches" / "bdi_iq.spice").read_text()
    assert re.search(r"(?m)^xdut VDET VDET OUT IB VDD VSS bdi_amp$", deck), deck
    assert re.search(r"(?m)^Vout OUT VSS \{vout\}$", deck), deck
    assert re.search(r"(?m)^Ibias VDD IB \{ibdi\}$", deck), deck


# ---- datasheet device tables -------------------------------------------
# The device tables of the BDI datasheet are read and held to the
# schematic netlists, so that they cannot drift from what is drawn.

DATASHEET = ROOT / "doc" / "bdi.rst"
NUMBERS = {"one": 1, "two": 2, "three": 3, "four": 4, "five": 5, "six": 6, "eight": 8}


def simple_tables(text):
    """Every simple reStructuredText table as a list of rows, each a list
    of cells. A line with its first cell empty continues the row above."""
    lines = text.splitlines()
    tables, index = [], 0
    while index < len(lines):
        border = lines[index]
        if not re.fullmatch(r"=+( +=+)+", border):
            index += 1
            continue
        spans = [match.span() for match in re.finditer(r"=+", border)]
        rows, seen = [], 1
        index += 1
        while index < len(lines) and seen < 3:
            line = lines[index]
            if line == border:
                seen += 1
            elif line.strip():
                cells = [line[start:None if column == len(spans) - 1 else end].strip()
                         for column, (start, end) in enumerate(spans)]
                if cells[0] or not rows:
                    rows.append(cells)
                else:
                    rows[-1] = [f"{old} {new}".strip() for old, new in zip(rows[-1], cells)]
            index += 1
        if seen < 3:
            raise ValueError(f"a table at line {index} is not closed")
        tables.append(rows)
    return tables


def device_tables(text):
    """The device tables, each as {name: row by column heading}."""
    found = []
    for rows in simple_tables(text):
        if rows[0][:2] == ["Device", "Type"]:
            found.append({row[0]: dict(zip(rows[0], row)) for row in rows[1:]})
    return found


def mos_devices(elements):
    """{name as the datasheet gives it: row} of the MOS lines of a
    netlist. The LVS netlist names MB1 as MMB1, the simulation one XMB1."""
    devices = {}
    for words in elements:
        if words[0][0] not in "Mm":
            continue
        params = dict(word.split("=") for word in words[6:])
        devices["X" + words[0][1:]] = {
            "Type": words[5], "W (um)": params["w"].rstrip("u"), "L (um)": params["l"].rstrip("u"),
            "m": params["m"], "Drain": words[1], "Gate": words[2], "Source": words[3], "Bulk": words[4]}
    return devices


def table_differences(table, devices):
    differences = sorted(set(table) ^ set(devices))
    for name in set(table) & set(devices):
        for column, value in devices[name].items():
            shown = table[name].get(column)
            same = shown == value
            if column in ("W (um)", "L (um)") and shown is not None:
                same = float(shown) == float(value)
            if not same:
                differences.append(f"{name} {column}: table {shown}, netlist {value}")
    return differences


def test_bdi_datasheet_device_tables(project):
    text = DATASHEET.read_text()
    tables = device_tables(text)
    assert len(tables) == 2, f"{len(tables)} device tables in the datasheet, not two"
    for table, cell in zip(tables, ["bdi_amp", "bdi"]):
        circuits = subcircuits((project / "xschem" / f"{cell}.spice").read_text())
        assert table_differences(table, mos_devices(circuits[cell][1])) == []

    circuits = subcircuits((project / "xschem" / "bdi_amp.spice").read_text())
    capacitor = [words for words in circuits["bdi_amp"][1] if words[0][0] in "Cc"]
    said = re.search(r"XCC is a ``(\S+)`` of (\w+) (\S+) um by (\S+) um units from (\w+) to (\w+)\.",
                     " ".join(text.split()))
    assert said, "the datasheet does not describe XCC"
    kind, count, width, length, top, bottom = said.groups()
    assert [words[1:] for words in capacitor] == [
        [top, bottom, kind, f"w={width}u", f"l={length}u", f"m={NUMBERS[count]}"]]

    circuits = subcircuits((project / "xschem" / "bdi.spice").read_text())
    amp = [words for words in circuits["bdi"][1] if words[-1] == "bdi_amp"]
    said = re.search(r"XAMP is an instance of ``bdi_amp`` with INP on (\w+), INN on (\w+) and OUT on (\w+)",
                     " ".join(text.split()))
    assert said, "the datasheet does not describe XAMP"
    assert [words[1:4] for words in amp] == [list(said.groups())]


def test_datasheet_table_with_a_wrong_length_is_caught():
    table = device_tables(DATASHEET.read_text())[0]
    netlist = {name: {column: row[column] for column in
                      ("Type", "W (um)", "L (um)", "m", "Drain", "Gate", "Source", "Bulk")}
               for name, row in table.items()}
    assert table_differences(table, netlist) == []
    netlist["XMB1"] = netlist["XMB1"] | {"L (um)": "10"}
    del netlist["XM10"]
    assert table_differences(table, netlist) == [
        "XM10", f"XMB1 L (um): table {table['XMB1']['L (um)']}, netlist 10"]


@pytest.mark.parametrize("text, expected", [
    ("======  ====\nDevice  Type\n======  ====\nXM1     nmos\n", "is not closed"),
])
def test_datasheet_table_unclosed(text, expected):
    with pytest.raises(ValueError, match=expected):
        simple_tables(text)


# The follower must netlist to this circuit, device names aside, with
# the shorted dummies that its layout draws.

FOLLOWER = sorted([
    "IB IB VSS_FOL VSS_FOL sg13_hv_nmos w=1u l=10u ng=1 m=2",
    "TN IB VSS_FOL VSS_FOL sg13_hv_nmos w=1u l=10u ng=1 m=6",
    "C1 IB VSS_FOL VSS_FOL sg13_hv_nmos w=1u l=10u ng=1 m=5",
    "C2 IB VSS_FOL VSS_FOL sg13_hv_nmos w=1u l=10u ng=1 m=5",
    "PB IB VSS_FOL VSS_FOL sg13_hv_nmos w=1u l=10u ng=1 m=2",
    "ABP IB VSS_FOL VSS_FOL sg13_hv_nmos w=1u l=10u ng=1 m=2",
    "CP IB VSS_FOL VSS_FOL sg13_hv_nmos w=1u l=10u ng=1 m=2",
    "CN CN VSS_FOL VSS_FOL sg13_hv_nmos w=1u l=10u ng=1 m=1",
    "PB PB VDD_FOL VDD_FOL sg13_hv_pmos w=4u l=2u ng=1 m=2",
    "TP PB VDD_FOL VDD_FOL sg13_hv_pmos w=4u l=2u ng=1 m=6",
    "ABN PB VDD_FOL VDD_FOL sg13_hv_pmos w=4u l=2u ng=1 m=2",
    "CN PB VDD_FOL VDD_FOL sg13_hv_pmos w=4u l=2u ng=1 m=2",
    "CP CP VDD_FOL VDD_FOL sg13_hv_pmos w=2u l=10u ng=1 m=1",
    "A2 VINP TN VSS_FOL sg13_hv_nmos w=10u l=3u ng=1 m=8",
    "A1 VINN TN VSS_FOL sg13_hv_nmos w=10u l=3u ng=1 m=8",
    "C2 VINP TP VDD_FOL sg13_hv_pmos w=10u l=1.5u ng=1 m=8",
    "C1 VINN TP VDD_FOL sg13_hv_pmos w=10u l=1.5u ng=1 m=8",
    "A1 B1 VDD_FOL VDD_FOL sg13_hv_pmos w=2u l=10u ng=1 m=8",
    "A2 B1 VDD_FOL VDD_FOL sg13_hv_pmos w=2u l=10u ng=1 m=8",
    "B1 CP A1 VDD_FOL sg13_hv_pmos w=8u l=1u ng=1 m=1",
    "B2 CP A2 VDD_FOL sg13_hv_pmos w=8u l=1u ng=1 m=1",
    "D1 CN C1 VSS_FOL sg13_hv_nmos w=4u l=1u ng=1 m=1",
    "D2 CN C2 VSS_FOL sg13_hv_nmos w=4u l=1u ng=1 m=1",
    "D1 ABP B1 VDD_FOL sg13_hv_pmos w=4u l=1u ng=1 m=1",
    "B1 ABN D1 VSS_FOL sg13_hv_nmos w=4u l=1u ng=1 m=1",
    "D2 ABP B2 VDD_FOL sg13_hv_pmos w=4u l=1u ng=1 m=1",
    "B2 ABN D2 VSS_FOL sg13_hv_nmos w=4u l=1u ng=1 m=1",
    "PR PR VDD_FOL VDD_FOL sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1",
    "ABP ABP PR VDD_FOL sg13_hv_pmos w=4u l=1u ng=1 m=2",
    "ABN ABN NR VSS_FOL sg13_hv_nmos w=4u l=1u ng=1 m=2",
    "NR NR VSS_FOL VSS_FOL sg13_hv_nmos w=0.6u l=1.2u ng=1 m=1",
    "VOUT B2 VDD_FOL VDD_FOL sg13_hv_pmos w=0.6u l=0.4u ng=1 m=20",
    "VOUT D2 VSS_FOL VSS_FOL sg13_hv_nmos w=0.6u l=1.2u ng=1 m=20",
    "A2 VOUT cap_cmim w=20u l=20u m=5",
    "C2 VOUT cap_cmim w=20u l=20u m=5",
    "VSS_FOL VSS_FOL VSS_FOL VSS_FOL sg13_hv_nmos w=1u l=10u ng=1 m=2",
    "VSS_FOL VSS_FOL VSS_FOL VSS_FOL sg13_hv_nmos w=1u l=10u ng=1 m=2",
    "TN TN TN VSS_FOL sg13_hv_nmos w=10u l=3u ng=1 m=2",
    "VSS_FOL VSS_FOL VSS_FOL VSS_FOL sg13_hv_nmos w=0.6u l=1.2u ng=1 m=2",
    "VDD_FOL VDD_FOL VDD_FOL VDD_FOL sg13_hv_pmos w=0.6u l=0.4u ng=1 m=2",
    "TP TP TP VDD_FOL sg13_hv_pmos w=10u l=1.5u ng=1 m=2",
    "VDD_FOL VDD_FOL VDD_FOL VDD_FOL sg13_hv_pmos w=4u l=2u ng=1 m=2",
    "VDD_FOL VDD_FOL VDD_FOL VDD_FOL sg13_hv_pmos w=2u l=10u ng=1 m=2",
])


def test_follower_circuit(project):
    circuits = subcircuits((project / "xschem" / "follower.spice").read_text())
    assert circuits["follower"][0] == "VINP VINN VOUT IB VDD_FOL VSS_FOL".split()
    assert devices(circuits["follower"][1]) == FOLLOWER


@pytest.mark.parametrize("bench", ["follower_dc", "follower_ac"])
def test_follower_benches_close_the_loop_outside_the_cell(project, bench):
    deck = (project / "benches" / f"{bench}.spice").read_text()
    inverting = "OUT" if bench == "follower_dc" else "FB"
    assert re.search(rf"(?m)^xdut VIN {inverting} OUT IB VDD_FOL VSS_FOL follower$", deck), deck
    assert re.search(r"(?m)^Ibias VDD_FOL IB \{ibfol\}$", deck), deck


# ---- the slice's pin table ---------------------------------------------
# The pin table of the Pixel slice datasheet, section 3, holds the ports
# of pixel_slice in order, their directions as the symbol gives them, and
# the height of each label as the layout script placed it.

SLICE_DATASHEET = ROOT / "doc" / "slice.rst"
DIRECTIONS = {"B": "inout", "I": "in", "O": "out"}


def slice_pin_table(text):
    section = text.split("\n3. Pins\n", 1)[1].split("\n4. Frame timing\n", 1)[0]
    rows = []
    for line in section.splitlines():
        match = re.match(r"^([A-Z][A-Z_]*)\s+(in|out|inout)\s+([0-9.]+)\s", line)
        if match:
            rows.append((match[1], match[2], float(match[3])))
    return rows


def slice_pin_differences(rows, ports, pins):
    differences = []
    wanted = [(port.split(":")[0], DIRECTIONS[port.split(":")[1]]) for port in ports]
    if [(name, direction) for name, direction, _ in rows] != wanted:
        differences.append(f"pins {rows} differ from the netlist's {wanted}")
    for name, _, y in rows:
        if name not in pins or abs(pins[name] - y) > 0.006:
            differences.append(f"{name} at y = {y} in the table, {pins.get(name)} in the layout")
    return differences


def slice_views(project):
    netlist = re.sub(r"\n\*\+", " ", (project / "xschem" / "pixel_slice.spice").read_text())
    ports = re.search(r"(?m)^\*\.PININFO (.*)$", netlist)[1].split()
    build = Path(os.environ.get("OPHLAY_BUILD", "build"))
    manifest_path = (build if build.is_absolute() else ROOT / build) / "manifest" / "pixel_slice.json"
    assert manifest_path.is_file(), f"{manifest_path} missing: build the cells first"
    pins = {pin["name"]: pin["y"] for pin in json.loads(manifest_path.read_text())["pins"]}
    return ports, pins


def test_slice_pin_table(project):
    rows = slice_pin_table(SLICE_DATASHEET.read_text())
    assert slice_pin_differences(rows, *slice_views(project)) == []


# A height 1 um off and a direction turned round are both found.
@pytest.mark.parametrize("old, new, expected", [
    ("IIN          inout      114.97", "IIN          inout      115.97", "IIN at y = 115.97"),
    ("INT          out        314.89", "INT          in         314.89", "differ from the netlist's"),
])
def test_slice_pin_table_wrong(project, old, new, expected):
    text = SLICE_DATASHEET.read_text()
    assert old in text
    rows = slice_pin_table(text.replace(old, new))
    differences = slice_pin_differences(rows, *slice_views(project))
    assert any(expected in line for line in differences), differences
