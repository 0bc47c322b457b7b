#!/usr/bin/env python3
# ----------------------------------------------------------------------
# fol_pm_check.py   Follower probe margin against a broken loop
# ----------------------------------------------------------------------

import argparse
import pathlib
import sys

import pm_check
import spice_run
from spice_run import Failure

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bdi_figures  # noqa: E402
import follower_figures  # noqa: E402

# ---- limits ------------------------------------------------------------
# The broken loop drives the inverting input from the source, so the
# input's own capacitance no longer loads the output as it does through
# the probe. A swapped sign or a wrong probe formula moves the margin by
# far more than the band.
BAND_DEG = 3.0

# ---- break -------------------------------------------------------------
BREAK_HENRY = 1e12
BREAK_FARAD = 1e3
PROBE       = "Vprobe"
INJECTION   = "Iprobe"
INPUT       = "Vin"


def broken_loop(lines, level):
    """The deck with its probe replaced by the break, driven at the
    inverting input, and the input held at level."""
    probe = spice_run.element(lines, PROBE)
    spice_run.element(lines, INJECTION)
    spice_run.element(lines, INPUT)
    if len(probe) < 3:
        raise Failure(f"the probe {PROBE} has no nodes")
    output, inverting = probe[1], probe[2]
    dropped = [[PROBE.lower()], [INJECTION.lower()]]
    kept = [line for line in spice_run.without_control(lines) if line.lower().split()[:1] not in dropped]
    return kept + [
        f"Lbreak {output} {inverting} {BREAK_HENRY:g}",
        f"Cbreak {inverting} break_drive {BREAK_FARAD:g}",
        "Vbreak break_drive 0 dc 0 ac 1",
        ".control",
        "set numdgt = 12",
        "set wr_singlescale",
        "set wr_vecnames",
        f"alter @{INPUT.lower()}[dc] = {level!r}",
        "ac dec 40 1 1g",
        f"let va = v({output})",
        f"let vg = v({inverting})",
        "wrdata broken.dat va vg",
        "quit",
        ".endc",
    ]


def check(deck_path, params_path, limits_path, run_folder):
    lines = spice_run.body(spice_run.read(deck_path, "deck"))
    top = spice_run.header(f"fol_pm_check probe run of {deck_path}", limits_path, params_path)
    broken_loop(lines, 0.0)

    # probe, at the level of the least margin
    folder = run_folder / "probe"
    spice_run.simulate(top + lines, folder, "probe")
    level, probe_margin, probe_crossing = follower_figures.ac_figures(folder)["least"]
    if not isinstance(level, float):
        raise Failure(f"the input level of the least margin reads {level}, not one voltage")

    # broken loop
    top[0] = f"* fol_pm_check broken loop of {deck_path}"
    folder = run_folder / "broken"
    spice_run.simulate(top + broken_loop(lines, level), folder, "broken")
    broken_margin, broken_crossing = pm_check.broken_loop_margin(folder, "the inverting input")

    difference = probe_margin - broken_margin
    verdict = "PASS" if abs(difference) <= BAND_DEG else "FAIL"
    line = (f"follower pm check: {verdict} {spice_run.CORNER} input {level:.3f} V, probe {probe_margin:.2f} deg "
            f"at {probe_crossing / 1e6:.4f} MHz, broken loop {broken_margin:.2f} deg at "
            f"{broken_crossing / 1e6:.4f} MHz, difference {difference:+.2f} deg, band {BAND_DEG:g} deg")
    return verdict == "PASS", line


def main():
    parser = argparse.ArgumentParser(description="Follower probe margin against a broken loop")
    parser.add_argument("deck", nargs="?", default=str(ROOT / "build/benches/follower_ac.spice"))
    parser.add_argument("--params", default=str(ROOT / "benches/params.spice"))
    parser.add_argument("--limits", default=str(ROOT / "signoff/pixel_slice.limits.toml"))
    parser.add_argument("--run", default=str(ROOT / "build/fol_pm_check"))
    arguments = parser.parse_args()
    try:
        passed, line = check(arguments.deck, arguments.params, arguments.limits, pathlib.Path(arguments.run))
    except (Failure, bdi_figures.Failure) as failure:
        print(f"follower pm check: FAIL {failure}")
        return 1
    print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
