"""The extraction on the kit's device at single bias points."""

import numpy as np
import pytest

from thex import extraction, extrinsic, hybrid, session


@pytest.fixture(scope="module")
def one_milliamp(tmp_path_factory):
    folder = tmp_path_factory.mktemp("one_milliamp")
    measured = extrinsic.measure("npn13g2_1", "hbt_typ", 27.0, folder / "extrinsic")
    point, = session.run_session("npn13g2_1", "hbt_typ", 27.0, (1.2,), (1e-3,), folder / "session")
    return point, measured, extraction.extract_point(point, measured, 27.0)


@pytest.mark.spice
def test_p1_window_is_flat(one_milliamp):
    _, _, result = one_milliamp
    assert result.row["p1_flat"] and result.row["p1_spread"] <= 0.02


@pytest.mark.spice
def test_point_plays_back_at_5_ghz(one_milliamp):
    point, measured, result = one_milliamp
    elements = {name: result.row[name] for name in hybrid.ELEMENTS}
    nearest = int(np.argmin(np.abs(point.sh_frequency - 5e9)))
    frequency = point.sh_frequency[nearest:nearest + 1]
    modelled = hybrid.device_y(frequency, rb=measured.rb, rc=measured.rc, re=measured.re, **elements)[0]
    device = point.sh_y[nearest]
    for i, j in ((0, 0), (0, 1), (1, 0), (1, 1)):
        assert abs(abs(modelled[i, j]) - abs(device[i, j])) <= 0.05 * abs(device[i, j])


@pytest.mark.spice
def test_every_element_has_a_value(one_milliamp):
    _, _, result = one_milliamp
    assert result.misses == []
    for name in extraction.INTRINSIC + ("rbe", "gmo"):
        assert np.isfinite(result.row[name])


@pytest.mark.spice
def test_gummel_failure_is_a_miss(one_milliamp):
    point, measured, _ = one_milliamp
    short = dict(point.gummel)
    short.update({name: values[:3] for name, values in point.gummel.items()})
    broken = session.BiasPoint(**{**point.__dict__, "gummel": short})
    result = extraction.extract_point(broken, measured, 27.0)
    assert result.misses and result.misses[0][0] == "gummel"
    assert all(np.isnan(result.row[name]) for name in ("rbe", "gmo") + extraction.INTRINSIC)
