"""Window choice on synthetic extraction expressions."""

import math

import numpy as np
import pytest

from thex import scan, windows
from thex.windows import TIE, TIE_FLOOR, WindowError, choose

FREQUENCY = np.logspace(3, 11, 81)
OMEGA2 = (2 * np.pi * FREQUENCY) ** 2


def disturbed(size, level=1.0):
    index = np.arange(size)
    return level * (1 + 0.1 * (1 + index % 3))


def alternating(size, level, spread):
    return level * (1 + 0.5 * spread * (-1) ** np.arange(size))


def test_constant_picks_flat_stretch():
    values = disturbed(FREQUENCY.size, 0.3)
    values[30:50] = 0.3

    window = choose(FREQUENCY, values, "constant")

    assert (window.start, window.stop) == (30, 50)
    assert window.flat
    assert abs(window.value - np.mean(values[30:50])) <= 1e-12 * 0.3
    assert window.f_lo == FREQUENCY[30] and window.f_hi == FREQUENCY[49]


@pytest.mark.parametrize("depth, flat", [(0.0201, False), (0.0199, True)])
def test_flat_limit(depth, flat):
    # One low point in every eight, so every window of eight or more holds one
    values = np.ones(40)
    values[::8] = 1 - depth

    window = choose(FREQUENCY[:40], values, "constant")

    assert window.flat is flat
    assert depth <= window.spread <= depth / (1 - depth / 8)
    assert abs(window.best - 1) <= depth
    if flat:
        assert window.value == window.best
    else:
        assert math.isnan(window.value)


@pytest.mark.parametrize("smaller_first", [True, False])
def test_smaller_spread_wins(smaller_first):
    values = disturbed(FREQUENCY.size)
    low, high = (slice(10, 22), slice(50, 62)) if smaller_first else (slice(50, 62), slice(10, 22))
    values[low] = alternating(12, 1.0, 0.005)
    values[high] = alternating(12, 1.0, 0.01)

    window = choose(FREQUENCY, values, "constant")

    assert low.start <= window.start and window.stop <= low.stop
    assert window.spread < 0.006


def test_tie_goes_to_wider_window():
    values = disturbed(FREQUENCY.size)
    values[10:20] = 2.0
    values[40:54] = 3.0
    values[60:74] = 4.0

    window = choose(FREQUENCY, values, "constant")

    assert window.spread == 0
    assert (window.start, window.stop) == (40, 54)


def brute_force(values, min_points, widest, reference=0.0):
    spreads = {}
    for width in range(min_points, widest + 1):
        for start in range(values.size - width + 1):
            window = values[start:start + width]
            magnitude = max(abs(np.mean(window)), reference)
            spreads[start, width] = (np.max(window) - np.min(window)) / magnitude if magnitude else math.inf
    return spreads


def flattest(spreads):
    lowest = min(spreads.values())
    close = [(width, -start) for (start, width), spread in spreads.items()
             if spread <= lowest + max(TIE * lowest, TIE_FLOOR)]
    width, start = max(close)
    return -start, width


def case(name, seed):
    rng = np.random.default_rng(seed)
    if name == "noise":
        return 2 + 0.01 * rng.standard_normal(60), {}
    if name == "offset":
        return 1e6 + 1e-3 * rng.standard_normal(60), {}
    if name == "about zero":
        return 1e-3 * rng.standard_normal(50), {"reference": 0.01}
    if name == "last points":
        values = 3 + 0.01 * rng.standard_normal(70)
        values[-8:] = 3 + 1e-6 * rng.standard_normal(8)
        return values, {}
    if name == "widest":
        values = np.full(45, 0.7)
        values[0] = 0.9
        return values, {}
    return 5 + 0.01 * rng.standard_normal(60), {"max_points": 20, "min_points": 5}


@pytest.mark.parametrize("name, seed", [("noise", 1), ("noise", 2), ("offset", 3), ("offset", 4), ("about zero", 5),
                                        ("last points", 6), ("widest", 7), ("max points", 8)])
def test_constant_scan_against_brute_force(name, seed):
    values, options = case(name, seed)
    min_points = options.get("min_points", 8)
    widest = options.get("max_points", values.size)
    expected = brute_force(values, min_points, widest, options.get("reference", 0.0))

    start, width, lowest = scan.constant_window(values, min_points, widest, options.get("reference", 0.0), TIE,
                                                TIE_FLOOR)
    window = choose(FREQUENCY[:values.size], values, "constant", **options)

    assert lowest == pytest.approx(min(expected.values()), rel=1e-12)
    assert (start, width) == flattest(expected)
    assert (window.start, window.stop - window.start) == flattest(expected)
    assert window.spread == pytest.approx(expected[start, width], rel=1e-12)


def line_brute_force(frequency, values, form, min_points, reference=0.0):
    """Every window's spread in a line form, each line fitted on its own."""
    omega2 = (2 * np.pi * frequency) ** 2
    spreads = {}
    for width in range(min_points, values.size + 1):
        for start in range(values.size - width + 1):
            x, y = omega2[start:start + width], values[start:start + width]
            slope, intercept = np.polyfit(x - x.mean(), y, 1)
            intercept -= slope * x.mean()
            if form == "intercept":
                value, estimates = intercept, y - slope * x
            else:
                value, estimates = slope, (y - intercept) / x
            magnitude = max(abs(value), reference)
            spreads[start, width] = (estimates.max() - estimates.min()) / magnitude if magnitude else math.inf
    return spreads


def line_case(name, seed):
    """48 points of a straight line in omega squared, from 1 kHz to 10 GHz, with noise."""
    rng = np.random.default_rng(seed)
    frequency = np.logspace(3, 10, 48)
    omega2 = (2 * np.pi * frequency) ** 2
    line = 2.0 + 2.0 / omega2[30] * omega2
    noise = rng.standard_normal(48)
    if name == "noise":
        return frequency, line * (1 + 1e-3 * noise)
    if name == "first points":
        return frequency, np.where(np.arange(48) < 10, line, line * (1 + 1e-2 * noise))
    if name == "last points":
        return frequency, np.where(np.arange(48) >= 38, line, line * (1 + 1e-2 * noise))
    # an exact line over one decade, which every window fits to rounding, so that all tie
    frequency = np.logspace(6, 7, 48)
    omega2 = (2 * np.pi * frequency) ** 2
    return frequency, 2.0 + 2.0 / omega2[30] * omega2


# The intercept is read where the omega squared term is small, the slope where it dominates, so
# each form's clean stretch lies at its own end of the sweep.
@pytest.mark.parametrize("form, name, seed", [("intercept", "noise", 11), ("slope", "noise", 12),
                                              ("intercept", "noise", 13), ("slope", "noise", 14),
                                              ("intercept", "first points", 15), ("slope", "last points", 16),
                                              ("intercept", "exact", 17), ("slope", "exact", 18)])
def test_line_scan_against_brute_force(form, name, seed):
    frequency, values = line_case(name, seed)
    expected = line_brute_force(frequency, values, form, 8)

    window = choose(frequency, values, form)

    assert (window.start, window.stop - window.start) == flattest(expected)
    if name == "first points":
        assert (window.start, window.stop) == (0, 10)
    if name == "last points":
        assert (window.start, window.stop) == (38, 48)
    if name == "exact":
        assert (window.start, window.stop) == (0, 48)


@pytest.mark.parametrize("level", [0.01, 4.0])
@pytest.mark.parametrize("smaller_first", [True, False])
def test_spreads_just_beyond_the_tie_tolerance(level, smaller_first):
    values = 100 * (-1.0) ** np.arange(FREQUENCY.size)
    low, high = (10, 50) if smaller_first else (50, 10)
    for start, spread in ((low, level), (high, level + 1.5 * max(TIE * level, TIE_FLOOR))):
        values[start:start + 12] = 1.0
        values[start + 4] = 1 + spread / 2
        values[start + 7] = 1 - spread / 2

    window = choose(FREQUENCY, values, "constant")

    assert (window.start, window.stop) == (low, low + 12)


def running_spreads(values, min_points):
    # Means grown a point at a time, rounded as choose rounds them
    spreads = {}
    for width in range(min_points, values.size + 1):
        for start in range(values.size - width + 1):
            mean = values[start]
            for points in range(2, width + 1):
                mean += (values[start + points - 1] - mean) / points
            window = values[start:start + width]
            spreads[start, width] = (window.max() - window.min()) / abs(mean)
    return spreads


@pytest.mark.parametrize("shift", np.linspace(1.1660e-10, 1.1672e-10, 7))
def test_spreads_at_the_tie_tolerance_follow_running_means(shift):
    # A fourteen-point stretch whose spreads sit within rounding of tying with a twelve-point one
    values = 100 * (-1.0) ** np.arange(40)
    values[4:16] = 1.0
    values[8], values[11] = 1.005, 0.995
    values[22:36] = 1.0 - shift
    values[28], values[29] = 1.005, 0.995

    window = choose(FREQUENCY[:40], values, "constant")

    assert (window.start, window.stop - window.start) == flattest(running_spreads(values, 8))


def test_intercept_and_slope_of_a_line():
    intercept = 20.0
    slope = intercept / OMEGA2[40]
    values = intercept + slope * OMEGA2
    values[:30] *= disturbed(30)
    values[55:] *= disturbed(FREQUENCY.size - 55)

    for form, expected in (("intercept", intercept), ("slope", slope)):
        window = choose(FREQUENCY, values, form)
        assert 30 <= window.start and window.stop <= 55
        assert abs(window.value - expected) <= 1e-9 * abs(expected)


def test_intercept_under_a_large_slope_term():
    # Like P1 of a transistor: the slope term passes the intercept above 10 MHz
    frequency = np.logspace(3, np.log10(2e11), 333)
    omega2 = (2 * np.pi * frequency) ** 2
    intercept = 5e-8
    slope = intercept / (2 * np.pi * 1e7) ** 2
    values = intercept + slope * omega2

    whole = choose(frequency, values, "intercept")
    above = choose(frequency, values, "intercept", f_lo=1e7, f_hi=1e10)

    assert abs(whole.value - intercept) <= 1e-9 * intercept
    assert above.f_lo >= 1e7
    assert abs(above.value - intercept) <= 1e-9 * intercept


def test_range_restricts_search():
    values = disturbed(FREQUENCY.size)
    values[10:30] = 2.0
    values[50:60] = alternating(10, 3.0, 0.01)
    f_lo, f_hi = FREQUENCY[45], FREQUENCY[65]

    everywhere = choose(FREQUENCY, values, "constant")
    inside = choose(FREQUENCY, values, "constant", f_lo=f_lo, f_hi=f_hi)

    assert (everywhere.start, everywhere.stop) == (10, 30)
    assert 50 <= inside.start and inside.stop <= 60
    assert f_lo <= inside.f_lo and inside.f_hi <= f_hi


def test_max_points_limits_width():
    values = np.full(FREQUENCY.size, 2.0)

    window = choose(FREQUENCY, values, "constant", max_points=20)

    assert (window.start, window.stop) == (0, 20)


@pytest.mark.parametrize("frequency, values, form, options", [
    (FREQUENCY, np.ones(80), "constant", {}),
    (FREQUENCY, np.where(np.arange(81) == 5, np.nan, 1.0), "constant", {}),
    (np.r_[FREQUENCY[:40], FREQUENCY[39:79]], np.ones(80), "constant", {}),
    (-FREQUENCY[::-1], np.ones(81), "constant", {}),
    (FREQUENCY[:7], np.ones(7), "constant", {}),
    (FREQUENCY, np.ones(81), "constant", {"f_lo": 3e10}),
    (FREQUENCY, np.ones(81), "quadratic", {}),
    (FREQUENCY, np.ones(81), "constant", {"min_points": 2}),
], ids=["length", "nan", "repeated", "negative", "short", "narrow range", "form", "min points"])
def test_failures(frequency, values, form, options):
    with pytest.raises(WindowError):
        choose(frequency, values, form, **options)


def test_many_rows_choose_as_one_row_at_a_time():
    rng = np.random.default_rng(21)
    rows = np.vstack([1 + 1e-3 * rng.standard_normal(FREQUENCY.size), 2e-3 * rng.standard_normal(FREQUENCY.size),
                      disturbed(FREQUENCY.size, 0.4)])
    rows[2, 40:60] = 0.4
    ranges = [(None, 1e9), (1e6, None), (FREQUENCY[30], FREQUENCY[70])]
    references = [0.0, 1e-2, 0.0]

    together = windows.choose_constant(FREQUENCY, rows, ranges, references)

    for window, row, (f_lo, f_hi), reference in zip(together, rows, ranges, references):
        alone = choose(FREQUENCY, row, "constant", f_lo=f_lo, f_hi=f_hi, reference=reference)
        assert (window.start, window.stop, window.best, window.spread, window.flat) == \
               (alone.start, alone.stop, alone.best, alone.spread, alone.flat)
    assert (together[2].start, together[2].stop) == (40, 60)


@pytest.mark.parametrize("rows, ranges", [
    (np.ones((2, 81)), [(None, None), (3e10, None)]),
    (np.where(np.arange(81) == 5, np.nan, 1.0)[None, :], [(None, None)]),
    (np.ones((2, 80)), [(None, None), (None, None)]),
], ids=["narrow range", "nan", "length"])
def test_many_rows_failures(rows, ranges):
    with pytest.raises(WindowError):
        windows.choose_constant(FREQUENCY, rows, ranges, [0.0] * len(ranges))
