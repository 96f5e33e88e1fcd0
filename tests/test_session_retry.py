"""The session's fall-back when ngspice warns: a row per session, then a point per session."""

import json
import math

import pytest

from thex import session, spice


def fake_part(warned, starts):
    """A stand-in for one session deck: it warns for the given (vces, ics) sets and records the
    Vbe each deck starts from."""
    def run(job, folder, vces, ics, start):
        folder.mkdir(parents=True, exist_ok=True)
        starts[(tuple(vces), tuple(ics))] = start
        if any(warn(vces, ics) for warn in warned):
            raise spice.SpiceError(f"ngspice failed on {folder}/session.sp: Warning: singular matrix:  check node x "
                                   f"(log {folder}/session.out)")
        return [session.BiasPoint(0, vce, ic, True, 3, 0.7 + vce / 10 + ic, ic, ic / 100, ic, 0.0, 0.0)
                for vce in vces for ic in ics]
    return run


@pytest.fixture
def grid_run(monkeypatch, tmp_path):
    starts = {}
    warned = [lambda vces, ics: len(vces) > 1,                       # the whole grid
              lambda vces, ics: vces == [1.2] and len(ics) > 1,      # the row at 1.2 V
              lambda vces, ics: vces == [1.2] and ics == [1e-3]]     # and its point at 1 mA alone
    monkeypatch.setattr(session, "_run_part", fake_part(warned, starts))
    points = session.run_session("npn13g2_1", "hbt_typ", 27.0, (0.6, 1.2), (1e-6, 1e-3, 2e-3), tmp_path / "run")
    return points, starts, json.loads((tmp_path / "run" / "parts.json").read_text())


def test_a_point_that_warns_alone_is_unreachable_with_the_warning(grid_run):
    points, _, _ = grid_run
    assert [(point.vce, point.ic_target) for point in points] == [(0.6, 1e-6), (0.6, 1e-3), (0.6, 2e-3),
                                                                 (1.2, 1e-6), (1.2, 1e-3), (1.2, 2e-3)]
    assert [point.index for point in points] == list(range(6))
    failed = [point for point in points if not point.reachable]
    assert [(point.vce, point.ic_target) for point in failed] == [(1.2, 1e-3)]
    assert "singular matrix" in failed[0].reason and math.isnan(failed[0].ic)


def test_each_retry_starts_from_the_nearest_converged_point(grid_run):
    points, starts, _ = grid_run
    row_start = session.start_vbe(27.0)
    # the row at 1.2 V starts from the lowest-current point of the row before, each point alone from
    # the last one that converged in its own row
    assert starts[((1.2,), (1e-6, 1e-3, 2e-3))] == points[0].vbe
    assert starts[((1.2,), (1e-6,))] == points[0].vbe
    assert starts[((1.2,), (1e-3,))] == points[3].vbe
    assert starts[((1.2,), (2e-3,))] == points[3].vbe
    assert starts[((0.6,), (1e-6, 1e-3, 2e-3))] == row_start


def test_the_parts_are_recorded(grid_run):
    _, _, parts = grid_run
    assert parts[0] == {"folder": "row_0", "vces": [0.6], "ics": [1e-6, 1e-3, 2e-3]}
    assert [part["folder"] for part in parts[1:]] == ["row_1/point_0", None, "row_1/point_2"]
    assert "singular matrix" in parts[2]["reason"]


def test_start_falls_two_millivolts_per_kelvin():
    assert session.start_vbe(27.0) == session.SETTINGS["vbe_start"]
    assert abs(session.start_vbe(125.0) - (session.SETTINGS["vbe_start"] - 0.196)) < 1e-9
    assert abs(session.start_vbe(-40.0) - (session.SETTINGS["vbe_start"] + 0.134)) < 1e-9


@pytest.mark.parametrize("text, cured", [
    ("ngspice failed on a/session.sp: Warning: singular matrix:  check node x (log a/session.out)", True),
    ("ngspice failed on a/session.sp: Warning: singular matrix: x; Error: unknown model (log a/session.out)", False),
    ("ngspice failed on a/session.sp: exit code 1 (log a/session.out)", False),
    ("missing simulator output a/op_0", False),
])
def test_only_convergence_trouble_is_run_again(text, cured):
    assert session.convergence_only(spice.SpiceError(text)) is cured
