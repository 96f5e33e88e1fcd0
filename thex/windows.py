"""Choosing the stretch of the sweep each element is read from."""

from dataclasses import dataclass

import numpy as np
from numpy.lib.stride_tricks import as_strided

FORMS = ("constant", "intercept", "slope")
TIE = 1e-12
# spreads below this are rounding, and count as equal
TIE_FLOOR = 1e-12
SAMPLE = 8
BLOCK = 32768
WIDENING = 0.5
# sweep points on a widened edge count as inside; ngspice writes twelve digits
EDGE = 1e-9
ROUNDING = np.finfo(float).eps / 2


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


def choose(frequency, values, form, min_points=8, flat_limit=0.02, max_points=None,
           f_lo=None, f_hi=None, reference=0.0):
    """The flattest window; its spread is taken over max(|value|, reference)."""
    frequency, values = _checked(frequency, values)
    if form not in FORMS:
        raise WindowError(f"unknown form {form!r}; expected one of {', '.join(FORMS)}")
    if min_points < 3:
        raise WindowError(f"min_points is {min_points}; a window needs at least 3 points")
    if max_points is not None and max_points < min_points:
        raise WindowError(f"max_points {max_points} is below min_points {min_points}")

    # points inside the range
    inside = np.ones(frequency.size, dtype=bool)
    if f_lo is not None:
        inside &= frequency >= f_lo
    if f_hi is not None:
        inside &= frequency <= f_hi
    count = int(inside.sum())
    if count < min_points:
        low = frequency[0] if f_lo is None else f_lo
        high = frequency[-1] if f_hi is None else f_hi
        raise WindowError(f"{count} points from {low:g} Hz to {high:g} Hz; "
                          f"a window needs {min_points}")
    first = int(np.argmax(inside))
    widest = count if max_points is None else min(max_points, count)

    # windows that could be the flattest, ordered by width, then start
    omega2 = (2 * np.pi * frequency[first:first + count]) ** 2
    y = values[first:first + count]
    if form == "constant":
        start, width, spread = _scan_constant(y, min_points, widest, reference)
    else:
        widths = np.arange(min_points, widest + 1)
        counts = count - widths + 1
        width = np.repeat(widths, counts)
        start = np.arange(width.size) - np.repeat(np.cumsum(counts) - counts, counts)
        spread = _scan_line(omega2, y, form, width, start, reference)

    # smallest spread, then widest, then lowest start
    lowest = spread.min()
    if np.isfinite(lowest):
        close = spread <= _threshold(lowest)
    else:
        close = np.ones(spread.size, dtype=bool)
    chosen = np.flatnonzero(close & (width == width[close].max()))[0]
    begin = first + int(start[chosen])
    end = begin + int(width[chosen])

    best, estimates = _fit(omega2[begin - first:end - first], y[begin - first:end - first], form)
    spread = _spread(estimates, best, reference)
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


def _checked(frequency, values):
    frequency = np.asarray(frequency)
    values = np.asarray(values)
    if np.iscomplexobj(frequency) or np.iscomplexobj(values):
        raise WindowError("frequency and values must be real")
    try:
        frequency = frequency.astype(float)
        values = values.astype(float)
    except (TypeError, ValueError) as error:
        raise WindowError(f"frequency and values must be numbers: {error}") from None
    if frequency.ndim != 1 or values.ndim != 1:
        raise WindowError("frequency and values must be one-dimensional")
    if frequency.size != values.size:
        raise WindowError(f"{frequency.size} frequencies but {values.size} values")
    if not np.all(np.isfinite(frequency)):
        raise WindowError("frequency has non-finite entries")
    if not np.all(np.isfinite(values)):
        raise WindowError("values have non-finite entries")
    if frequency.size and frequency[0] <= 0:
        raise WindowError("frequencies must be positive")
    if np.any(np.diff(frequency) <= 0):
        raise WindowError("frequencies must be strictly increasing")
    return frequency, values


def _fit(omega2, y, form):
    """The element read from one window and the estimate each point gives of it."""
    if form == "constant":
        return float(np.mean(y)), y

    centre = omega2.mean()
    scale = omega2[-1] - omega2[0]
    x = (omega2 - centre) / scale
    y_mean = y.mean()
    slope = np.dot(x, y - y_mean) / np.dot(x, x) / scale
    intercept = y_mean - slope * centre
    if form == "intercept":
        return float(intercept), y - slope * omega2
    return float(slope), (y - intercept) / omega2


def _spread(estimates, value, reference=0.0):
    magnitude = max(abs(value), reference)
    if magnitude == 0:
        return float("inf")
    return float((estimates.max() - estimates.min()) / magnitude)


def _ratio(width, magnitude):
    return np.divide(width, magnitude, out=np.full(width.shape, np.inf), where=magnitude != 0)


def _threshold(lowest):
    return lowest + max(TIE * lowest, TIE_FLOOR)


def _scan_constant(y, min_points, widest, reference=0.0):
    """Start, width and spread of every window that could be the flattest, ordered by width, then start.

    Ranges come from the maxima and minima of two overlapping blocks of 2**k points, means from
    cumulative sums, a few widths at a time. Windows that cannot tie with the smallest spread are
    dropped as they are found, and the scan stops at the width where no range is small enough.
    """
    size = y.size
    # Rows: the points, block maxima and block maxima of the negated points. Points past the
    # end are NaN, so windows running off the sweep get NaN spreads and are never kept.
    tables = np.concatenate([[y, y, -y], np.full((3, widest), np.nan)], axis=1)
    blocks = tables[1:]
    # row d of each table moved on by d points
    views = as_strided(tables, (3, widest + 1, size), tables.strides + tables.strides[1:], writeable=False)
    grown, shifted = views[0], views[1:]
    divisors = np.arange(widest + 1.0)[:, None]
    total = grown[:min_points - 1].sum(axis=0)
    margin = _margin(widest)
    # largest magnitude of a window from each start, with room for rounding
    largest = np.maximum(np.maximum.accumulate(np.abs(y[::-1]))[::-1], reference) * (1 + margin)
    lowest = cut = np.inf
    kept = []

    # blocks of 2**k points
    span = 1 << (int(min_points).bit_length() - 1)
    blocks[:, :size] = shifted[:, :span].max(axis=1)
    while span <= widest:
        first, last = max(span, min_points), min(2 * span - 1, widest)
        height = max(1, BLOCK // (size - first + 1))
        for top in range(first, last + 1, height):
            bottom = min(top + height - 1, last)
            columns = size - top + 1
            shifts = slice(top - span, bottom - span + 1)

            # range over two blocks
            high, negated_low = np.maximum(blocks[:, None, :columns], shifted[:, shifts, :columns])
            ranges = high + negated_low

            # Ranges only grow with width, so once none is small enough for the largest magnitude
            # from its start, no wider window can be kept either.
            if cut < np.inf and np.all(ranges[0] > cut * largest[:columns]):
                return _settled(y, kept, reference)

            # magnitude of the mean
            sums = np.cumsum(grown[top - 1:bottom, :columns], axis=0)
            sums += total[:columns]
            total = sums[-1]
            magnitude = np.abs(sums / divisors[top:bottom + 1])
            if reference:
                np.maximum(magnitude, reference, out=magnitude)
            if magnitude.all():
                spread = np.divide(ranges, magnitude, out=magnitude)
            else:
                spread = _ratio(ranges, magnitude)

            # Keep what could tie. The cut takes twice the margin, so that whatever it drops
            # is also far by the bounds in _settled.
            least = np.fmin.reduce(spread, axis=None)
            if least < lowest:
                lowest = least
                cut = _highest(_threshold(_highest(lowest, 2 * margin)), 2 * margin)
            hits = np.flatnonzero(spread <= cut)
            row, column = np.divmod(hits, columns)
            kept.append((column, top + row, spread.ravel()[hits], ranges.ravel()[hits]))

        np.maximum(blocks[:, :-span], blocks[:, span:], out=blocks[:, :-span])
        span *= 2
    return _settled(y, kept, reference)


def _margin(width):
    """Bound on the gap between a mean from sums and a running mean, over the largest point of the window.

    Each rounds to within about width units; 4 * (width + 24) units is twice both, with room for
    the rounding of the spreads.
    """
    return 4 * ROUNDING * (width + 24.0)


def _highest(spread, margin):
    """Highest spread from running means for one spread from sums."""
    stretch = margin * (1 + spread)
    return spread / (1 - stretch) if stretch < 1 else np.inf


def _spread_bounds(spread, margin):
    """Lowest and highest spread from running means for spreads from sums.

    The largest point of a window is at most its magnitude plus its range, so the means differ
    by at most margin * (1 + spread) of the magnitude.
    """
    with np.errstate(divide="ignore"):
        low = 1 / ((1 + margin) / spread + margin)
        below = (1 - margin) / spread - margin
    high = np.divide(1, below, out=np.full(np.shape(below), np.inf), where=below > 0)
    return low, high


def _settled(y, kept, reference):
    """Start, width and spread of the kept windows, from running means wherever sums could change the choice."""
    start, width, spread, ranges = (np.concatenate(parts) for parts in zip(*kept))
    if start.size == 1:
        return start, width, spread
    low, high = _spread_bounds(spread, _margin(width))
    # a zero range gives the same spread either way
    even = ranges == 0
    low[even] = high[even] = spread[even]

    # close or far whatever the lowest spread
    sure = (high <= _threshold(low.min())) | (low > _threshold(high.min()))
    if not sure.all():
        again = ~sure | (low <= high.min())
        spread = spread.copy()
        spread[again] = _running_spreads(y, start[again], width[again], reference)
    return start, width, spread


def _running_spreads(y, start, width, reference=0.0):
    """Spreads of the given windows, each mean grown a point at a time from its start."""
    order = np.argsort(-width, kind="stable")
    start, width = start[order], width[order]
    mean = y[start]
    high = mean.copy()
    low = mean.copy()
    for points in range(2, int(width[0]) + 1):
        count = np.count_nonzero(width >= points)
        added = y[start[:count] + points - 1]
        np.maximum(high[:count], added, out=high[:count])
        np.minimum(low[:count], added, out=low[:count])
        step = added - mean[:count]
        step /= points
        mean[:count] += step
    spreads = np.empty(width.size)
    spreads[order] = _ratio(high - low, np.maximum(np.abs(mean), reference))
    return spreads


def _scan_line(omega2, y, form, width, start, reference=0.0):
    """Spread of every window for the line forms."""
    slope, intercept = _line_fits(omega2, y, width)
    if form == "intercept":
        value, factor = intercept, slope
        terms = (y, omega2)
    else:
        value, factor = slope, intercept
        terms = (y / omega2, 1 / omega2)
    magnitude = np.maximum(np.abs(value), reference)

    # lower bounds from a few points of each window
    widths = np.arange(width[0], width[-1] + 1)
    rows = (np.arange(SAMPLE)[:, None] * (widths - 1)) // (SAMPLE - 1)
    index = np.repeat(rows, y.size - widths + 1, axis=1)
    index += start
    bound = np.empty(width.size)
    for begin in range(0, width.size, BLOCK // SAMPLE):
        part = slice(begin, begin + BLOCK // SAMPLE)
        bound[part] = _estimate_spreads(terms, factor[part], magnitude[part], index[:, part])

    # The narrowest windows give a spread to beat; only windows whose bound could still
    # tie with it get all their points.
    spread = np.full(width.size, np.inf)
    narrowest = np.flatnonzero(width == width[0])
    spread[narrowest] = _full_spreads(terms, factor, magnitude, start, width, narrowest)
    lowest = spread.min()
    candidates = np.flatnonzero((bound <= lowest + TIE * lowest) & (width > width[0]))
    spread[candidates] = _full_spreads(terms, factor, magnitude, start, width, candidates)
    return spread


def _line_fits(omega2, y, width):
    """Slope and intercept of every window against omega**2.

    Each fit is grown a point at a time with centred updates of the means and second
    moments. Sums of raw powers would cancel: omega**2 spans seventeen decades over a
    full sweep.
    """
    size = y.size
    min_points = int(width[0])
    slope = np.empty(width.size)
    intercept = np.empty(width.size)
    mean_x = omega2.copy()
    mean_y = y.copy()
    sxx = np.zeros(size)
    sxy = np.zeros(size)
    at = 0
    for points in range(2, int(width[-1]) + 1):
        count = size - points + 1
        mean_x, mean_y, sxx, sxy = mean_x[:count], mean_y[:count], sxx[:count], sxy[:count]
        dx = omega2[points - 1:] - mean_x
        dy = y[points - 1:] - mean_y
        weighted = dx * ((points - 1) / points)
        sxx += weighted * dx
        sxy += weighted * dy
        dx /= points
        dy /= points
        mean_x += dx
        mean_y += dy
        if points >= min_points:
            here = slice(at, at + count)
            np.divide(sxy, sxx, out=slope[here])
            np.multiply(slope[here], mean_x, out=intercept[here])
            np.subtract(mean_y, intercept[here], out=intercept[here])
            at += count
    return slope, intercept


def _full_spreads(terms, factor, magnitude, start, width, windows):
    """Spreads of windows sorted by width, over all their points, in cache-sized blocks."""
    spreads = np.empty(windows.size)
    sizes = width[windows]
    begin = 0
    while begin < windows.size:
        fits = np.arange(1, windows.size - begin + 1) * sizes[begin:] <= BLOCK
        end = begin + max(1, int(np.count_nonzero(fits)))
        chosen = windows[begin:end]
        rows = int(sizes[end - 1])

        # Rows spaced by at most one point reach every point of a narrower window.
        index = np.arange(rows)[:, None] * (sizes[begin:end] - 1)
        index //= rows - 1
        index += start[chosen]
        spreads[begin:end] = _estimate_spreads(terms, factor[chosen], magnitude[chosen], index)
        begin = end
    return spreads


def _estimate_spreads(terms, factor, magnitude, index):
    """Spread over the points in each column of index, one window per column."""
    estimates = terms[0].take(index)
    scaled = terms[1].take(index)
    scaled *= factor
    estimates -= scaled
    return _ratio(estimates.max(axis=0) - estimates.min(axis=0), magnitude)
