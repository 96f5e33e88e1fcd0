"""Tests of thex.playback: the error figure, the held-out checks and the hybrid-pi deck."""

import numpy as np
import pytest

from thex import hybrid, playback

ELEMENTS = dict(rb=20.0, rc=50.0, re=28.0, rbb=60.0, cbc=3e-15, cc=1.5e-15, cbe=40e-15, rbe=7000.0,
                gmo=0.038, tau_d=0.3e-12, go=5e-6, cce=1.5e-15,
                gbc=2e-7, gav=1e-6, cbep=0.2e-15, cbcp=0.6e-15, sub_cj=1.2e-15, sub_rs=36.0, sub_rp=400.0, sub_cp=21.5e-15)


def two_port(*entries):
    """Y at one frequency per entry, each entry (y11, y12, y21, y22)."""
    return np.array([[[y11, y12], [y21, y22]] for y11, y12, y21, y22 in entries], dtype=complex)


def metadata(**changes):
    data = {
        "holdout_points": [[0.9, 1.33352e-05], [1.1, 2.37137e-05]],
        "extraction_bias": [[0.8, 1e-05], [1.0, 1.77828e-05]],
        "holdout_frequencies": [4.87e9, 5.16e9],
        "extraction_frequencies": [1e9, 5.01187e9, 5.30884e9],
    }
    data.update(changes)
    return data


# error formula

def test_error_against_vbic_and_against_floor():
    vbic = two_port((1e-3, 1j * 2e-4, 0.04, 1e-9))
    model = two_port((1.02e-3, 1j * 1.9e-4, -0.041, 3e-9))
    errors = playback.worst_errors(model, vbic)

    assert abs(errors["y11"] - 0.02) < 1e-12
    assert abs(errors["y12"] - 0.05) < 1e-12
    assert abs(errors["y21"] - 0.025) < 1e-12
    # |Yv| = 1 nS is below A/0.05 = 20 nS, so the floor divides
    assert abs(errors["y22"] - 2e-9 / 2e-8) < 1e-12


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_frequency_is_picked(order):
    vbic = [(1e-3, 1e-4, 0.04, 1e-4), (1e-3, 1e-4, 0.04, 1e-4)]
    model = [(1.01e-3, 1e-4, 0.04, 1e-4), (0.97e-3, 1e-4, 0.04, 1e-4)]
    errors = playback.worst_errors(two_port(*[model[k] for k in order]), two_port(*[vbic[k] for k in order]))

    assert abs(errors["y11"] - 0.03) < 1e-12
    assert errors["y12"] == errors["y21"] == errors["y22"] == 0


# held-out checks

def test_disjoint_metadata_passes():
    playback.check_disjoint(metadata())


def test_held_out_point_among_extraction_points_fails():
    data = metadata(holdout_points=[[0.9, 1.33352e-05], [1.0, 1.77828e-05 * (1 + 1e-12)]])
    with pytest.raises(playback.PlaybackError, match="1.77828e-05 A.*extraction point"):
        playback.check_disjoint(data)


def test_held_out_frequency_among_extraction_frequencies_fails():
    data = metadata(holdout_frequencies=[4.87e9, 5.01187e9])
    with pytest.raises(playback.PlaybackError, match="5.01187e.09 Hz is an extraction frequency"):
        playback.check_disjoint(data)


def test_missing_model_exits_non_zero(tmp_path, capsys):
    code = playback.main(["npn13g2_1", "--corner", "hbt_typ", "--temp", "27", "--build", str(tmp_path)])

    assert code != 0
    assert "no model at" in capsys.readouterr().err


# hybrid-pi deck

@pytest.mark.spice
def test_hybrid_deck_matches_closed_form(tmp_path):
    frequencies = 5e9 * 10 ** (np.arange(37) / 40)
    point = playback.Point(7, 1.2, 1e-3, elements=dict(ELEMENTS))
    y = playback.run_hybrid("npn13g2_1", "test", tmp_path, [point], frequencies)[7]

    expected = hybrid.device_y(frequencies, **ELEMENTS)
    assert np.all(np.abs(np.abs(y) / np.abs(expected) - 1) < 1e-6)
