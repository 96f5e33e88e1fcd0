"""The kit's benches in ngspice: bias search, P1 at low current, flyback RE, the frozen device's bias."""

import numpy as np
import pytest

from thex import closed_forms, extrinsic, session, twoport, windows

pytestmark = pytest.mark.spice

DEVICE = "npn13g2_1"
TEMP = 27.0
FLYBACK = {"hbt_typ": (28.5, 28.52), "hbt_bcs": (20.8, 20.82), "hbt_wcs": (36.2, 36.22)}


@pytest.fixture(scope="module")
def search(tmp_path_factory):
    folder = tmp_path_factory.mktemp("search") / "run"
    return session.run_session(DEVICE, "hbt_typ", TEMP, (0.4,), (1e-3, 3e-3, 5e-3), folder)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extrinsic")
    return {section: extrinsic.measure(DEVICE, section, TEMP, folder / section) for section in FLYBACK}


@pytest.fixture(scope="module")
def low_current(tmp_path_factory):
    folder = tmp_path_factory.mktemp("low_current") / "run"
    points = session.run_session(DEVICE, "hbt_typ", TEMP, (1.2,), (1e-6, 8e-6), folder)
    return {point.ic_target: point for point in points}


def expression_1_of(point, result):
    z = twoport.deembed(twoport.z_from_y(point.frozen_y), result.rb, result.rc, result.re)
    return point.frozen_frequency, closed_forms.expression_1(point.frozen_frequency, z)


# bias search

def test_bias_search_reaches_3ma(search):
    point = search[1]

    assert point.ic_target == 3e-3
    assert point.reachable
    assert abs(point.ic - 3e-3) <= 1e-3 * 3e-3
    assert 1 <= point.steps <= 8


def test_bias_search_records_5ma_unreachable(search):
    point = search[2]

    assert point.ic_target == 5e-3
    assert not point.reachable
    assert np.isfinite(point.ic)
    assert 4.1e-3 <= point.ic <= 4.4e-3
    assert point.frozen_y is None and point.gummel == {}


def test_bias_search_goes_on_past_unreachable_point(search):
    assert [point.ic_target for point in search] == [1e-3, 3e-3, 5e-3]
    assert [point.reachable for point in search] == [True, True, False]
    assert abs(search[0].ic - 1e-3) <= 1e-3 * 1e-3
    assert search[0].frozen_y is not None and search[1].frozen_y is not None


# frozen device at the self-heated bias

@pytest.mark.parametrize("index", [0, 1])
def test_frozen_device_reproduces_bias(search, index):
    point = search[index]

    assert point.reachable
    assert point.rise > 0
    assert abs(point.frozen_op["ic"] - point.ic) <= session.FROZEN_MATCH * point.ic


# P1 at low current

@pytest.mark.parametrize("ic", [1e-6, 8e-6])
def test_p1_intercept_matches_low_frequency_value(low_current, measured, ic):
    point = low_current[ic]
    assert point.reachable
    frequency, values = expression_1_of(point, measured["hbt_typ"])

    window = windows.choose(frequency, values, "intercept", f_hi=10e9)

    assert frequency[0] == 1e3
    assert window.flat
    assert abs(window.value - values[0]) <= 0.01 * abs(values[0])


def test_p1_not_flat_from_10mhz_at_1ua(low_current, measured):
    frequency, values = expression_1_of(low_current[1e-6], measured["hbt_typ"])
    upper = frequency >= 10e6

    window = windows.choose(frequency[upper], values[upper], "constant")

    assert not window.flat


# flyback RE

@pytest.mark.parametrize("section", list(FLYBACK))
def test_flyback_re_per_corner(measured, section):
    expected, card = FLYBACK[section]
    result = measured[section]

    assert abs(result.re - expected) <= 0.03 * expected
    assert abs(result.card["re"] - card) <= 1e-3 * card


def test_substrate_share_of_base_current(measured):
    share = measured["hbt_typ"].substrate_share

    assert 0.15 <= share <= 0.25


def test_fit_flyback_removes_log_drift():
    current = np.linspace(0.1e-3, 1e-3, 19)
    voltage = 0.05 + 28.5 * current + 0.014 * np.log(current)

    slope = extrinsic.fit_flyback(voltage, current, TEMP)

    assert abs(slope - 28.5) <= 1e-6 * 28.5


def test_fit_flyback_on_straight_line():
    current = np.linspace(0.1e-3, 1e-3, 19)
    voltage = 0.12 + 31.0 * current

    slope = extrinsic.fit_flyback(voltage, current, TEMP)

    assert abs(slope - 31.0) <= 1e-6 * 31.0


def test_hot_rb_is_intercept_against_inverse_current():
    base_currents = np.array([1e-3, 2e-3, 5e-3])
    differences = 23.0 + 0.004 / base_currents

    rb = extrinsic.hot_rb(base_currents, differences)

    assert abs(rb - 23.0) <= 1e-9 * 23.0
