#!/usr/bin/env python3
# ----------------------------------------------------------------------
# fol_drive.py   Follower output drive at the slow corner
# ----------------------------------------------------------------------

import argparse
import pathlib
import re
import sys
import tomllib

import spice_run
from spice_run import Failure

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bdi_figures  # noqa: E402
import follower_figures  # noqa: E402

# ---- limits ------------------------------------------------------------
# The drive is the load current at which the tracking error reaches the
# 5 mV of row 5. The plan sizes it at ss for the 10 kOhm load at 0.2 V
# from a rail plus the idle output device's current there, with 30%
# margin.
ERROR_LIMIT = 5e-3
MARGIN      = 1.3
CORNER      = "ss"
RAIL_GAP    = follower_figures.RAIL_GAP

# ---- deck --------------------------------------------------------------
DEVICE     = "xdut"
LOAD       = "Rload"
INPUT      = "Vin"
SWEEP_MOST = 1e-3
SWEEP_STEP = 1e-6
IDLE       = {"sink": ("xmpo", "nsg13_hv_pmos"), "source": ("xmno", "nsg13_hv_nmos")}
SCALES     = {"": 1.0, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def ohms(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[mkg]?)(?:ohm)?", text.lower())
    if not match:
        raise Failure(f"{LOAD} of {text!r} is not a resistance")
    return float(match.group(1)) * SCALES[match.group(2)]


def corner(limits_path):
    """(process, vdd, temp, cap) of the slow corner of the locked table."""
    try:
        limits = tomllib.loads(spice_run.read(limits_path, "limits"))
    except tomllib.TOMLDecodeError:
        raise Failure(f"limits do not parse: {limits_path}") from None
    for entry in limits.get("corner", []):
        if entry.get("name") == CORNER:
            if not all(key in entry for key in ("process", "vdd", "temp", "cap")):
                raise Failure(f"corner {CORNER} of {limits_path} lacks its process, vdd, temp or cap")
            return entry["process"], entry["vdd"], entry["temp"], entry["cap"]
    raise Failure(f"no corner {CORNER} in {limits_path}")


def header(title, limits_path, params_path):
    process, vdd, temp, cap = corner(limits_path)
    spice_run.read(params_path, "parameters")
    return [
        f"* {title}",
        f".lib cornerMOShv.lib mos_{process}",
        f".lib cornerCAP.lib cap_{cap}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {pathlib.Path(params_path).resolve()}",
    ]


def loaded_by_current(lines, vdd):
    """The deck with its load resistor replaced by a swept current source
    into the output, and a control that sweeps it with the input 0.2 V from
    each rail. Returns the deck and the load resistance."""
    words = spice_run.element(lines, DEVICE)
    load = spice_run.element(lines, LOAD)
    spice_run.element(lines, INPUT)
    if len(words) < 4 or words[2] != words[3]:
        raise Failure(f"{DEVICE} does not tie its inverting input to its output")
    if len(load) < 4 or load[1] != words[3]:
        raise Failure(f"{LOAD} does not load the output {words[3]}")
    output, far = load[1], load[2]
    resistance = ohms(load[3])

    kept = [line for line in spice_run.without_control(lines)
            if not (line.split()[:1] and line.split()[0].lower() == LOAD.lower())]
    control = [
        f"Iload {far} drive_meter dc 0",
        f"Vmeter drive_meter {output} dc 0",
        ".control",
        "set numdgt = 12",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for side, level, stop, step in (("sink", RAIL_GAP, SWEEP_MOST, SWEEP_STEP),
                                    ("source", vdd - RAIL_GAP, -SWEEP_MOST, -SWEEP_STEP)):
        name, model = IDLE[side]
        control += [
            f"save all @n.{DEVICE}.{name}.{model}[ids]",
            f"alter @{INPUT.lower()}[dc] = {level!r}",
            f"dc iload 0 {stop!r} {step!r}",
            "let load_a = abs(i(vmeter))",
            f"let error_v = v({output}) - v({words[1]})",
            f"let idle_a = abs(@n.{DEVICE}.{name}.{model}[ids])",
            f"wrdata fol_drive_{side}.dat load_a error_v idle_a",
        ]
    control.append(".endc")
    return kept + control, resistance


# ---- figures -----------------------------------------------------------

def read_sweep(path):
    rows = bdi_figures.read_table(path, ["load_a", "error_v", "idle_a"])
    if len(rows) < 2:
        raise Failure(f"{path} holds {len(rows)} points, fewer than 2")
    loads = [row["load_a"] for row in rows]
    if any(later <= earlier for earlier, later in zip(loads, loads[1:])):
        raise Failure(f"the load current does not rise through {path}")
    if loads[0] > SWEEP_STEP:
        raise Failure(f"{path} starts at {loads[0] * 1e6:.3g} uA, not at no load")
    return rows


def drive(rows):
    """Load current at which |error| first reaches the limit, between the
    sweep points on either side of it."""
    if abs(rows[0]["error_v"]) >= ERROR_LIMIT:
        return 0.0
    for earlier, later in zip(rows, rows[1:]):
        low, high = abs(earlier["error_v"]), abs(later["error_v"])
        if high >= ERROR_LIMIT:
            share = (ERROR_LIMIT - low) / (high - low)
            return earlier["load_a"] + share * (later["load_a"] - earlier["load_a"])
    raise Failure(f"the error stays under {ERROR_LIMIT * 1e3:g} mV up to "
                  f"{rows[-1]['load_a'] * 1e6:.4g} uA, the end of the sweep")


def idle_at(rows, current):
    """The idle output device's current at a load current inside the sweep."""
    for earlier, later in zip(rows, rows[1:]):
        if earlier["load_a"] <= current <= later["load_a"]:
            share = (current - earlier["load_a"]) / (later["load_a"] - earlier["load_a"])
            return earlier["idle_a"] + share * (later["idle_a"] - earlier["idle_a"])
    raise Failure(f"the sweep does not reach a load of {current * 1e6:.4g} uA")


def side_figures(rows, rail_load):
    found = drive(rows)
    idle = idle_at(rows, rail_load)
    return {"drive": found, "idle": idle, "budget": MARGIN * (rail_load + idle)}


def judge(sides):
    """(passed, text) of both sides against their budgets."""
    passed = all(side["drive"] >= side["budget"] for side in sides.values())
    parts = [f"{name} {side['drive'] * 1e6:.2f} uA against {side['budget'] * 1e6:.2f} uA "
             f"({MARGIN:g} x (load {side['load'] * 1e6:.2f} uA + idle {side['idle'] * 1e6:.2f} uA))"
             for name, side in sides.items()]
    return passed, f"{'PASS' if passed else 'FAIL'} " + ", ".join(parts)


def check(deck_path, params_path, limits_path, run_folder):
    lines = spice_run.body(spice_run.read(deck_path, "deck"))
    process, vdd, temp, _ = corner(limits_path)
    deck, resistance = loaded_by_current(lines, vdd)
    top = header(f"fol_drive of {deck_path}", limits_path, params_path)
    spice_run.simulate(top + deck, run_folder, "fol_drive")

    # 10 kOhm to VDD/2 with the output 0.2 V from a rail
    rail_load = (vdd / 2 - RAIL_GAP) / resistance
    sides = {}
    for side in IDLE:
        rows = read_sweep(pathlib.Path(run_folder) / f"fol_drive_{side}.dat")
        sides[side] = side_figures(rows, rail_load) | {"load": rail_load}
    passed, text = judge(sides)
    verdict, text = text.split(" ", 1)
    return passed, (f"follower drive: {verdict} {process} {vdd:g} V {temp:g} C, load current at "
                    f"{ERROR_LIMIT * 1e3:g} mV of error, input {RAIL_GAP:.3f} V and {vdd - RAIL_GAP:.3f} V; "
                    f"{text}")


def main():
    parser = argparse.ArgumentParser(description="Follower output drive at the slow corner")
    parser.add_argument("deck", nargs="?", default=str(ROOT / "build/benches/follower_dc.spice"))
    parser.add_argument("--params", default=str(ROOT / "benches/params.spice"))
    parser.add_argument("--limits", default=str(ROOT / "signoff/pixel_slice.limits.toml"))
    parser.add_argument("--run", default=str(ROOT / "build/fol_drive"))
    arguments = parser.parse_args()
    try:
        passed, line = check(arguments.deck, arguments.params, arguments.limits, pathlib.Path(arguments.run))
    except (Failure, bdi_figures.Failure) as failure:
        print(f"follower drive: FAIL {failure}")
        return 1
    print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
