#!/usr/bin/env python3
# ----------------------------------------------------------------------
# pm_check.py   Probe phase margin against a loop broken by L and C
# ----------------------------------------------------------------------

import argparse
import pathlib
import sys

import spice_run
from spice_run import Failure

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bdi_figures  # noqa: E402

# ---- limits ------------------------------------------------------------
# The broken loop leaves the gate's load off the op-amp output, which the
# probe keeps, so the two differ a little. A swapped sign or a wrong probe
# formula moves the margin by far more than the band.
BAND_DEG = 3.0
CASE     = 2

# ---- break -------------------------------------------------------------
# The inductor keeps the operating point, and from the 1 Hz start of the
# sweep its impedance stays far above the op-amp's output resistance. The
# capacitor ties the gate to the drive at every frequency.
BREAK_HENRY = 1e12
BREAK_FARAD = 1e3
PROBE       = "Vprobe"
INJECTION   = "Iprobe"


def broken_loop(lines, current, capacitance):
    """The deck with its probe replaced by the break, driven at the gate."""
    probe = spice_run.element(lines, PROBE)
    spice_run.element(lines, INJECTION)
    if len(probe) < 3:
        raise Failure(f"the probe {PROBE} has no nodes")
    output, gate = probe[1], probe[2]
    dropped = [[PROBE.lower()], [INJECTION.lower()]]
    kept = [line for line in spice_run.without_control(lines) if line.lower().split()[:1] not in dropped]
    return kept + [
        f"Lbreak {output} {gate} {BREAK_HENRY:g}",
        f"Cbreak {gate} break_drive {BREAK_FARAD:g}",
        "Vbreak break_drive 0 dc 0 ac 1",
        ".control",
        "set numdgt = 12",
        "set wr_singlescale",
        "set wr_vecnames",
        f"alter @iin[dc] = {current!r}",
        f"alter @cdet[capacitance] = {capacitance!r}",
        "ac dec 40 1 100meg",
        f"let va = v({output})",
        f"let vg = v({gate})",
        "wrdata broken.dat va vg",
        "quit",
        ".endc",
    ]


def broken_loop_margin(folder, driven):
    """(margin, crossing) of T = -va / vg from the broken loop's AC run."""
    rows = bdi_figures.read_table(folder / "broken.dat", ["frequency", "va", "vg"])
    if not all(isinstance(row[name], complex) for row in rows for name in ("va", "vg")):
        raise Failure("broken.dat holds real readings, not an AC run")
    if any(row["vg"] == 0 for row in rows):
        raise Failure(f"{driven} does not follow the drive")
    gains = [-row["va"] / row["vg"] for row in rows]
    return bdi_figures.phase_margin([row["frequency"].real for row in rows], gains)


def check(deck_path, params_path, limits_path, run_folder, case=CASE):
    lines = spice_run.body(spice_run.read(deck_path, "deck"))
    top = spice_run.header(f"pm_check probe run of {deck_path}", limits_path, params_path)
    broken_loop(lines, 0.0, 0.0)

    # probe
    folder = run_folder / "probe"
    spice_run.simulate(top + lines, folder, "probe")
    margins = bdi_figures.loop_margins(folder)
    if not 0 <= case < len(margins):
        raise Failure(f"the probe run has {len(margins)} cases, no case {case}")
    point, probe_margin, probe_crossing = margins[case]

    # broken loop
    top[0] = f"* pm_check broken loop of {deck_path}"
    folder = run_folder / "broken"
    spice_run.simulate(top + broken_loop(lines, point["current"], point["capacitance"]), folder, "broken")
    broken_margin, broken_crossing = broken_loop_margin(folder, "the gate")

    difference = probe_margin - broken_margin
    verdict = "PASS" if abs(difference) <= BAND_DEG else "FAIL"
    line = (f"pm check: {verdict} {spice_run.CORNER} {bdi_figures.amperes(point['current'])} with C_det "
            f"{point['capacitance'] * 1e12:g} pF, probe {probe_margin:.2f} deg at {probe_crossing / 1e3:.2f} kHz, "
            f"broken loop {broken_margin:.2f} deg at {broken_crossing / 1e3:.2f} kHz, "
            f"difference {difference:+.2f} deg, band {BAND_DEG:g} deg")
    return verdict == "PASS", line


def main():
    parser = argparse.ArgumentParser(description="Probe phase margin against a loop broken by L and C")
    parser.add_argument("deck", nargs="?", default=str(ROOT / "build/benches/bdi_loop.spice"))
    parser.add_argument("--params", default=str(ROOT / "benches/params.spice"))
    parser.add_argument("--limits", default=str(ROOT / "signoff/pixel_slice.limits.toml"))
    parser.add_argument("--run", default=str(ROOT / "build/pm_check"))
    parser.add_argument("--case", type=int, default=CASE)
    arguments = parser.parse_args()
    try:
        passed, line = check(arguments.deck, arguments.params, arguments.limits,
                             pathlib.Path(arguments.run), arguments.case)
    except (Failure, bdi_figures.Failure) as failure:
        print(f"pm check: FAIL {failure}")
        return 1
    print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
