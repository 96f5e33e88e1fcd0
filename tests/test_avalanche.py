"""The avalanche elements and the edges of the forward region on the kit's device (design review
cases 7, 12 and 16, and the refinement along the 0.4 V edge, run at hbt_typ, 27 C)."""

import math

import numpy as np
import pandas as pd
import pytest

from thex import extraction, grid, kit, model, playback, refine, session, split

pytestmark = pytest.mark.spice

DEVICE = "npn13g2_1"


def small_model(measured, folder, vces, ics, temp_c=27.0):
    """A model on a small grid, built as thex extract builds one: the split carried where it flips."""
    points = session.run_session(DEVICE, "hbt_typ", temp_c, vces, ics, folder / "session")
    table = pd.DataFrame([extraction.extract_point(point, measured, temp_c).row for point in points])
    by_bias = {(point.vce, point.ic_target): point for point in points}
    table, _ = split.carry(table, lambda vce, ic: extraction.extract_point(by_bias[(vce, ic)], measured, temp_c))
    return points, table


def play(table, points, folder, where, temp_c=27.0):
    """The interpolated model against the self-heated VBIC device at held-out points, worst error."""
    frequencies = grid.holdout_frequencies(points[0].sh_frequency)
    corner = playback.local_corner("hbt_typ", temp_c, folder)
    held, errors = [], {}
    for number, (vce, ic) in enumerate(where):
        try:
            held.append(playback.Point(number, vce, ic, elements=model.interpolate(table, vce, ic)))
        except model.ModelError:
            # no model there: the point cannot pass
            errors[(vce, ic)] = math.inf
    kit.prepare_run_folder(corner.folder)
    device = playback.run_vbic(DEVICE, corner, held, frequencies)
    hybrid = playback.run_hybrid(DEVICE, corner.label, corner.folder, held, frequencies)
    errors.update({(point.vce, point.ic): max(playback.worst_errors(hybrid[point.index], device[point.index].y).values())
                   for point in held})
    return errors


@pytest.fixture(scope="module")
def quasi_saturation(typical_extrinsic, tmp_path_factory):
    measured, _ = typical_extrinsic
    folder = tmp_path_factory.mktemp("quasi_saturation")
    points, table = small_model(measured, folder, (0.4, 0.5, 0.55), (1e-3, 1.77828e-3, 2.37137e-3))
    where = [(0.45, 1.33352e-3), (0.45, 2.05353e-3), (0.525, 1.33352e-3), (0.525, 2.05353e-3)]
    return table, play(table, points, folder, where)


def left_out(key):
    return pytest.mark.xfail(strict=True, reason=f"listed miss {key}: the cell is left out of the model")


@pytest.mark.parametrize("vce, ic", [
    (0.45, 1.33352e-3),
    pytest.param(0.45, 2.05353e-3, marks=left_out("thex:left_out:hbt_typ_27c:v0p4-0p45_i1p78e+03u-2p37e+03u")),
    (0.525, 1.33352e-3),
    (0.525, 2.05353e-3),
])
def test_quasi_saturation_plays_back_or_lies_beyond_the_boundary(quasi_saturation, vce, ic):
    """Design review case 7: held-out points in quasi-saturation above 1.33 mA."""
    table, errors = quasi_saturation
    beyond = table["saturated"].astype(bool).any()
    assert beyond or errors[(vce, ic)] <= 0.05


@pytest.fixture(scope="module")
def reversal(typical_extrinsic, tmp_path_factory):
    measured, _ = typical_extrinsic
    folder = tmp_path_factory.mktemp("reversal")
    points, table = small_model(measured, folder, (2.0, 2.1, 2.2), (5.62341e-6, 1e-5))
    return points, table, play(table, points, folder, [(2.05, 7.49894e-6), (2.15, 7.49894e-6)])


def test_reversed_base_current_is_written_as_it_is(reversal):
    """Design review case 12: where the base current reverses, Rbe is negative and gbe' too; the
    elements are complete and are findings, not misses."""
    points, table, _ = reversal
    for point, (_, row) in zip(points, table.iterrows()):
        assert point.frozen_op["ib"] < 0 and row["rbe"] < 0, point.vce
        assert 1 / row["rbe"] - row["gav"] < 0
        assert model.complete(row)


@pytest.mark.parametrize("vce", [
    2.05,
    pytest.param(2.15, marks=left_out("thex:left_out:hbt_typ_27c:v2p1-2p2_i5p62u-10u")),
])
def test_reversed_base_current_plays_back(reversal, vce):
    _, _, errors = reversal
    assert errors[(vce, 7.49894e-6)] <= 0.05


def test_gav_from_y11_and_the_check_from_y21(typical_extrinsic, tmp_path):
    """Design review case 16 at (2.2 V, 3.16 mA): gav read from Re Y11 keeps go positive, and Re Y21
    agrees with gmo + gav; read from Re Y21 alone it would take the other sign."""
    measured, _ = typical_extrinsic
    point, = session.run_session(DEVICE, "hbt_typ", 27.0, (2.2,), (3.16228e-3,), tmp_path / "session")
    row = extraction.extract_point(point, measured, 27.0).row
    assert row["gav"] < 0 < row["go"]
    assert abs(row["gm_check"]) < 0.05
    # gav read from Re Y21 instead: the other sign, and a negative gbe' where Re Y11 is positive
    from_y21 = row["gm_y21"] - row["gmo"]
    assert np.sign(from_y21) != np.sign(row["gav"])
    assert row["re_y11"] > 0 > 1 / row["rbe"] - from_y21


EDGE = (0.401, 1.603e-3)


def test_the_0p4v_edge_is_refined_in_a_second_pass(typical_extrinsic, tmp_path):
    """Along 0.4 V the bend from 1 mA to 1.78 mA shows only once 2.37 mA is on the grid. One pass
    left the 1.33 mA column out and (0.401 V, 1.603 mA) missed Y22; the second pass adds it."""
    measured, _ = typical_extrinsic
    base = grid.Grid(vce=(0.4, 0.5, 0.6, 2.1, 2.2), ic=(5.62341e-4, 1e-3, 1.77828e-3, 3.16228e-3, 4.21697e-3))
    points = session.run_session(DEVICE, "hbt_typ", 27.0, base.vce, base.ic, tmp_path / "session")

    rows = [extraction.extract_point(point, measured, 27.0).row for point in points]

    def add(coarse, wider, step):
        columns = tuple(ic for ic in wider.ic if ic not in coarse.ic)
        added = session.run_session(DEVICE, "hbt_typ", 27.0, wider.vce, columns, tmp_path / f"columns_{step}")
        extracted = [extraction.extract_point(point, measured, 27.0).row for point in added]
        points.extend(added)
        rows.extend(extracted)
        return extracted

    frequencies = grid.holdout_frequencies(points[0].sh_frequency)
    final, record = refine.passes(list(rows), base, frequencies, add,
                                  candidates={"vce": (), "ic": (1.33352e-3, 2.37137e-3)})
    decided = {(entry["step"], entry["value"]): entry for entry in record}
    assert not decided[(1, 1.33352e-3)]["refined"] and decided[(1, 2.37137e-3)]["refined"]
    assert decided[(2, 1.33352e-3)]["refined"] and decided[(2, 1.33352e-3)]["at"] == 0.4
    assert final.ic == (5.62341e-4, 1e-3, 1.33352e-3, 1.77828e-3, 2.37137e-3, 3.16228e-3, 4.21697e-3)

    by_bias = {(point.vce, point.ic_target): point for point in points}
    table = pd.DataFrame(sorted(rows, key=lambda row: (row["vce"], row["ic_target"])))
    table, _ = split.carry(table, lambda vce, ic: extraction.extract_point(by_bias[(vce, ic)], measured, 27.0))
    one_pass = table[table["ic_target"] != 1.33352e-3]
    assert play(table, points, tmp_path / "two_passes", [EDGE])[EDGE] <= 0.05
    assert play(one_pass, points, tmp_path / "one_pass", [EDGE])[EDGE] > 0.05
