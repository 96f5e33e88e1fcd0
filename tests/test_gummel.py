"""Local NE and NF from synthetic Gummel sweeps with series drops."""

import numpy as np
import pytest

from thex import gummel, kit

THERMAL = kit.thermal_voltage(27.0)
NE, NF = 1.3, 1.02
RB, RE = 23.0, 28.5


def synthetic_sweep(step=1e-3, rb=RB, re=RE):
    v_int = np.arange(0.45, 0.78 + step / 2, step)
    ib = 1e-16 * np.exp(v_int / (NE * THERMAL))
    ic = 1e-15 * np.exp(v_int / (NF * THERMAL))
    ie = ib + ic
    vb = v_int + ib * rb + ie * re
    return {"vb": vb, "ib": ib, "ic": ic, "ie": ie}


def bias_point(sweep, ic, rb=RB, re=RE):
    """The sweep point nearest a collector current and its intrinsic Vbe for the given resistances."""
    index = int(np.argmin(np.abs(np.log(sweep["ic"] / ic))))
    vbe = gummel.intrinsic_vbe(sweep["vb"][index], sweep["ib"][index], sweep["ie"][index], rb, re)
    return index, vbe


@pytest.mark.parametrize("ic", [1e-6, 1e-4, 1e-3, 3e-3])
def test_coefficients_with_true_resistances(ic):
    sweep = synthetic_sweep()
    _, vbe = bias_point(sweep, ic)

    ne, nf, used = gummel.local_coefficients(sweep, vbe, RB, RE, THERMAL)

    assert abs(ne - NE) <= 1e-6 * NE
    assert abs(nf - NF) <= 1e-6 * NF
    assert used >= gummel.MIN_POINTS


def test_too_few_points_in_window():
    sweep = synthetic_sweep(step=3e-3)
    _, vbe = bias_point(sweep, 1e-4)

    with pytest.raises(gummel.GummelError):
        gummel.local_coefficients(sweep, vbe, RB, RE, THERMAL)


def test_bias_outside_sweep():
    sweep = synthetic_sweep()

    with pytest.raises(gummel.GummelError):
        gummel.local_coefficients(sweep, 0.95, RB, RE, THERMAL)


@pytest.mark.parametrize("current, value", [("ib", 0.0), ("ic", 0.0), ("ib", -1e-9), ("ic", -1e-9)])
def test_non_positive_current_in_window(current, value):
    sweep = synthetic_sweep()
    index, vbe = bias_point(sweep, 1e-4)
    sweep[current][index + 2] = value

    with pytest.raises(gummel.GummelError):
        gummel.local_coefficients(sweep, vbe, RB, RE, THERMAL)


def test_low_resistances_bias_nf_at_high_current():
    # rb and re 20% low
    sweep = synthetic_sweep()
    rb, re = 0.8 * RB, 0.8 * RE
    _, vbe = bias_point(sweep, 3e-3, rb, re)

    _, nf, _ = gummel.local_coefficients(sweep, vbe, rb, re, THERMAL)

    assert abs(nf - NF) > 0.01 * NF
