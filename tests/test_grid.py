"""Bias grid, held-out points and held-out frequencies."""

import math

import numpy as np
import pytest

from thex import grid


SMALL = grid.Grid(vce=(0.8, 0.9, 1.0, 1.1), ic=(1e-4, 1.77828e-4, 3.16228e-4, 5.62341e-4))


def cell_index(axis, value, log=False):
    """The interval of an axis that holds a value strictly inside it, or None."""
    for index, (low, high) in enumerate(zip(axis, axis[1:])):
        if low < value < high:
            share = math.log(value / low) / math.log(high / low) if log else (value - low) / (high - low)
            return index, share
    return None


def test_holdout_points_are_off_the_grid_in_both_axes():
    points = grid.holdout_points(grid.FULL_GRID)
    cells = (len(grid.FULL_GRID.vce) - 1) * (len(grid.FULL_GRID.ic) - 1)
    assert len(points) == 2 * cells + 2 == len(set(points))
    for vce, ic in points:
        assert min(abs(vce - value) for value in grid.FULL_GRID.vce) > 1e-6
        assert min(abs(math.log(ic / value)) for value in grid.FULL_GRID.ic) > 1e-3
        assert not grid.on_grid_line(grid.FULL_GRID, vce, ic)


def test_every_cell_has_its_centre_and_one_quarter_point():
    points = grid.holdout_points(SMALL)
    by_cell = {}
    for vce, ic in points[:-2]:
        (i, u), (j, t) = cell_index(SMALL.vce, vce), cell_index(SMALL.ic, ic, log=True)
        by_cell.setdefault((i, j), []).append((round(u, 3), round(t, 3)))
    assert len(by_cell) == 9
    for (i, j), shares in by_cell.items():
        quarter = {(0, 0): (0.25, 0.25), (0, 1): (0.25, 0.75), (1, 0): (0.75, 0.25), (1, 1): (0.75, 0.75)}
        assert sorted(shares) == sorted([(0.5, 0.5), quarter[(i % 2, j % 2)]])


def test_neighbouring_cells_look_towards_every_corner():
    quarters = grid.quarter_points(SMALL)
    for i in range(2):
        for j in range(2):
            block = [quarters[3 * a + b] for a in (i, i + 1) for b in (j, j + 1)]
            directions = set()
            for vce, ic in block:
                (_, u), (_, t) = cell_index(SMALL.vce, vce), cell_index(SMALL.ic, ic, log=True)
                directions.add((u > 0.5, t > 0.5))
            assert len(directions) == 4


@pytest.mark.parametrize("flipped, cells", [
    ((0.9, 1.77828e-4), {(0, 0), (0, 1), (1, 0), (1, 1)}),
    ((0.8, 1e-4), {(0, 0)}),
    ((1.1, 5.62341e-4), {(2, 2)}),
    ((1.0, 1e-4), {(1, 0), (2, 0)}),
], ids=["inner", "first_corner", "last_corner", "edge"])
def test_cells_around_a_flipped_point_take_all_four_quarters(flipped, cells):
    quarters = grid.quarter_points(SMALL, [flipped])
    counts = {}
    for vce, ic in quarters:
        (i, _), (j, _) = cell_index(SMALL.vce, vce), cell_index(SMALL.ic, ic, log=True)
        counts[(i, j)] = counts.get((i, j), 0) + 1
    assert {cell for cell, count in counts.items() if count == 4} == cells
    assert all(count == 1 for cell, count in counts.items() if cell not in cells)
    assert len(quarters) == 9 + 3 * len(cells)


def test_a_point_is_listed_once():
    two = grid.Grid(vce=(0.8, 0.9), ic=(1e-4, 1.77828e-4))
    points = grid.holdout_points(two, [(0.8, 1e-4)])
    assert len(points) == len(set(points)) == 1 + 4 + 1
    assert grid.last_interval_points(two)[0] in points


@pytest.mark.parametrize("point, expected", [
    ((0.9, 1.5e-4), True), ((0.85, 1.77828e-4), True), ((0.85 + 1e-12, 1.5e-4), False),
    ((0.9 + 1e-6, 1.5e-4), False), ((0.85, 1.77828e-4 * (1 + 1e-6)), False),
], ids=["on_vce_line", "on_ic_line", "inside", "just_past_vce_line", "just_past_ic_line"])
def test_on_grid_line(point, expected):
    assert grid.on_grid_line(SMALL, *point) is expected


def test_last_interval_points():
    vce_point, ic_point = grid.last_interval_points(grid.FULL_GRID)
    assert grid.FULL_GRID.vce[-2] < vce_point[0] < grid.FULL_GRID.vce[-1]
    assert grid.FULL_GRID.ic[-2] < ic_point[1] < grid.FULL_GRID.ic[-1]


def test_sweep_follows_ngspice_over_and_under_a_decade():
    over = grid.sweep(1e9, 60e9, 40)
    assert len(over) == 72 and abs(over[-1] / 60e9 - 1) < 1e-12
    assert abs(over[1] / over[0] - 60 ** (1 / 71)) < 1e-12
    under = grid.sweep(4e9, 39e9, 40)
    assert abs(under[1] / under[0] - 10 ** (1 / 40)) < 1e-12 and under[-1] <= 39e9


def test_holdout_frequencies_cover_the_band():
    sweep = grid.sweep(1e9, 60e9, 40)
    middle = grid.holdout_frequencies(sweep)
    assert middle[0] <= 5e9 < middle[1] and middle[-2] < 40e9 <= middle[-1]
    assert len(middle) == 38
    assert np.all(np.abs(np.log(middle[:, None] / sweep[None, :])) > 1e-3)


def test_region_area():
    assert abs(grid.region_area((0.4, 2.2), (1e-6, 1e-2)) - 1.8 * math.log(1e4)) < 1e-12
