import thex  # noqa: F401  (pins the arithmetic before numpy)

import numpy as np
import pytest

from thex import grid
from thex.findings import approximation

# npn13G2-sized circuit at about 1 mA, with the paper's neglected elements taken out
KNOWN = dict(rbb=45.0, cbc=1.4e-15, cc=0.4e-15, cbe=9.0e-15, rbe=18000.0, gmo=0.038, tau_d=0.3e-12, go=0.0,
             cce=0.0, gbc=0.0, gav=0.0)
BELOW = grid.sweep(1e8, 1e10, 40)


def test_forms_agree_below_10_ghz_without_cce_and_go():
    assert np.max(approximation.errors(BELOW, KNOWN)) < 0.005


def slopes(frequency, values):
    omega2 = (2 * np.pi * frequency) ** 2
    return (values[..., 1] - values[..., 0]) / (omega2[1] - omega2[0])


@pytest.mark.parametrize("number, tau_d, within", [(0, 0.3e-12, 0.01), (1, 0.1e-12, 0.05)])
def test_omega_squared_terms_have_the_circuits_sign_and_size(number, tau_d, within):
    # the slope against omega squared near 1 GHz, where the higher terms are small
    circuit = dict(KNOWN, tau_d=tau_d)
    frequency = np.array([1e9, 2e9])
    exact = slopes(frequency, approximation.exact(frequency, circuit)[number])
    printed = slopes(frequency, approximation.approximated(frequency, circuit)[number])
    assert printed == pytest.approx(exact, rel=within)
    assert abs(-printed - exact) > 0.5 * abs(exact)


def test_cce_breaks_4_at_every_frequency():
    with_cce = dict(KNOWN, cce=1.1e-15, go=3e-6)
    frequency = grid.sweep(10.5e9, 200e9, 40)
    start, size = approximation.first_past(frequency, approximation.errors(frequency, with_cce)[3])
    assert start == frequency[0] and size > 0.5


def test_first_past_takes_the_first_point_beyond_the_limit():
    frequency = np.array([1e10, 2e10, 3e10, 4e10])
    assert approximation.first_past(frequency, np.array([0.01, 0.0501, 0.04, 0.2])) == (2e10, 0.0501)
    assert np.isnan(approximation.first_past(frequency, np.array([0.01, 0.05, 0.049, 0.0]))[0])
    # a NaN error cannot pass for a small one
    assert approximation.first_past(frequency, np.array([0.01, np.nan, 0.0, 0.0]))[0] == 2e10
