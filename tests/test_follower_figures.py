# ----------------------------------------------------------------------
# test_follower_figures.py   Follower bench figures on hand-made data
# ----------------------------------------------------------------------

import cmath
import math
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "follower_figures.py"


def run(bench, folder, **environment):
    arguments = ["python3", str(SCRIPT), bench] + ([str(folder)] if folder else [])
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=60,
                            env=dict(os.environ, **{"SIGNOFF_DIR": "", "SIGNOFF_CLOAD": "", **environment}))
    lines = result.stdout.strip().splitlines()
    figures = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if equals:
            figures.setdefault(name, []).append(float(value))
    return result.returncode, lines, figures


def write(path, names, rows):
    """A wrdata file: a complex value takes two columns under one name."""
    header, body = [], []
    for name, value in zip(names, rows[0]):
        header += [name, name] if isinstance(value, complex) else [name]
    for row in rows:
        words = []
        for value in row:
            words += [repr(value.real), repr(value.imag)] if isinstance(value, complex) else [repr(value)]
        body.append(" ".join(words))
    path.write_text(" ".join(header) + "\n" + "\n".join(body) + "\n")


# ---- follower_dc ---------------------------------------------------------

SUPPLY = 2.5


def sweep(folder, errors=None, first=0.2, last=SUPPLY - 0.2, step=0.01, supply=SUPPLY):
    """A sweep with the given errors in volts by point index, zero elsewhere."""
    count = round((last - first) / step) + 1
    inputs = [first + index * (last - first) / (count - 1) for index in range(count)]
    errors = errors or {}
    write(folder / "follower_dc_setup.dat", ["item", "v_dd"], [[0.0, supply]])
    write(folder / "follower_dc.dat", ["vin_dc", "out_dc"],
          [[vin, vin + errors.get(index, 0.0)] for index, vin in enumerate(inputs)])
    return inputs


# Point 0 is 0.2 V and point 210 is 2.3 V. The greatest error is 4 mV,
# either at the start or at the end, with 3 mV of the other sign at the
# other end, and the whole sweep lies within 5 mV.

@pytest.mark.parametrize("errors, where", [
    ({0: -4e-3, 210: 3e-3}, 0.2),
    ({0: 3e-3, 210: -4e-3}, 2.3),
])
def test_greatest_error_in_either_order(tmp_path, errors, where):
    sweep(tmp_path, errors)
    status, lines, figures = run("follower_dc", tmp_path)
    assert status == 0, lines
    assert figures["track_err_mv"] == [pytest.approx(4.0, abs=1e-9)]
    assert figures["swing_v"] == [pytest.approx(2.1 + errors[210] - errors[0], abs=1e-9)]
    assert lines[0] == f"greatest error -4.0000 mV at an input of {where:.3f} V, supply 2.500 V"


# Errors of 6 mV at points 50 and 150 leave stretches of 50, 99 and 60
# points. The middle one runs from 0.71 V to 1.69 V of output.

@pytest.mark.parametrize("errors", [{50: 6e-3, 150: 6e-3}, {50: -6e-3, 150: -6e-3}])
def test_swing_of_the_longest_stretch(tmp_path, errors):
    sweep(tmp_path, errors)
    status, lines, figures = run("follower_dc", tmp_path)
    assert status == 0, lines
    assert figures["track_err_mv"] == [pytest.approx(6.0, abs=1e-9)]
    assert figures["swing_v"] == [pytest.approx(0.98, abs=1e-9)]


@pytest.mark.parametrize("errors, swing", [
    ({60: 6e-3}, 1.49),
    ({150: 6e-3}, 1.49),
])
def test_longer_stretch_before_or_after(tmp_path, errors, swing):
    # One break leaves 60 and 150 points, in either order.
    sweep(tmp_path, errors)
    status, lines, figures = run("follower_dc", tmp_path)
    assert status == 0, lines
    assert figures["swing_v"] == [pytest.approx(swing, abs=1e-9)]


@pytest.mark.parametrize("error, swing", [(4.999e-3, 2.1), (5.001e-3, 1.09)])
def test_swing_band_edge(tmp_path, error, swing):
    # Point 100 at 1.2 V just inside or just past 5 mV.
    sweep(tmp_path, {100: error})
    status, lines, figures = run("follower_dc", tmp_path)
    assert status == 0, lines
    assert figures["swing_v"] == [pytest.approx(swing, abs=1e-5)]


def test_no_point_within_the_band(tmp_path):
    inputs = sweep(tmp_path, {index: 0.2 for index in range(211)})
    status, lines, figures = run("follower_dc", tmp_path)
    assert status == 0 and len(inputs) == 211, lines
    assert figures["track_err_mv"] == [pytest.approx(200)]
    assert figures["swing_v"] == [0.0]


@pytest.mark.parametrize("options, passes", [
    ({"first": 0.2009, "step": 0.005}, True),
    ({"first": 0.2011, "step": 0.005}, False),
    ({"last": 2.3009, "step": 0.005}, True),
    ({"last": 2.2989, "step": 0.005}, False),
    ({"step": 0.010}, True),
    ({"step": 0.0101, "last": 2.2998}, False),
])
def test_sweep_limits(tmp_path, options, passes):
    sweep(tmp_path, **options)
    status, lines, figures = run("follower_dc", tmp_path)
    assert (status == 0) == passes, lines
    assert ("track_err_mv" in figures) == passes


def test_sweep_falling(tmp_path):
    sweep(tmp_path)
    lines = (tmp_path / "follower_dc.dat").read_text().splitlines()
    (tmp_path / "follower_dc.dat").write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    status, lines, figures = run("follower_dc", tmp_path)
    assert status == 1 and "the input does not rise" in lines[-1], lines


def test_bad_dc_data(tmp_path):
    cases = {}
    for name in ("garbled", "short_row", "no_setup", "no_sweep", "low_supply", "two_points"):
        cases[name] = tmp_path / name
        cases[name].mkdir()
        sweep(cases[name])
    text = (cases["garbled"] / "follower_dc.dat").read_text().splitlines()
    text[3] = text[3].replace(" ", " x", 1)
    (cases["garbled"] / "follower_dc.dat").write_text("\n".join(text) + "\n")
    text = (cases["short_row"] / "follower_dc.dat").read_text().splitlines()
    text[5] = text[5].split()[0]
    (cases["short_row"] / "follower_dc.dat").write_text("\n".join(text) + "\n")
    (cases["no_setup"] / "follower_dc_setup.dat").unlink()
    (cases["no_sweep"] / "follower_dc.dat").unlink()
    write(cases["low_supply"] / "follower_dc_setup.dat", ["item", "v_dd"], [[0.0, 0.4]])
    write(cases["two_points"] / "follower_dc.dat", ["vin_dc", "out_dc"], [[0.2, 0.2], [2.3, 2.3]])
    expected = {
        "garbled":    "follower_dc.dat line 4 holds a field that is not a number",
        "short_row":  "follower_dc.dat line 6 has 1 fields, not 2",
        "no_setup":   "data missing",
        "no_sweep":   "data missing",
        "low_supply": "does not hold one supply above 0.4 V",
        "two_points": "holds 2 points, fewer than 3",
    }
    for name, folder in cases.items():
        status, lines, figures = run("follower_dc", folder)
        assert status == 1 and lines[-1].startswith("follower figures: FAIL follower_dc: "), (name, lines)
        assert expected[name] in lines[-1], (name, lines)
        assert not figures, name


def test_no_run_folder():
    status, lines, figures = run("follower_dc", None)
    assert status == 1 and lines == ["follower figures: FAIL no run folder given and SIGNOFF_DIR is not set"]


# ---- follower_ac ---------------------------------------------------------
# T = A0 / ((1 + j f / 1 Hz)(1 + j f / f2)) with A0 = 14142.1 and f2 = 10 kHz
# crosses 0 dB at 10 kHz with 45.0057 degrees of margin, as in the BDI test.
# With f2 = 100 kHz the crossing lies near 14.1 kHz with 81.96 degrees.

def two_pole(frequency, second):
    return 14142.1 / ((1 + 1j * frequency) * (1 + 1j * frequency / second))


def margin_by_hand(second):
    low, high = 1.0, 1e7
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle, second)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(two_pole(low, second))), low


def loops(folder, seconds=(1e5, 1e4, 1e5), levels=(0.2, 1.25, 2.3), current=35e-6, load=20e-12):
    write(folder / "loop_levels.dat", ["point", "level"], [[float(index), level] for index, level in enumerate(levels)])
    frequencies = [10 ** (index / 40) for index in range(7 * 40 + 1)]
    for index, second in enumerate(seconds):
        rows = []
        for frequency in frequencies:
            gain = two_pole(frequency, second)
            # both probe runs reading 2T + 1 give T
            rows.append([frequency, -(2 * gain + 1), complex(1.0), 1 / (2 * gain + 2)])
        write(folder / f"loop_{index}.dat", ["frequency", "va", "vg", "ip"], rows)
    write(folder / "follower_iq.dat", ["ib", "supply_current"], [[0.9, current]])
    write(folder / "follower_load.dat", ["item", "c_load"], [[0.0, load]])


@pytest.mark.parametrize("seconds, level", [
    ((1e4, 1e5, 1e5), "0.200"),
    ((1e5, 1e5, 1e4), "2.300"),
    ((1e5, 1e4, 1e5), "1.250"),
])
def test_least_margin_in_any_order(tmp_path, seconds, level):
    loops(tmp_path, seconds)
    status, lines, figures = run("follower_ac", tmp_path)
    assert status == 0, lines
    least, crossing = margin_by_hand(1e4)
    assert least == pytest.approx(45.0057, abs=1e-3)
    assert figures["pm_deg"] == [pytest.approx(least, abs=0.01)]
    assert figures["ugf_hz"] == [pytest.approx(crossing, rel=2e-3)]
    assert figures["iq_ua"] == [pytest.approx(35.0)]
    wide = margin_by_hand(1e5)[0]
    shown = [line for line in lines if line.startswith("level ")]
    assert len(shown) == 3 and sum(f"{wide:.2f} deg" in line for line in shown) == 2, lines
    assert any(line.startswith(f"level {seconds.index(1e4)}: input {level} V, 45.01 deg") for line in shown), lines


@pytest.mark.parametrize("asked, passes", [
    ("", True),
    ("20p", True),
    ("20.00001p", True),
    ("20.00003p", False),
    ("1p", False),
])
def test_load_against_the_run(tmp_path, asked, passes):
    loops(tmp_path)
    status, lines, figures = run("follower_ac", tmp_path, SIGNOFF_CLOAD=asked)
    assert (status == 0) == passes, lines
    if not passes:
        assert "but the deck holds 20 pF" in lines[-1] and "pm_deg" not in figures, lines


def test_bad_ac_data(tmp_path):
    cases = {}
    for name in ("two_levels", "garbled", "real", "no_iq", "negative_iq", "no_load", "bad_load",
                 "sign_swapped", "no_crossing", "no_levels"):
        cases[name] = tmp_path / name
        cases[name].mkdir()
        loops(cases[name])
    loops(cases["two_levels"], seconds=(1e5, 1e4), levels=(0.2, 2.3))
    text = (cases["garbled"] / "loop_1.dat").read_text().splitlines()
    text[6] = text[6].replace(" ", " #", 1)
    (cases["garbled"] / "loop_1.dat").write_text("\n".join(text) + "\n")
    write(cases["real"] / "loop_0.dat", ["frequency", "va", "vg", "ip"], [[1.0, -3.0, 1.0, 0.25], [10.0, -3.0, 1.0, 0.25]])
    (cases["no_iq"] / "follower_iq.dat").unlink()
    loops(cases["negative_iq"], current=-35e-6)
    (cases["no_load"] / "follower_load.dat").unlink()
    loops(cases["bad_load"], load=0.0)
    rows = [[1.0, complex(2 * 100 + 1), complex(1.0), complex(1 / (2 * -100 + 2))],
            [10.0, complex(2 * 0.1 + 1), complex(1.0), complex(1 / (2 * -0.1 + 2))]]
    write(cases["sign_swapped"] / "loop_2.dat", ["frequency", "va", "vg", "ip"], rows)
    rows = [[frequency, complex(-201.0), complex(1.0), complex(1 / 202)] for frequency in (1.0, 10.0, 100.0)]
    write(cases["no_crossing"] / "loop_0.dat", ["frequency", "va", "vg", "ip"], rows)
    (cases["no_levels"] / "loop_levels.dat").unlink()
    expected = {
        "two_levels":   "holds 2 levels, not 3",
        "garbled":      "loop_1.dat line 7 holds a field that is not a number",
        "real":         "loop_0.dat holds real probe readings",
        "no_iq":        "data missing",
        "negative_iq":  "not drawn from VDD_FOL",
        "no_load":      "data missing",
        "bad_load":     "does not hold one positive load",
        "sign_swapped": "so the loop does not feed back negatively there",
        "no_crossing":  "stays above 0 dB up to 100 Hz",
        "no_levels":    "data missing",
    }
    for name, folder in cases.items():
        status, lines, figures = run("follower_ac", folder)
        assert status == 1 and lines[-1].startswith("follower figures: FAIL follower_ac: "), (name, lines)
        assert expected[name] in lines[-1], (name, lines)
        assert not figures, name


def test_garbled_load_request(tmp_path):
    loops(tmp_path)
    status, lines, figures = run("follower_ac", tmp_path, SIGNOFF_CLOAD="twenty")
    assert status == 1 and "SIGNOFF_CLOAD of 'twenty' is not a capacitance" in lines[-1], lines
