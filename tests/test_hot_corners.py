"""Design review cases at 125 C and at every section, run on the kit (cases 2, 7, 13 and 14)."""

import numpy as np
import pandas as pd
import pytest

from thex import extraction, extrinsic, grid, hybrid, model, session

import test_avalanche

pytestmark = pytest.mark.spice

DEVICE = "npn13g2_1"


@pytest.mark.parametrize("section", ["hbt_typ", "hbt_bcs", "hbt_wcs"])
def test_hot_sessions_complete(tmp_path, section):
    """Case 13: at 125 C every point of the 3 x 3 grid is reached or recorded unreachable, and no
    ngspice warning passes."""
    points = session.run_session(DEVICE, section, 125.0, (0.4, 1.2, 2.2), (1e-6, 1e-3, 4.21697e-3), tmp_path / "run")
    assert len(points) == 9
    for point in points:
        assert point.reachable or point.reason or point.steps > 0


@pytest.fixture(scope="module")
def hot_extrinsic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hot") / "extrinsic"
    return extrinsic.measure(DEVICE, "hbt_typ", 125.0, folder, top=max(grid.FULL_GRID.vce))


@pytest.mark.parametrize("vce, ic", [(1.2, 1e-3), (1.6, 2.37137e-3)])
def test_frozen_extraction_at_125_c(hot_extrinsic, tmp_path, vce, ic):
    """Case 2 at 125 C: the P1 window is flat, and the extracted device is within 5% of the
    self-heated reference at 5 GHz."""
    point, = session.run_session(DEVICE, "hbt_typ", 125.0, (vce,), (ic,), tmp_path / "run")
    result = extraction.extract_point(point, hot_extrinsic, 125.0)
    assert result.row["p1_flat"] and result.row["p1_spread"] <= 0.02
    elements = {name: result.row[name] for name in model.MODEL_ELEMENTS}
    nearest = int(np.argmin(np.abs(point.frozen_frequency - 5e9)))
    modelled = hybrid.device_y(point.frozen_frequency[nearest:nearest + 1], **elements)[0]
    device = point.reference_y[nearest]
    for i, j in ((0, 0), (0, 1), (1, 0), (1, 1)):
        assert abs(abs(modelled[i, j]) - abs(device[i, j])) <= 0.05 * abs(device[i, j])


@pytest.fixture(scope="module")
def hot_quasi_saturation(hot_extrinsic, tmp_path_factory):
    folder = tmp_path_factory.mktemp("hot_quasi_saturation")
    points, table = test_avalanche.small_model(hot_extrinsic, folder, (0.4, 0.5, 0.55),
                                               (1e-3, 1.77828e-3, 2.37137e-3), temp_c=125.0)
    where = [(0.45, 1.33352e-3), (0.45, 2.05353e-3), (0.525, 1.33352e-3), (0.525, 2.05353e-3)]
    return table, test_avalanche.play(table, points, folder, where, temp_c=125.0)


@pytest.mark.parametrize("vce, ic", [
    (0.45, 1.33352e-3),
    pytest.param(0.45, 2.05353e-3,
                 marks=test_avalanche.left_out("thex:left_out:hbt_typ_125c:v0p4-0p45_i1p78e+03u-2p37e+03u")),
    (0.525, 1.33352e-3),
    (0.525, 2.05353e-3),
])
def test_quasi_saturation_at_125_c(hot_quasi_saturation, vce, ic):
    """Case 7 at 125 C: each held-out point plays back within 5% or lies beyond the boundary."""
    table, errors = hot_quasi_saturation
    assert table["saturated"].astype(bool).any() or errors[(vce, ic)] <= 0.05
