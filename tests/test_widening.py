"""Window widening, the unstable elements and their place on the miss list and the pending list."""

import json
import math

import numpy as np
import pandas as pd
import pytest

from thex import cli, extraction, pending, report, run, session, windows

# 40 points per decade, as the frozen sweep
FREQUENCY = 1e3 * 10 ** (np.arange(200) / 40)


# widening

def test_widened_by_half_the_width_on_each_side():
    # 9 points span 8 steps, so half the width is 4 steps on each side
    assert windows.widen(FREQUENCY, 100, 109) == (96, 113)


def test_half_steps_round_inwards():
    # 8 points span 7 steps; 3.5 steps out on each side keeps 3 more points
    assert windows.widen(FREQUENCY, 100, 108) == (97, 111)


@pytest.mark.parametrize("start, stop, expected", [(2, 11, (0, 15)), (190, 199, (186, 200))])
def test_widening_is_clipped_to_the_sweep(start, stop, expected):
    assert windows.widen(FREQUENCY, start, stop) == expected


@pytest.mark.parametrize("start, stop", [(5, 5), (-1, 8), (195, 201)])
def test_window_outside_the_sweep_fails(start, stop):
    with pytest.raises(windows.WindowError, match="does not lie in a sweep of 200 points"):
        windows.widen(FREQUENCY, start, stop)


@pytest.mark.parametrize("before, after, reference, expected", [
    (2.0, 2.2, 0.0, 0.1),
    (2.2, 2.0, 0.0, -0.2 / 2.2),
    (-2.0, -2.2, 0.0, -0.1),
    (1e-15, 3e-15, 1e-13, 0.02),
    (0.0, 0.0, 0.0, 0.0),
])
def test_movement_is_signed_over_the_larger_of_value_and_reference(before, after, reference, expected):
    assert windows.movement(before, after, reference) == pytest.approx(expected, rel=1e-12)


def test_movement_of_a_zero_element_or_a_lost_one():
    assert windows.movement(0.0, 1e-15) == math.inf
    assert math.isnan(windows.movement(1.0, math.nan))


# the limit

@pytest.mark.parametrize("move, listed", [(0.0501, True), (-0.0501, True), (0.0499, False), (-0.05, False)])
def test_limit(move, listed):
    assert (extraction.unstable({"cc": move}) != []) is listed


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_unstable_worst_first_in_either_order(order):
    moves = [("cbc", -0.3), ("cc", 0.07), ("rbb", 0.12)]
    picked = extraction.unstable(dict(moves[k] for k in order))
    assert picked == [("cbc", -0.3), ("rbb", 0.12), ("cc", 0.07)]


def test_element_that_could_not_be_solved_again_is_unstable():
    picked = extraction.unstable({"go": 0.001, "cce": math.nan})
    assert len(picked) == 1 and picked[0][0] == "cce" and math.isnan(picked[0][1])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_report_picks_the_larger_movement_in_either_order(order):
    values, keys = [0.06, -0.09], [(1.0, 1e-4), (1.2, 1e-3)]
    picked = report.worst([values[k] for k in order], [keys[k] for k in order])
    assert picked == (-0.09, (1.2, 1e-3))


# planted case: flat inside the window, drifting outside it

def drifting_series():
    values = np.ones(FREQUENCY.size)
    steps = np.arange(FREQUENCY.size)
    values[steps < 60] = 1 + 0.03 * (60 - steps[steps < 60])
    values[steps > 75] = 1 + 0.03 * (steps[steps > 75] - 75)
    return values


def test_flat_window_with_drift_outside_moves_past_the_limit():
    values = drifting_series()
    window = windows.choose(FREQUENCY, values, "constant")
    assert (window.start, window.stop) == (60, 76) and window.flat and window.spread == 0

    # 16 points span 15 steps, so 7 more points on each side, each 0.03 higher per step
    start, stop = windows.widen(FREQUENCY, window.start, window.stop)
    assert (start, stop) == (53, 83)
    again = extraction.window_value(FREQUENCY, values, "constant", start, stop)
    move = windows.movement(window.value, again)
    assert move == pytest.approx(2 * 0.03 * 28 / 30, rel=1e-12)


def planted_row():
    row = {"cbc": 1.2e-15}
    for name in extraction.READINGS:
        row.update({f"{name}_f_lo": FREQUENCY[60], f"{name}_f_hi": FREQUENCY[75], f"{name}_flat": True,
                    f"{name}_wide_f_lo": FREQUENCY[53], f"{name}_wide_f_hi": FREQUENCY[82]})
    return row


def planted_metadata():
    move = 2 * 0.03 * 28 / 30
    result = extraction.PointResult({}, [], [("cbc", move, extraction.unstable_reason(planted_row(), "cbc", move))])
    point = session.BiasPoint(0, 1.2, 1e-4, True, 3, 0.8, 1e-4, 1e-6, 1e-4, 0.0, 0.1)
    return {"section": "hbt_typ", "temp_c": 27.0, "widening": {"share": 0.5, "unstable_limit": 0.05},
            "misses": run.miss_rows(point, result)}


def test_unstable_flat_element_stays_on_the_miss_list(capsys):
    metadata = planted_metadata()
    cli.print_misses(metadata)
    printed = capsys.readouterr().out
    assert "0 elements with no value, 1 unstable" in printed
    assert "cbc" in printed and "unstable  moves +5.60% when its window (p2," in printed and ", flat)" in printed


def test_unstable_element_needs_its_pending_row(tmp_path):
    metadata = planted_metadata()
    (key, (reason, move)), = pending.unstable_rows(metadata).items()
    assert key == "thex:unstable:hbt_typ_27c:v1p2_i100u:cbc" and move == pytest.approx(5.6)
    rows = [(key, reason, 3)]
    assert pending.check_unstable(rows, metadata, "pending") == []
    assert "has no pending row" in pending.check_unstable([], metadata, "pending")[0]


def test_row_of_a_stable_element_must_go(tmp_path):
    metadata = dict(planted_metadata(), misses=[])
    rows = [("thex:unstable:hbt_typ_27c:v1p2_i100u:cbc", "cbc moves +5.60% when ...", 7)]
    assert pending.check_unstable(rows, metadata, "pending") == [
        "pending:7: thex:unstable:hbt_typ_27c:v1p2_i100u:cbc is stable now; take it off the list"]


@pytest.mark.parametrize("reason", ["cbc moves +5.70% when its window is widened", "cbc moved a lot"])
def test_row_with_another_movement_fails(reason):
    rows = [("thex:unstable:hbt_typ_27c:v1p2_i100u:cbc", reason, 4)]
    problems = pending.check_unstable(rows, planted_metadata(), "pending")
    assert problems and "other than the measured +5.60%" in problems[0]


def test_model_without_widening_or_file_fails(tmp_path):
    old = {k: v for k, v in planted_metadata().items() if k != "widening"}
    assert "no widening study" in pending.check_unstable([], old, "pending")[0]
    pending_path = tmp_path / "pending"
    pending_path.write_text("thex:findings  not built yet\n")
    problems = pending.check(pending_path, models=[tmp_path / "missing.json"])
    assert any("no model metadata at" in problem for problem in problems)
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{")
    assert pending.main([str(pending_path), "--model", str(garbled)]) == 1


# the element table's columns

def test_summary_without_movement_columns_fails():
    table = pd.DataFrame({"vce": [1.0], "ic_target": [1e-3], "reachable": [True]})
    with pytest.raises(report.ReportError, match="no go_move"):
        report.widening_summary(table)


def test_summary_counts_and_worst():
    table = pd.DataFrame({"vce": [1.0, 1.1, 1.2], "ic_target": [1e-3] * 3, "reachable": [True, True, False]})
    for reading, element in extraction.ELEMENT_OF.items():
        table[f"{reading}_f_lo"] = [1e9, 1e9, np.nan]
        table[f"{element}_move"] = [0.01, -0.2, np.nan]
    rows = report.widening_summary(table)
    assert all(row["points"] == 2 and row["unstable"] == 1 and row["worst"] == (-0.2, (1.1, 1e-3))
               for row in rows)


def test_metadata_round_trip_keeps_the_kind(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(planted_metadata()))
    assert [miss["kind"] for miss in json.loads(path.read_text())["misses"]] == ["unstable"]
