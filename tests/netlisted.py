# ----------------------------------------------------------------------
# netlisted.py   Bench decks netlisted afresh for the check tests
# ----------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def bench(tmp_path, name, *cells):
    """The deck of benches/NAME.sch, netlisted with the schematics of CELLS
    into tmp_path/build by the project's own step, with HOME in tmp_path."""
    schematics = [ROOT / "xschem" / f"{cell}.sch" for cell in cells] + [ROOT / "benches" / f"{name}.sch"]
    done = subprocess.run(
        ["tclsh", str(ROOT / "scripts" / "netlist.tcl"), "-build", str(tmp_path / "build"), *map(str, schematics)],
        capture_output=True, text=True, timeout=600, env=dict(os.environ, HOME=str(tmp_path)))
    assert done.returncode == 0, done.stdout
    return tmp_path / "build" / "benches" / f"{name}.spice"
