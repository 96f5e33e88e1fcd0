"""Choosing the stretch of the sweep each element is read from."""

from dataclasses import dataclass

import numpy as np

FORMS = ("constant", "intercept", "slope")
TIE = 1e-12
# spreads below this are rounding, and count as equal
TIE_FLOOR = 1e-12
WIDENING = 0.5
# sweep points on a widened edge count as inside; ngspice writes twelve digits
EDGE = 1e-9


@dataclass(frozen=True)
class Window:
    form: str
    start: int
    stop: int
    f_lo: float
    f_hi: float
    value: float
    best: float
    spread: float
    flat: bool


class WindowError(ValueError):
    pass


class Sweep:
    """A checked sweep (positive, finite, strictly rising frequencies) and its omega squared, for
    choosing many windows on one sweep."""

    def __init__(self, frequency):
        self.frequency = _checked_frequency(frequency)
        self.omega2 = (2 * np.pi * self.frequency) ** 2


def choose(frequency, values, form, min_points=8, flat_limit=0.02, max_points=None,
           f_lo=None, f_hi=None, reference=0.0):
    """The flattest window; its spread is taken over max(|value|, reference).

    frequency is an array or a Sweep.
    """
    sweep = frequency if isinstance(frequency, Sweep) else Sweep(frequency)
    frequency = sweep.frequency
    values = _checked_values(values, frequency.size)
    if form not in FORMS:
        raise WindowError(f"unknown form {form!r}; expected one of {', '.join(FORMS)}")
    if min_points < 3:
        raise WindowError(f"min_points is {min_points}; a window needs at least 3 points")
    if max_points is not None and max_points < min_points:
        raise WindowError(f"max_points {max_points} is below min_points {min_points}")

    first, count = _stretch(frequency, f_lo, f_hi, min_points)
    widest = count if max_points is None else min(max_points, count)

    # the flattest window: smallest spread, then widest, then lowest start
    from . import scan
    omega2 = sweep.omega2[first:first + count]
    y = values[first:first + count]
    if form == "constant":
        start, width, _ = scan.constant_window(y, min_points, widest, float(reference), TIE, TIE_FLOOR)
    else:
        tables = _line_tables(count, widest)
        start, width, _ = scan.line_window(omega2, y, form == "slope", min_points, widest, float(reference),
                                           TIE, TIE_FLOOR, *tables)
    begin = first + int(start)
    end = begin + int(width)

    best, spread = scan.reading(omega2[begin - first:end - first], y[begin - first:end - first],
                                FORMS.index(form), float(reference))
    best, spread = float(best), float(spread)
    flat = bool(spread <= flat_limit)
    return Window(
        form=form,
        start=begin,
        stop=end,
        f_lo=float(frequency[begin]),
        f_hi=float(frequency[end - 1]),
        value=best if flat else float("nan"),
        best=best,
        spread=spread,
        flat=flat,
    )


def choose_constant(frequency, rows, ranges, references, min_points=8, flat_limit=0.02):
    """choose in constant form for each row of a 2-D array, each over its own (f_lo, f_hi) range and
    with its own reference, in one compiled call; the windows are those choose gives row by row."""
    sweep = frequency if isinstance(frequency, Sweep) else Sweep(frequency)
    frequency = sweep.frequency
    rows = np.asarray(rows)
    if rows.ndim != 2 or rows.shape[1] != frequency.size:
        raise WindowError(f"rows have shape {rows.shape}; expected (rows, {frequency.size})")
    rows = _numbers(rows.ravel(), "values").reshape(rows.shape)
    if min_points < 3:
        raise WindowError(f"min_points is {min_points}; a window needs at least 3 points")
    firsts, counts = zip(*(_stretch(frequency, f_lo, f_hi, min_points) for f_lo, f_hi in ranges))

    from . import scan
    found = scan.constant_windows(np.ascontiguousarray(rows), np.array(firsts, dtype=np.int64),
                                  np.array(counts, dtype=np.int64), np.array(references, dtype=float), min_points,
                                  TIE, TIE_FLOOR)
    chosen = []
    for begin, width, best, spread in found.tolist():
        begin, end = int(begin), int(begin) + int(width)
        flat = bool(spread <= flat_limit)
        chosen.append(Window(form="constant", start=begin, stop=end, f_lo=float(frequency[begin]),
                             f_hi=float(frequency[end - 1]), value=best if flat else float("nan"), best=best,
                             spread=spread, flat=flat))
    return chosen


def _stretch(frequency, f_lo, f_hi, min_points):
    """First index and count of the points inside the range; the sweep rises, so they are one stretch."""
    first = 0 if f_lo is None else int(frequency.searchsorted(f_lo, side="left"))
    stop = frequency.size if f_hi is None else int(frequency.searchsorted(f_hi, side="right"))
    count = max(stop - first, 0)
    if count < min_points:
        low = frequency[0] if f_lo is None else f_lo
        high = frequency[-1] if f_hi is None else f_hi
        raise WindowError(f"{count} points from {low:g} Hz to {high:g} Hz; a window needs {min_points}")
    return first, count


_TABLES = []


def _line_tables(size, widest):
    """Work tables for the line scans, kept between calls: fresh tables of a few hundred kilobytes
    each cost more to map than the scan itself."""
    if not _TABLES or _TABLES[0].shape[0] < size or _TABLES[0].shape[1] < widest + 1:
        rows = max(size, _TABLES[0].shape[0] if _TABLES else 0)
        columns = max(widest + 1, _TABLES[0].shape[1] if _TABLES else 0)
        _TABLES[:] = [np.empty((rows, columns)), np.empty((rows, columns))]
    return _TABLES


def widen(frequency, start, stop, share=WIDENING):
    """Span of a window widened by share of its width on each side in log frequency, clipped to the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    if not 0 <= start < stop <= frequency.size:
        raise WindowError(f"window {start}:{stop} does not lie in a sweep of {frequency.size} points")
    ratio = (frequency[stop - 1] / frequency[start]) ** share
    inside = np.flatnonzero((frequency >= frequency[start] / ratio * (1 - EDGE))
                            & (frequency <= frequency[stop - 1] * ratio * (1 + EDGE)))
    return int(inside[0]), int(inside[-1]) + 1


def movement(before, after, reference=0.0):
    """Signed change of an element over max(|before|, reference)."""
    magnitude = max(abs(before), reference)
    if not (np.isfinite(before) and np.isfinite(after)):
        return float("nan")
    if magnitude == 0:
        return 0.0 if after == before else float("inf")
    return float((after - before) / magnitude)


def _numbers(array, name):
    array = np.asarray(array)
    if array.dtype.kind == "c":
        raise WindowError(f"{name} must be real")
    try:
        array = array.astype(float, copy=False)
    except (TypeError, ValueError) as error:
        raise WindowError(f"{name} must be numbers: {error}") from None
    if array.ndim != 1:
        raise WindowError(f"{name} must be one-dimensional")
    if not np.isfinite(array).all():
        raise WindowError(f"{name} has non-finite entries")
    return array


def _checked_frequency(frequency):
    frequency = _numbers(frequency, "frequency")
    if frequency.size and frequency[0] <= 0:
        raise WindowError("frequencies must be positive")
    if (frequency[1:] <= frequency[:-1]).any():
        raise WindowError("frequencies must be strictly increasing")
    return frequency


def _checked_values(values, size):
    values = _numbers(values, "values")
    if values.size != size:
        raise WindowError(f"{size} frequencies but {values.size} values")
    return values
