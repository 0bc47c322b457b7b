# ----------------------------------------------------------------------
# test_transfer.py   Transfer bench's placing and figures on hand cases
# ----------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "transfer"

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import inl        # noqa: E402
import run_guard  # noqa: E402
import transfer   # noqa: E402
from bdi_figures import Failure  # noqa: E402

LEVELS = {"vlow": 0.5, "vmid": 1.0, "vhigh": 1.5}

# A calibration frame at 1.5 uA on 6.9 pF: the node rises 0.21739 V in
# the 1 us between its readings, and falls 0.26 V in the 20 us of the
# discharge readings, 13 mV/us or 89.7 nA.
CALIBRATION = {
    "i_run": 1.5e-6, "v_det": 1.8, "t_begin": 3.003e-6, "t_int": 6.2065e-6,
    "t_rise": 7.2018e-6, "t_fall": 62.0e-6, "v_start": 1.8, "v_end": 1.8,
    "v_top": 1.2, "v_trip": 0.4835,
    "v_cal1": 0.59, "v_cal2": 0.59 + 1.5e-6 * 1e-6 / 6.9e-12, "t_cal1": 3.4e-6, "t_cal2": 4.4e-6,
    "v_dis1": 1.17, "v_dis2": 1.17 - 0.26, "t_dis1": 10.2e-6, "t_dis2": 30.2e-6,
}


def calibrated():
    return transfer.calibration(dict(CALIBRATION), LEVELS)


# ---- calibration ---------------------------------------------------------

def test_calibration_against_hand():
    found = calibrated()
    assert found["capacitance"] == pytest.approx(6.9e-12, rel=1e-9)
    assert found["slope"] == pytest.approx(13e3, rel=1e-9)
    assert found["current"] == pytest.approx(89.7e-9, rel=1e-9)
    assert found["delay"] == pytest.approx(6.5e-9, rel=1e-6)
    assert found["lag"] == pytest.approx(3e-9, rel=1e-6)
    # 0.59 V less 0.397 us at 0.21739 V/us
    assert found["start"] == pytest.approx(0.59 - 0.397 * 0.217391, abs=1e-6)
    # 0.5 V at 13 mV/us is 38.46 us, over 256 counts
    assert found["period"] == pytest.approx(0.5 / 13e3 / 256, rel=1e-9)
    # 54.7982 us of discharge against 0.7165 V / 13 mV/us = 55.1154 us
    assert found["offset"] == pytest.approx(54.7982e-6 - 0.7165 / 13e3, rel=1e-6)


@pytest.mark.parametrize("change, reason", [
    ({"v_cal2": 0.58}, "does not rise while integrating"),
    ({"v_dis2": 1.18}, "fall while discharging"),
    ({"t_int": 6.1e-6}, "after the strobe of k = 5"),
    ({"t_int": 6.3001e-6}, "after the strobe of k = 5"),
    ({"t_begin": 3.0e-6}, "INT rose 0.00 ns"),
])
def test_calibration_refuses(change, reason):
    row = dict(CALIBRATION, **change)
    with pytest.raises(Failure, match=reason):
        transfer.calibration(row, LEVELS)


# ---- placing -------------------------------------------------------------

def test_placed_currents_against_hand():
    found = calibrated()
    points = transfer.placed(found, LEVELS)
    assert [exponent for _, exponent in points] == [0] * 9 + [1] * 9 + [10] * 9 + [11]
    # V_mid + 2% at the strobe of k = 1: 6.9 pF x (1.02 V - start) / 197 ns
    least = 6.9e-12 * (1.02 - found["start"]) / (200e-9 - found["lag"])
    most = 6.9e-12 * (1.48 - found["start"]) / (200e-9 - found["lag"])
    assert points[9][0] == pytest.approx(least, rel=1e-9)
    assert points[17][0] == pytest.approx(most, rel=1e-9)
    assert points[8][0] == pytest.approx(50e-6)
    assert points[27][0] == pytest.approx(25e-9)


def test_least_current_that_never_passes_v_mid_fails():
    found = dict(calibrated(), capacitance=20e-12)
    with pytest.raises(Failure, match="25 nA does not pass V_mid"):
        transfer.placed(found, LEVELS)


def test_reach_of_k0_ends_at_50_ua():
    found = calibrated()
    least, most = transfer.reach(0, found, LEVELS)
    assert least == pytest.approx(6.9e-12 * (1.0 - found["start"]) / (100e-9 - found["lag"]), rel=1e-9)
    assert most == 50e-6


def test_expected_trip_against_hand():
    found = calibrated()
    top = found["start"] + 20e-6 * (200e-9 - found["lag"] + found["delay"]) / 6.9e-12
    expected = 3e-6 + 200e-9 + 1e-6 + found["offset"] + (top - 0.4835) / 13e3
    assert transfer.expected_trip(20e-6, 1, found) == pytest.approx(expected, rel=1e-12)


# ---- readings ------------------------------------------------------------

def frame(current, t_int, t_rise=4.2e-6, t_fall=60e-6, v_start=1.8, v_end=1.802):
    return dict(CALIBRATION, i_run=current, t_int=t_int, t_rise=t_rise, t_fall=t_fall,
                v_start=v_start, v_end=v_end)


def test_mantissa_against_hand():
    found = calibrated()
    item = transfer.reading(frame(20e-6, 3.2065e-6), 1, found)
    assert item["exponent"] == 1
    assert item["mantissa"] == pytest.approx(55.8e-6 / found["period"], rel=1e-9)


@pytest.mark.parametrize("t_int, message", [
    (3.4065e-6, "placed in k = 1 stopped at k = 2"),
    (3.1065e-6, "placed in k = 1 stopped at k = 0"),
    (3.05e-6, "before the first strobe"),
])
def test_current_in_another_exponent_fails(t_int, message):
    with pytest.raises(Failure, match=message):
        transfer.reading(frame(20e-6, t_int), 1, calibrated())


def test_discharge_before_integration_ends_fails():
    with pytest.raises(Failure, match="does not follow the integration"):
        transfer.reading(frame(20e-6, 3.2065e-6, t_rise=3.1e-6), 1, calibrated())


# ---- figures -------------------------------------------------------------
# Nine straight points an exponent, one of them raised by a bend; the worst
# exponent is picked in either order.

def readings(bends, ends=None):
    found = calibrated()
    items = []
    for exponent, bend in bends.items():
        least, most = transfer.reach(exponent, found, LEVELS)
        least += 0.02 * (most - least)
        for step in range(9):
            current = least + (most - least) * step / 8
            count = 290 + 25 * step + (bend if step == 4 else 0.0)
            items.append({"current": current, "exponent": exponent, "mantissa": count,
                          "vin_end": 1.802, "vin_start": 1.8, "v_det": 1.8})
    items.append({"current": 25e-9, "exponent": 11, "mantissa": 400.0,
                  "vin_end": 1.7993, "vin_start": 1.8, "v_det": 1.8})
    for index, end in (ends or {}).items():
        items[index]["vin_end"] = end
    return found, items


@pytest.mark.parametrize("bends, worst", [
    ({0: 0.0, 1: 0.9, 10: 0.3}, 0.9),
    ({0: 0.0, 1: 0.3, 10: 0.9}, 0.9),
])
def test_worst_exponent_either_order(bends, worst):
    found, items = readings(bends)
    result = transfer.figures(items, found, LEVELS)
    # a point raised by b against a line through nine points moves the
    # fitted line by b / 9, so it deviates by 8 b / 9
    assert result["inl_lsb"] == pytest.approx(worst * 8 / 9, rel=1e-9)


def test_input_movement_greatest_minus_least():
    found, items = readings({0: 0.0, 1: 0.0, 10: 0.0}, ends={3: 1.8151, 20: 1.7950})
    result = transfer.figures(items, found, LEVELS)
    assert result["vin_move_mv"] == pytest.approx(20.1, abs=1e-9)


def test_exponent_short_of_its_reach_gives_no_worst():
    found, items = readings({0: 0.0, 1: 0.0, 10: 0.0})
    least, most = transfer.reach(1, found, LEVELS)
    for item in items:
        if item["exponent"] == 1:
            item["current"] = least + 0.105 * (most - least) + (item["current"] - least) * 0.89
    result = transfer.figures(items, found, LEVELS)
    assert "inl_lsb" not in result and 1 in result["refused"]
    assert "less than 90%" in result["refused"][1]


@pytest.mark.parametrize("start", [1.8101, 1.7899])
def test_start_off_vdet_refused(start):
    found, items = readings({0: 0.0, 1: 0.0, 10: 0.0})
    items[5]["vin_start"] = start
    with pytest.raises(run_guard.Refused, match="more than 10 mV"):
        transfer.figures(items, found, LEVELS)


# ---- deck and tables ------------------------------------------------------

def test_template_of_the_bench():
    lines, defaults = transfer.template((CASES / "deck_good.spice").read_text())
    assert {"irun", "tstop", "Vclk"} <= set(defaults)
    assert not any(line.lower().startswith(".subckt") for line in lines)
    text = "\n".join(transfer.deck(lines, defaults, "h.spice", "n.spice", "xpix_cg",
                                   {"irun": 2e-5}, 5))
    assert ".param irun = 2e-05" in text and "v(xdut.xpix_cg)" in text
    # the strobes of k = 4 to 6 alone
    for edge in ("{tb + 1.6e-06}", "{tb + 3.2e-06}", "{tb + 6.4e-06}"):
        assert edge in text
    assert "{tb + 8e-07}" not in text and "{tb + 1.28e-05}" not in text


@pytest.mark.parametrize("exponent, edges", [(0, ["1e-07", "2e-07"]), (11, ["0.0001024", "0.0002048"])])
def test_strobes_at_the_ends(exponent, edges):
    source = transfer.strobe_source(exponent)
    assert re.findall(r"\{tb \+ ([0-9.e+-]+)\} 0 \{tb \+ [0-9.e+-]+\} \{vdd\}", source) == edges


@pytest.mark.parametrize("case, reason", [
    ("deck_two_strobes.spice", "2 strobe sources"),
    ("deck_param_twice.spice", "sets .param irun twice"),
    ("deck_no_gate.spice", "not the transfer deck"),
])
def test_template_refuses(case, reason):
    with pytest.raises(Failure, match=reason):
        transfer.template((CASES / case).read_text())


def test_deck_refuses_an_unknown_parameter():
    lines, defaults = transfer.template((CASES / "deck_good.spice").read_text())
    with pytest.raises(Failure, match="no .param ifast"):
        transfer.deck(lines, defaults, "h", "n", "xpix_cg", {"ifast": 1.0}, 1)


@pytest.mark.parametrize("netlist, node", [
    (".subckt pixel_slice A B\nX1 xpix_cg B VSS VSS sg13_hv_nmos\n.ends\n", "xpix_cg"),
    (".subckt pixel_slice A B\nxpix A B pixel\n.ends\n.subckt pixel A B\nX1 CG B 0 0 m\n.ends\n", "xpix.cg"),
])
def test_gate_node(netlist, node):
    assert transfer.gate_node(netlist) == node


def test_gate_node_missing():
    with pytest.raises(Failure, match="neither the net xpix_cg"):
        transfer.gate_node(".subckt pixel_slice A B\nX1 xpix_cgx B 0 0 m\n.ends\n")


def test_node_table_interpolates_in_log_current():
    table = transfer.node_table(CASES / "nodes_good")
    assert table[1] == ["xdut.xpix_cg", "iin"]
    # halfway in log between 25 nA and 100 nA is 50 nA
    assert transfer.nodes_at(table, 50e-9)["xdut.xpix_cg"] == pytest.approx((1.37 + 1.31) / 2, abs=1e-12)
    assert transfer.nodes_at(table, 2e-6)["iin"] == pytest.approx(1.79, abs=1e-12)


@pytest.mark.parametrize("case, reason", [
    ("nodes_falling", "do not rise"),
    ("nodes_garbled", "not a number"),
    ("nodes_missing", "data missing"),
    ("nodes_other", "other nodes than the first sweep"),
    ("nodes_no_sweep", "does not begin with the swept current"),
])
def test_node_table_refuses(case, reason):
    with pytest.raises(Failure, match=reason):
        transfer.node_table(CASES / case)


def test_current_outside_the_node_table():
    table = transfer.node_table(CASES / "nodes_good")
    with pytest.raises(Failure, match="outside the node table"):
        transfer.nodes_at(table, 60e-6)


def test_deck_sets_every_other_node():
    lines, defaults = transfer.template((CASES / "deck_good.spice").read_text())
    start = {"iin": 1.8, "xdut.xpix_cg": 1.3, "xdut.vint": 0.5}
    text = transfer.deck(lines, defaults, "h", "n", "xpix_cg", {"irun": 2e-5}, 1, start)
    assert text[-1] == ".nodeset v(xdut.vint)=0.5"


# ---- a frame run again ----------------------------------------------------

STOPPED = "ngspice reported: doAnalyses: TRAN:  Timestep too small; time = 2.003e-06, see run.log"


def test_frame_that_stops_runs_again(monkeypatch, tmp_path):
    runs = []

    def simulate(lines, folder):
        runs.append((folder.name, lines[-1]))
        if len(runs) == 1:
            raise transfer.spice_run.Failure(STOPPED)
        return {"i_run": 1.0}

    monkeypatch.setattr(transfer, "simulate", simulate)
    again = []
    assert transfer.simulate_again(["* deck"], tmp_path, "current_09", again) == {"i_run": 1.0}
    assert runs == [("current_09", "* deck"), ("current_09_again", ".option trtol=1")]
    assert again == ["current_09"]


# ngspice exits non-zero after such a stop, and the stop is then in its log.
def test_frame_whose_log_shows_the_stop_runs_again(monkeypatch, tmp_path):
    (tmp_path / "current_09").mkdir()
    (tmp_path / "current_09" / "run.log").write_text(STOPPED.split(": ", 1)[1] + "\n")
    runs = []

    def simulate(lines, folder):
        runs.append(folder.name)
        if len(runs) == 1:
            raise transfer.spice_run.Failure("ngspice exited with 1, see run.log")
        return {}

    monkeypatch.setattr(transfer, "simulate", simulate)
    again = []
    transfer.simulate_again(["* deck"], tmp_path, "current_09", again)
    assert runs == ["current_09", "current_09_again"] and again == ["current_09"]


@pytest.mark.parametrize("first, second", [
    (STOPPED, STOPPED),
    ("ngspice reported: Error: measure dis_fall out of interval", None),
])
def test_frame_that_fails_otherwise_or_twice_fails(monkeypatch, tmp_path, first, second):
    messages = [first, second]

    def simulate(lines, folder):
        message = messages.pop(0)
        if message:
            raise transfer.spice_run.Failure(message)
        return {}

    monkeypatch.setattr(transfer, "simulate", simulate)
    with pytest.raises(transfer.spice_run.Failure):
        transfer.simulate_again(["* deck"], tmp_path, "current_09", [])


# ---- command -------------------------------------------------------------

@pytest.mark.parametrize("environment, reason", [
    ({}, "SIGNOFF_DIR, SIGNOFF_HEADER or SIGNOFF_NETLIST is not set"),
    ({"SIGNOFF_DIR": "x", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "JOBS": "two"},
     "JOBS is 'two'"),
])
def test_command_refuses(environment, reason):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "transfer.py")],
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin", **environment})
    assert done.returncode == 1 and reason in done.stdout, done.stdout


# ---- plot ----------------------------------------------------------------

import transfer_plot  # noqa: E402


def test_plot_written(tmp_path):
    output = tmp_path / "transfer.png"
    assert transfer_plot.main([f"tt={CASES / 'readings_good'}", str(output)]) == 0
    assert output.stat().st_size > 1000


@pytest.mark.parametrize("case, reason", [
    ("readings_garbled", "line 4 cannot be read"),
    ("readings_header", "does not begin with the transfer bench's header"),
    ("readings_absent", "readings missing"),
])
def test_plot_refuses(tmp_path, capsys, case, reason):
    assert transfer_plot.main([f"tt={CASES / case}", str(tmp_path / "x.png")]) == 1
    assert reason in capsys.readouterr().out


def test_plot_needs_a_corner(tmp_path, capsys):
    assert transfer_plot.main([str(CASES / "readings_good"), str(tmp_path / "x.png")]) == 1
    assert "is not CORNER=FOLDER" in capsys.readouterr().out
