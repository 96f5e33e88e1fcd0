"""Tests of thex.plots: the figures, the S21 and S12 scale factors and bad inputs."""

import numpy as np
import pytest

from thex import plots

PNG = b"\x89PNG\r\n\x1a\n"
FREQUENCY = np.geomspace(1e9, 1e11, 41)


def one_pole():
    """S of a one-pole amplifier, shape (n, 2, 2)."""
    pole = 1 / (1 + 1j * FREQUENCY / 5e9)
    return np.stack([np.stack([0.2 + 0.5 * pole, 0.05 * (1 - pole)], axis=-1),
                     np.stack([-20 * pole, 0.7 * pole], axis=-1)], axis=-2)


def panel(label, level, **changes):
    noise = np.random.default_rng(7).standard_normal(FREQUENCY.size)
    data = dict(label=label, unit="F", measured=level * (1 + 0.03 * noise + FREQUENCY / 2e11),
                corrected=level * (1 + 0.003 * noise), value=level, chosen=(3e9, 2e10),
                widened=(2e9, 4e10))
    data.update(changes)
    return data


def is_png(path):
    data = path.read_bytes()
    return len(data) > len(PNG) and data.startswith(PNG)


# figures

def test_expressions_writes_png(tmp_path):
    panels = [panel("(4) Cbe", 40e-15),
              panel("(1) Re[1/(Z12 - Z21)]", 1e-3, unit="S", corrected=None, value=float("nan"),
                    measured=np.linspace(-1e-3, 2e-3, FREQUENCY.size)),
              panel("(6) Cbc", 3e-15, chosen=(float("nan"), float("nan")))]
    path = plots.expressions(tmp_path / "expressions.png", FREQUENCY, panels, "npn13G2 at 1 mA")

    assert path == tmp_path / "expressions.png"
    assert is_png(path)


def test_smith_writes_png(tmp_path):
    device = one_pole()
    path = plots.smith(tmp_path / "smith.png", FREQUENCY, device, device * 1.02, "npn13G2 at 1 mA")

    assert is_png(path)


# scale factors

def test_scale_factors_of_unequal_traces():
    # 2.6/3 = 0.867 lies nearer 0.8 than 2.6/4 = 0.65, and 0.05*16 = 0.8
    assert plots.scale_factor([0.3, -2.6j]) == plots.Scale(divide=True, factor=3)
    assert plots.scale_factor([0.05, 0.01]) == plots.Scale(divide=False, factor=16)
    assert plots.scale_factor([21.0]).label("S21") == "S21/26"
    assert plots.scale_factor([0.0727]).label("S12") == "S12*11"
    assert plots.scale_factor([0.8]).label("S21") == "S21"


@pytest.mark.parametrize("peak, scale", [
    # /3 gives way to /4 at 0.8*24/7 = 2.742857, where peak/0.8 still rounds to 3
    (2.74, plots.Scale(True, 3)), (2.75, plots.Scale(True, 4)),
    # the edge between *11 and *12 is 0.8/11.5 = 0.069565
    (0.0700, plots.Scale(False, 11)), (0.0690, plots.Scale(False, 12)),
])
def test_scale_factor_either_side_of_an_edge(peak, scale):
    assert plots.scale_factor(np.array([peak / 2, peak])) == scale


# bad inputs

def test_length_mismatch_fails(tmp_path):
    device = one_pole()
    with pytest.raises(ValueError, match=r"s_device has shape \(40, 2, 2\), expected \(41, 2, 2\)"):
        plots.smith(tmp_path / "smith.png", FREQUENCY, device[1:], device, "short")


def test_nan_in_model_names_frequency(tmp_path):
    device = one_pole()
    model = device.copy()
    model[10, 0, 1] = np.nan
    with pytest.raises(ValueError, match=r"s_model is not finite at 3.16228e\+09 Hz"):
        plots.smith(tmp_path / "smith.png", FREQUENCY, device, model, "nan")
    assert not (tmp_path / "smith.png").exists()


def test_panel_missing_key_fails(tmp_path):
    broken = panel("(4) Cbe", 40e-15)
    del broken["widened"]
    with pytest.raises(ValueError, match="panel 1 has no widened"):
        plots.expressions(tmp_path / "expressions.png", FREQUENCY, [panel("(6) Cbc", 3e-15), broken], "x")
