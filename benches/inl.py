# ----------------------------------------------------------------------
# inl.py   Best-fit line and exponent rules of the mantissa
# ----------------------------------------------------------------------

import math

# ---- counter and frame -------------------------------------------------
# A sample that ends at V_mid reads COUNT_LOW and one at V_high reads
# COUNT_HIGH, so the count span of an exponent is at most 256 counts. The
# counter holds COUNTER_LEAST to COUNTER_MOST, because the exponent
# comparator's offset, its stop delay, the mantissa comparator's lag and
# the charge shared at the shutter move the ends of an exponent.
COUNT_LOW     = 256
COUNT_HIGH    = 512
COUNTER_LEAST = 250
COUNTER_MOST  = 570
FIRST_PERIOD  = 100e-9
CURRENT_LEAST = 25e-9
CURRENT_MOST  = 50e-6

# ---- rules of an exponent ----------------------------------------------
LEAST_POINTS = 5
LEAST_COVER  = 0.90


class Failure(Exception):
    pass


def period(exponent):
    return FIRST_PERIOD * 2 ** exponent


def code(current, exponent, capacitance, swing):
    """Mantissa counts of a sample that starts at V_low."""
    if capacitance <= 0 or swing <= 0:
        raise Failure(f"capacitance {capacitance:g} F and swing {swing:g} V must be positive")
    return COUNT_LOW * current * period(exponent) / (capacitance * swing / 2)


def reachable_span(exponent, capacitance, swing, least=CURRENT_LEAST, most=CURRENT_MOST):
    """Counts that currents from least to most can reach inside the exponent."""
    low = max(COUNT_LOW, code(least, exponent, capacitance, swing))
    high = min(COUNT_HIGH, code(most, exponent, capacitance, swing))
    if high <= low:
        raise Failure(f"exponent {exponent} is out of reach of {least:g} A to {most:g} A")
    return low, high


def deviation(xs, ys):
    """Largest distance of the points from their least-squares line, along y."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise Failure(f"a line needs two or more points with a value each, not {len(xs)} and {len(ys)}")
    if not all(map(math.isfinite, [*xs, *ys])):
        raise Failure("a point of the line is not a finite number")
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise Failure("every point has the same current, so no line fits")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return max(abs(y - mean_y - slope * (x - mean_x)) for x, y in zip(xs, ys))


def bend(exponent, currents, values, codes, span, reach=None):
    """Largest deviation of values from their best-fit line against current
    within one exponent, after its count and coverage rules. The coverage
    is of the count span, or of the currents that reach the exponent where
    they are given as reach, (least, most) in amperes."""
    if len(currents) < LEAST_POINTS:
        raise Failure(f"exponent {exponent} has {len(currents)} points, fewer than {LEAST_POINTS}")
    for current, count in zip(currents, codes):
        if not COUNTER_LEAST <= count <= COUNTER_MOST:
            raise Failure(f"exponent {exponent}: {current:g} A reads {count:.1f} counts, "
                          f"outside the counter's {COUNTER_LEAST} to {COUNTER_MOST}")
    if reach is None:
        low, high = span
        cover = (max(codes) - min(codes)) / (high - low)
        what = f"counts {low:.1f} to {high:.1f}"
    else:
        low, high = reach
        if not 0 < low < high:
            raise Failure(f"exponent {exponent}: {low:g} A to {high:g} A is no range of currents")
        cover = (max(currents) - min(currents)) / (high - low)
        what = f"the currents {low:.4g} A to {high:.4g} A that reach it"
    if cover < LEAST_COVER:
        raise Failure(f"exponent {exponent} covers {100 * cover:.1f}% of {what}, "
                      f"less than {100 * LEAST_COVER:.0f}%")
    return deviation(currents, values)
