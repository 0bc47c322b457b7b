# ----------------------------------------------------------------------
# test_comparator_figures.py   Comparator bench figures on hand cases
# ----------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "comparator_figures.py"
CASES = ROOT / "tests" / "cases" / "comparators"

sys.path.insert(0, str(ROOT / "benches"))

import comparator_figures  # noqa: E402
from bdi_figures import Failure  # noqa: E402


def run(bench, case):
    result = subprocess.run(["python3", str(SCRIPT), bench, str(CASES / case)],
                            capture_output=True, text=True)
    return result.returncode, result.stdout


def printed(output, name):
    lines = [line for line in output.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1, output
    return float(lines[0].split("=")[1])


# ---- bisection ---------------------------------------------------------
# The cases bisect 470 to 530 mV around a trip point of 495.8 mV, the lower
# end tripped, as the exponent comparator's search runs.

def bisect(case):
    rows = comparator_figures.search_rows(CASES / case / "search.dat", "tripped")
    return comparator_figures.bisection(rows, hit_at_low=True)


def test_bisection_against_hand():
    low, high = bisect("bisection_good")
    # 13 trials leave 60 mV / 2^11 = 29.3 uV around 495.8 mV
    assert high - low == pytest.approx(29.3e-6, abs=0.05e-6)
    assert (low + high) / 2 == pytest.approx(0.4958, abs=15e-6)


def test_bisection_trials_in_either_order():
    assert bisect("bisection_reordered") == bisect("bisection_good")


@pytest.mark.parametrize("case, passes", [
    ("bisection_width_49p8", True),
    ("bisection_width_50p2", False),
    ("bisection_coarse", False),
    ("bisection_trials_24", True),
    ("bisection_trials_25", False),
])
def test_bisection_limits(case, passes):
    if passes:
        bisect(case)
    else:
        with pytest.raises(Failure, match="wider than|more than 24"):
            bisect(case)


@pytest.mark.parametrize("case, reason", [
    ("bisection_low_end_open", "outside the bracket"),
    ("bisection_high_end_tripped", "outside the bracket"),
    ("bisection_not_monotonic", "not monotonic"),
    ("bisection_half_outcome", "neither 0 nor 1"),
    ("bisection_garbled", "not a number"),
])
def test_bisection_refuses(case, reason):
    with pytest.raises(Failure, match=reason):
        bisect(case)


# ---- offset ------------------------------------------------------------
# The ramps are written here as the bench writes them: 700 mV until 2 us,
# then falling at 15.625 mV/us past VLOW at 500 mV in 5 ns steps, with DIS
# at 2.25 V until the trip and 0 V after it. Two time points a gap apart
# stand around the trip, so the bracket is the gap times the slope.

SLOPE = 15625.0
START = 2e-6
TOP   = 0.7


def ramp_at(time):
    return TOP if time <= START else TOP - SLOPE * (time - START)


def write_offset(folder, trip=0.4958, gap=1e-9, sweep=0, dc=None, dis=None, times=None,
                 setup=None):
    folder.mkdir(parents=True, exist_ok=True)
    values = setup or ["0", "0.5", str(SLOPE), "2.25", "0.03", str(TOP), str(START), str(sweep)]
    (folder / "offset_setup.dat").write_text(
        " item v_low slope v_dd window top start_time sweep\n " + " ".join(values) + "\n")
    trip_time = START + (TOP - trip) / SLOPE
    if times is None:
        grid = [index * 5e-9 for index in range(int((START + 0.26 / SLOPE) / 5e-9))]
        times = sorted([time for time in grid if abs(time - trip_time) > gap]
                       + [trip_time - gap / 2, trip_time + gap / 2])
    dis = dis or (lambda time: 0.0 if time > trip_time else 2.25)
    lines = [" time ramp dis_v"]
    lines += [f" {time:.12e} {ramp_at(time):.12e} {dis(time):.12e}" for time in times]
    (folder / "offset_ramp.dat").write_text("\n".join(lines) + "\n")
    if dc:
        shutil.copy(CASES / dc / "offset_dc.dat", folder / "offset_dc.dat")
    return folder


def run_folder(bench, folder):
    result = subprocess.run(["python3", str(SCRIPT), bench, str(folder)], capture_output=True, text=True)
    return result.returncode, result.stdout


def test_offset_against_hand(tmp_path):
    status, output = run_folder("offset", write_offset(tmp_path / "run"))
    assert status == 0, output
    # 495.8 mV - 500 mV, from the middle of a 15.6 uV bracket
    assert printed(output, "vos_mv") == pytest.approx(-4.2, abs=1e-6)
    assert "lag_mv" not in output and "dc_vos_mv" not in output


def test_offset_with_the_dc_sweep(tmp_path):
    status, output = run_folder("offset", write_offset(tmp_path / "run", sweep=1, dc="offset_dc_good"))
    assert status == 0, output
    # the DC sweep puts TRIP at half the supply at 500.1 mV
    assert printed(output, "vos_mv") == pytest.approx(-4.2, abs=1e-6)
    assert printed(output, "lag_mv") == pytest.approx(-4.3, abs=1e-6)
    assert printed(output, "dc_vos_mv") == pytest.approx(0.1, abs=1e-6)


@pytest.mark.parametrize("gap, passes", [(49.8e-6 / SLOPE, True), (50.2e-6 / SLOPE, False)])
def test_offset_bracket_width(tmp_path, gap, passes):
    status, output = run_folder("offset", write_offset(tmp_path / "run", gap=gap))
    assert (status == 0) == passes, output
    if not passes:
        assert "wider than 0.05 mV" in output, output


@pytest.mark.parametrize("trip, passes", [(0.4701, True), (0.4699, False), (0.5299, True), (0.5301, False)])
def test_offset_search_window(tmp_path, trip, passes):
    status, output = run_folder("offset", write_offset(tmp_path / "run", trip=trip))
    assert (status == 0) == passes, output
    if not passes:
        assert "outside the search window 470.000 mV to 530.000 mV" in output, output


@pytest.mark.parametrize("dis, reason", [
    (lambda time: 0.0, "already low as the ramp starts"),
    (lambda time: 2.25, "never falls"),
    (lambda time: 2.25 if time < 14e-6 or 14.2e-6 < time < 14.5e-6 else 0.0, "not monotonic"),
])
def test_offset_refuses_a_dis_wave(tmp_path, dis, reason):
    status, output = run_folder("offset", write_offset(tmp_path / "run", dis=dis))
    assert status == 1 and reason in output, output


def test_offset_refuses_a_rising_ramp(tmp_path):
    folder = write_offset(tmp_path / "run")
    lines = (folder / "offset_ramp.dat").read_text().splitlines()
    words = lines[1000].split()
    lines[1000] = f" {words[0]} {float(words[1]) + 1e-3:.12e} {words[2]}"
    (folder / "offset_ramp.dat").write_text("\n".join(lines) + "\n")
    status, output = run_folder("offset", folder)
    assert status == 1 and "ramp rises" in output, output


def test_offset_refuses_time_that_turns(tmp_path):
    times = [index * 5e-9 for index in range(3000)]
    times[1500], times[1501] = times[1501], times[1500]
    status, output = run_folder("offset", write_offset(tmp_path / "run", times=times))
    assert status == 1 and "do not increase" in output, output


@pytest.mark.parametrize("dc, reason", [
    ("offset_dc_no_crossing", "does not fall through"),
    ("offset_dc_reversed", "does not fall through"),
    ("offset_dc_twice", "3 times, not once"),
    (None, "data missing"),
])
def test_offset_refuses_a_dc_sweep(tmp_path, dc, reason):
    status, output = run_folder("offset", write_offset(tmp_path / "run", sweep=1, dc=dc))
    assert status == 1 and reason in output, output


def test_offset_refuses_a_half_sweep_flag(tmp_path):
    setup = ["0", "0.5", str(SLOPE), "2.25", "0.03", str(TOP), str(START), "0.5"]
    status, output = run_folder("offset", write_offset(tmp_path / "run", setup=setup))
    assert status == 1 and "neither with 0 nor with 1" in output, output


def test_offset_refuses_missing_and_garbled_data(tmp_path):
    folder = write_offset(tmp_path / "missing")
    (folder / "offset_ramp.dat").unlink()
    status, output = run_folder("offset", folder)
    assert status == 1 and "data missing" in output, output

    folder = write_offset(tmp_path / "garbled")
    text = (folder / "offset_ramp.dat").read_text().replace("e-06", "e-0b", 1)
    (folder / "offset_ramp.dat").write_text(text)
    status, output = run_folder("offset", folder)
    assert status == 1 and "not a number" in output, output


def test_no_folder():
    result = subprocess.run(["python3", str(SCRIPT), "offset"], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1 and "SIGNOFF_DIR is not set" in result.stdout


# ---- crossing ----------------------------------------------------------

def test_crossing_either_direction():
    inputs = [0.50, 0.51, 0.52, 0.53]
    outputs = [2.0, 1.5, 0.5, 0.0]
    # 1.0 V lies halfway from 1.5 V to 0.5 V, at 0.515 V
    assert comparator_figures.crossing(inputs, outputs, 1.0) == pytest.approx(0.515)
    assert comparator_figures.crossing(inputs[::-1], outputs[::-1], 1.0) == pytest.approx(0.515)


def test_crossing_refuses_a_sweep_that_turns():
    with pytest.raises(Failure, match="one direction"):
        comparator_figures.crossing([0.5, 0.52, 0.51], [2.0, 1.0, 0.0], 1.0)


# ---- exp_offset --------------------------------------------------------

def test_exp_offset_against_hand():
    status, output = run("exp_offset", "exp_offset_good")
    assert status == 0, output
    # 15 trials leave 60 mV / 2^13 = 7.3 uV around 1001.7 mV
    assert printed(output, "vos_mv") == pytest.approx(1.7, abs=0.008)


@pytest.mark.parametrize("case", ["exp_offset_low_end_above", "exp_offset_sense_swapped"])
def test_exp_offset_refuses(case):
    status, output = run("exp_offset", case)
    assert status == 1 and "outside the bracket" in output, output


# ---- exp_delay ---------------------------------------------------------

@pytest.mark.parametrize("case", ["delay_greatest_first", "delay_greatest_last"])
def test_delay_spread_either_order(case):
    status, output = run("exp_delay", case)
    assert status == 0, output
    # 4.62 ns - 4.47 ns
    assert printed(output, "spread_ps") == pytest.approx(150.0, abs=1e-6)
    assert printed(output, "delay_ns") == pytest.approx(4.62, abs=1e-9)


def test_delay_least_margin():
    status, output = run("exp_delay", "delay_least_margin")
    assert status == 0, output
    assert printed(output, "margin_ns") == pytest.approx(1.2, abs=1e-9)
    assert printed(output, "spread_ps") == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("case, reason", [
    ("delay_one_slope", "no run at 8.2 mV/ns"),
    ("delay_least_overdrive_20p1", "do not span 20 mV to 500 mV"),
    ("delay_most_overdrive_short", "do not span 20 mV to 500 mV"),
    ("delay_stray_slope", "neither slope"),
    ("delay_negative", "does not follow its strobe edge"),
])
def test_delay_refuses(case, reason):
    status, output = run("exp_delay", case)
    assert status == 1 and reason in output, output


# ---- exp_kick ----------------------------------------------------------
# Each search brackets its trip point to 30 uV: stiff at 999.915 mV, and
# in the cases below 2 kOhm at 1000.445 or 1001.445 mV and 32 kOhm at
# 998.815 or 1000.245 mV.

@pytest.mark.parametrize("case, worst, shift", [
    ("kick_32k_larger", "32k", 1.1),
    ("kick_2k_larger", "2k", 1.53),
])
def test_kick_shift_either_order(case, worst, shift):
    status, output = run("exp_kick", case)
    assert status == 0, output
    assert f"fed through {worst}Ohm" in output
    assert printed(output, "shift_mv") == pytest.approx(shift, abs=1e-6)
    assert printed(output, "trip_stiff_mv") == pytest.approx(-0.085, abs=1e-6)


def test_kick_edge_figures():
    status, output = run("exp_kick", "kick_32k_larger")
    assert status == 0, output
    # VINT - VMID moves from -0.1 mV before the strobe to -1.3 mV at the
    # end of the evaluate phase; VINT dips 8.0 mV and VMID 7.6 mV
    assert printed(output, "kick_2k_mv") == pytest.approx(-1.2, abs=1e-6)
    assert printed(output, "dip_vint_2k_mv") == pytest.approx(8.0, abs=1e-6)
    assert printed(output, "dip_vmid_2k_mv") == pytest.approx(7.6, abs=1e-6)
    assert printed(output, "charge_2k_fc") == pytest.approx(51.2, abs=1e-6)
    assert printed(output, "c_node_pf") == pytest.approx(6.4, abs=1e-9)


@pytest.mark.parametrize("case, reason", [
    ("kick_no_32k_search", "not 0, 1 and 2"),
    ("kick_one_edge", "through 32 kOhm, not one"),
    ("kick_edge_rises", "lies above its value before the strobe"),
    ("kick_no_edge", "data missing"),
    ("kick_garbled", "not a number"),
])
def test_kick_refuses(case, reason):
    status, output = run("exp_kick", case)
    assert status == 1 and reason in output, output
