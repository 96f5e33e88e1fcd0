"""A bias point of the kit's device, run once and shared by the tests that read it."""

import pytest

from thex import extraction, extrinsic, session


@pytest.fixture(scope="session")
def one_milliamp(tmp_path_factory):
    folder = tmp_path_factory.mktemp("one_milliamp")
    measured = extrinsic.measure("npn13g2_1", "hbt_typ", 27.0, folder / "extrinsic")
    point, = session.run_session("npn13g2_1", "hbt_typ", 27.0, (1.2,), (1e-3,), folder / "session")
    return point, measured, extraction.extract_point(point, measured, 27.0)
