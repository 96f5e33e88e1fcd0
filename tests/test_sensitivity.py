"""The sensitivity study: optimum and far-off window sets at one bias point."""

import pandas as pd
import pytest

from thex import extraction, sensitivity


@pytest.mark.spice
def test_far_off_windows_are_the_search_ranges(one_milliamp):
    _, _, result = one_milliamp
    run = result.extraction
    spans = run.search_spans()
    frequency = run.frequency
    assert frequency[spans["p1"][1] - 1] <= extraction.P1_TOP < frequency[spans["p1"][1]]
    assert frequency[spans["rbb"][0] - 1] < extraction.RBB_BOTTOM <= frequency[spans["rbb"][0]]
    assert spans["p2"] == (0, frequency.size)
    for name, reading in run.readings.items():
        start, stop = spans[name]
        assert start <= reading.window.start and reading.window.stop <= stop


@pytest.mark.spice
def test_both_sets_are_played_back(one_milliamp, tmp_path):
    point, _, result = one_milliamp
    optimum, far = sensitivity.window_sets(result)
    assert all(optimum.elements[name] == result.row[name] for name in extraction.INTRINSIC)
    assert optimum.spans != far.spans
    frequencies = sensitivity.play(point, result, (optimum, far), tmp_path)
    assert 5e9 <= frequencies[0] < 5.4e9 and 37e9 < frequencies[-1] <= 40e9
    assert max(optimum.errors.values()) < 0.05
    assert set(far.errors) == {"y11", "y12", "y21", "y22"}


@pytest.mark.spice
def test_table_from_another_run_fails(one_milliamp):
    point, measured, result = one_milliamp
    table = pd.DataFrame([dict(result.row, rbb=result.row["rbb"] * 1.001)])
    with pytest.raises(sensitivity.StudyError, match="rbb .* extract the corner again"):
        sensitivity.extract_again(point, measured, 27.0, table)


@pytest.mark.spice
def test_point_off_the_grid_fails(one_milliamp):
    point, _, _ = one_milliamp
    with pytest.raises(sensitivity.StudyError, match="not a grid point"):
        sensitivity.find_point([point], 1.25, 1e-3)
