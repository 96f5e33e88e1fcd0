"""Bias grids, held-out bias points and frequencies, and the planned forward region."""

import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Grid:
    vce: tuple
    ic: tuple

    def points(self):
        return [(vce, ic) for vce in self.vce for ic in self.ic]


def log_axis(start, decades, per_decade):
    return tuple(float(f"{start * 10 ** (k / per_decade):.6g}") for k in range(decades * per_decade + 1))


# The forward grid: Vce 0.4 V to the card's 2.0 V and one step past it, Ic from 1 uA at four
# points per decade to 3.16 mA, and the planned region's top of 4.22 mA, an eighth of a decade on.
FULL_GRID = Grid(
    vce=tuple(round(0.4 + 0.1 * step, 2) for step in range(19)),
    ic=log_axis(1e-6, 4, 4)[:15] + (float(f"{1e-6 * 10 ** (14.5 / 4):.6g}"),),
)

# Rows and columns that refinement may add where the elements curve: 0.05 V steps below 0.7 V,
# eight points per decade from 1 mA.
REFINE_VCE = (0.45, 0.55, 0.65)
REFINE_IC = tuple(float(f"{1e-6 * 10 ** (step / 8):.6g}") for step in (25, 27))

# The planned forward region: Vce 0.4 V to the card's 2.0 V and one step past it, Ic from
# 1 uA to one eighth of a decade past the card's 3 mA. Coverage is measured against it.
PLANNED_REGION = {"vce": (0.4, 2.2), "ic": (1e-6, 4.22e-3)}


# A point is saturated when its forced gain Ic/Ib is positive and below this. The rule is fixed
# before any run; saturation is not the forward region, so such cells are neither planned nor counted.
SATURATION_GAIN = 10.0


def saturated(ic, ib):
    """Forced gain positive and below the rule's limit; a reversed base current is not saturation."""
    if ib == 0:
        return False
    return 0 < ic / ib < SATURATION_GAIN


def refined(grid, vces=(), ics=()):
    """The grid with the given rows and columns added."""
    return Grid(vce=tuple(sorted(set(grid.vce) | set(vces))), ic=tuple(sorted(set(grid.ic) | set(ics))))


def _inside(low, high, share, log=False):
    """A point a share of the way from low to high, rounded as the held-out list keeps it."""
    if log:
        return float(f"{low * (high / low) ** share:.6g}")
    return round(low + share * (high - low), 6)


def cell_centres(grid):
    return [(_inside(vce_low, vce_high, 0.5), _inside(ic_low, ic_high, 0.5, log=True))
            for vce_low, vce_high in zip(grid.vce, grid.vce[1:]) for ic_low, ic_high in zip(grid.ic, grid.ic[1:])]


# A cell's corners in the order of its quarter points: (low vce, low ic), (low vce, high ic),
# (high vce, low ic), (high vce, high ic), as shares of the cell in (vce, ln ic).
QUARTERS = ((0.25, 0.25), (0.25, 0.75), (0.75, 0.25), (0.75, 0.75))


def quarter_points(grid):
    """The four points halfway from each cell's centre to its corners.

    One point per cell, taken in turn, missed a cell whose error grows towards one corner (hbt_typ
    at 125 C, 2.0 V to 2.1 V, 1.78 mA to 2.37 mA), so every cell holds all four.
    """
    points = []
    for vce_low, vce_high in zip(grid.vce, grid.vce[1:]):
        for ic_low, ic_high in zip(grid.ic, grid.ic[1:]):
            points += [(_inside(vce_low, vce_high, u), _inside(ic_low, ic_high, t, log=True)) for u, t in QUARTERS]
    return points


# points played by name: a cell's error that grows towards one corner (hbt_typ 125 C), and the
# 0.4 V edge in quasi-saturation, which no quarter point comes near (hbt_typ 27 C, hbt_wcs -40 C and 27 C)
EDGE = (0.401, 1.603e-3)
NAMED = {
    ("hbt_typ", 125.0): ((2.075, 2.2e-3), (2.09, 2.0e-3)),
    ("hbt_typ", 27.0): (EDGE,),
    ("hbt_wcs", -40.0): (EDGE,),
    ("hbt_wcs", 27.0): (EDGE,),
}


def named_points(section, temp_c):
    return list(NAMED.get((section, float(temp_c)), ()))


def last_interval_points(grid):
    """One point inside the last interval of each axis, off the grid in the other axis too."""
    middle = len(grid.vce) // 2 - 1
    column = len(grid.ic) // 2 - 1
    return [(_inside(grid.vce[-2], grid.vce[-1], 0.75), _inside(grid.ic[column], grid.ic[column + 1], 0.25, log=True)),
            (_inside(grid.vce[middle], grid.vce[middle + 1], 0.5), _inside(grid.ic[-2], grid.ic[-1], 0.75, log=True))]


def holdout_points(grid, named=()):
    """The centre and the four quarter points of every cell, the last intervals' points, and the
    named points, each once."""
    points = cell_centres(grid) + quarter_points(grid) + last_interval_points(grid)
    points += [(float(vce), float(ic)) for vce, ic in named]
    return list(dict.fromkeys(points))


def on_grid_line(grid, vce, ic, tolerance=1e-9):
    """Whether a point lies on a grid line of either axis (which a held-out point never may)."""
    return (any(abs(vce - value) <= tolerance * max(abs(value), 1.0) for value in grid.vce)
            or any(abs(ic / value - 1) <= tolerance for value in grid.ic))


def sweep(start, stop, per_decade):
    """ngspice 45's 'ac dec' points.

    Over a decade or more the step is stretched to end exactly on stop; over less it is 10**(1/N).
    """
    if stop / start < 10:
        ratio = 10 ** (1 / per_decade)
        steps = int(math.floor(math.log(stop / start) / math.log(ratio) + 1e-9))
    else:
        steps = int(math.floor(math.log10(stop / start) * per_decade + 1e-9))
        ratio = (stop / start) ** (1 / steps)
    return start * ratio ** np.arange(steps + 1)


def holdout_frequencies(points, band=(5e9, 40e9)):
    """Geometric midpoints of the self-heated sweep, from the last one at or below the band's
    lower end to the first one at or above its upper end, so both ends are played back."""
    points = np.asarray(points, dtype=float)
    middle = np.sqrt(points[:-1] * points[1:])
    below = np.flatnonzero(middle <= band[0])
    above = np.flatnonzero(middle >= band[1])
    if below.size == 0 or above.size == 0:
        raise ValueError(f"the self-heated sweep {points[0]:.3g} to {points[-1]:.3g} Hz does not cover the band")
    return middle[below[-1]:above[0] + 1]


def region_area(vce_range, ic_range):
    return (vce_range[1] - vce_range[0]) * math.log(ic_range[1] / ic_range[0])
