#!/usr/bin/env python3
# ----------------------------------------------------------------------
# bdi_figures.py   Figures of the BDI benches from their data
# ----------------------------------------------------------------------

import argparse
import cmath
import math
import os
import pathlib
import sys

import inl
import run_guard

# ---- bdi_dc ------------------------------------------------------------
LEVELS = 3

# ---- bdi_int -----------------------------------------------------------
BENT_EXPONENTS = (0, 1)
SMALLEST       = 25e-9

# ---- bdi_startup -------------------------------------------------------
# IIN is settled once it stays within SETTLE_BAND of its value at the end
# of the run. That value counts only if IIN moves by at most STILL_BAND
# over the last STILL_STRETCH of the run.
SETTLE_BAND    = 1e-3
STILL_BAND     = 0.1e-3
STILL_STRETCH  = 100e-6


class Failure(Exception):
    pass


# ---- data files --------------------------------------------------------

def read_table(path, names):
    """Rows of a wrdata file with its vector names, each row a dict by name.
    A name that heads two neighbouring columns is one complex vector."""
    path = pathlib.Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError:
        raise Failure(f"data missing: {path}") from None
    if not lines:
        raise Failure(f"{path} is empty")
    header, columns = lines[0], []
    index = 0
    while index < len(header):
        name = header[index]
        if name in names and index + 1 < len(header) and header[index + 1] == name:
            columns.append((name, 2))
            index += 2
        else:
            columns.append((name, 1))
            index += 1
    if missing := [name for name in names if name not in dict(columns)]:
        raise Failure(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise Failure(f"{path} line {number} has {len(words)} fields, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise Failure(f"{path} line {number} holds a field that is not a number") from None
        if not all(map(math.isfinite, values)):
            raise Failure(f"{path} line {number} holds a value that is not finite")
        row, position = {}, 0
        for name, width in columns:
            row[name] = values[position] if width == 1 else complex(values[position], values[position + 1])
            position += width
        rows.append(row)
    if not rows:
        raise Failure(f"{path} holds no data")
    return rows


def show(name, value):
    print(f"{name} = {value:.6g}")


def amperes(value):
    for scale, unit in ((1e-9, "nA"), (1e-6, "uA")):
        if abs(value) < scale * 1000:
            return f"{value / scale:.4g} {unit}"
    return f"{value:.4g} A"


# ---- loop gain ---------------------------------------------------------

def tian(va, vg, ip):
    """Loop gain from the voltage run (va, vg) and the current run (ip)."""
    if vg == 0 or ip == 0:
        raise Failure("a probe reading is exactly zero, so the probe is not in the loop")
    voltage = -va / vg
    current = (1 - ip) / ip
    if voltage + current + 2 == 0:
        raise Failure("the two probe runs cancel, so the loop gain is undefined")
    return (voltage * current - 1) / (voltage + current + 2)


def phase_margin(frequencies, gains):
    """(margin in degrees, frequency) at the crossing of |T| = 1 with the
    least margin. The phase is unwrapped from the lowest frequency."""
    if len(frequencies) < 2 or len(frequencies) != len(gains):
        raise Failure("a loop gain needs two or more frequencies with a value each")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise Failure("the frequencies do not rise from above zero")
    if any(gain == 0 for gain in gains):
        raise Failure("the loop gain is exactly zero at some frequency")
    decibels = [20 * math.log10(abs(gain)) for gain in gains]
    if decibels[0] <= 0:
        raise Failure(f"the loop gain is {decibels[0]:.1f} dB at {frequencies[0]:g} Hz, not above 0 dB")
    phases = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        phases.append(phases[-1] + (step + 180) % 360 - 180)
    if abs(phases[0]) >= 90:
        raise Failure(f"the loop gain has a phase of {phases[0]:.1f} deg at {frequencies[0]:g} Hz, "
                      "so the loop does not feed back negatively there")
    crossings = []
    for index in range(len(gains) - 1):
        first, second = decibels[index], decibels[index + 1]
        if (first >= 0) != (second >= 0):
            share = first / (first - second)
            low, high = math.log10(frequencies[index]), math.log10(frequencies[index + 1])
            frequency = 10 ** (low + share * (high - low))
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            crossings.append((180 + phase, frequency))
    if not crossings:
        raise Failure(f"the loop gain stays above 0 dB up to {frequencies[-1]:g} Hz")
    return min(crossings)


def loop_margins(folder):
    """(case, margin, crossing) of every case of the probe runs."""
    cases = read_table(folder / "loop_cases.dat", ["current", "capacitance"])
    found = []
    for index, case in enumerate(cases):
        rows = read_table(folder / f"loop_{index}.dat", ["frequency", "va", "vg", "ip"])
        if not all(isinstance(row[name], complex) for row in rows for name in ("va", "vg", "ip")):
            raise Failure(f"loop_{index}.dat holds real probe readings, not an AC run")
        gains = [tian(row["va"], row["vg"], row["ip"]) for row in rows]
        found.append((case, *phase_margin([row["frequency"].real for row in rows], gains)))
    return found


def loop(folder):
    for index, (case, margin, crossing) in enumerate(loop_margins(folder)):
        print(f"case {index}: {amperes(case['current'])} with C_det {case['capacitance'] * 1e12:g} pF, "
              f"{margin:.2f} deg at {crossing:.4g} Hz")
        show("pm_deg", margin)
        show("ugf_hz", crossing)


# ---- static input node and gain ------------------------------------------

def dc_figures(folder):
    """Figures of the sweep, with the rows of the least gain and of the
    least and greatest gate voltage."""
    rows = read_table(folder / "dc.dat", ["level", "current", "vin", "gate", "gain"])
    levels = sorted({row["level"] for row in rows})
    if len(levels) != LEVELS:
        raise Failure(f"dc.dat holds {len(levels)} levels of VINT, not {LEVELS}")
    for level in levels:
        currents = [row["current"] for row in rows if row["level"] == level]
        if len(currents) < 2 or not math.isclose(min(currents), inl.CURRENT_LEAST, rel_tol=1e-3) \
                or not math.isclose(max(currents), inl.CURRENT_MOST, rel_tol=1e-3):
            raise Failure(f"with VINT at {level:g} V the currents do not run from "
                          f"{amperes(inl.CURRENT_LEAST)} to {amperes(inl.CURRENT_MOST)}")
    if any(row["gain"] <= 0 for row in rows):
        raise Failure("dc.dat holds a gain that is not positive")
    inputs = [row["vin"] for row in rows]
    least = min(rows, key=lambda row: row["gain"])
    low = min(rows, key=lambda row: row["gate"])
    high = max(rows, key=lambda row: row["gate"])
    return {
        "vin_static_mv": (max(inputs) - min(inputs)) * 1e3,
        "gain_db":       20 * math.log10(least["gain"]),
        "gate_low_v":    low["gate"],
        "gate_high_v":   high["gate"],
        "least_gain":    least,
        "gate_low":      low,
        "gate_high":     high,
    }


def dc(folder):
    figures = dc_figures(folder)
    least = figures["least_gain"]
    print(f"least gain at {amperes(least['current'])} with VINT at {least['level']:g} V "
          f"and the gate at {least['gate']:.4f} V")
    for name in ("vin_static_mv", "gain_db", "gate_low_v", "gate_high_v"):
        show(name, figures[name])


# ---- integration -------------------------------------------------------

def int_figures(folder):
    """Figures of the integration runs, with the bend of each exponent and
    the run guard's finding."""
    start = run_guard.guard(folder / "int_setup.dat", folder / "int.dat")
    setup = read_table(folder / "int_setup.dat", ["c_int", "c_det", "v_sw"])
    if len(setup) != 1:
        raise Failure(f"int_setup.dat holds {len(setup)} rows, not one")
    capacitance, detector, swing = (setup[0][name] for name in ("c_int", "c_det", "v_sw"))
    if min(capacitance, detector, swing) <= 0:
        raise Failure("int_setup.dat holds a capacitance or swing that is not positive")
    rows = read_table(folder / "int.dat", ["exponent", "current", "vin_start", "vin_end"])
    if not any(math.isclose(row["current"], SMALLEST, rel_tol=1e-3) for row in rows):
        raise Failure(f"int.dat holds no run at {amperes(SMALLEST)}")

    # charge left on C_det, in LSB of the mantissa on the capacitor
    lsb = capacitance * swing / 2 / inl.COUNT_LOW
    charges = [detector * (row["vin_end"] - row["vin_start"]) / lsb for row in rows]

    bends = {}
    for exponent in BENT_EXPONENTS:
        chosen = [(row["current"], charge) for row, charge in zip(rows, charges) if row["exponent"] == exponent]
        currents = [current for current, _ in chosen]
        codes = [inl.code(current, exponent, capacitance, swing) for current in currents]
        span = inl.reachable_span(exponent, capacitance, swing)
        bends[exponent] = (inl.bend(exponent, currents, [charge for _, charge in chosen], codes, span),
                           len(chosen), min(codes), max(codes), span)

    ends = [row["vin_end"] for row in rows]
    return {
        "vin_move_mv":   (max(ends) - min(ends)) * 1e3,
        "inj_lsb":       max(bend for bend, *_ in bends.values()),
        "inj_total_lsb": max(map(abs, charges)),
        "bends":         bends,
        "start":         start,
    }


def integration(folder):
    figures = int_figures(folder)
    print(f"start: {run_guard.describe(*figures['start'])}")
    for exponent, (bend, count, low, high, span) in figures["bends"].items():
        print(f"exponent {exponent}: {count} points, counts {low:.1f} to {high:.1f} "
              f"of {span[0]:.1f} to {span[1]:.1f}, bend {bend:.4f} LSB")
    for name in ("vin_move_mv", "inj_lsb", "inj_total_lsb"):
        show(name, figures[name])


# ---- kick --------------------------------------------------------------

def kick(folder):
    found = run_guard.guard(folder / "kick_setup.dat", folder / "kick.dat")
    print(f"start: {run_guard.describe(*found)}")


# ---- start-up ----------------------------------------------------------

def settling(times, inputs, ramp_end):
    """(time after ramp_end at which IIN enters SETTLE_BAND for good,
    settled IIN, movement over the last STILL_STRETCH)."""
    if len(times) < 2 or len(times) != len(inputs):
        raise Failure("a start-up run needs two or more times with a value each")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise Failure("the times of a start-up run do not rise")
    if times[-1] - STILL_STRETCH < ramp_end:
        raise Failure(f"the run ends at {times[-1] * 1e6:.6g} us, less than "
                      f"{STILL_STRETCH * 1e6:g} us after the ramp ends at {ramp_end * 1e6:.6g} us")

    settled = inputs[-1]
    still = [value for time, value in zip(times, inputs) if time >= times[-1] - STILL_STRETCH]
    movement = max(still) - min(still)
    if movement > STILL_BAND:
        raise Failure(f"IIN still moves by {movement * 1e3:.4f} mV over the last {STILL_STRETCH * 1e6:g} us, "
                      f"more than {STILL_BAND * 1e3:g} mV, so it has not settled")

    outside = [index for index, value in enumerate(inputs) if abs(value - settled) > SETTLE_BAND]
    if not outside:
        return 0.0, settled, movement
    index = outside[-1]
    first, second = inputs[index], inputs[index + 1]
    edge = settled + math.copysign(SETTLE_BAND, first - settled)
    share = (first - edge) / (first - second)
    entry = times[index] + share * (times[index + 1] - times[index])
    return max(0.0, entry - ramp_end), settled, movement


def value_at(times, values, moment):
    """Linear reading of a waveform at a moment inside its times."""
    index = next(number for number, time in enumerate(times) if time >= moment)
    if index == 0:
        return values[0]
    share = (moment - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def startup_figures(folder):
    """(case, start-up time, settled IIN, gate at the end of the ramp,
    settled gate) for each current."""
    cases = read_table(folder / "startup_cases.dat", ["current", "ramp_end"])
    ramp_end = cases[0]["ramp_end"]
    if ramp_end <= 0 or any(case["ramp_end"] != ramp_end for case in cases):
        raise Failure("startup_cases.dat holds a ramp end that is not one positive time")
    for current in (inl.CURRENT_LEAST, inl.CURRENT_MOST):
        if not any(math.isclose(case["current"], current, rel_tol=1e-3) for case in cases):
            raise Failure(f"startup_cases.dat holds no run at {amperes(current)}")
    found = []
    for index, case in enumerate(cases):
        rows = read_table(folder / f"startup_{index}.dat", ["time", "v(iin)", "v(g)"])
        times = [row["time"] for row in rows]
        try:
            time, settled, movement = settling(times, [row["v(iin)"] for row in rows], ramp_end)
        except Failure as failure:
            raise Failure(f"the run at {amperes(case['current'])}: {failure}") from None
        gates = [row["v(g)"] for row in rows]
        found.append((case, time, settled, movement, value_at(times, gates, ramp_end), gates[-1]))
    return found


def startup(folder):
    found = startup_figures(folder)
    for case, time, settled, movement, gate_start, gate_end in found:
        print(f"{amperes(case['current'])}: IIN settles at {settled:.6f} V, moving {movement * 1e3:.4f} mV "
              f"over the last {STILL_STRETCH * 1e6:g} us, within {SETTLE_BAND * 1e3:g} mV "
              f"{time * 1e6:.2f} us after the ramp; gate {gate_start:.4f} V at the end of the ramp "
              f"and {gate_end:.4f} V settled")
    for case, time, *_ in found:
        show(f"startup_{amperes(case['current']).replace(' ', '').lower()}_us", time * 1e6)
    show("startup_us", max(time for _, time, *_ in found) * 1e6)


# ---- command -----------------------------------------------------------

BENCHES = {"bdi_loop": loop, "bdi_dc": dc, "bdi_int": integration, "bdi_kick": kick, "bdi_startup": startup}


def main():
    parser = argparse.ArgumentParser(description="Figures of the BDI benches from their data")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", ""))
    arguments = parser.parse_args()
    if not arguments.folder:
        print("bdi figures: FAIL no run folder given and SIGNOFF_DIR is not set")
        return 1
    try:
        BENCHES[arguments.bench](pathlib.Path(arguments.folder))
    except (Failure, inl.Failure, run_guard.Refused) as failure:
        print(f"bdi figures: FAIL {arguments.bench}: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
