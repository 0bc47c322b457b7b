#!/usr/bin/env python3
# ----------------------------------------------------------------------
# follower_figures.py   Figures of the follower benches from their data
# ----------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import sys

import bdi_figures
from bdi_figures import Failure, read_table, show

# ---- follower_dc -------------------------------------------------------
# The sweep must reach within one millivolt of both of its ends and keep
# a step of at most 10 mV, so that the points near the rails and at
# mid-supply exist in every sample.
RAIL_GAP     = 0.2
END_BAND     = 1e-3
STEP_MOST    = 10e-3
SWING_BAND   = 5e-3

# ---- follower_ac -------------------------------------------------------
LEVELS = 3
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def farads(text):
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)\s*([fpnum]?)f?\s*", text, re.IGNORECASE)
    if not match:
        raise Failure(f"SIGNOFF_CLOAD of {text!r} is not a capacitance")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


# ---- tracking ----------------------------------------------------------

def dc_figures(folder):
    """Greatest |out - in| over the sweep, and the output range of the
    longest stretch of points within the swing band."""
    setup = read_table(folder / "follower_dc_setup.dat", ["v_dd"])
    if len(setup) != 1 or setup[0]["v_dd"] <= 2 * RAIL_GAP:
        raise Failure("follower_dc_setup.dat does not hold one supply above 0.4 V")
    supply = setup[0]["v_dd"]
    rows = read_table(folder / "follower_dc.dat", ["vin_dc", "out_dc"])
    inputs = [row["vin_dc"] for row in rows]
    outputs = [row["out_dc"] for row in rows]

    if len(rows) < 3:
        raise Failure(f"follower_dc.dat holds {len(rows)} points, fewer than 3")
    steps = [later - earlier for earlier, later in zip(inputs, inputs[1:])]
    if min(steps) <= 0:
        raise Failure("the input does not rise through the sweep")
    if max(steps) > STEP_MOST + 1e-9:
        raise Failure(f"the input steps by {max(steps) * 1e3:.3g} mV, more than {STEP_MOST * 1e3:g} mV")
    first, last = RAIL_GAP, supply - RAIL_GAP
    if abs(inputs[0] - first) > END_BAND or abs(inputs[-1] - last) > END_BAND:
        raise Failure(f"the sweep runs from {inputs[0]:.4f} V to {inputs[-1]:.4f} V, "
                      f"not from {first:.4f} V to {last:.4f} V")

    errors = [output - vin for vin, output in zip(inputs, outputs)]
    worst = max(range(len(rows)), key=lambda index: abs(errors[index]))

    # longest stretch within the band
    best, start = None, None
    for index, error in enumerate(errors + [None]):
        inside = error is not None and abs(error) <= SWING_BAND
        if inside and start is None:
            start = index
        elif not inside and start is not None:
            if best is None or index - start > best[1] - best[0]:
                best = (start, index)
            start = None
    swing = 0.0 if best is None else max(outputs[best[0]:best[1]]) - min(outputs[best[0]:best[1]])

    return {
        "track_err_mv": abs(errors[worst]) * 1e3,
        "swing_v":      swing,
        "worst_input":  inputs[worst],
        "worst_error":  errors[worst],
        "supply":       supply,
    }


def tracking(folder):
    figures = dc_figures(folder)
    print(f"greatest error {figures['worst_error'] * 1e3:+.4f} mV at an input of "
          f"{figures['worst_input']:.3f} V, supply {figures['supply']:.3f} V")
    show("track_err_mv", figures["track_err_mv"])
    show("swing_v", figures["swing_v"])


# ---- loop gain and supply current ----------------------------------------

def ac_figures(folder):
    """Margin and crossing at each input level, the level of the least
    margin, and the supply current."""
    levels = read_table(folder / "loop_levels.dat", ["level"])
    if len(levels) != LEVELS:
        raise Failure(f"loop_levels.dat holds {len(levels)} levels, not {LEVELS}")
    found = []
    for index, level in enumerate(levels):
        rows = read_table(folder / f"loop_{index}.dat", ["frequency", "va", "vg", "ip"])
        if not all(isinstance(row[name], complex) for row in rows for name in ("va", "vg", "ip")):
            raise Failure(f"loop_{index}.dat holds real probe readings, not an AC run")
        gains = [bdi_figures.tian(row["va"], row["vg"], row["ip"]) for row in rows]
        margin, crossing = bdi_figures.phase_margin([row["frequency"].real for row in rows], gains)
        found.append((level["level"], margin, crossing))

    supply = read_table(folder / "follower_iq.dat", ["supply_current"])
    if len(supply) != 1:
        raise Failure(f"follower_iq.dat holds {len(supply)} rows, not one")
    current = supply[0]["supply_current"]
    if current <= 0:
        raise Failure(f"the supply current is {current:g} A, not drawn from VDD_FOL")

    # The deck sets its own load after the run's parameters, so a run for
    # another load must fail rather than report the deck's.
    load = read_table(folder / "follower_load.dat", ["c_load"])
    if len(load) != 1 or load[0]["c_load"] <= 0:
        raise Failure("follower_load.dat does not hold one positive load")
    load = load[0]["c_load"]
    asked = os.environ.get("SIGNOFF_CLOAD", "")
    if asked and abs(farads(asked) - load) > 1e-6 * load:
        raise Failure(f"the run asks for a load of {asked}F but the deck holds {load * 1e12:g} pF")

    least = min(found, key=lambda item: item[1])
    return {"levels": found, "least": least, "iq_ua": current * 1e6, "load": load}


def loop(folder):
    figures = ac_figures(folder)
    print(f"load {figures['load'] * 1e12:g} pF")
    for index, (level, margin, crossing) in enumerate(figures["levels"]):
        print(f"level {index}: input {level:.3f} V, {margin:.2f} deg at {crossing:.4g} Hz")
    show("pm_deg", figures["least"][1])
    show("ugf_hz", figures["least"][2])
    show("iq_ua", figures["iq_ua"])


# ---- command -----------------------------------------------------------

BENCHES = {"follower_dc": tracking, "follower_ac": loop}


def main():
    parser = argparse.ArgumentParser(description="Figures of the follower benches from their data")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", ""))
    arguments = parser.parse_args()
    if not arguments.folder:
        print("follower figures: FAIL no run folder given and SIGNOFF_DIR is not set")
        return 1
    try:
        BENCHES[arguments.bench](pathlib.Path(arguments.folder))
    except Failure as failure:
        print(f"follower figures: FAIL {arguments.bench}: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
