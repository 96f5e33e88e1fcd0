"""Runs of the kit's device shared by the tests that read them."""

import pytest

from thex import extraction, extrinsic, grid, session


@pytest.fixture(scope="session")
def typical_extrinsic(tmp_path_factory):
    """Flybacks, hot Z and the cold bench at hbt_typ, 27 C, with the cold sweep to the grid's top Vce."""
    folder = tmp_path_factory.mktemp("typical") / "extrinsic"
    return extrinsic.measure("npn13g2_1", "hbt_typ", 27.0, folder, top=max(grid.FULL_GRID.vce)), folder


@pytest.fixture(scope="session")
def one_milliamp(tmp_path_factory, typical_extrinsic):
    folder = tmp_path_factory.mktemp("one_milliamp")
    measured, _ = typical_extrinsic
    point, = session.run_session("npn13g2_1", "hbt_typ", 27.0, (1.2,), (1e-3,), folder / "session")
    return point, measured, extraction.extract_point(point, measured, 27.0)
