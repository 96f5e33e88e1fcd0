"""The solve with exact derivatives against the finite-difference solve that it replaced, over the
whole hbt_typ, 27 C table."""

import csv
import math
from pathlib import Path

import pytest

from thex import extraction, grid, run

REFERENCE = Path(__file__).parent / "cases" / "solve_reference_hbt_typ_27c.csv"
LIMIT = 1e-9


def reference_rows():
    with REFERENCE.open(newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return [{name: float(value) for name, value in row.items()} for row in csv.DictReader(lines)]


def differences(reference, rows):
    """Element values beyond LIMIT of the reference, and those that gained or lost a value."""
    by_point = {(row["vce"], row["ic_target"]): row for row in rows}
    beyond, changed, compared = [], [], 0
    for expected in reference:
        row = by_point[(expected["vce"], expected["ic_target"])]
        for name in extraction.INTRINSIC:
            old, new = expected[name], row[name]
            if math.isnan(old) and math.isnan(new):
                continue
            compared += 1
            if math.isnan(old) != math.isnan(new):
                changed.append((expected["vce"], expected["ic_target"], name))
            elif not abs(new - old) <= LIMIT * abs(old):
                beyond.append((expected["vce"], expected["ic_target"], name, old, new))
    return compared, beyond, changed


def test_difference_count_is_exact():
    reference = [{"vce": 1.0, "ic_target": 1e-3, **{name: 1.0 for name in extraction.INTRINSIC}}]
    rows = [dict(reference[0], go=1.0 + 2 * LIMIT, cbe=math.nan, cc=1.0 - 0.5 * LIMIT)]
    compared, beyond, changed = differences(reference, rows)
    assert compared == 7
    assert [entry[2] for entry in beyond] == ["go"]
    assert changed == [(1.0, 1e-3, "cbe")]


@pytest.mark.spice
@pytest.mark.xfail(strict=True, reason="listed miss thex:solve:reference: along the near-null direction of "
                                       "Cbc, Cc and Cce the truncated pseudo-inverse leaves the solution to the "
                                       "path of the steps, so exact derivatives do not reproduce it to 1e-9")
def test_solved_elements_match_the_finite_difference_solve(tmp_path):
    reference = reference_rows()
    final = grid.Grid(vce=tuple(sorted({row["vce"] for row in reference})),
                      ic=tuple(sorted({row["ic_target"] for row in reference})))
    measured, points, _ = run.simulate("npn13g2_1", "hbt_typ", 27.0, grid.FULL_GRID, build=tmp_path)
    added, _, _ = run.simulate_refined("npn13g2_1", "hbt_typ", 27.0, grid.FULL_GRID, final, build=tmp_path)
    results = run.extract_points(points + added, measured, 27.0, jobs=run.cores())

    compared, beyond, changed = differences(reference, [result.row for result in results])

    assert len(results) == len(reference)
    assert not beyond and not changed, (f"{len(beyond)} of {compared} element values beyond {LIMIT:g}, "
                                        f"{len(changed)} gained or lost a value")
