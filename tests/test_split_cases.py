"""The two points of design review case 22, played again: the cell's corners carried as the model
carries them, against the kit's VBIC run at the point."""

import math
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

import arithmetic_case
from thex import extraction, model, playback, split

CASES = Path(__file__).resolve().parent / "cases"
BOUND = 0.05


def carried_cell(case):
    """The cell's corners as the model writes them, and as extracted, each a table of four rows."""
    rows = pd.DataFrame(case["rows"])
    shares = split.neighbour_shares(rows)
    by_corner = {(row["vce"], row["ic_target"]): row for row in rows.to_dict("records")}
    carried = {}
    for packed in case["flipped"]:
        point, measured = arithmetic_case.unpack(packed)
        corner = (point.vce, point.ic_target)
        result = extraction.extract_point(point, measured, case["temp_c"])
        for name in extraction.INTRINSIC:
            assert result.row[name] == pytest.approx(by_corner[corner][name], rel=1e-9), name
        assert shares[corner] == pytest.approx(packed["split_held"], rel=1e-9)
        elements, _, reason = split.solve_held(result, shares[corner])
        assert reason is None
        for name, value in packed["carried"].items():
            assert elements[name] == pytest.approx(value, rel=1e-9), name
        carried[corner] = elements
    corners = [tuple(corner) for corner in case["corners"]]
    extracted = pd.DataFrame([by_corner[corner] for corner in corners])
    written = pd.DataFrame([dict(by_corner[corner], **carried.get(corner, {})) for corner in corners])
    return written, extracted


# Extracted from the frozen device, the hbt_bcs corner's split flips less, and the cell's corners as
# extracted play its point at 1.5% in Y22 (5.6% against the earlier reference), so only the hbt_wcs
# point still shows the miss that the carry mends (7.3% as extracted).
@pytest.mark.spice
@pytest.mark.parametrize("name, shows_miss", [("split_case_bcs_125c.json", False), ("split_case_wcs_125c.json", True)])
def test_point_plays_within_the_bound_with_the_split_carried(name, shows_miss, tmp_path):
    case = arithmetic_case.load(CASES / name)
    written, extracted = carried_cell(case)
    vce, ic = case["point"]
    points = [playback.Point(index, vce, ic, elements=model.ElementGrid(table).interpolate(vce, ic))
              for index, table in enumerate((written, extracted))]
    assert any(split.flipped(row) for row in extracted.to_dict("records"))
    assert not any(split.flipped(row) for row in written.to_dict("records"))

    frequencies = np.array(case["holdout_frequencies"])
    corner = playback.local_corner(case["section"], case["temp_c"], tmp_path)
    y_vbic = playback.run_vbic(case["device"], corner, points[:1], frequencies)[0].y
    y_model = playback.run_hybrid(case["device"], corner.label, corner.folder, points, frequencies)
    carried, as_extracted = (playback.worst_errors(y_model[index], y_vbic) for index in (0, 1))

    # the miss that the carry mends shows with the corners as extracted
    assert (as_extracted["y22"] > BOUND) == shows_miss
    assert max(carried.values()) <= BOUND, {key: f"{100 * value:.2f}%" for key, value in carried.items()}
    assert math.isfinite(max(carried.values()))
