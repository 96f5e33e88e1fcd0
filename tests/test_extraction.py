"""The extraction on the kit's device at single bias points."""

import math

import numpy as np
import pytest

from thex import extraction, hybrid, model, session


@pytest.mark.spice
def test_p1_window_is_flat(one_milliamp):
    _, _, result = one_milliamp
    assert result.row["p1_flat"] and result.row["p1_spread"] <= 0.02


@pytest.mark.spice
def test_point_plays_back_at_5_ghz(one_milliamp):
    point, measured, result = one_milliamp
    elements = {name: result.row[name] for name in model.MODEL_ELEMENTS}
    nearest = int(np.argmin(np.abs(point.frozen_frequency - 5e9)))
    frequency = point.frozen_frequency[nearest:nearest + 1]
    modelled = hybrid.device_y(frequency, **elements)[0]
    device = point.reference_y[nearest]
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


@pytest.mark.spice
def test_every_element_has_a_movement_and_widened_window(one_milliamp):
    point, _, result = one_milliamp
    step = 10 ** (1 / 40)
    frequency = point.frozen_frequency
    for name in extraction.READINGS:
        assert np.isfinite(result.row[f"{extraction.ELEMENT_OF[name]}_move"])
        low, high = result.row[f"{name}_f_lo"], result.row[f"{name}_f_hi"]
        wide_low, wide_high = result.row[f"{name}_wide_f_lo"], result.row[f"{name}_wide_f_hi"]
        expected_low = max(low / math.sqrt(high / low), frequency[0])
        expected_high = min(high * math.sqrt(high / low), frequency[-1])
        assert expected_low <= wide_low * (1 + 1e-9) and wide_low < expected_low * step * 1.01
        assert expected_high >= wide_high * (1 - 1e-9) and wide_high > expected_high / step / 1.01
