#!/usr/bin/env python3
# ----------------------------------------------------------------------
# transfer.py   Dual-slope transfer of the slice, one frame a current
# ----------------------------------------------------------------------

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import inl                                         # noqa: E402
import run_guard                                   # noqa: E402
import spice_run                                   # noqa: E402
from bdi_figures import Failure, amperes, read_table, show   # noqa: E402

DECK = ROOT / "build" / "benches" / "transfer.spice"
JOBS = 1

# ---- frame -------------------------------------------------------------
RESET_END  = 2e-6
BEGIN      = 3e-6
MANT_DELAY = 1e-6
STROBES    = 12
STEP       = 1e-6
WINDOW     = 0.8e-6
FINE       = 4e-9
TAIL       = 2e-6
EDGE_TIME  = 0.1e-9
STROBE_ON  = 20e-9

# ---- calibration -------------------------------------------------------
# A known current integrated for a known time gives the node's capacitance,
# and the discharge that follows gives the discharge current, the trip
# level and the stop delay, before any current is placed.
CAL_CURRENT  = 1.5e-6
CAL_EXPONENT = 5
CAL_FIRST    = 0.4e-6
CAL_SECOND   = 1.4e-6
DIS_FIRST    = 3e-6
DIS_SECOND   = 23e-6
CAL_STOP     = 70e-6
CAL_GATE     = 1.2

# ---- sweep -------------------------------------------------------------
SWEPT  = (0, 1, 10)
POINTS = 9
EDGE   = 0.02

COLUMNS = ["i_run", "v_det", "t_begin", "t_int", "t_rise", "t_fall", "v_start", "v_end", "v_top", "v_trip",
           "v_cal1", "v_cal2", "t_cal1", "t_cal2", "v_dis1", "v_dis2", "t_dis1", "t_dis2"]


def strobe(exponent):
    return BEGIN + inl.period(exponent)


# ---- deck --------------------------------------------------------------

def template(text):
    """The bench's netlist less its title, xschem's copies of the cells
    and .end, with its .param defaults by name. Continuation lines are
    joined, and the strobe source is left for each frame to write."""
    lines = re.sub(r"\n\+", " ", text).splitlines()[1:]
    kept = []
    for line in lines:
        if line.strip().lower().startswith(".subckt"):
            break
        if line.strip().lower() != ".end":
            kept.append(line)
    strobes = [number for number, line in enumerate(kept) if line.split()[:1] == ["Vclk"]]
    if len(strobes) != 1:
        raise Failure(f"the bench holds {len(strobes)} strobe sources Vclk, not one")
    defaults = {}
    for number, line in enumerate(kept):
        match = re.match(r"^\.param\s+(\w+)\s*=", line.strip())
        if match:
            if match[1] in defaults:
                raise Failure(f"the bench sets .param {match[1]} twice")
            defaults[match[1]] = number
    if "GATE_NODE" not in text or not defaults:
        raise Failure("the bench's netlist is not the transfer deck: no GATE_NODE or no .param line")
    defaults["Vclk"] = strobes[0]
    return kept, defaults


def strobe_source(exponent):
    """CLK_EXP with the strobes of the exponent and its two neighbours. Each
    strobe costs about 230 time points. The earlier ones find VINT at least
    one exponent below VMID and leave no charge on it, and the later ones
    find INT low."""
    first, last = max(exponent - 1, 0), min(exponent + 1, STROBES - 1)
    points = ["0 0"]
    for exponent in range(first, last + 1):
        edge = f"{{tb + {inl.period(exponent):.12g}}}"
        points.append(f"{edge} 0 {{tb + {inl.period(exponent) + EDGE_TIME:.12g}}} {{vdd}} "
                      f"{{tb + {inl.period(exponent) + STROBE_ON:.12g}}} {{vdd}} "
                      f"{{tb + {inl.period(exponent) + STROBE_ON + EDGE_TIME:.12g}}} 0")
    return f"Vclk CLK_EXP VSS pwl({' '.join(points)})"


def gate_node(netlist):
    """The common-gate gate's name in the cells: one net of the extracted
    slice, or the pixel's CG inside the schematic's hierarchy."""
    if re.search(r"(?im)^\.subckt\s+pixel\s", netlist):
        return "xpix.cg"
    if re.search(r"(?i)(?<![\w.])xpix_cg(?![\w.])", netlist):
        return "xpix_cg"
    raise Failure("the slice's netlist holds neither the net xpix_cg nor a pixel with CG")


def deck(lines, defaults, header, netlist, node, values, exponent, start=None):
    """The run's deck, with its parameters, strobes and, where given, node
    values of every other node from the table."""
    missing = [name for name in values if name not in defaults]
    if missing:
        raise Failure(f"the bench has no .param {', '.join(missing)}")
    body = list(lines)
    for name, value in values.items():
        body[defaults[name]] = f".param {name} = {value:.9g}"
    body[defaults["Vclk"]] = strobe_source(exponent)
    body = [line.replace("GATE_NODE", node) for line in body]
    if start:
        named = {"iin", f"xdut.{node}"}
        body.append(".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in start.items()
                                            if name not in named))
    return ["* transfer run", f".include {header}", f".include {netlist}"] + body


def frame_values(current, exponent, gate, trip=None):
    """Parameters of a frame whose integration stops at the exponent's
    strobe, with the fine window round the expected trip when given, and
    the gate table asked for where it is not."""
    mant = strobe(exponent) + MANT_DELAY
    values = {"irun": current, "treset": RESET_END, "tb": BEGIN, "tmant": mant, "tstep": STEP,
              "tcal1": BEGIN + CAL_FIRST, "tcal2": BEGIN + CAL_SECOND,
              "tdis1": mant + DIS_FIRST, "tdis2": mant + DIS_SECOND, "gate": gate,
              "table": 1 if trip is None else 0}
    if trip is None:
        values.update({"twin": mant, "nfine": 1, "tstop": CAL_STOP + mant})
    else:
        values.update({"twin": trip - WINDOW / 2, "nfine": round(WINDOW / FINE),
                       "tstop": trip + WINDOW / 2 + TAIL})
    return values


def simulate(lines, folder):
    spice_run.simulate(lines, folder, "run", fallback=True)
    rows = read_table(pathlib.Path(folder) / "transfer_run.dat", COLUMNS)
    if len(rows) != 1:
        raise Failure(f"{folder} holds {len(rows)} rows of frame data, not one")
    return rows[0]


# The kit's PSP model can return a NaN on a long step into a fast edge,
# which stops a frame with a time step too small now and then. Such a frame
# is run once more with a transient tolerance of 1, the remedy of the
# comparators' offset bench, and a second stop fails the bench.
def simulate_again(lines, folder, name, again):
    try:
        return simulate(lines, pathlib.Path(folder) / name)
    except spice_run.Failure as failure:
        try:
            log = (pathlib.Path(folder) / name / "run.log").read_text()
        except OSError:
            log = ""
        if "timestep too small" not in (str(failure) + log).lower():
            raise
    again.append(name)
    return simulate(lines + [".option trtol=1"], pathlib.Path(folder) / f"{name}_again")


# ---- calibration and placing -------------------------------------------

def node_table(folder):
    """Every node of the calibration run's two DC sweeps of the detector
    current, as (currents, names, rows) in rising current. Device
    internals and branch currents are left out."""
    currents, rows, names = [], [], None
    for name in ("transfer_nodes_low.dat", "transfer_nodes_high.dat"):
        path = pathlib.Path(folder) / name
        try:
            header = path.read_text().split("\n", 1)[0].split()
        except OSError:
            raise Failure(f"data missing: {path}") from None
        if len(header) < 2 or header[0] != "i-sweep":
            raise Failure(f"{path} does not begin with the swept current i-sweep")
        kept = [word for word in header[1:] if "#" not in word and not word.startswith("n.")]
        if names is None:
            names = kept
        elif kept != names:
            raise Failure(f"{path} holds other nodes than the first sweep")
        for row in read_table(path, header):
            currents.append(row["i-sweep"])
            rows.append([row[word] for word in names])
    if len(currents) < 2 or any(later <= earlier for earlier, later in zip(currents, currents[1:])):
        raise Failure("the node table's currents do not rise from row to row")
    return currents, names, rows


def nodes_at(table, current):
    """Every node at a current, interpolated in the logarithm of current."""
    currents, names, rows = table
    for index in range(len(currents) - 1):
        low, high = currents[index], currents[index + 1]
        if low <= current <= high:
            share = math.log(current / low) / math.log(high / low)
            return {name: below + share * (above - below)
                    for name, below, above in zip(names, rows[index], rows[index + 1])}
    raise Failure(f"{amperes(current)} lies outside the node table, "
                  f"{amperes(currents[0])} to {amperes(currents[-1])}")


def calibration(row, levels):
    """Capacitance, discharge slope, trip level and stop delay of the node
    from the calibration frame."""
    rise = row["v_cal2"] - row["v_cal1"]
    fall = row["v_dis1"] - row["v_dis2"]
    if rise <= 0 or fall <= 0:
        raise Failure("the calibration frame's node does not rise while integrating "
                      "and fall while discharging")
    capacitance = row["i_run"] * (row["t_cal2"] - row["t_cal1"]) / rise
    slope = fall / (row["t_dis2"] - row["t_dis1"])
    delay = row["t_int"] - strobe(CAL_EXPONENT)
    lag = row["t_begin"] - BEGIN
    if not 0 < delay < inl.period(0) or not 0 < lag < inl.period(0):
        raise Failure(f"INT rose {lag * 1e9:.2f} ns after BEGIN_EXP and fell {delay * 1e9:.2f} ns "
                      f"after the strobe of k = {CAL_EXPONENT} in the calibration frame")
    # The node's level where INT rises, from the line through the two
    # readings, takes in the charge shared when the shutter opens.
    start = row["v_cal1"] - rise * (row["t_cal1"] - row["t_begin"]) / (row["t_cal2"] - row["t_cal1"])
    # The discharge source takes a while to reach its current after DIS
    # rises, which lengthens every discharge by about the same time.
    offset = row["t_fall"] - row["t_rise"] - (row["v_top"] - row["v_trip"]) / slope
    return {"capacitance": capacitance, "slope": slope, "current": capacitance * slope,
            "trip": row["v_trip"], "delay": delay, "lag": lag, "start": start, "offset": offset,
            "period": (levels["vmid"] - levels["vlow"]) / slope / inl.COUNT_LOW}


def placed(calibrated, levels):
    """(current, exponent) of every frame: nine that reach V_mid + EDGE of
    the swing to V_high - EDGE at the exponent's strobe, k = 0 ending at
    the largest current, then the least current."""
    capacitance = calibrated["capacitance"]
    swing = levels["vhigh"] - levels["vlow"]
    least = inl.CURRENT_LEAST
    for exponent in range(STROBES):
        reached = calibrated["start"] + least * (inl.period(exponent) - calibrated["lag"]) / capacitance
        if reached > levels["vmid"]:
            last = (least, exponent)
            break
    else:
        raise Failure(f"{amperes(least)} does not pass V_mid by the last strobe")
    points = []
    for exponent in SWEPT:
        time = inl.period(exponent) - calibrated["lag"]
        least = capacitance * (levels["vmid"] + EDGE * swing - calibrated["start"]) / time
        most = min(capacitance * (levels["vhigh"] - EDGE * swing - calibrated["start"]) / time,
                   inl.CURRENT_MOST)
        if most <= least:
            raise Failure(f"exponent {exponent} has no currents between its edges")
        points += [(least + (most - least) * step / (POINTS - 1), exponent) for step in range(POINTS)]
    points.append(last)
    return points


def reach(exponent, calibrated, levels):
    """Least and greatest current inside 25 nA to 50 uA that the exponent
    can stop: from the one at V_mid at its strobe to the lesser of 50 uA
    and the one at V_high."""
    time = inl.period(exponent) - calibrated["lag"]
    capacitance = calibrated["capacitance"]
    least = max(capacitance * (levels["vmid"] - calibrated["start"]) / time, inl.CURRENT_LEAST)
    most = min(capacitance * (levels["vhigh"] - calibrated["start"]) / time, inl.CURRENT_MOST)
    return least, most


def expected_trip(current, exponent, calibrated):
    time = inl.period(exponent) - calibrated["lag"] + calibrated["delay"]
    top = calibrated["start"] + current * time / calibrated["capacitance"]
    return (strobe(exponent) + MANT_DELAY + calibrated["offset"]
            + (top - calibrated["trip"]) / calibrated["slope"])


# ---- readings ----------------------------------------------------------

def exponent_read(row):
    """The strobe that INT fell after, as an exponent."""
    passed = [exponent for exponent in range(STROBES) if strobe(exponent) <= row["t_int"]]
    if not passed:
        raise Failure(f"INT fell at {row['t_int'] * 1e6:.4f} us, before the first strobe")
    return max(passed)


def reading(row, exponent, calibrated):
    read = exponent_read(row)
    if read != exponent:
        raise Failure(f"{amperes(row['i_run'])} placed in k = {exponent} stopped at k = {read}")
    if not row["t_fall"] > row["t_rise"] > row["t_int"]:
        raise Failure(f"{amperes(row['i_run'])}: the discharge does not follow the integration")
    return {"current": row["i_run"], "exponent": read,
            "mantissa": (row["t_fall"] - row["t_rise"]) / calibrated["period"],
            "vin_end": row["v_end"], "vin_start": row["v_start"], "v_det": row["v_det"],
            "top": row["v_top"]}


def figures(readings, calibrated, levels):
    """INL of each swept exponent, their worst, the input node's movement
    and the count range."""
    run_guard.check(readings[0]["v_det"],
                    [(amperes(item["current"]), item["vin_start"]) for item in readings])
    swing = levels["vhigh"] - levels["vlow"]
    result = {"inl": {}, "refused": {}}
    for exponent in SWEPT:
        chosen = [item for item in readings if item["exponent"] == exponent]
        currents = [item["current"] for item in chosen]
        counts = [item["mantissa"] for item in chosen]
        span = inl.reachable_span(exponent, calibrated["capacitance"], swing)
        try:
            result["inl"][exponent] = inl.bend(exponent, currents, counts, counts, span,
                                               reach(exponent, calibrated, levels))
        except inl.Failure as failure:
            result["refused"][exponent] = str(failure)
    # The worst is given only where every swept exponent passed its rules.
    if not result["refused"]:
        result["inl_lsb"] = max(result["inl"].values())
    ends = [item["vin_end"] for item in readings]
    result["vin_move_mv"] = (max(ends) - min(ends)) * 1e3
    counts = [item["mantissa"] for item in readings]
    result["count_least"], result["count_most"] = min(counts), max(counts)
    return result


# ---- command -----------------------------------------------------------

def levels_of(params_path):
    text = spice_run.read(params_path, "parameters")
    found = {}
    for name in ("vlow", "vmid", "vhigh"):
        match = re.search(rf"(?m)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
        if not match:
            raise Failure(f"{params_path} has no plain .param {name}")
        found[name] = float(match[1])
    return found


def run(folder, header, netlist_path, deck_path, jobs):
    folder = pathlib.Path(folder)
    lines, defaults = template(spice_run.read(deck_path, "transfer deck"))
    node = gate_node(spice_run.read(netlist_path, "netlist"))
    levels = levels_of(ROOT / "benches" / "params.spice")

    again = []

    def frame(name, current, exponent, trip=None, table=None):
        start = nodes_at(table, current) if table else None
        gate = start[f"xdut.{node}"] if start else CAL_GATE
        lines_of_run = deck(lines, defaults, header, netlist_path, node,
                            frame_values(current, exponent, gate, trip), exponent, start)
        return simulate_again(lines_of_run, folder, name, again)

    calibrated = calibration(frame("calibration", CAL_CURRENT, CAL_EXPONENT), levels)
    table = node_table(folder / "calibration")
    if f"xdut.{node}" not in table[1]:
        raise Failure(f"the node table has no gate xdut.{node}")
    points = placed(calibrated, levels)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(frame, f"current_{index:02d}", current, exponent,
                               expected_trip(current, exponent, calibrated), table)
                   for index, (current, exponent) in enumerate(points)]
        rows = [future.result() for future in futures]
    readings = [reading(row, exponent, calibrated) for row, (_, exponent) in zip(rows, points)]
    result = figures(readings, calibrated, levels)
    result["again"] = sorted(again)
    return calibrated, readings, result


def write_readings(folder, readings):
    """Every frame's reading, for the datasheet's plot."""
    lines = ["current exponent mantissa vin_end"]
    lines += [f"{item['current']:.9e} {item['exponent']:d} {item['mantissa']:.6f} {item['vin_end']:.9f}"
              for item in readings]
    (pathlib.Path(folder) / "transfer_readings.dat").write_text("\n".join(lines) + "\n")


def report(calibrated, readings, result):
    print(f"node {calibrated['capacitance'] * 1e12:.4f} pF, discharge {calibrated['current'] * 1e9:.3f} nA, "
          f"trip {calibrated['trip']:.5f} V, stop delay {calibrated['delay'] * 1e9:.3f} ns, "
          f"counter period {calibrated['period'] * 1e9:.3f} ns")
    for item in readings:
        print(f"{amperes(item['current']):>10}  k = {item['exponent']:2d}  "
              f"mantissa {item['mantissa']:8.3f}  input node {item['vin_end']:.6f} V")
    show("c_node_pf", calibrated["capacitance"] * 1e12)
    show("i_dis_na", calibrated["current"] * 1e9)
    show("period_ns", calibrated["period"] * 1e9)
    for exponent, value in result["inl"].items():
        show(f"inl_k{exponent}_lsb", value)
    for exponent, reason in result["refused"].items():
        print(f"no INL for k = {exponent}: {reason}")
    if result.get("again"):
        print(f"run again with trtol=1 after a time step too small: {', '.join(result['again'])}")
    for name in ("count_least", "count_most", "vin_move_mv", "inl_lsb"):
        if name in result:
            show(name, result[name])


def main():
    parser = argparse.ArgumentParser(description="Dual-slope transfer of the slice")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", ""))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER", ""))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", ""))
    parser.add_argument("--deck", default=str(DECK))
    parser.add_argument("--jobs", default=os.environ.get("JOBS", str(JOBS)))
    arguments = parser.parse_args()
    try:
        if not (arguments.folder and arguments.header and arguments.netlist):
            raise Failure("no run folder, header or netlist given, and SIGNOFF_DIR, "
                          "SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
        if not re.fullmatch(r"[1-9][0-9]*", arguments.jobs):
            raise Failure(f"JOBS is {arguments.jobs!r}, not a whole number of runs")
        found = run(arguments.folder, arguments.header, arguments.netlist, arguments.deck,
                    int(arguments.jobs))
    except (Failure, spice_run.Failure, inl.Failure, run_guard.Refused) as failure:
        print(f"transfer: FAIL {failure}")
        return 1
    write_readings(arguments.folder, found[1])
    report(*found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
