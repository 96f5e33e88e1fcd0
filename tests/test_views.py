"""Touchstone views of the VBIC run and of the hybrid-pi, against a hand formula and a second simulation."""

import cmath

import numpy as np
import pandas as pd
import pytest

from thex import model, playback, run, touchstone, twoport

Z0 = 50.0


def s21_s12_by_hand(y):
    """S21 and S12 of a two-port Y at 50 ohm, from the textbook conversion."""
    y11, y12, y21, y22 = (value * Z0 for value in (y[0, 0], y[0, 1], y[1, 0], y[1, 1]))
    denominator = (1 + y11) * (1 + y22) - y12 * y21
    return -2 * y21 / denominator, -2 * y12 / denominator


@pytest.fixture(scope="module")
def views(one_milliamp, tmp_path_factory):
    point, measured, result = one_milliamp
    table = pd.DataFrame([result.row])
    folder = tmp_path_factory.mktemp("views") / "s2p"
    written = run.write_touchstone(folder, [point], table, "npn13g2_1", "hbt_typ", 27.0)
    return point, result, folder, written


@pytest.mark.spice
def test_both_files_are_written(views):
    _, _, folder, written = views
    assert written == 1
    assert sorted(path.name for path in folder.iterdir()) == ["hpi_v1200mv_i0p001a.s2p", "vbic_v1200mv_i0p001a.s2p"]


@pytest.mark.spice
def test_a_left_out_point_keeps_its_vbic_file_only(one_milliamp, tmp_path):
    point, _, result = one_milliamp
    folder = tmp_path / "s2p"
    written = run.write_touchstone(folder, [point], pd.DataFrame([result.row]), "npn13g2_1", "hbt_typ", 27.0,
                                   {(point.vce, point.ic_target)})
    assert written == 0
    assert [path.name for path in folder.iterdir()] == ["vbic_v1200mv_i0p001a.s2p"]


@pytest.mark.spice
def test_vbic_file_against_hand_conversion(views):
    point, _, folder, _ = views
    sweep = touchstone.read(folder / "vbic_v1200mv_i0p001a.s2p")
    # reference from 1 GHz up
    start = int(np.argmax(point.frozen_frequency >= 1e9))
    index = int(np.argmin(np.abs(point.frozen_frequency - 10e9)))
    s21, s12 = s21_s12_by_hand(point.reference_y[index])
    assert abs(sweep.frequency[index - start] / point.frozen_frequency[index] - 1) < 1e-8
    index -= start
    assert abs(sweep.s[index, 1, 0] / s21 - 1) < 1e-7
    assert abs(sweep.s[index, 0, 1] / s12 - 1) < 1e-7
    assert abs(s21) > 10 * abs(s12)


@pytest.mark.spice
def test_model_file_against_ngspice(views, tmp_path):
    point, result, folder, _ = views
    sweep = touchstone.read(folder / "hpi_v1200mv_i0p001a.s2p")
    elements = {name: result.row[name] for name in model.MODEL_ELEMENTS}
    start = int(np.argmax(point.frozen_frequency >= 1e9))
    band = slice(20, 56)
    frequencies = point.frozen_frequency[start:][band]
    played = playback.Point(0, point.vce, point.ic_target, elements=elements)
    y = playback.run_hybrid("npn13g2_1", "views", tmp_path, [played], frequencies)[0]
    simulated = twoport.s_from_z(twoport.z_from_y(y))
    written = sweep.s[band]
    assert np.all(np.abs(written - simulated) < 1e-6 * np.abs(simulated) + 1e-9)
    phase = cmath.phase(written[10, 1, 0] / written[10, 0, 1])
    assert abs(phase - cmath.phase(simulated[10, 1, 0] / simulated[10, 0, 1])) < 1e-6
