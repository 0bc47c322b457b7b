#!/usr/bin/env python3
# ----------------------------------------------------------------------
# static_check.py   Static input movement and gain against a hand value
# ----------------------------------------------------------------------

import argparse
import math
import pathlib
import sys

import spice_run
from spice_run import Failure

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bdi_figures  # noqa: E402

# ---- limits ------------------------------------------------------------
# The hand gain leaves out the part of the signal current that the
# folding sources take and the tail's movement, a few percent together.
RATIO_LOW  = 0.70
RATIO_HIGH = 1.30
GATE_MATCH = 1e-3

# ---- op-amp devices ----------------------------------------------------
AMP = "xdut.xamp"
DEVICES = {
    "input":   ("xm2", "nmos"),
    "fold":    ("xm4", "pmos"),
    "cascode": ("xm6", "pmos"),
    "mirror":  ("xm10", "nmos"),
    "sink":    ("xm9", "nmos"),
}
FIGURES = ("gm", "gds", "gmb")


def name(device, figure):
    instance, kind = DEVICES[device]
    return f"@n.{AMP}.{instance}.nsg13_hv_{kind}[{figure}]"


# ---- hand gain -----------------------------------------------------------

def hand_gain(values):
    """Input gm times the two cascoded output resistances in parallel."""
    for (device, figure), value in values.items():
        if not value > 0:
            raise Failure(f"{figure} of the {device} device is {value:g}, not positive")
    fold = 1 / (values["fold", "gds"] + values["input", "gds"])
    cascode = 1 / values["cascode", "gds"]
    upper = cascode + fold + (values["cascode", "gm"] + values["cascode", "gmb"]) * cascode * fold
    mirror, sink = 1 / values["mirror", "gds"], 1 / values["sink", "gds"]
    lower = mirror + sink + (values["mirror", "gm"] + values["mirror", "gmb"]) * mirror * sink
    return values["input", "gm"] * upper * lower / (upper + lower)


def read_point(output):
    """The gate voltage and the devices' small-signal figures of one run."""
    gate = spice_run.printed(output, "v(g)")
    values = {(device, figure): spice_run.printed(output, name(device, figure))
              for device in DEVICES for figure in FIGURES}
    return gate, values


def operating_point(lines, row):
    kept = spice_run.without_control(lines)
    return kept + [
        ".control",
        "set numdgt = 12",
        f"alter @vvint[dc] = {row['level']!r}",
        f"alter @iin[dc] = {row['current']!r}",
        "op",
        "print v(g)",
        *(f"print {name(device, figure)}" for device in DEVICES for figure in FIGURES),
        "quit",
        ".endc",
    ]


def within(ratio):
    return RATIO_LOW <= ratio <= RATIO_HIGH


# ---- comparison --------------------------------------------------------

def check(deck_path, params_path, limits_path, run_folder):
    lines = spice_run.body(spice_run.read(deck_path, "deck"))
    top = spice_run.header(f"static_check sweep of {deck_path}", limits_path, params_path)

    # bench sweep
    folder = run_folder / "sweep"
    spice_run.simulate(top + lines, folder, "sweep")
    figures = bdi_figures.dc_figures(folder)

    # hand gain at the ends of the gate range and at the least gain
    gains = {}
    for point in ("gate_low", "gate_high", "least_gain"):
        row = figures[point]
        top[0] = f"* static_check operating point at the {point.replace('_', ' ')}"
        output = spice_run.simulate(top + operating_point(lines, row), run_folder / point, point)
        gate, values = read_point(output)
        if abs(gate - row["gate"]) > GATE_MATCH:
            raise Failure(f"the gate sits at {gate:.4f} V in the operating point and at {row['gate']:.4f} V "
                          f"in the sweep, at {bdi_figures.amperes(row['current'])} and VINT {row['level']:g} V")
        gains[point] = hand_gain(values)

    swing = figures["gate_high_v"] - figures["gate_low_v"]
    hand_mv = swing * (1 / gains["gate_low"] + 1 / gains["gate_high"]) / 2 * 1e3
    static_ratio = figures["vin_static_mv"] / hand_mv
    gain_ratio = 10 ** (figures["gain_db"] / 20) / gains["least_gain"]
    verdict = "PASS" if within(static_ratio) and within(gain_ratio) else "FAIL"
    line = (f"static check: {verdict} {spice_run.CORNER} vin_static {figures['vin_static_mv'] * 1e3:.2f} uV, "
            f"hand {hand_mv * 1e3:.2f} uV from a gate swing of {swing * 1e3:.1f} mV over gains of "
            f"{gains['gate_low']:.0f} and {gains['gate_high']:.0f}, ratio {static_ratio:.3f}; "
            f"gain {figures['gain_db']:.2f} dB, hand {20 * math.log10(gains['least_gain']):.2f} dB, "
            f"ratio {gain_ratio:.3f}; band {RATIO_LOW:.2f} to {RATIO_HIGH:.2f}")
    return verdict == "PASS", line


def main():
    parser = argparse.ArgumentParser(description="Static input movement and gain against a hand value")
    parser.add_argument("deck", nargs="?", default=str(ROOT / "build/benches/bdi_dc.spice"))
    parser.add_argument("--params", default=str(ROOT / "benches/params.spice"))
    parser.add_argument("--limits", default=str(ROOT / "signoff/pixel_slice.limits.toml"))
    parser.add_argument("--run", default=str(ROOT / "build/static_check"))
    arguments = parser.parse_args()
    try:
        passed, line = check(arguments.deck, arguments.params, arguments.limits, pathlib.Path(arguments.run))
    except (Failure, bdi_figures.Failure) as failure:
        print(f"static check: FAIL {failure}")
        return 1
    print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
