#!/usr/bin/env python3
# ----------------------------------------------------------------------
# comparator_figures.py   Figures of the comparator benches from their data
# ----------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import sys

from bdi_figures import Failure, read_table, show

# ---- searches ----------------------------------------------------------
# A search or a ramp ends with a bracket no wider than RESOLUTION_V, and a
# deck that ran more trials than MOST_TRIALS has left its count.
RESOLUTION_V = 50e-6
MOST_TRIALS  = 24

# ---- exp_delay ---------------------------------------------------------
LEAST_OVERDRIVE_V = 0.02


# ---- bisection ---------------------------------------------------------

def bisection(rows, hit_at_low):
    """(low, high) bracket of a search whose trials are rows of level and
    hit, the two ends of the starting bracket first. A hit is the outcome
    that the lower end must give when hit_at_low, else the upper end."""
    if len(rows) < 3:
        raise Failure(f"the search holds {len(rows)} trials, fewer than its two ends and one step")
    if len(rows) > MOST_TRIALS:
        raise Failure(f"the search holds {len(rows)} trials, more than {MOST_TRIALS}")
    outcomes = [row["hit"] for row in rows]
    if any(outcome not in (0.0, 1.0) for outcome in outcomes):
        raise Failure("a trial's outcome is neither 0 nor 1")
    lower, upper = rows[0], rows[1]
    if not lower["level"] < upper["level"]:
        raise Failure("the first two trials are not the lower and upper ends of the bracket")
    low_side = 1.0 if hit_at_low else 0.0
    if lower["hit"] != low_side or upper["hit"] == low_side:
        raise Failure(f"the trip point lies outside the bracket "
                      f"{lower['level'] * 1e3:.3f} mV to {upper['level'] * 1e3:.3f} mV")
    below = [row["level"] for row in rows if row["hit"] == low_side]
    above = [row["level"] for row in rows if row["hit"] != low_side]
    if max(below) >= min(above):
        raise Failure("the trials do not split at one level, so the decision is not monotonic")
    low, high = max(below), min(above)
    if high - low > RESOLUTION_V:
        raise Failure(f"the search ends with a bracket of {(high - low) * 1e3:.4f} mV, "
                      f"wider than {RESOLUTION_V * 1e3:g} mV")
    return low, high


def search_rows(path, outcome):
    rows = read_table(path, ["level", outcome])
    return [{"level": row["level"], "hit": row[outcome]} for row in rows]


def single(path, names):
    rows = read_table(path, names)
    if len(rows) != 1:
        raise Failure(f"{path.name} holds {len(rows)} rows, not one")
    return rows[0]


# ---- crossing of a DC sweep ----------------------------------------------

def crossing(inputs, outputs, threshold):
    """Input at which a monotonic sweep's output crosses the threshold,
    rising as the input falls. Exactly one crossing is accepted."""
    if len(inputs) < 2 or len(inputs) != len(outputs):
        raise Failure("a DC sweep needs two or more points with a value each")
    steps = [later - earlier for earlier, later in zip(inputs, inputs[1:])]
    if not (all(step < 0 for step in steps) or all(step > 0 for step in steps)):
        raise Failure("the swept input does not move in one direction")
    order = sorted(range(len(inputs)), key=lambda index: inputs[index])
    inputs = [inputs[index] for index in order]
    outputs = [outputs[index] for index in order]
    if not (outputs[0] > threshold > outputs[-1]):
        raise Failure(f"the output does not fall through {threshold:g} V as the input rises "
                      f"({outputs[0]:.4g} V at the lowest input, {outputs[-1]:.4g} V at the highest)")
    found = []
    for index in range(len(inputs) - 1):
        first, second = outputs[index] - threshold, outputs[index + 1] - threshold
        if first == 0:
            found.append(inputs[index])
        elif first * second < 0:
            share = first / (first - second)
            found.append(inputs[index] + share * (inputs[index + 1] - inputs[index]))
    if len(found) != 1:
        raise Failure(f"the output crosses {threshold:g} V {len(found)} times, not once")
    return found[0]


# ---- ramp --------------------------------------------------------------

def ramp_bracket(rows, start, threshold):
    """(low, high) levels of a falling ramp around the first fall of DIS
    through the threshold once the ramp has started. DIS is still high at
    the time point of high and has fallen at that of low, so the trip point
    lies between them."""
    times = [row["time"] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise Failure("the run's time points do not increase")
    window = [row for row in rows if row["time"] >= start]
    if len(window) < 2:
        raise Failure(f"the run ends before the ramp starts at {start * 1e6:g} us")
    if any(later["ramp"] > earlier["ramp"] for earlier, later in zip(window, window[1:])):
        raise Failure("the ramp rises after its start")
    if window[0]["dis_v"] < threshold:
        raise Failure("DIS is already low as the ramp starts")
    fallen = [index for index, row in enumerate(window) if row["dis_v"] < threshold]
    if not fallen:
        raise Failure(f"DIS never falls as the ramp runs down to {window[-1]['ramp'] * 1e3:.3f} mV")
    first = fallen[0]
    if len(fallen) != len(window) - first:
        raise Failure("DIS rises again after its fall, so the decision is not monotonic")
    return window[first]["ramp"], window[first - 1]["ramp"]


# ---- offset ------------------------------------------------------------

def offset_figures(folder):
    setup = single(folder / "offset_setup.dat",
                   ["v_low", "slope", "v_dd", "window", "top", "start_time", "sweep"])
    if setup["slope"] <= 0 or setup["v_dd"] <= 0 or setup["window"] <= 0:
        raise Failure("offset_setup.dat holds a slope, supply or search window that is not positive")
    if setup["sweep"] not in (0.0, 1.0):
        raise Failure("offset_setup.dat asks for the DC sweep neither with 0 nor with 1")
    rows = read_table(folder / "offset_ramp.dat", ["time", "ramp", "dis_v"])
    low, high = ramp_bracket(rows, setup["start_time"], setup["v_dd"] / 2)
    if high - low > RESOLUTION_V:
        raise Failure(f"the time points around the fall of DIS leave a bracket of "
                      f"{(high - low) * 1e3:.4f} mV, wider than {RESOLUTION_V * 1e3:g} mV")
    bottom, top = setup["v_low"] - setup["window"], setup["v_low"] + setup["window"]
    if low < bottom or high > top:
        raise Failure(f"the trip point lies outside the search window "
                      f"{bottom * 1e3:.3f} mV to {top * 1e3:.3f} mV")
    ramp = (low + high) / 2
    figures = {"vos_mv": (ramp - setup["v_low"]) * 1e3, "bracket": (low, high)}

    if setup["sweep"]:
        rows = read_table(folder / "offset_dc.dat", ["vint_dc", "trip_dc"])
        static = crossing([row["vint_dc"] for row in rows], [row["trip_dc"] for row in rows],
                          setup["v_dd"] / 2)
        figures["lag_mv"] = (ramp - static) * 1e3
        figures["dc_vos_mv"] = (static - setup["v_low"]) * 1e3
    return figures


def offset(folder):
    figures = offset_figures(folder)
    low, high = figures["bracket"]
    print(f"ramp trip between {low * 1e3:.4f} mV and {high * 1e3:.4f} mV")
    for name in ("vos_mv", "lag_mv", "dc_vos_mv"):
        if name in figures:
            show(name, figures[name])


# ---- exp_delay ---------------------------------------------------------

def delay_figures(folder):
    setup = single(folder / "exp_delay_setup.dat", ["slope_bottom", "slope_top", "v_most"])
    slopes = (setup["slope_bottom"], setup["slope_top"])
    if min(slopes) <= 0 or not setup["v_most"] > LEAST_OVERDRIVE_V:
        raise Failure("exp_delay_setup.dat holds a slope or an overdrive range that is not positive")
    rows = read_table(folder / "exp_delay.dat", ["slope", "overdrive", "delay", "margin"])
    for slope in slopes:
        levels = [row["overdrive"] for row in rows if math.isclose(row["slope"], slope, rel_tol=1e-6)]
        if not levels:
            raise Failure(f"exp_delay.dat holds no run at {slope * 1e-6:.4g} mV/ns")
        if not (math.isclose(min(levels), LEAST_OVERDRIVE_V, abs_tol=1e-9)
                and math.isclose(max(levels), setup["v_most"], abs_tol=1e-9)):
            raise Failure(f"the runs at {slope * 1e-6:.4g} mV/ns do not span "
                          f"{LEAST_OVERDRIVE_V * 1e3:g} mV to {setup['v_most'] * 1e3:g} mV of overdrive")
    strays = [row for row in rows if not any(math.isclose(row["slope"], slope, rel_tol=1e-6) for slope in slopes)]
    if strays:
        raise Failure(f"exp_delay.dat holds a run at {strays[0]['slope'] * 1e-6:.4g} mV/ns, "
                      "neither slope of exponent k = 0")
    if any(row["delay"] <= 0 for row in rows):
        raise Failure("a run's shutter edge does not follow its strobe edge")
    least = min(rows, key=lambda row: row["delay"])
    most = max(rows, key=lambda row: row["delay"])
    return {
        "spread_ps": (most["delay"] - least["delay"]) * 1e12,
        "delay_ns":  most["delay"] * 1e9,
        "margin_ns": min(row["margin"] for row in rows) * 1e9,
        "least":     least,
        "most":      most,
    }


def exp_delay(folder):
    figures = delay_figures(folder)
    for name in ("least", "most"):
        row = figures[name]
        print(f"{name} delay {row['delay'] * 1e9:.4f} ns at {row['overdrive'] * 1e3:g} mV and "
              f"{row['slope'] * 1e-6:.4g} mV/ns")
    for name in ("spread_ps", "delay_ns", "margin_ns"):
        show(name, figures[name])


# ---- exp_offset --------------------------------------------------------

def exp_offset_figures(folder):
    setup = single(folder / "exp_offset_setup.dat", ["v_mid", "v_dd"])
    low, high = bisection(search_rows(folder / "exp_offset_search.dat", "above"), hit_at_low=False)
    return {"vos_mv": ((low + high) / 2 - setup["v_mid"]) * 1e3, "bracket": (low, high)}


def exp_offset(folder):
    figures = exp_offset_figures(folder)
    low, high = figures["bracket"]
    print(f"strobed trip between {low * 1e3:.4f} mV and {high * 1e3:.4f} mV")
    show("vos_mv", figures["vos_mv"])


# ---- exp_kick ----------------------------------------------------------
# Search 0 holds both inputs stiff; searches 1 and 2 leave VINT on the
# node and feed VMID through the resistances of KICK_FEEDS_OHM.

KICK_FEEDS_OHM = {1: 2e3, 2: 32e3}
KICK_NAMES     = {1: "2k", 2: "32k"}
EDGE_COLUMNS   = ["feed_ohm", "int_before", "mid_before", "int_least", "mid_least",
                  "difference_end", "decided", "charge_peak"]


def kick_trips(path):
    rows = read_table(path, ["condition", "level", "above"])
    found = sorted({row["condition"] for row in rows})
    if found != [0.0, 1.0, 2.0]:
        raise Failure(f"{path.name} holds searches {', '.join(f'{value:g}' for value in found)}, "
                      "not 0, 1 and 2")
    trips = {}
    for condition in (0, 1, 2):
        trials = [{"level": row["level"], "hit": row["above"]}
                  for row in rows if row["condition"] == condition]
        low, high = bisection(trials, hit_at_low=False)
        trips[condition] = (low + high) / 2
    return trips


def kick_edges(path):
    rows = read_table(path, EDGE_COLUMNS)
    edges = {}
    for condition, feed in KICK_FEEDS_OHM.items():
        matched = [row for row in rows if math.isclose(row["feed_ohm"], feed, rel_tol=1e-6)]
        if len(matched) != 1:
            raise Failure(f"{path.name} holds {len(matched)} edge runs with VMID fed through "
                          f"{feed / 1e3:g} kOhm, not one")
        edges[condition] = matched[0]
    if len(rows) != len(KICK_FEEDS_OHM):
        raise Failure(f"{path.name} holds {len(rows)} edge runs, not {len(KICK_FEEDS_OHM)}")
    for condition, row in edges.items():
        if row["int_least"] > row["int_before"] or row["mid_least"] > row["mid_before"]:
            raise Failure(f"the edge run at {KICK_NAMES[condition]} holds an input whose least "
                          "value lies above its value before the strobe")
        if not row["decided"] > 0:
            raise Failure(f"the edge run at {KICK_NAMES[condition]} has no end of its evaluate phase")
    return edges


def kick_figures(folder):
    setup = single(folder / "exp_kick_setup.dat", ["v_mid", "v_dd", "c_node"])
    if not setup["c_node"] > 0:
        raise Failure("exp_kick_setup.dat holds a node capacitance that is not positive")
    trips = kick_trips(folder / "exp_kick_search.dat")
    edges = kick_edges(folder / "exp_kick_edge.dat")
    figures = {"trip_stiff_mv": (trips[0] - setup["v_mid"]) * 1e3, "c_node_pf": setup["c_node"] * 1e12}
    for condition, name in KICK_NAMES.items():
        row = edges[condition]
        before = row["int_before"] - row["mid_before"]
        figures[f"shift_{name}_mv"] = (trips[condition] - trips[0]) * 1e3
        figures[f"difference_{name}_mv"] = row["difference_end"] * 1e3
        figures[f"kick_{name}_mv"] = (row["difference_end"] - before) * 1e3
        figures[f"dip_vint_{name}_mv"] = (row["int_before"] - row["int_least"]) * 1e3
        figures[f"dip_vmid_{name}_mv"] = (row["mid_before"] - row["mid_least"]) * 1e3
        figures[f"charge_{name}_fc"] = row["charge_peak"] * 1e15
    worst = max(KICK_NAMES.values(), key=lambda name: abs(figures[f"shift_{name}_mv"]))
    figures["shift_mv"] = abs(figures[f"shift_{worst}_mv"])
    figures["worst"] = worst
    return figures


def exp_kick(folder):
    figures = kick_figures(folder)
    print(f"largest shift with VMID fed through {figures['worst']}Ohm")
    for name, value in figures.items():
        if name != "worst":
            show(name, value)


# ---- command -----------------------------------------------------------

BENCHES = {"offset": offset, "exp_delay": exp_delay, "exp_offset": exp_offset, "exp_kick": exp_kick}


def main():
    parser = argparse.ArgumentParser(description="Figures of the comparator benches from their data")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", ""))
    arguments = parser.parse_args()
    if not arguments.folder:
        print("comparator figures: FAIL no run folder given and SIGNOFF_DIR is not set")
        return 1
    try:
        BENCHES[arguments.bench](pathlib.Path(arguments.folder))
    except Failure as failure:
        print(f"comparator figures: FAIL {arguments.bench}: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
