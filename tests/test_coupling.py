# ----------------------------------------------------------------------
# test_coupling.py   Coupling onto the integration node, from netlists
# ----------------------------------------------------------------------

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "coupling.py"
CASES = ROOT / "tests" / "cases" / "coupling"


def run(*arguments, netlist=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, env=environment, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            figures[name] = float(number)
    return result.returncode, figures, result.stdout


def row_limit(name):
    config = tomllib.loads((ROOT / "signoff" / "pixel_slice.toml").read_text())
    return next(row for row in config["spec"] if row["name"] == name)["max"]


# ---- picking the largest -----------------------------------------------
# Both orders of two unequal values, each net's capacitors summed over
# both orders of their nets and both ways of writing a value.

@pytest.mark.parametrize("case, largest, other", [
    ("two_orders.spice", "a", "b"),
    ("swapped.spice", "b", "a"),
])
def test_largest_in_both_orders(case, largest, other):
    status, figures, output = run("--nets", "A", "B", netlist=CASES / case)
    assert status == 0, output
    assert figures[f"from_{largest}_ff"] == pytest.approx(1.5)
    assert figures[f"from_{other}_ff"] == pytest.approx(1.0)
    assert figures["largest_ff"] == pytest.approx(1.5)
    assert f"largest from {largest.upper()}" in output
    # 1.5 + 1.0 + 10 fF, and not the 7 fF from A to B
    assert figures["node_wiring_ff"] == pytest.approx(12.5)


def test_netlist_given_on_the_command_line():
    status, figures, output = run("--netlist", CASES / "two_orders.spice", "--nets", "A", "B")
    assert status == 0 and figures["largest_ff"] == pytest.approx(1.5), output


# ---- the row's target --------------------------------------------------
# A coupling just past the stretch row's 2 fF reads past it, and one just
# under reads under it, at the precision printed.

@pytest.mark.parametrize("step, past", [(0.001, True), (-0.001, False)])
def test_just_past_the_target(tmp_path, step, past):
    limit = row_limit("int_coupling")
    netlist = tmp_path / "near.spice"
    half = (limit + step) / 2
    netlist.write_text(f"* near the target\n.subckt slice VINT DIS VSS\n"
                       f"Cw0 VINT DIS {half:.6g}f\nCw1 DIS VINT {half:.6g}f\n.ends slice\n")
    status, figures, output = run("--nets", "DIS", netlist=netlist)
    assert status == 0, output
    assert (figures["largest_ff"] > limit) is past, output


# ---- bad input ---------------------------------------------------------

@pytest.mark.parametrize("arguments, netlist, expected", [
    ([], None, "SIGNOFF_NETLIST is not set"),
    ([], CASES / "absent.spice", "netlist missing"),
    (["--nets", "A", "B"], CASES / "garbled_value.spice", "is not a number"),
    (["--nets", "A", "B"], CASES / "no_subckt.spice", "no .subckt line"),
    (["--nets", "A", "B"], CASES / "no_ends.spice", "has no .ends"),
    (["--nets", "A", "B"], CASES / "short_line.spice", "cannot be read"),
    (["--nets", "A", "B", "--node", "VTOP"], CASES / "two_orders.spice", "no net VTOP"),
    (["--nets", "A", "C"], CASES / "two_orders.spice", "no net C"),
    ([], CASES / "two_orders.spice", "no net CLK_EXP"),
])
def test_bad_input_fails(arguments, netlist, expected):
    status, figures, output = run(*arguments, netlist=netlist)
    assert status == 1 and expected in output, output
    assert "largest_ff" not in figures


def test_node_without_capacitors_fails(tmp_path):
    netlist = tmp_path / "bare.spice"
    netlist.write_text("* bare\n.subckt slice VINT A\nX0 A VINT A A sg13_hv_nmos w=1u l=1u\n.ends slice\n")
    status, figures, output = run("--nets", "A", netlist=netlist)
    assert status == 1 and "no capacitor on VINT" in output, output
