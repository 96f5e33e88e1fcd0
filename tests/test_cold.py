"""The cold bench's fits and the parasitic de-embedding, on tabulated cases."""

import math

import numpy as np
import pandas as pd
import pytest

from thex import cold, hybrid, kit, run, twoport

VOLTAGE = np.round(np.concatenate([np.arange(-2.0, -0.99, 0.05), np.arange(-1.0, 0.101, 0.05)]), 3)
BC = dict(overlap=0.59e-15, junction=1.27e-15, potential=0.558, grading=0.12)


def law(overlap, junction, potential, grading, voltage=VOLTAGE):
    return overlap + junction * (1 - voltage / potential) ** -grading


def pattern(size, voltage=VOLTAGE):
    """A fixed relative disturbance of the readings, not a smooth function of V."""
    return size * np.sin(7.3 * np.arange(voltage.size) + 0.4)


# C(V) fit

def test_fit_returns_the_tabulated_law():
    fit = cold.fit_cv(VOLTAGE, law(**BC), "test")
    for name, value in BC.items():
        assert abs(getattr(fit, name) / value - 1) < 1e-6, name
    assert fit.resolved and fit.rms < 1e-9


def test_zero_overlap_comes_back_as_zero():
    readings = law(0.0, 1.27e-15, 0.558, 0.12)
    raw = []
    for sign in (1, -1):
        fit = cold.fit_cv(VOLTAGE, readings * (1 + sign * pattern(1e-7)), "test")
        raw.append(fit.fitted)
        assert fit.overlap == 0.0 and not fit.resolved
        assert abs(fit.fitted) <= fit.bound["overlap"]
    assert min(raw) < 0 < max(raw)


def test_overlap_just_inside_and_just_outside_its_bound():
    noise = pattern(1e-7)
    probe = cold.fit_cv(VOLTAGE, law(0.0, 1.27e-15, 0.558, 0.12) * (1 + noise), "test")
    bound, shift = probe.bound["overlap"], probe.fitted
    inside = cold.fit_cv(VOLTAGE, law(0.8 * bound - shift, 1.27e-15, 0.558, 0.12) * (1 + noise), "test")
    outside = cold.fit_cv(VOLTAGE, law(1.25 * bound - shift, 1.27e-15, 0.558, 0.12) * (1 + noise), "test")
    assert inside.overlap == 0.0 and not inside.resolved
    assert outside.resolved and abs(outside.overlap / (1.25 * bound) - 1) < 0.05


def test_negative_overlap_beyond_its_bound_fails():
    with pytest.raises(cold.ColdError, match="negative overlap"):
        cold.fit_cv(VOLTAGE, law(-0.1e-15, 1.27e-15, 0.558, 0.12), "test")


@pytest.mark.parametrize("size, fails", [(0.9e-5, False), (1.2e-5, True)])
def test_rms_limit(size, fails):
    alternating = size * (-1.0) ** np.arange(VOLTAGE.size)
    readings = law(**BC) * (1 + alternating)
    if fails:
        with pytest.raises(cold.ColdError, match="rms"):
            cold.fit_cv(VOLTAGE, readings, "test")
    else:
        assert cold.fit_cv(VOLTAGE, readings, "test").rms <= cold.RMS_LIMIT


@pytest.mark.parametrize("voltage, readings", [
    (VOLTAGE[:5], law(**BC)[:5]),
    (VOLTAGE, np.where(VOLTAGE == 0, math.nan, law(**BC))),
    (VOLTAGE, np.where(VOLTAGE == 0, -1e-15, law(**BC))),
    (VOLTAGE[:-1], law(**BC)),
])
def test_garbled_readings_fail(voltage, readings):
    with pytest.raises(cold.ColdError):
        cold.fit_cv(voltage, readings, "test")


def test_sensitivity_against_refits():
    """The reported sensitivity against one found by moving each reading and fitting again."""
    readings = law(0.207e-15, 2.18e-15, 0.92, 0.12)
    fit = cold.fit_cv(VOLTAGE, readings, "test")
    step = 1e-8
    moves = []
    for index in range(VOLTAGE.size):
        nudged = readings.copy()
        nudged[index] *= 1 + step
        moves.append(cold.fit_cv(VOLTAGE, nudged, "test").fitted - fit.fitted)
    refitted = cold.CHANGE * np.sum(np.abs(moves)) / step
    assert abs(refitted / fit.sensitivity["overlap"] - 1) < 0.05
    # a weakly graded junction: a 1e-4 change of the readings can move the overlap by more than itself
    assert fit.sensitivity["overlap"] > fit.overlap


def test_junction_without_overlap():
    readings = law(0.0, 1.5e-15, 0.46, 0.23)
    fit = cold.fit_cv(VOLTAGE[VOLTAGE <= 0], readings[VOLTAGE <= 0], "test", with_overlap=False)
    assert fit.overlap == 0.0 and abs(fit.junction / 1.5e-15 - 1) < 1e-6 and "overlap" not in fit.sensitivity


# card temperature law

def test_junction_potential_at_nominal_and_at_125_c():
    assert abs(kit.junction_potential(0.558, 1.12, 27.0) - 0.558) < 1e-9
    # the base-collector potential of the card at 125 C that the design names (0.345 V)
    assert abs(kit.junction_potential(0.558, 1.12, 125.0) - 0.345) < 1e-3
    assert kit.junction_potential(0.558, 1.12, -40.0) > 0.558


# tied check and worst figures

@pytest.mark.parametrize("ratios", [[1e-5, 2e-4], [2e-4, 1e-5]])
def test_vanishing_takes_the_worst(ratios):
    assert cold.vanishing(ratios, "test") == 2e-4


@pytest.mark.parametrize("ratios", [[1e-5, 1.1e-3], [1.1e-3, 1e-5]])
def test_reading_that_does_not_vanish_fails(ratios):
    with pytest.raises(cold.ColdError, match="not the substrate junction"):
        cold.vanishing(ratios, "test")


@pytest.mark.parametrize("errors", [[1e-4, 3e-4, math.nan], [3e-4, math.nan, 1e-4]])
def test_worst_network_error(errors):
    assert run.worst_network_error(pd.DataFrame({"sub_fit_error": errors})) == 3e-4


def test_no_network_error_fails():
    with pytest.raises(ValueError):
        run.worst_network_error(pd.DataFrame({"sub_fit_error": [math.nan]}))


# substrate table

FREQUENCY = np.array([1e9, 1e10, 1e11])


def substrate_table():
    vcs = np.array([0.1, 0.15, 0.2])
    admittance = np.array([[1 + 2j, 3 + 5j, 7 + 11j], [13 + 17j, 19 + 23j, 29 + 31j], [37 + 41j, 43 + 47j, 53 + 59j]])
    return cold.Substrate(FREQUENCY, vcs, admittance)


@pytest.mark.parametrize("vcs, index, share", [(0.12, 0, 0.4), (0.185, 1, 0.7), (0.15, 1, 0.0), (0.2, 1, 1.0)])
def test_substrate_interpolation(vcs, index, share):
    table = substrate_table()
    expected = (1 - share) * table.admittance[index] + share * table.admittance[index + 1]
    assert np.allclose(table.at(vcs, FREQUENCY), expected, rtol=1e-12, atol=0)


@pytest.mark.parametrize("vcs", [0.05, 0.25])
def test_substrate_outside_the_sweep_fails(vcs):
    with pytest.raises(cold.ColdError, match="outside"):
        substrate_table().at(vcs)


def test_substrate_on_another_sweep_fails():
    with pytest.raises(cold.ColdError, match="frequency"):
        substrate_table().at(0.12, FREQUENCY * 1.001)


# substrate network

def test_network_fit_returns_a_known_network():
    frequency = np.logspace(9, np.log10(200e9), 93)
    known = dict(junction=1.44e-15, series=35.6, parallel=399.0, shunt=21.5e-15)
    fit = cold.fit_network(frequency, cold.network_admittance(frequency, *known.values()))
    for name, value in known.items():
        assert abs(fit[name] / value - 1) < 1e-5, name
    assert fit["worst_error"] < 1e-8


def test_model_branch_is_the_fitted_network():
    frequency = np.array([1e9, 40e9])
    values = (1.44e-15, 35.6, 399.0, 21.5e-15)
    assert np.allclose(hybrid.substrate_y(frequency, *values), cold.network_admittance(frequency, *values), rtol=1e-14)


# de-embedding order

def test_deembedding_undoes_embedding():
    frequency = np.array([1e3, 1e9, 1e11])
    z = np.array([[[500 + 20j, 40 - 3j], [-2000 + 100j, 3000 - 800j]]] * 3)
    substrate = cold.network_admittance(frequency, 1.44e-15, 35.6, 399.0, 21.5e-15)
    y = twoport.embed_parasitics(z, frequency, 0.2e-15, 0.6e-15, 23.0, 53.0, substrate, 28.7)
    back = twoport.deembed_parasitics(y, frequency, 0.2e-15, 0.6e-15, 23.0, 53.0, substrate, 28.7)
    assert np.allclose(back, z, rtol=1e-10, atol=0)


def test_each_parasitic_sits_where_the_design_puts_it():
    """Hand values at 10 GHz: each element alone added to a known intrinsic Y."""
    frequency = np.array([10e9])
    omega = 2 * np.pi * frequency[0]
    y = np.array([[[1e-3 + 2e-4j, -1e-5 - 3e-5j], [4e-2 - 1e-3j, 2e-4 + 5e-5j]]])
    z = twoport.z_from_y(y)
    zero = np.zeros(1)

    with_cbep = twoport.embed_parasitics(z, frequency, 1e-15, 0.0, 0.0, 0.0, zero, 0.0)
    assert np.allclose(with_cbep - y, [[[1j * omega * 1e-15, 0], [0, 0]]], rtol=0, atol=1e-13)
    with_cbcp = twoport.embed_parasitics(z, frequency, 0.0, 1e-15, 0.0, 0.0, zero, 0.0)
    c = 1j * omega * 1e-15
    assert np.allclose(with_cbcp - y, [[[c, -c], [-c, c]]], rtol=0, atol=1e-13)
    with_substrate = twoport.embed_parasitics(z, frequency, 0.0, 0.0, 0.0, 0.0, np.array([3e-4j]), 0.0)
    assert np.allclose(with_substrate - y, [[[0, 0], [0, 3e-4j]]], rtol=0, atol=1e-13)
    with_re = twoport.z_from_y(twoport.embed_parasitics(z, frequency, 0.0, 0.0, 0.0, 0.0, zero, 28.7))
    assert np.allclose(with_re - z, [[[28.7, 28.7], [28.7, 28.7]]], rtol=0, atol=1e-9)

    # the substrate branch hangs inside Rc: with Rc present it is not a plain change of Y22
    behind_rc = twoport.embed_parasitics(z, frequency, 0.0, 0.0, 0.0, 53.0, np.array([3e-4j]), 0.0)
    before_rc = twoport.y_from_z(twoport.z_from_y(y + [[0, 0], [0, 3e-4j]]) + twoport.extrinsic_z(0, 53.0, 0))
    assert np.allclose(behind_rc, before_rc, rtol=1e-12, atol=0)


# overlaps against 27 C

class Overlaps:
    def __init__(self, cbep, cbcp):
        self.cbep, self.cbcp = cbep, cbcp


@pytest.mark.parametrize("factor", [1.0099, 0.9901])
def test_overlap_drift_within_the_limit(factor):
    changes = cold.drift(Overlaps(0.2e-15 * factor, 0.6e-15), Overlaps(0.2e-15, 0.6e-15), 125.0)
    assert abs(changes["cbep"] - (factor - 1)) < 1e-12 and changes["cbcp"] == 0.0


@pytest.mark.parametrize("factor", [1.0101, 0.9899])
def test_overlap_drift_past_the_limit_fails(factor):
    with pytest.raises(cold.ColdError, match="cbcp at 125 C"):
        cold.drift(Overlaps(0.2e-15, 0.6e-15 * factor), Overlaps(0.2e-15, 0.6e-15), 125.0)


def test_overlap_that_appears_away_from_27_c_fails():
    assert cold.drift(Overlaps(0.0, 0.6e-15), Overlaps(0.0, 0.6e-15), -40.0)["cbep"] == 0.0
    with pytest.raises(cold.ColdError, match="cbep"):
        cold.drift(Overlaps(0.1e-15, 0.6e-15), Overlaps(0.0, 0.6e-15), -40.0)


def test_network_worst_error_by_hand():
    frequency = np.logspace(9, np.log10(200e9), 93)
    admittance = cold.network_admittance(frequency, 1.44e-15, 35.6, 399.0, 21.5e-15)
    admittance[40] *= 1.02
    fit = cold.fit_network(frequency, admittance)
    assert 0.015 < fit["worst_error"] < 0.025


def test_ratios_to_the_card_by_hand():
    class Fit:
        def __init__(self, junction):
            self.junction = junction

    class Bench:
        cbep, cbcp, junction = 0.21e-15, 0.6e-15, Fit(1.4e-15)
        network = {"series": 46.0, "parallel": 380.0, "shunt": 43e-15}

    card = {"be": {"overlap": 0.2e-15}, "bc": {"overlap": 0.5e-15}, "sub": {"junction": 1.5e-15},
            "network": {"series": 23.0, "rsub": 400.0, "csub": 21.5e-15}}
    ratios = cold.ratios(Bench(), card)
    expected = {"cbep_over_cbeo": 1.05, "cbcp_over_cbco": 1.2, "junction_over_cjcp": 1.4 / 1.5,
                "series_over_card": 2.0, "parallel_over_rsub": 0.95, "shunt_over_csub": 2.0}
    assert ratios.keys() == expected.keys()
    for name, value in expected.items():
        assert abs(ratios[name] / value - 1) < 1e-12, name
