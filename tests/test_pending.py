"""The pending list's own checks, the left-out list, coverage and the floor figure."""

import csv
import json
import math

import numpy as np
import pandas as pd
import pytest

from thex import pending, playback, run

LEFT_OUT_HEADER = "# corner,temp_c,vce_lo,vce_hi,ic_lo,ic_hi,reason\n"
CELL = ("hbt_typ", "27", "0.9", "1", "1e-05", "1.77828e-05")
KEY = pending.cell_key("hbt_typ_27c", "0.9", "1", "1e-05", "1.77828e-05")


def files(tmp_path, pending_rows, cells=(CELL,)):
    left_out = tmp_path / "left_out.csv"
    left_out.write_text(LEFT_OUT_HEADER + "".join(",".join(cell) + ",a reason\n" for cell in cells))
    pending_path = tmp_path / "pending"
    pending_path.write_text("".join(f"{key}  {reason}\n" for key, reason in pending_rows))
    return pending_path, left_out


def playback_csv(tmp_path, status, y22):
    path = tmp_path / "playback.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vce", "ic", "vce_lo", "vce_hi", "ic_lo", "ic_hi", "left_out", "status",
                         "y11_error_pct", "y12_error_pct", "y21_error_pct", "y22_error_pct", "reason"])
        writer.writerow(["0.95", "1.33352e-05", "0.9", "1", "1e-05", "1.77828e-05", "true", status,
                         "0.1", "0.1", "0.1", y22, ""])
    return path


def test_clean_list_passes(tmp_path):
    pending_path, left_out = files(tmp_path, [(KEY, "left out"), ("thex:findings", "not built yet")])
    assert pending.check(pending_path, left_out) == []


@pytest.mark.parametrize("row", ["y21_error", "holdout_points", "y11_floor", "*"])
def test_accuracy_row_fails(tmp_path, row):
    pending_path, left_out = files(tmp_path, [(KEY, "left out"), (f"hybrid_pi:spec:{row}", "too high")])
    assert any("accuracy row" in problem for problem in pending.check(pending_path, left_out))


def test_coverage_row_is_allowed(tmp_path):
    pending_path, left_out = files(tmp_path, [(KEY, "left out"), ("hybrid_pi:spec:coverage", "partial grid")])
    assert pending.check(pending_path, left_out) == []


def test_left_out_cell_needs_its_row_and_the_row_its_cell(tmp_path):
    pending_path, left_out = files(tmp_path, [("thex:left_out:hbt_typ_27c:v9-10_i1u-2u", "stale")])
    problems = pending.check(pending_path, left_out)
    assert any("has no pending row" in problem for problem in problems)
    assert any("names no left-out region" in problem for problem in problems)


def test_row_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("thex:findings\n")
    with pytest.raises(ValueError, match="needs a key and a reason"):
        pending.read(path)


@pytest.mark.parametrize("status, y22, stands", [("played", "5.01", True), ("played", "4.99", False),
                                                 ("no model", "", True)])
def test_left_out_cell_must_still_fail(tmp_path, status, y22, stands):
    pending_path, left_out = files(tmp_path, [(KEY, "left out")])
    problems = pending.check(pending_path, left_out, playback_csv(tmp_path, status, y22))
    assert (problems == []) == stands


def test_missing_playback_report_fails(tmp_path):
    pending_path, left_out = files(tmp_path, [(KEY, "left out")])
    problems = pending.check(pending_path, left_out, tmp_path / "none.csv")
    assert any("no playback report" in problem for problem in problems)


def grid_table(vces, ics, broken=()):
    rows = []
    for vce in vces:
        for ic in ics:
            row = dict(vce=vce, ic_target=ic, reachable=True, rb=20.0, rc=50.0, re=28.0, rbb=40.0, cbc=1e-15,
                       cc=1e-15, cbe=5e-15, rbe=1e4, gmo=ic / 0.026, tau_d=0.0, go=1e-6, cce=1e-15,
                       gbc=2e-7, gav=1e-6, cbep=0.2e-15, cbcp=0.6e-15, sub_cj=1.2e-15, sub_rs=36.0, sub_rp=400.0, sub_cp=21.5e-15)
            if (vce, ic) in broken:
                row["rbb"] = math.nan
            rows.append(row)
    return pd.DataFrame(rows)


def test_coverage_by_hand():
    # 2 x 2 cells of 0.1 V by one decade each; one cell has a corner with no value and one is left out
    table = grid_table((0.8, 0.9, 1.0), (1e-5, 1e-4, 1e-3), broken={(1.0, 1e-3)})
    metadata = {"planned_region": {"vce": (0.4, 2.2), "ic": (1e-6, 1e-2)},
                "left_out": [{"vce": [0.8, 0.9], "ic": [1e-5, 1e-4], "reason": "test"}]}
    served = run.covered_cells(table, metadata)
    assert served == [((0.8, 0.9), (1e-4, 1e-3)), ((0.9, 1.0), (1e-5, 1e-4))]
    expected = 100 * 2 * 0.1 * math.log(10) / (1.8 * math.log(1e4))
    assert abs(run.coverage_pct(table, metadata) - expected) <= 1e-9 * expected


def test_floor_share_by_hand():
    low = np.zeros((2, 2, 2), dtype=complex)
    low[:, 0, 0] = [2e-4, 1e-4]
    low[:, 0, 1] = [5e-5, 4e-5]
    low[:, 1, 0] = [4e-4, 3e-4]
    low[:, 1, 1] = [6e-5, 5e-5]
    other = low * 2
    shares = playback.floor_pct([other, low])
    assert abs(shares["y11"] - 100 * playback.FLOOR_SIEMENS / 1e-4) <= 1e-12
    assert abs(shares["y12"] - 100 * playback.FLOOR_SIEMENS / 4e-5) <= 1e-12
    assert shares == playback.floor_pct([low, other])


def test_left_out_cells_from_a_survey():
    served = playback.Point(0, 0.95, 1.3e-5, cell=((0.9, 1e-5), (0.9, 1.78e-5), (1.0, 1e-5), (1.0, 1.78e-5)))
    served.errors = {"y11": 0.01, "y12": 0.01, "y21": 0.01, "y22": 0.0501}
    passing = playback.Point(1, 0.85, 1.3e-5, cell=((0.8, 1e-5), (0.8, 1.78e-5), (0.9, 1e-5), (0.9, 1.78e-5)))
    passing.errors = {"y11": 0.01, "y12": 0.01, "y21": 0.01, "y22": 0.0499}
    unserved = playback.Point(2, 1.05, 1.3e-5, cell=((1.0, 1e-5), (1.0, 1.78e-5), (1.1, 1e-5), (1.1, 1.78e-5)),
                              reason="no value for rbb")
    cells = playback.left_out_cells([served, passing, unserved])
    assert set(cells) == {(0.9, 1.0, 1e-5, 1.78e-5), (1.0, 1.1, 1e-5, 1.78e-5)}


@pytest.mark.parametrize("label, corner", [("hbt_typ_27C", ("hbt_typ", 27.0)), ("hbt_wcs_125C", ("hbt_wcs", 125.0)),
                                           ("hbt_bcs_m40C", ("hbt_bcs", -40.0))])
def test_corner_names(label, corner):
    assert pending.corner_of(label) == corner


@pytest.mark.parametrize("label", ["hbt_typ_27", "typ_27C", "hbt_typ_-40C"])
def test_garbled_corner_name_fails(label):
    with pytest.raises(ValueError):
        pending.corner_of(label)


# own-point rows

OWN = {"section": "hbt_typ", "temp_c": 27.0, "misses": [], "widening": {},
       "own_points": {"bound": 0.05, "played": 3, "misses": [
           {"name": "hpi_hbt_typ_27c_v2100mv_i3p162em06a", "vce": 2.1, "ic_target": 3.16228e-6, "reason": "",
            "errors_pct": {"y11": 758.871, "y12": 2195.02, "y21": 1608.503, "y22": 2534.2}},
           {"name": "hpi_hbt_typ_27c_v400mv_i0p002371a", "vce": 0.4, "ic_target": 2.37137e-3,
            "errors_pct": None, "reason": "the VBIC bias search did not reach it"}]}}
OWN_KEY = "thex:own_point:hpi_hbt_typ_27c_v2100mv_i3p162em06a"


def own_check(tmp_path, rows, metadata=OWN):
    pending_path, left_out = files(tmp_path, [(KEY, "left out")] + rows)
    model_path = tmp_path / "hbt_typ_27c.json"
    model_path.write_text(json.dumps(metadata))
    return pending.check(pending_path, left_out, models=[model_path])


def test_own_point_rows_give_the_measured_errors():
    rows = pending.own_point_rows(OWN)
    assert rows[OWN_KEY] == ("left out of the hbt_typ 27 C library and Touchstone views, it misses the self-heated "
                             "device at its own bias point (2.1 V, 3.162 uA) by Y11 758.9%, Y12 2195%, Y21 1609%, "
                             "Y22 2534% (bound 5%); thex extract --corner hbt_typ --temp 27")
    assert "cannot be played at its own bias point (0.4 V, 2371 uA): the VBIC bias search" in \
        rows["thex:own_point:hpi_hbt_typ_27c_v400mv_i0p002371a"]


def test_own_point_rows_pass_as_printed(tmp_path):
    assert own_check(tmp_path, list(pending.own_point_rows(OWN).items())) == []


def test_own_point_miss_needs_its_row_and_the_row_its_miss(tmp_path):
    rows = list(pending.own_point_rows(OWN).items())[1:]
    rows.append(("thex:own_point:hpi_hbt_typ_27c_v1000mv_i0p001a", "stale"))
    problems = own_check(tmp_path, rows)
    assert any(f"{OWN_KEY} has no pending row" in problem for problem in problems)
    assert any("v1000mv_i0p001a meets the bound" in problem for problem in problems)
    assert len(problems) == 2


def test_own_point_row_with_other_errors_fails(tmp_path):
    rows = pending.own_point_rows(OWN)
    rows[OWN_KEY] = rows[OWN_KEY].replace("Y22 2534%", "Y22 2533%")
    problems = own_check(tmp_path, list(rows.items()))
    assert len(problems) == 1 and "gives other errors than the measured" in problems[0]


def test_model_without_own_points_fails(tmp_path):
    metadata = {key: value for key, value in OWN.items() if key != "own_points"}
    assert any("played no subcircuit at its own bias point" in problem for problem in own_check(tmp_path, [], metadata))


def test_rows_of_another_corner_are_not_this_models(tmp_path):
    other = ("thex:own_point:hpi_hbt_typ_125c_v2100mv_i3p162em06a", "a row of another model")
    assert own_check(tmp_path, list(pending.own_point_rows(OWN).items()) + [other]) == []
