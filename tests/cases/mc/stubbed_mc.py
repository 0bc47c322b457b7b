# ----------------------------------------------------------------------
# stubbed_mc.py   mc.py with fixed figures in place of ngspice
# ----------------------------------------------------------------------

# Given as PYTHON to make, so that make mc runs its own command line with
# every sample answered at once: vos_mv = -20 + seed, lag_mv = -17.5 - seed / 10.
# Seeds listed in MC_STUB_FAIL fail. The git state and the limits are read
# from the folder that make runs in. The histogram is a placeholder file,
# because importing matplotlib takes longer than the rest of the run.

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[3]
CASES = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT / "scripts"))

import mc  # noqa: E402
from spice_run import Failure  # noqa: E402

FAILING = {int(seed) for seed in os.environ.get("MC_STUB_FAIL", "").split()}


def simulate(lines, folder, name, stepping=False):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text("\n".join(lines + [".end", ""]))
    return ""


def offset_figures(folder):
    seed = int(pathlib.Path(folder).name.split("_")[-1])
    if seed in FAILING:
        raise Failure(f"stubbed failure of seed {seed}")
    return {"vos_mv": -20.0 + seed, "lag_mv": -17.5 - seed / 10}


def histogram(values, path, title, cache):
    pathlib.Path(path).write_bytes(b"\x89PNG placeholder of " + repr(values).encode() + b"\n")


def cell_netlist(config_path, build, schematic=False):
    return CASES / "mant_comp.spice", "extracted"


if len(sys.argv) < 2 or pathlib.Path(sys.argv[1]).name != "mc.py":
    print(f"stubbed_mc.py: make called {sys.argv[1:2]}, not scripts/mc.py")
    sys.exit(1)
sys.argv = sys.argv[1:]
mc.ROOT = pathlib.Path.cwd()
mc.cell_netlist = cell_netlist
mc.histogram = histogram
mc.spice_run.simulate = simulate
mc.comparator_figures.offset_figures = offset_figures
sys.exit(mc.main())
