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
    # last Vce interval's point, a quarter point
    assert grid.last_interval_points(grid.FULL_GRID)[0] in grid.quarter_points(grid.FULL_GRID)
    assert len(points) == 5 * cells + 1 == len(set(points))
    for vce, ic in points:
        assert min(abs(vce - value) for value in grid.FULL_GRID.vce) > 1e-6
        assert min(abs(math.log(ic / value)) for value in grid.FULL_GRID.ic) > 1e-3
        assert not grid.on_grid_line(grid.FULL_GRID, vce, ic)


def test_every_cell_has_its_centre_and_all_four_quarter_points():
    points = grid.holdout_points(SMALL)
    by_cell = {}
    for vce, ic in points[:-1]:
        (i, u), (j, t) = cell_index(SMALL.vce, vce), cell_index(SMALL.ic, ic, log=True)
        by_cell.setdefault((i, j), []).append((round(u, 3), round(t, 3)))
    assert len(by_cell) == 9
    for shares in by_cell.values():
        assert sorted(shares) == sorted([(0.5, 0.5), (0.25, 0.25), (0.25, 0.75), (0.75, 0.25), (0.75, 0.75)])


def test_named_points_join_the_list_once():
    named = [(0.85, 1.2e-4), (1.05, 5e-4)]
    points = grid.holdout_points(SMALL, named)
    assert points[-2:] == named
    assert grid.holdout_points(SMALL, named + named[:1]) == points
    assert len(points) == len(set(points)) == 9 * 5 + 1 + 2


def test_the_two_named_points_of_hbt_typ_at_125c():
    named = grid.named_points("hbt_typ", 125.0)
    assert named == [(2.075, 2.2e-3), (2.09, 2.0e-3)]
    for vce, ic in named:
        assert 2.0 < vce < 2.1 and 1.77828e-3 < ic < 2.37137e-3
        assert not grid.on_grid_line(grid.FULL_GRID, vce, ic)
    assert grid.named_points("hbt_bcs", 125.0) == []


@pytest.mark.parametrize("section, temp_c", [("hbt_typ", 27.0), ("hbt_wcs", -40.0), ("hbt_wcs", 27.0)])
def test_the_point_near_the_0p4v_edge(section, temp_c):
    # inside the edge interval
    (vce, ic), = grid.named_points(section, temp_c)
    assert (vce, ic) == (0.401, 1.603e-3)
    assert grid.PLANNED_REGION["vce"][0] < vce < 0.45 and 1e-3 < ic < 1.77828e-3

    # off every refined line
    every = grid.refined(grid.FULL_GRID, grid.REFINE_VCE, grid.REFINE_IC)
    assert not grid.on_grid_line(every, vce, ic)


def test_a_point_is_listed_once():
    two = grid.Grid(vce=(0.8, 0.9), ic=(1e-4, 1.77828e-4))
    points = grid.holdout_points(two)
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
