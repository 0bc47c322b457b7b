#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run_guard.py   Refusal of runs whose input node starts off VDET
# ----------------------------------------------------------------------

import argparse
import math
import pathlib
import sys

LIMIT = 10e-3


class Refused(Exception):
    pass


# ---- data files --------------------------------------------------------

def read_rows(path, names):
    """Rows of a wrdata file with its vector names, each a dict by name."""
    path = pathlib.Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError:
        raise Refused(f"data missing: {path}") from None
    if not lines:
        raise Refused(f"{path} is empty")
    header = lines[0]
    if missing := [name for name in names if name not in header]:
        raise Refused(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise Refused(f"{path} line {number} has {len(words)} fields, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise Refused(f"{path} line {number} holds a field that is not a number") from None
        if not all(map(math.isfinite, values)):
            raise Refused(f"{path} line {number} holds a value that is not finite")
        rows.append(dict(zip(header, values)))
    if not rows:
        raise Refused(f"{path} holds no data")
    return rows


def amperes(value):
    for scale, unit in ((1e-9, "nA"), (1e-6, "uA")):
        if abs(value) < scale * 1000:
            return f"{value / scale:.4g} {unit}"
    return f"{value:.4g} A"


# ---- guard -------------------------------------------------------------

def check(reference, starts):
    """The start farthest from VDET as (label, voltage). A start more than
    LIMIT from VDET refuses the run."""
    if not starts:
        raise Refused("no run start to check")
    label, voltage = max(starts, key=lambda start: abs(start[1] - reference))
    offset = voltage - reference
    if abs(offset) > LIMIT:
        raise Refused(f"{label} starts with the input node at {voltage:.6f} V and VDET at {reference:.6f} V, "
                      f"{offset * 1e3:+.3f} mV apart, more than {LIMIT * 1e3:g} mV")
    return label, voltage


def guard(setup_path, runs_path):
    """check() on the v_det of a bench's setup data and the vin_start of
    each of its runs. A run is named by its row and, where given, its
    current."""
    setup = read_rows(setup_path, ["v_det"])
    if len(setup) != 1:
        raise Refused(f"{setup_path} holds {len(setup)} rows, not one")
    runs = read_rows(runs_path, ["vin_start"])
    starts = []
    for number, row in enumerate(runs, start=1):
        label = f"run {number}" + (f" at {amperes(row['current'])}" if "current" in row else "")
        starts.append((label, row["vin_start"]))
    reference = setup[0]["v_det"]
    return reference, *check(reference, starts)


def describe(reference, label, voltage):
    return (f"input node within {LIMIT * 1e3:g} mV of VDET at {reference:.6f} V in every run, "
            f"farthest {label} at {voltage:.6f} V ({(voltage - reference) * 1e3:+.3f} mV)")


# ---- command -----------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Refuse runs whose input node starts off VDET")
    parser.add_argument("setup", help="wrdata file with the one value v_det")
    parser.add_argument("runs", help="wrdata file with vin_start for each run")
    arguments = parser.parse_args()
    try:
        found = guard(arguments.setup, arguments.runs)
    except Refused as refusal:
        print(f"run guard: FAIL {refusal}")
        return 1
    print(f"run guard: PASS {describe(*found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
