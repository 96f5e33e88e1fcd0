"""The transient check: the projection, the limit, failed runs, and the check against ngspice."""

import itertools
import math

import numpy as np
import pytest

from thex import session, spice, thermal, transient

FREQUENCY = 5.021476589074e9
TYPICAL = transient.Target("hbt_typ", 27.0, 1.6, 3e-3)

# a two-port with all four entries apart, so that a swapped row or column shows
KNOWN_Y = np.array([[3.4e-4 + 0.9e-4j, -2.1e-6 - 5.6e-5j], [2.3e-2 - 1.2e-3j, 4.1e-5 + 1.2e-4j]])


# Fourier projection

@pytest.mark.parametrize("phase", [0.0, 0.7, -2.5])
def test_projection_recovers_amplitude_and_phase_under_a_slow_tail(phase):
    times = transient.window(FREQUENCY)
    phasor = 1.7e-7 * np.exp(1j * phase)
    # a fifth of the amplitude, decaying with the thermal node's 11.35 ns
    tail = 3.4e-8 * np.exp(-times / 11.35e-9)
    values = 4.2e-3 + np.real(phasor * np.exp(2j * np.pi * FREQUENCY * times)) + tail

    found = transient.fundamental(times, values, FREQUENCY)

    assert abs(abs(found) / abs(phasor) - 1) < 1e-5
    assert abs(np.angle(found / phasor)) < 1e-5


def test_window_holds_whole_periods_after_settling():
    times = transient.window(FREQUENCY)
    step = 1 / (FREQUENCY * transient.POINTS_PER_PERIOD)

    assert times.size == transient.MEASURE_PERIODS * transient.POINTS_PER_PERIOD
    assert times[0] == pytest.approx(transient.SETTLE_PERIODS / FREQUENCY, rel=1e-12)
    assert times[-1] + step == pytest.approx((transient.SETTLE_PERIODS + transient.MEASURE_PERIODS) / FREQUENCY,
                                             rel=1e-12)


# limit

def readings_with(errors):
    return [transient.Reading(name, 1e-3 * (1 + error), 1e-3) for name, error in errors]


@pytest.mark.parametrize("sign", [1, -1])
def test_error_just_inside_the_limit_passes_and_just_past_fails(sign):
    inside = readings_with([("Y11", 0.0), ("Y12", 0.0), ("Y21", 0.0), ("Y22", sign * 0.999 * transient.LIMIT)])
    past = readings_with([("Y11", 0.0), ("Y12", 0.0), ("Y21", 0.0), ("Y22", sign * 1.001 * transient.LIMIT)])

    assert transient.Check("point", FREQUENCY, transient.LIMIT, inside).passed
    assert not transient.Check("point", FREQUENCY, transient.LIMIT, past).passed


def test_worst_element_whatever_the_order():
    errors = [("Y11", 4e-4), ("Y12", -9.9e-4), ("Y21", 2e-4), ("Y22", 9e-4)]

    for order in itertools.permutations(errors):
        readings = readings_with(order)
        assert transient.worst(readings).element == "Y12"
        assert transient.Check("point", FREQUENCY, transient.LIMIT, readings).passed


def test_worst_element_past_the_limit_fails_whatever_the_order():
    errors = [("Y11", 4e-4), ("Y12", -9.9e-4), ("Y21", 1.2e-3), ("Y22", 9e-4)]

    for order in itertools.permutations(errors):
        readings = readings_with(order)
        assert transient.worst(readings).element == "Y21"
        assert not transient.Check("point", FREQUENCY, transient.LIMIT, readings).passed


def test_reading_that_is_not_finite_is_the_worst_and_fails():
    readings = readings_with([("Y11", 1e-4), ("Y12", 0.0), ("Y21", 0.0)])
    readings.append(transient.Reading("Y22", math.nan, 1e-3))

    assert transient.worst(readings).element == "Y22"
    assert not transient.Check("point", FREQUENCY, transient.LIMIT, readings).passed


def test_missing_elements_or_a_failed_run_fail():
    three = readings_with([("Y11", 0.0), ("Y12", 0.0), ("Y21", 0.0)])
    four = readings_with([("Y11", 0.0), ("Y12", 0.0), ("Y21", 0.0), ("Y22", 0.0)])

    assert not transient.Check("point", FREQUENCY, transient.LIMIT, three).passed
    assert not transient.Check("point", FREQUENCY, transient.LIMIT, []).passed
    assert not transient.Check("point", FREQUENCY, transient.LIMIT, four, reason="ngspice failed").passed
    assert transient.verdict([transient.Check("point", FREQUENCY, transient.LIMIT, four, reason="x")]).endswith("FAIL")


# transient outputs

def ngspice_times(frequency):
    """Time points as ngspice takes them: short first steps, then the maximum step, off the uniform grid."""
    step = 1 / (frequency * transient.POINTS_PER_PERIOD)
    stop = (transient.SETTLE_PERIODS + transient.MEASURE_PERIODS) / frequency
    start = np.cumsum([0.0, 0.1, 0.1, 0.2, 0.4, 0.8]) * step
    return np.concatenate([start, np.arange(start[-1] + step, stop, step), [stop]])


def write_drive(path, frequency, port, y=KNOWN_Y, vbe=0.94, vce=1.6, currents=(3e-5, 3e-3)):
    """A drive's output as wrdata writes it, for a device of admittance y."""
    times = ngspice_times(frequency)
    drive = -1j * transient.AMPLITUDE
    voltages = [np.full(times.size, vbe), np.full(times.size, vce)]
    voltages[port] = voltages[port] + transient.AMPLITUDE * np.sin(2 * np.pi * frequency * times)
    wave = drive * np.exp(2j * np.pi * frequency * times)
    into = [dc + np.real(y[row, port] * wave) for row, dc in enumerate(currents)]
    # the run starts at rest, from the operating point
    for row, dc in enumerate(currents):
        into[row][0] = dc
    table = np.column_stack([times, voltages[0], voltages[1], -into[0], -into[1]])
    lines = [" ".join(transient.COLUMNS)] + [" ".join(f"{value:.15e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("port", [0, 1])
def test_drive_reads_its_column_of_y(tmp_path, port):
    path = write_drive(tmp_path / "drive", FREQUENCY, port)

    start, column = transient.read_drive(path, FREQUENCY, port)

    assert start == pytest.approx(-3e-3, rel=1e-12)
    np.testing.assert_allclose(column, KNOWN_Y[:, port], rtol=1e-7)


def test_missing_output_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing simulator output"):
        transient.read_drive(tmp_path / "self_heated_b", FREQUENCY, 0)


@pytest.mark.parametrize("damage", ["word", "nan", "short row"])
def test_garbled_output_raises(tmp_path, damage):
    path = write_drive(tmp_path / "self_heated_b", FREQUENCY, 0)
    lines = path.read_text().splitlines()
    fields = lines[3000].split()
    if damage == "word":
        fields[3] = "garbage"
    elif damage == "nan":
        fields[3] = "nan"
    else:
        fields = fields[:-1]
    lines[3000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(spice.SpiceError, match=":3001"):
        transient.read_drive(path, FREQUENCY, 0)


def test_output_that_ends_early_raises(tmp_path):
    path = write_drive(tmp_path / "self_heated_b", FREQUENCY, 0)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:4000]) + "\n")

    with pytest.raises(spice.SpiceError, match="before the measuring window ends"):
        transient.read_drive(path, FREQUENCY, 0)


def test_output_of_the_wrong_drive_raises(tmp_path):
    path = write_drive(tmp_path / "self_heated_b", FREQUENCY, 1)

    with pytest.raises(spice.SpiceError, match="the drive reads"):
        transient.read_drive(path, FREQUENCY, 0)


# the check with ngspice stood in for

def reached_point():
    frequency = np.array([4.466e9, FREQUENCY, 5.623e9])
    point = session.BiasPoint(0, TYPICAL.vce, TYPICAL.ic, True, 3, 0.94, 3e-3, 3e-5, -3.03e-3, 0.0, 54.6, 4.8e-3)
    point.frozen_frequency = frequency
    point.reference_y = np.repeat(KNOWN_Y[None], frequency.size, axis=0)
    return point


@pytest.fixture
def stand_in(monkeypatch):
    """session.run_session and spice.run replaced; what each drive writes is set by the test."""
    outputs = {}

    def run(folder, deck, **options):
        for suffix, write in outputs.items():
            write(folder / f"self_heated_{suffix}")
        return transient.DONE + "\n"

    point = reached_point()
    monkeypatch.setattr(session, "run_session", lambda *arguments, **options: [point])
    monkeypatch.setattr(spice, "run", run)
    return point, outputs


def test_check_reads_the_four_elements_in_place(stand_in, tmp_path):
    _, outputs = stand_in
    outputs["b"] = lambda path: write_drive(path, FREQUENCY, 0)
    outputs["c"] = lambda path: write_drive(path, FREQUENCY, 1)

    check = transient.check_point(TYPICAL, 5e9, tmp_path / "run")

    assert check.passed, check.reason
    assert check.frequency == FREQUENCY
    assert [reading.element for reading in check.readings] == ["Y11", "Y12", "Y21", "Y22"]
    assert max(abs(reading.error) for reading in check.readings) < 1e-6


def test_check_fails_when_an_output_is_missing(stand_in, tmp_path):
    _, outputs = stand_in
    outputs["b"] = lambda path: write_drive(path, FREQUENCY, 0)

    check = transient.check_point(TYPICAL, 5e9, tmp_path / "run")

    assert not check.passed
    assert "missing simulator output" in check.reason and "self_heated_c" in check.reason


def test_check_fails_when_an_output_is_garbled(stand_in, tmp_path):
    _, outputs = stand_in
    outputs["b"] = lambda path: write_drive(path, FREQUENCY, 0)
    outputs["c"] = lambda path: path.write_text(" ".join(transient.COLUMNS) + "\n0 0.94 1.6 inf -3e-3\n")

    check = transient.check_point(TYPICAL, 5e9, tmp_path / "run")

    assert not check.passed
    assert "non-finite" in check.reason


def test_check_fails_when_ngspice_ends_with_an_error(stand_in, monkeypatch, tmp_path):
    def failing(folder, deck, **options):
        raise spice.SpiceError(f"ngspice failed on {folder / deck}: doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(spice, "run", failing)

    check = transient.check_point(TYPICAL, 5e9, tmp_path / "run")

    assert not check.passed
    assert "Timestep too small" in check.reason


def test_check_fails_when_ngspice_stops_early(stand_in, monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda folder, deck, **options: "")

    check = transient.check_point(TYPICAL, 5e9, tmp_path / "run")

    assert not check.passed
    assert "did not finish" in check.reason


def test_check_fails_at_an_unreached_point(monkeypatch, tmp_path):
    point = session.BiasPoint(0, TYPICAL.vce, TYPICAL.ic, False, 12, 0.94, math.nan, math.nan, math.nan, math.nan,
                              math.nan, reason="the search did not meet its tolerance")
    monkeypatch.setattr(session, "run_session", lambda *arguments, **options: [point])

    check = transient.check_point(TYPICAL, 5e9, tmp_path / "run")

    assert not check.passed
    assert "not reached" in check.reason and "tolerance" in check.reason


def test_frequency_outside_the_sweep_fails(stand_in, tmp_path):
    check = transient.check_point(TYPICAL, 1e12, tmp_path / "run")

    assert not check.passed
    assert "outside the frozen sweep" in check.reason


# against ngspice

@pytest.mark.spice
def test_frozen_transient_reads_the_frozen_ac(tmp_path):
    check = transient.own_case(tmp_path / "own")

    assert check.reason is None
    assert check.frequency == pytest.approx(5.0215e9, rel=1e-4)
    assert abs(transient.worst(check.readings).error) <= transient.OWN_LIMIT
    assert check.passed


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("transient") / "typical"
    return transient.measure(TYPICAL, 5e9, folder)


@pytest.mark.spice
def test_transient_meets_the_right_sign_reference(typical):
    point, index, y = typical

    readings = transient.readings(y, point.reference_y[index])

    assert transient.within(readings, transient.LIMIT), [(reading.element, reading.error) for reading in readings]


@pytest.mark.spice
def test_transient_tells_ngspice_self_heated_ac_apart(typical):
    point, index, y = typical
    closure = thermal.close(point.frozen_y3, point.frozen_frequency, point.thermal["conductance"],
                            point.thermal["capacitance"], sign=thermal.NGSPICE)

    readings = {reading.element: reading for reading in transient.readings(y, closure.y[index])}

    assert abs(readings["Y22"].error) > transient.LIMIT
    assert not transient.within(list(readings.values()), transient.LIMIT)


@pytest.mark.spice
def test_transient_misses_ngspice_self_heated_ac_at_its_own_frequency(typical, tmp_path):
    point, _, _ = typical
    index = transient.nearest(point.sh_frequency, 5e9)

    y = transient.simulate(point, TYPICAL, float(point.sh_frequency[index]), tmp_path)
    readings = {reading.element: reading for reading in transient.readings(y, point.sh_y[index])}

    assert abs(readings["Y22"].error) > transient.LIMIT
