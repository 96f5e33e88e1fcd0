"""Bias grid, held-out points and held-out frequencies."""

import math

import numpy as np

from thex import grid


def test_holdout_points_are_off_the_grid_in_both_axes():
    points = grid.holdout_points(grid.FULL_GRID)
    assert len(points) == (len(grid.FULL_GRID.vce) - 1) * (len(grid.FULL_GRID.ic) - 1) + 2
    for vce, ic in points:
        assert min(abs(vce - value) for value in grid.FULL_GRID.vce) > 1e-6
        assert min(abs(math.log(ic / value)) for value in grid.FULL_GRID.ic) > 1e-3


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
