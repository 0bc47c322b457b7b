# ----------------------------------------------------------------------
# test_inl.py   Best-fit line and exponent rules on hand values
# ----------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import inl  # noqa: E402

SPAN = (256, 512)


def codes_from(low, cover, count=9):
    return [low + cover * (SPAN[1] - SPAN[0]) * step / (count - 1) for step in range(count)]


# ---- line fit ------------------------------------------------------------

def test_bow_against_hand():
    # Nine points with y = c x^2 at x = -4..4 have the line y = 60 c / 9,
    # so the ends lie 16 c - 20 c / 3 = 28 c / 3 above it.
    currents = [20e-6 + 1e-6 * x for x in range(-4, 5)]
    values = [0.03 * x * x for x in range(-4, 5)]
    assert inl.deviation(currents, values) == pytest.approx(28 * 0.03 / 3, rel=1e-9)


def test_straight_line_has_no_bend():
    currents = [16e-6 + 1.75e-6 * step for step in range(9)]
    assert inl.deviation(currents, [0.5 + 1e4 * current for current in currents]) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("values", [[0.5, 0, 0, 0, 0], [0, 0, 0, 0, 0.5]])
def test_largest_deviation_either_end(values):
    # A step of d at one end of five points leaves 0.4 d at it and at its
    # neighbour, 0.2 d at the far end.
    assert inl.deviation([1, 2, 3, 4, 5], values) == pytest.approx(0.2, rel=1e-9)


# ---- exponent rules ----------------------------------------------------

def test_four_points_fail():
    codes = codes_from(266, 0.95, 4)
    with pytest.raises(inl.Failure, match="has 4 points, fewer than 5"):
        inl.bend(1, [1, 2, 3, 4], [0, 0, 0, 0], codes, SPAN)


def test_five_points_pass():
    codes = codes_from(266, 0.95, 5)
    assert inl.bend(1, [1, 2, 3, 4, 5], [0, 0.1, 0, 0.1, 0], codes, SPAN) == pytest.approx(0.06, rel=1e-9)


@pytest.mark.parametrize("cover, passes", [(0.89, False), (0.91, True)])
def test_count_coverage_edge(cover, passes):
    codes = codes_from(258, cover)
    currents = [16e-6 + step * 1e-6 for step in range(9)]
    values = [0.0] * 9
    if passes:
        assert inl.bend(1, currents, values, codes, SPAN) == pytest.approx(0, abs=1e-12)
    else:
        with pytest.raises(inl.Failure, match="covers 89.0% of counts 256.0 to 512.0, less than 90%"):
            inl.bend(1, currents, values, codes, SPAN)


# The counter holds 250 to 570 counts: a code of 515 above V_high is read,
# and one just past either end of the counter is refused.
def test_code_above_512_passes():
    codes = codes_from(256, 0.95)
    codes[-1] = 515.0
    assert inl.bend(1, list(range(9)), [0.0] * 9, codes, SPAN) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("end, count", [(-1, 570.1), (0, 249.9)])
def test_point_past_the_counter_fails(end, count):
    codes = codes_from(256, 0.95)
    codes[end] = count
    with pytest.raises(inl.Failure, match=f"reads {count:.1f} counts, outside the counter's 250 to 570"):
        inl.bend(1, list(range(9)), [0.0] * 9, codes, SPAN)


@pytest.mark.parametrize("end, count", [(-1, 570.0), (0, 250.0)])
def test_point_at_the_counter_ends_passes(end, count):
    codes = codes_from(256, 0.95)
    codes[end] = count
    assert inl.bend(1, list(range(9)), [0.0] * 9, codes, SPAN) == pytest.approx(0, abs=1e-12)


# ---- counts --------------------------------------------------------------
# 6.1 pF and 1.0 V: 50 uA in 100 ns lifts the capacitor by 0.8197 V, which
# is 256 x 0.8197 / 0.5 = 419.67 counts. 25 nA in 204.8 us reads 429.74.

def test_code_against_hand():
    assert inl.code(50e-6, 0, 6.1e-12, 1.0) == pytest.approx(419.672, rel=1e-5)
    assert inl.code(25e-9, 11, 6.1e-12, 1.0) == pytest.approx(429.744, rel=1e-5)


@pytest.mark.parametrize("exponent, low, high", [(0, 256, 419.672), (1, 256, 512), (11, 429.744, 512)])
def test_reachable_span(exponent, low, high):
    assert inl.reachable_span(exponent, 6.1e-12, 1.0) == pytest.approx((low, high), rel=1e-5)


def test_exponent_out_of_reach():
    with pytest.raises(inl.Failure, match="exponent 0 is out of reach"):
        inl.reachable_span(0, 6.1e-12, 1.0, most=20e-6)


# ---- bad input -----------------------------------------------------------

@pytest.mark.parametrize("currents, values, expected", [
    ([1, 2, 3], [0, 0], "not 3 and 2"),
    ([1], [0], "not 1 and 1"),
    ([1, 2, 3], [0, math.nan, 0], "not a finite number"),
    ([2, 2, 2], [0, 1, 0], "no line fits"),
])
def test_bad_points(currents, values, expected):
    with pytest.raises(inl.Failure, match=expected):
        inl.deviation(currents, values)


def test_capacitance_not_positive():
    with pytest.raises(inl.Failure, match="must be positive"):
        inl.code(1e-6, 0, 0.0, 1.0)


# Coverage of the currents that reach an exponent, 30 to 50 uA here.
@pytest.mark.parametrize("cover, passes", [(0.899, False), (0.901, True)])
def test_current_coverage_edge(cover, passes):
    currents = [50e-6 - cover * 20e-6 * (8 - step) / 8 for step in range(9)]
    codes = codes_from(300, 0.3)
    if passes:
        assert inl.bend(0, currents, [0.0] * 9, codes, SPAN, (30e-6, 50e-6)) == pytest.approx(0, abs=1e-12)
    else:
        with pytest.raises(inl.Failure, match="covers 89.9% of the currents 3e-05 A to 5e-05 A"):
            inl.bend(0, currents, [0.0] * 9, codes, SPAN, (30e-6, 50e-6))


def test_current_reach_that_is_no_range_fails():
    with pytest.raises(inl.Failure, match="is no range of currents"):
        inl.bend(0, list(range(1, 10)), [0.0] * 9, codes_from(300, 0.3), SPAN, (50e-6, 30e-6))
