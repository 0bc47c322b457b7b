# ----------------------------------------------------------------------
# test_offset_check.py   Offset search against the plain DC sweep
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import offset_check  # noqa: E402
from spice_run import Failure  # noqa: E402

# A sample whose search moved 0.663 mV from the nominal run, against a
# DC sweep that moved by the shift given, in mV.
SEARCH = {"nominal": -4.175, "sample": -3.512}


def sweep(shift):
    return {"nominal": 0.130, "sample": 0.130 + shift}


@pytest.mark.parametrize("shift, passes", [
    (0.662, True),
    (0.663 - 0.199, True),
    (0.663 - 0.201, False),
    (0.663 + 0.201, False),
    (-0.663, False),
    (2 * 0.663, False),
])
def test_band(shift, passes):
    passed, text = offset_check.judge(SEARCH, sweep(shift))
    assert passed == passes, text
    assert text.startswith("PASS" if passes else "FAIL"), text


def test_difference_against_hand():
    # (-3.512 + 4.175) - (0.792 - 0.130) = 0.663 - 0.662
    passed, text = offset_check.judge(SEARCH, sweep(0.662))
    assert "difference +0.001 mV" in text, text


@pytest.mark.parametrize("sample, passes", [(0.1399, True), (0.1401, False), (0.1199, False)])
def test_same_sample(sample, passes):
    # the bench's own DC trip reads 0.130 mV, and 0.01 mV is allowed
    own = {"nominal": 0.130, "sample": 0.130}
    found = {"nominal": 0.130, "sample": sample}
    if passes:
        offset_check.same_sample(found, own)
    else:
        with pytest.raises(Failure, match="did not hold the same devices"):
            offset_check.same_sample(found, own)


def test_plain_sweep_needs_the_force_path():
    lines = ["xdut VINT VLOW DIS BEGIN_MANT RESET IB VDD VSS mant_comp", "Vint VINT VSS 0.7"]
    with pytest.raises(Failure, match="elements Rforce, not one"):
        offset_check.plain_sweep(lines)


def test_plain_sweep_replaces_the_control():
    lines = ["Rforce DIS FORCE 1e15 m=1", "Vint VINT VSS pwl(0 0.7 1u 0.4)", ".control", "tran 1n 1u", ".endc"]
    swept = offset_check.plain_sweep(lines)
    assert "tran 1n 1u" not in swept and "Vint VINT VSS pwl(0 0.7 1u 0.4)" not in swept
    assert "Vint VINT VSS dc {vlow}" in swept
    assert "alter rforce = 1" in swept and "meas dc crossing when v(xdut.trip)=$&threshold" in swept
    assert not any("gm_pair_us" in line for line in swept)
    assert "print gm_pair_us" in offset_check.plain_sweep(lines, gm=True)


@pytest.mark.parametrize("count", [0, 2])
def test_with_sweep_needs_one_switch(count):
    lines = ["Vint VINT VSS 0.7"] + [".csparam dc_sweep = 0"] * count
    with pytest.raises(Failure, match=f"holds {count} lines"):
        offset_check.mc.with_sweep(lines)


def test_with_sweep_turns_the_sweep_on():
    lines = ["Vint VINT VSS 0.7", ".csparam dc_sweep = 0", ".control"]
    assert offset_check.mc.with_sweep(lines) == ["Vint VINT VSS 0.7", ".csparam dc_sweep = 1", ".control"]


# ---- recovery ----------------------------------------------------------
# One LSB is 1.0 V / 512 = 1.953 mV.

LSB = 1.0 / 512


@pytest.mark.parametrize("shift, passes", [(0.0019, True), (0.0020, False), (-0.0020, False)])
def test_recovery_band(shift, passes):
    trips = {"bench": 0.4958, "V_mid": 0.4958 + 0.00001, "V_high + 24 mV": 0.4958 + shift}
    passed, text = offset_check.recovery_judge(trips, LSB)
    assert passed == passes, text


def test_recovery_worst_in_either_order():
    first = {"bench": 0.4958, "V_mid": 0.4968, "V_high + 24 mV": 0.4959}
    last = {"bench": 0.4958, "V_mid": 0.4959, "V_high + 24 mV": 0.4968}
    for trips in (first, last):
        passed, text = offset_check.recovery_judge(trips, LSB)
        assert passed and "largest difference 1.000 mV" in text, text


@pytest.mark.parametrize("trips, lsb, reason", [
    ({"V_mid": 0.4958, "V_high + 24 mV": 0.4958}, LSB, "bench's start"),
    ({"bench": 0.4958}, LSB, "at least one other"),
    ({"bench": 0.4958, "V_mid": 0.4958}, 0.0, "not positive"),
])
def test_recovery_refuses(trips, lsb, reason):
    with pytest.raises(Failure, match=reason):
        offset_check.recovery_judge(trips, lsb)


# ---- extracted cell ------------------------------------------------------
# On the extracted cell the lag varies between mismatch samples with a sigma
# of about 0.19 mV, so the 0.2 mV band fails some samples on which both
# methods are right. Seed 6 is one (listed in tests/MISSES.rst).

@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the extracted lag of seed 6 moves 0.23 mV from the nominal run")
def test_extracted_seed_6(tmp_path):
    setup = offset_check.prepare(ROOT / "signoff" / "pixel_slice.toml", ROOT / "build" / "benches" / "offset.spice",
                                 ROOT / "benches" / "params.spice", tmp_path / "run")
    passed, line = offset_check.search_against_sweep(setup, seed=6)
    assert passed, line
