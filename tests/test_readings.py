"""The compiled readings and their exact derivatives: against the numpy expressions, against finite
differences, and on points of the kit's table."""

import numpy as np
import pytest

from thex import closed_forms as forms
from thex import extraction, grid, hybrid, readings, session

FREQUENCY = grid.sweep(1e3, 200e9, 40)
CIRCUIT = dict(rbb=65.0, cbc=0.75e-15, cc=0.45e-15, cbe=9.0e-15, rbe=18000.0, gmo=0.038, tau_d=0.3e-12, go=3e-6,
               cce=1.1e-15, gbc=2e-7, gav=1e-6)
# a circuit the readings are taken on, and another one whose elements are the trial
TRIAL = dict(go=3.3e-6, cbe=9.4e-15, cbc=0.71e-15, cc=0.48e-15, rbb=61.0, cce=1.3e-15, tau_d=0.28e-12)


def extraction_on(circuit):
    z = hybrid.intrinsic_z(FREQUENCY, **circuit)
    run = extraction.PointExtraction(FREQUENCY, z, circuit["gmo"], circuit["rbe"])
    run.gbc, run.gav = circuit["gbc"], circuit["gav"]
    return run


def windows_of(run):
    """A window per reading, in its own part of the sweep, with the first pass's forms."""
    spans = {"p1": (0, 120, "intercept"), "p2": (150, 200, "constant"), "p3": (230, 260, "slope"),
             "p4": (240, 270, "constant"), "rbb": (300, 320, "constant"), "cce": (250, 275, "constant"),
             "tau_d": (280, 300, "constant")}
    return {name: (start, extraction.window_weights(run.frequency, form, start, stop))
            for name, (start, stop, form) in spans.items()}


def vector(elements):
    return np.array([elements[name] for name in readings.ELEMENTS], dtype=float)


def scaled_error(run, weights, elements, step=1e-4):
    """Largest gap between the exact derivatives and central differences, each reading's row taken
    over its largest entry, both by the elements' own sizes."""
    evaluate = run.readings_of(weights)
    point = vector(elements)
    _, exact = evaluate(point, True)
    differences = np.empty((7, 7))
    for column in range(7):
        offset = np.zeros(7)
        offset[column] = step * abs(point[column])
        differences[:, column] = (evaluate(point + offset)[0] - evaluate(point - offset)[0]) / (2 * offset[column])
    exact, differences = exact * np.abs(point), differences * np.abs(point)
    return float(np.max(np.abs(exact - differences) / np.abs(differences).max(axis=1, keepdims=True)))


def test_readings_vanish_on_their_own_circuit():
    run = extraction_on(CIRCUIT)
    values, _ = run.readings_of(windows_of(run))(vector(CIRCUIT))
    scale = np.array([abs(extraction.paper_forward(CIRCUIT, CIRCUIT["gmo"], CIRCUIT["rbe"], CIRCUIT["gbc"],
                                                    CIRCUIT["gav"])[name]) for name in ("p1", "p2", "p3", "p4")]
                     + [CIRCUIT["rbb"], CIRCUIT["cbc"] + CIRCUIT["cc"], 1e-12])
    assert np.all(np.abs(values) <= 1e-9 * scale)


def test_series_against_the_numpy_expressions():
    run = extraction_on(CIRCUIT)
    measured = run.expressions(run.z, TRIAL)
    modelled = run.modelled(TRIAL)
    series = readings.series(vector(TRIAL), run.given(), *(run.taken[key] for key in
                                                           ("omega", "fixed", "y_sum", "y_cce", "quotient")))
    for row, name in enumerate(extraction.READINGS):
        expected = modelled[name] - measured[name]
        assert np.allclose(series[row], expected, rtol=1e-9, atol=1e-9 * np.max(np.abs(measured[name]))), name


@pytest.mark.parametrize("elements", [CIRCUIT, TRIAL], ids=["at the circuit", "away from it"])
def test_exact_derivatives_against_central_differences(elements):
    run = extraction_on(CIRCUIT)
    assert scaled_error(run, windows_of(run), elements) <= 1e-6


def test_a_zero_divisor_gives_no_number():
    run = extraction_on(CIRCUIT)
    values, derivative = run.readings_of(windows_of(run))(vector(dict(TRIAL, rbb=0.0)), True)
    assert not np.all(np.isfinite(values))


def test_singular_start_is_a_miss():
    run = extraction_on(CIRCUIT)
    start = dict(TRIAL, cbe=np.nan)
    with pytest.raises(extraction.ExtractionError):
        run.solve(start, windows_of(run))


def test_measured_needs_a_two_port_per_frequency():
    with pytest.raises(ValueError, match="expected"):
        readings.measured(FREQUENCY, np.ones((FREQUENCY.size, 2)))


@pytest.fixture(scope="module")
def kit_points(typical_extrinsic, tmp_path_factory):
    measured, _ = typical_extrinsic
    folder = tmp_path_factory.mktemp("readings")
    points = session.run_session("npn13g2_1", "hbt_typ", 27.0, (0.8, 1.6), (1.77828e-05,), folder / "session")
    return [extraction.extract_point(point, measured, 27.0) for point in points]


@pytest.mark.spice
@pytest.mark.parametrize("index", [0, 1], ids=["0.8 V 17.8 uA", "1.6 V 17.8 uA"])
def test_exact_derivatives_on_the_kit_table(kit_points, index):
    result = kit_points[index]
    run = result.extraction
    assert run.readings, result.misses
    spans = {name: (reading.window.start, reading.window.stop) for name, reading in run.readings.items()}
    first = {name: (window.start, extraction.window_weights(run.frequency, window.form, window.start, window.stop))
             for name, window in run.first.items()}
    for weights in (run.mean_weights(spans), first):
        assert scaled_error(run, weights, run.solved) <= 1e-6


def test_window_weights_give_the_window_values():
    values = 3.0 + 2e-22 * (2 * np.pi * FREQUENCY) ** 2 + 1e-3 * np.sin(np.arange(FREQUENCY.size))
    for form in ("constant", "intercept", "slope"):
        for start, stop in ((0, 8), (100, 181), (FREQUENCY.size - 8, FREQUENCY.size)):
            weights = extraction.window_weights(FREQUENCY, form, start, stop)
            expected = extraction.window_value(FREQUENCY, values, form, start, stop)
            assert np.dot(weights, values[start:stop]) == pytest.approx(expected, rel=1e-9, abs=1e-30), (form, start)


def test_expressions_of_the_measured_z():
    run = extraction_on(CIRCUIT)
    for row, expression in enumerate((forms.expression_1, forms.expression_2, forms.expression_3,
                                      forms.expression_4, forms.expression_7)):
        assert np.array_equal(run.taken["fixed"][row], expression(FREQUENCY, run.z))
