"""Flattest-window scans over every window of a sweep, compiled with numba.

Each scan visits the windows start by start, growing each one a point at a time, and keeps the
windows whose spread could still tie with the lowest found. The spreads are computed exactly as
the plain definition reads (running means for the constant form, centred running sums for the
line forms), so the choice is that of a brute-force scan. A window stops growing as soon as its
range alone rules it and every wider window from the same start out.
"""

import numba
import numpy as np

# a range is compared with a bound only with this much room for the rounding of both
ROOM = 1e-9


@numba.njit(cache=True, error_model="numpy")
def _threshold(lowest, tie, tie_floor):
    return lowest + max(tie * lowest, tie_floor)


@numba.njit(cache=True, error_model="numpy")
def _pick(starts, widths, spreads, count, lowest, tie, tie_floor):
    """Among the kept windows within the tie of the lowest spread: the widest, then the first."""
    if np.isfinite(lowest):
        limit = _threshold(lowest, tie, tie_floor)
    else:
        limit = np.inf
    best_start, best_width = -1, -1
    for index in range(count):
        if not spreads[index] <= limit:
            continue
        if widths[index] > best_width or (widths[index] == best_width and starts[index] < best_start):
            best_start, best_width = starts[index], widths[index]
    return best_start, best_width


@numba.njit(cache=True, error_model="numpy")
def constant_window(values, min_points, widest, reference, tie, tie_floor):
    """Start and width of the flattest window in constant form, and its spread.

    The spread is (max - min) / max(|mean|, reference), with the mean grown a point at a time.
    """
    size = values.size
    largest = np.empty(size)
    running = 0.0
    for index in range(size - 1, -1, -1):
        running = max(running, abs(values[index]))
        largest[index] = max(running, reference)

    capacity = size * (widest - min_points + 1)
    starts = np.empty(capacity, dtype=np.int64)
    widths = np.empty(capacity, dtype=np.int64)
    spreads = np.empty(capacity)
    count = 0
    lowest = np.inf

    # the narrowest windows first, for a bound to cut the others with
    for narrowest in (True, False):
        for start in range(size - min_points + 1):
            mean = values[start]
            high = mean
            low = mean
            last = min(widest, size - start)
            if narrowest:
                last = min_points
            for points in range(2, last + 1):
                added = values[start + points - 1]
                high = max(high, added)
                low = min(low, added)
                mean += (added - mean) / points
                if points < min_points or (not narrowest and points == min_points):
                    continue
                cut = _threshold(lowest, tie, tie_floor)
                if high - low > cut * largest[start] * (1 + ROOM):
                    break
                magnitude = max(abs(mean), reference)
                spread = (high - low) / magnitude if magnitude != 0 else np.inf
                if spread < lowest:
                    lowest = spread
                if spread <= cut or not np.isfinite(cut):
                    starts[count] = start
                    widths[count] = points
                    spreads[count] = spread
                    count += 1
    start, width = _pick(starts, widths, spreads, count, lowest, tie, tie_floor)
    return start, width, lowest


@numba.njit(cache=True, error_model="numpy")
def _fits(omega2, values, min_points, widest, slopes, intercepts):
    """Slope and intercept of every window [start, start + points), from centred running sums, into
    row start and column points of the two tables (columns below min_points are left unset).

    The loop runs over the starts inside the loop over widths, so the starts' sums, which do not
    depend on each other, are updated side by side.
    """
    size = values.size
    starts = size - min_points + 1
    mean_x = omega2[:starts].copy()
    mean_y = values[:starts].copy()
    sxx = np.zeros(starts)
    sxy = np.zeros(starts)
    for points in range(2, widest + 1):
        weight = (points - 1) / points
        for start in range(min(starts, size - points + 1)):
            index = start + points - 1
            dx = omega2[index] - mean_x[start]
            dy = values[index] - mean_y[start]
            weighted = dx * weight
            sxx[start] += weighted * dx
            sxy[start] += weighted * dy
            mean_x[start] += dx / points
            mean_y[start] += dy / points
            if points >= min_points:
                slope = sxy[start] / sxx[start]
                slopes[start, points] = slope
                intercepts[start, points] = mean_y[start] - slope * mean_x[start]


@numba.njit(cache=True, error_model="numpy")
def _line_range(first, second, factor, start, points, bound):
    """Range of the estimates first - second * factor over a window, or inf once it passes bound.

    The window's two ends come first, because a poor line shows there soonest.
    """
    high = first[start] - second[start] * factor
    low = high
    for step in range(1, points):
        inner = start + points - 1 if step == 1 else start + step - 1
        estimate = first[inner] - second[inner] * factor
        high = max(high, estimate)
        low = min(low, estimate)
        if high - low > bound:
            return np.inf
    return high - low


@numba.njit(cache=True, error_model="numpy")
def line_window(omega2, values, slope_form, min_points, widest, reference, tie, tie_floor, slopes, intercepts):
    """Start and width of the flattest window in a line form, and the lowest spread.

    In intercept form each point's estimate is y - slope omega^2 and the spread is taken over
    |intercept|; in slope form the estimate is (y - intercept) / omega^2 and the spread is taken
    over |slope|. The scan runs twice: once for the lowest spread, then for the widest window that
    ties with it, taking each start's widths from the widest down. slopes and intercepts are work
    tables of at least (size, widest + 1).
    """
    size = values.size
    first = np.empty(size)
    second = np.empty(size)
    for index in range(size):
        if slope_form:
            first[index] = values[index] / omega2[index]
            second[index] = 1 / omega2[index]
        else:
            first[index] = values[index]
            second[index] = omega2[index]
    _fits(omega2, values, min_points, widest, slopes, intercepts)
    if slope_form:
        estimated, factors = slopes, intercepts
    else:
        estimated, factors = intercepts, slopes

    # lowest spread, the narrowest windows first
    lowest = np.inf
    for narrowest in (True, False):
        for start in range(size - min_points + 1):
            last = min_points if narrowest else min(widest, size - start)
            for points in range(min_points if narrowest else min_points + 1, last + 1):
                magnitude = max(abs(estimated[start, points]), reference)
                if magnitude == 0:
                    continue
                spread = _line_range(first, second, factors[start, points], start, points,
                                     lowest * magnitude * (1 + ROOM)) / magnitude
                if spread < lowest:
                    lowest = spread

    # Nothing has a finite spread: every window ties, and the widest is the first.
    if not np.isfinite(lowest):
        return 0, widest, lowest

    # widest window within the tie, then the lowest start
    limit = _threshold(lowest, tie, tie_floor)
    best_start, best_width = -1, -1
    for start in range(size - min_points + 1):
        last = min(widest, size - start)
        if last <= best_width:
            break
        for points in range(last, max(best_width, min_points - 1), -1):
            magnitude = max(abs(estimated[start, points]), reference)
            if magnitude == 0:
                continue
            spread = _line_range(first, second, factors[start, points], start, points, limit * magnitude * (1 + ROOM))
            if spread / magnitude <= limit:
                best_start, best_width = start, points
                break
    return best_start, best_width, lowest


@numba.njit(cache=True, error_model="numpy")
def reading(omega2, values, form, reference):
    """The element read from a window in a form (0 constant, 1 intercept, 2 slope), and its spread:
    the range of the estimate each point gives of it over max(|element|, reference)."""
    size = values.size
    mean_y = values.sum() / size
    if form == 0:
        value = mean_y
        high = values.max()
        low = values.min()
    else:
        centre = omega2.sum() / size
        scale = omega2[size - 1] - omega2[0]
        sxx = 0.0
        sxy = 0.0
        for index in range(size):
            x = (omega2[index] - centre) / scale
            sxx += x * x
            sxy += x * (values[index] - mean_y)
        slope = sxy / sxx / scale
        intercept = mean_y - slope * centre
        high = -np.inf
        low = np.inf
        for index in range(size):
            if form == 1:
                estimate = values[index] - slope * omega2[index]
            else:
                estimate = (values[index] - intercept) / omega2[index]
            high = max(high, estimate)
            low = min(low, estimate)
        value = intercept if form == 1 else slope
    magnitude = max(abs(value), reference)
    if magnitude == 0:
        return value, np.inf
    return value, (high - low) / magnitude


def warm():
    """Compile or load every scan for the argument types that windows.choose passes."""
    omega2 = (2 * np.pi * np.logspace(3, 9, 24)) ** 2
    values = 1 + 1e-3 * np.sin(np.arange(24.0))
    tables = np.empty((24, 25)), np.empty((24, 25))
    constant_window(values, 8, 24, 0.0, 1e-12, 1e-12)
    line_window(omega2, values, True, 8, 24, 0.0, 1e-12, 1e-12, *tables)
    reading(omega2, values, 0, 0.0)
    constant_windows(np.vstack([values, values]), np.zeros(2, dtype=np.int64), np.full(2, 24, dtype=np.int64),
                     np.zeros(2), 8, 1e-12, 1e-12)


@numba.njit(cache=True, error_model="numpy")
def constant_windows(values, firsts, counts, references, min_points, tie, tie_floor):
    """constant_window and its reading for each row of values, over the row's own stretch; a row of
    the result holds the window's start in the row, its width, the element and the spread."""
    result = np.empty((values.shape[0], 4))
    for row in range(values.shape[0]):
        stretch = values[row, firsts[row]:firsts[row] + counts[row]]
        start, width, _ = constant_window(stretch, min_points, counts[row], references[row], tie, tie_floor)
        chosen = stretch[start:start + width]
        best, spread = reading(chosen, chosen, 0, references[row])
        result[row, 0] = firsts[row] + start
        result[row, 1] = width
        result[row, 2] = best
        result[row, 3] = spread
    return result
