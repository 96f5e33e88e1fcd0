"""Refinement by curvature at grid points, and the saturation rule."""

import math

import numpy as np
import pandas as pd
import pytest

from thex import accuracy, grid, hybrid, refine, run

ELEMENTS = dict(rb=23.0, rc=53.0, re=28.7, cbep=0.2e-15, cbcp=0.6e-15, rbb=50.0, cbc=0.8e-15, cc=0.4e-15,
                cbe=9e-15, rbe=18000.0, gmo=0.038, tau_d=0.02e-12, go=3e-6, cce=0.05e-15, gbc=1e-8, gav=1e-8,
                sub_cj=1.2e-15, sub_rs=36.0, sub_rp=400.0, sub_cp=21.5e-15)
FREQUENCY = np.array([5e9, 10e9, 20e9, 40e9])


# saturation rule

@pytest.mark.parametrize("ic, ib, expected", [
    (1e-3, 1e-3 / 9.99, True),
    (1e-3, 1e-3 / 10.01, False),
    (1e-3, 2e-3, True),
    (1e-3, -2e-5, False),
    (1e-3, 0.0, False),
])
def test_saturation_rule(ic, ib, expected):
    assert grid.saturated(ic, ib) is expected


def table_on(vces, ics, change=None):
    rows = []
    for vce in vces:
        for ic in ics:
            row = dict(ELEMENTS, vce=vce, ic_target=ic, reachable=True, saturated=False)
            if change:
                row.update(change(vce, ic))
            rows.append(row)
    return pd.DataFrame(rows)


def test_coverage_leaves_saturated_cells_out_of_the_plan():
    vces, ics = (0.4, 0.5, 0.6), (1e-4, 1e-3, 1e-2)
    table = table_on(vces, ics, lambda vce, ic: {"saturated": vce == 0.4 and ic == 1e-2,
                                                 "rbb": math.nan if (vce, ic) == (0.6, 1e-4) else 50.0})
    metadata = {"planned_region": {"vce": (0.4, 0.6), "ic": (1e-4, 1e-2)}, "left_out": []}
    # one cell of four is beyond the boundary, one has a corner without Rbb, two are served
    assert run.saturated_cells(table) == [((0.4, 0.5), (1e-3, 1e-2))]
    assert abs(run.coverage_pct(table, metadata) - 100 * 2 / 3) < 1e-9


# curvature

def test_midpoint_elements_by_hand():
    rows = [dict(ELEMENTS, rbb=value, go=conductance, gav=slope)
            for value, conductance, slope in ((40.0, 1e-6, -1e-6), (50.0, 2e-6, 1e-6), (70.0, 8e-6, 2e-6))]
    linear, quadratic = refine.midpoint_elements(rows, (0.4, 0.5, 0.6), 0.5, 0.6)
    # rbb = 40 + 100 (x - 0.4) + 500 (x - 0.4)(x - 0.5): 58.75 at 0.55 against 60 on the chord
    assert abs(linear["rbb"] - 60.0) < 1e-9 and abs(quadratic["rbb"] - 58.75) < 1e-9
    # go is positive at all three points, so it goes on its logarithm: 4e-6 on the chord
    assert abs(linear["go"] / 4e-6 - 1) < 1e-12
    logs = [math.log(value) for value in (1e-6, 2e-6, 8e-6)]
    log_quadratic = logs[0] + 1.5 * (logs[1] - logs[0]) + 0.375 * (logs[2] - 2 * logs[1] + logs[0])
    assert abs(quadratic["go"] / math.exp(log_quadratic) - 1) < 1e-12
    # gav changes sign, so it stays linear
    # gav = -1e-6 + 2e-5 (x - 0.4) - 5e-5 (x - 0.4)(x - 0.5): 1.625e-6 at 0.55 against 1.5e-6
    assert abs(linear["gav"] - 1.5e-6) < 1e-18 and abs(quadratic["gav"] - 1.625e-6) < 1e-18


def test_predicted_error_by_hand():
    linear = dict(ELEMENTS)
    quadratic = dict(ELEMENTS, rbb=ELEMENTS["rbb"] * 1.2)
    expected = max(float(np.max(values)) for values in accuracy.class_errors(
        hybrid.device_y(FREQUENCY, **linear), hybrid.device_y(FREQUENCY, **quadratic)).values())
    assert refine.predicted_error(linear, quadratic, FREQUENCY) == expected > 0.01


def curved(strength_at):
    """Rbb that bends along Vce below 0.7 V, by an amount that depends on Ic."""
    return lambda vce, ic: {"rbb": 50.0 + strength_at[ic] * (vce - 0.4) ** 2 * 1e4}


@pytest.mark.parametrize("strengths", [{1e-4: 0.0, 1e-3: 1.0}, {1e-4: 1.0, 1e-3: 0.0}])
def test_decide_takes_the_worst_current_in_either_order(strengths):
    bias_grid = grid.Grid(vce=(0.4, 0.5, 0.6, 0.7), ic=(1e-4, 1e-3))
    table = table_on(bias_grid.vce, bias_grid.ic, curved(strengths))
    vces, ics, record = refine.decide(table, bias_grid, FREQUENCY, candidates={"vce": (0.45,), "ic": ()})
    entry = record[0]
    worst = max(strengths, key=strengths.get)
    assert entry["at"] == worst and entry["refined"] and vces == [0.45] and ics == []


def test_decide_just_below_and_above_half_the_bound():
    bias_grid = grid.Grid(vce=(0.4, 0.5, 0.6), ic=(1e-4, 1e-3))

    def errors(strength):
        table = table_on(bias_grid.vce, bias_grid.ic, curved({1e-4: strength, 1e-3: strength}))
        return refine.decide(table, bias_grid, FREQUENCY, candidates={"vce": (0.45,), "ic": ()})

    probe = errors(1.0)[2][0]["predicted_error"]
    # the predicted error grows almost in proportion to the curvature at this size
    below = errors(0.97 * 0.025 / probe)
    above = errors(1.03 * 0.025 / probe)
    assert below[2][0]["predicted_error"] < 0.025 < above[2][0]["predicted_error"]
    assert below[0] == [] and above[0] == [0.45]


def test_decide_without_three_complete_points():
    bias_grid = grid.Grid(vce=(0.4, 0.5), ic=(1e-4, 1e-3))
    table = table_on(bias_grid.vce, bias_grid.ic)
    vces, ics, record = refine.decide(table, bias_grid, FREQUENCY, candidates={"vce": (0.45,), "ic": ()})
    assert vces == [] and "no three complete grid points" in record[0]["reason"]


# passes

BEND_GRID = grid.Grid(vce=(0.4, 0.5, 0.6), ic=(5.62341e-4, 1e-3, 1.77828e-3, 3.16228e-3, 5.62341e-3))
BEND_CANDIDATES = {"vce": (), "ic": (1.33352e-3, 2.37137e-3)}


def bent(vce, ic, strength=1.0):
    """Cbe that steps up around 2 mA along the 0.4 V row, and is flat elsewhere."""
    step = strength * (1 + math.tanh(math.log(ic / 2e-3) / 0.2)) / 2 if vce < 0.45 else 0.0
    return dict(ELEMENTS, vce=vce, ic_target=ic, reachable=True, saturated=False, cbe=ELEMENTS["cbe"] * (1 + step))


def run_passes(strength):
    calls = []

    def add(coarse, wider, step):
        new = [point for point in wider.points() if point not in coarse.points()]
        calls.append((step, sorted({ic for _, ic in new}), len(new)))
        return [bent(vce, ic, strength) for vce, ic in new]

    rows = [bent(vce, ic, strength) for vce, ic in BEND_GRID.points()]
    final, record = refine.passes(rows, BEND_GRID, FREQUENCY, add, candidates=BEND_CANDIDATES)
    return final, record, calls


def test_a_later_pass_adds_the_column_that_the_first_missed():
    final, record, calls = run_passes(1.0)
    first = {entry["value"]: entry for entry in record if entry["step"] == 1}
    # through 1 mA, 1.78 mA and 3.16 mA the step hardly shows; with 2.37 mA in, it does
    assert first[1.33352e-3]["predicted_error"] < 0.025 < first[2.37137e-3]["predicted_error"]
    second = [entry for entry in record if entry["step"] == 2]
    assert [entry["value"] for entry in second] == [1.33352e-3] and second[0]["refined"]
    assert second[0]["at"] == 0.4
    assert calls == [(1, [2.37137e-3], 3), (2, [1.33352e-3], 3)]
    assert 1.33352e-3 in final.ic and 2.37137e-3 in final.ic
    assert [entry["step"] for entry in record][-1] == 2


def test_passes_end_when_one_adds_nothing():
    final, record, calls = run_passes(0.0)
    assert final == BEND_GRID and calls == []
    assert {entry["step"] for entry in record} == {1} and not any(entry["refined"] for entry in record)


def test_session_runs_lists_every_pass(tmp_path):
    metadata = {"section": "hbt_typ", "temp_c": 27.0, "base_grid": {"vce": [0.4, 0.5], "ic": [1e-3, 3.16228e-3]},
                "refinement": {"sessions": [
                    {"folder": "npn13g2_1_hbt_typ_27c_refined_columns", "vce": [0.4, 0.5], "ic": [2.37137e-3]},
                    {"folder": "npn13g2_1_hbt_typ_27c_refined_columns_2", "vce": [0.4, 0.5], "ic": [1.33352e-3]}]}}
    runs = run.session_runs("npn13g2_1", metadata, tmp_path)
    assert [(folder.name, ics) for folder, _, ics in runs] == [
        ("npn13g2_1_hbt_typ_27c_session", [1e-3, 3.16228e-3]),
        ("npn13g2_1_hbt_typ_27c_refined_columns", [2.37137e-3]),
        ("npn13g2_1_hbt_typ_27c_refined_columns_2", [1.33352e-3])]
    assert all(folder.parent == tmp_path / "runs" for folder, _, _ in runs)
    assert run.refined_folder("npn13g2_1", "hbt_typ", 27.0, "columns", 2, tmp_path) == runs[2][0]

    # single-pass metadata
    del metadata["refinement"]["sessions"]
    with pytest.raises(FileNotFoundError, match="does not list its sessions"):
        run.session_runs("npn13g2_1", metadata, tmp_path)
