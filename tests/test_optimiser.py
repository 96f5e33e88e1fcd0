"""The least-squares fit beside the closed form, and the findings drawn from the two."""

import json
import math
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from thex import grid, hybrid, playback, twoport
from thex.findings import optimiser

KNOWN = dict(rbb=45.0, cbc=1.4e-15, cc=0.4e-15, cbe=9e-15, rbe=18000.0, gmo=0.038, tau_d=0.3e-12, go=3e-6,
             cce=1.1e-15, gbc=0.0, gav=0.0)
FREQUENCY = grid.sweep(1e3, 200e9, 40)
CASE = Path(__file__).resolve().parent / "cases" / "findings_points_hbt_typ_27c.json"

# the closed form of a made-up point, with avalanche elements away from zero
CLOSED = dict(KNOWN, gbc=1e-9, gav=2e-8)
CLOSED_RESIDUAL = 3e-3


def judged(closed_residual=CLOSED_RESIDUAL, fit_residual=2e-3, closed=CLOSED, **changes):
    fitted = optimiser.Fit(dict(CLOSED, **changes), fit_residual, 100, "test")
    return optimiser.judged(1.0, 1e-3, closed, closed_residual, fitted)


# residual

def test_residual_of_a_circuit_own_y_is_zero():
    y = hybrid.intrinsic_y(FREQUENCY, **KNOWN)
    assert optimiser.residual(FREQUENCY, y, KNOWN) == 0.0


def test_residual_with_one_entry_off():
    y = hybrid.intrinsic_y(FREQUENCY, **KNOWN)
    y[:, 0, 1] *= 1.01

    # y12 of the circuit is off by 0.01/1.01 of the changed entry at every frequency, the others not at all
    expected = math.sqrt((0.01 / 1.01) ** 2 / 4)
    assert optimiser.residual(FREQUENCY, y, KNOWN) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("call", [optimiser.residual, lambda frequency, y, _: optimiser.fit(frequency, y)])
def test_garbled_input_raises(call):
    y = hybrid.intrinsic_y(FREQUENCY, **KNOWN)
    holed = y.copy()
    holed[7, 1, 0] = complex(math.nan, 0.0)
    with pytest.raises(ValueError, match="not finite"):
        call(FREQUENCY, holed, KNOWN)
    with pytest.raises(ValueError, match="frequencies where the sweep has"):
        call(FREQUENCY[:-1], y, KNOWN)
    with pytest.raises(ValueError, match="2 x 2"):
        call(FREQUENCY, y[:, 0], KNOWN)


# fit

def test_fit_of_a_known_circuit_from_start():
    y = hybrid.intrinsic_y(FREQUENCY, **KNOWN)
    result = optimiser.fit(FREQUENCY, y)
    fitted = result.elements

    # From START the fit runs to the evaluation limit. It finds nine elements and trades rbe against
    # gav, which the circuit sees almost only as 1/rbe - gav: rbe ends about 5 % low.
    assert result.evaluations == optimiser.EVALUATIONS
    assert "aborted" in result.message
    assert result.residual < 1e-6
    for name in ("rbb", "cbc", "cc", "cbe", "go", "cce"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-5), name
    for name in ("gmo", "tau_d"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-3), name
    assert 0.9 * KNOWN["rbe"] < fitted["rbe"] < 0.99 * KNOWN["rbe"]
    assert 0 < fitted["gav"] < 1e-5
    assert 1 / fitted["rbe"] - fitted["gav"] == pytest.approx(1 / KNOWN["rbe"], rel=1e-4)
    assert abs(fitted["gbc"]) < 1e-15
    assert result.residual == pytest.approx(optimiser.residual(FREQUENCY, y, fitted), rel=1e-12)


def test_fit_is_repeatable():
    y = hybrid.intrinsic_y(FREQUENCY, **dict(KNOWN, rbe=40000.0, gmo=0.01))
    assert optimiser.fit(FREQUENCY, y) == optimiser.fit(FREQUENCY, y)


def test_fit_that_raises_is_no_fit():
    # rbb = 0 divides by zero at the first call
    y = hybrid.intrinsic_y(FREQUENCY, **KNOWN)
    result = optimiser.fit(FREQUENCY, y, start=dict(optimiser.START, rbb=0.0))
    assert result.residual == math.inf
    assert result.message.startswith("fit failed")


# findings

def test_lower_residual_just_below_and_above():
    below = judged(fit_residual=CLOSED_RESIDUAL * (1 - 1e-9), gav=-1e-8)
    above = judged(fit_residual=CLOSED_RESIDUAL * (1 + 1e-9), gav=-1e-8)
    assert [finding.quantity for finding in optimiser.findings([below])] == ["gav"]
    assert optimiser.findings([above]) == []
    assert optimiser.findings([judged(fit_residual=CLOSED_RESIDUAL, gav=-1e-8)]) == []


@pytest.mark.parametrize("factor, far", [(2.01, True), (1.99, False), (1 / 2.01, True), (1 / 1.99, False)])
def test_factor_two_either_way(factor, far):
    row = judged(cbe=CLOSED["cbe"] * factor)
    assert row.far == (("cbe",) if far else ())
    assert row.negative == ()
    found = optimiser.findings([row])
    assert len(found) == int(far)
    if far:
        finding, = found
        assert (finding.rule, finding.quantity, finding.value) == ("optimiser", "cbe", pytest.approx(factor))
        assert finding.severity == pytest.approx(1.01)
        assert (finding.vce, finding.ic) == (1.0, 1e-3)
        assert "fit residual 0.002 below the closed form's 0.003" in finding.text
        assert f"cbe {CLOSED['cbe'] * factor:.4g} against {CLOSED['cbe']:.4g}" in finding.text


def test_negative_fitted_element_within_the_factor():
    # cce negative in the closed form too, and within a factor 2: negative, not far
    row = judged(closed=dict(CLOSED, cce=-1e-16), cce=-1.5e-16)
    assert (row.negative, row.far) == (("cce",), ())
    finding, = optimiser.findings([row])
    assert finding.quantity == "cce" and "(negative)" in finding.text
    assert finding.severity == pytest.approx(0.5)


def test_opposite_sign():
    negative = judged(tau_d=-0.3e-12)
    assert (negative.negative, negative.far) == (("tau_d",), ("tau_d",))
    finding, = optimiser.findings([negative])
    assert finding.value == pytest.approx(-1.0) and finding.severity == pytest.approx(2.0)

    positive = judged(closed=dict(CLOSED, cce=-1e-16), cce=1e-16)
    assert (positive.negative, positive.far) == ((), ("cce",))
    assert len(optimiser.findings([positive])) == 1


def test_closed_form_of_exactly_zero():
    zero = dict(CLOSED, gbc=0.0)
    assert judged(closed=zero, gbc=1e-15).far == ("gbc",)
    assert judged(closed=zero, gbc=0.0).far == ()
    finding, = optimiser.findings([judged(closed=zero, gbc=1e-15)])
    assert finding.value == math.inf and finding.severity == math.inf


def test_failed_fit_gives_no_finding():
    row = judged(fit_residual=math.inf, cbe=-1e-15)
    assert row.negative and row.far
    assert optimiser.findings([row]) == []


def test_missing_closed_form_gives_no_finding():
    row = judged(closed_residual=math.nan, closed=dict(CLOSED, rbb=math.nan), cbe=-1e-15)
    assert row.far == ("cbe",)
    assert optimiser.findings([row]) == []


def test_summary_counts():
    rows = [judged(cbe=-1e-15), judged(go=CLOSED["go"] * 3), judged(), judged(fit_residual=4e-3, cbe=-1e-15),
            judged(fit_residual=math.inf), judged(closed_residual=math.nan)]
    assert optimiser.summary(rows) == {"points fitted": 5, "fit's residual lower": 3, "lower with a negative element": 1,
                                       "lower with an element past a factor 2": 2, "findings": 2}


def test_csv_holds_both_sets_side_by_side(tmp_path):
    path = optimiser.write_csv([judged(cbe=-1e-15), judged(go=CLOSED["go"] * 3)], tmp_path / "optimiser.csv")
    table = pd.read_csv(path)
    assert list(table["negative"].fillna("")) == ["cbe", ""] and list(table["far"]) == ["cbe", "go"]
    assert table["fit_cbe"][0] == pytest.approx(-1e-15, rel=1e-5)
    assert table["closed_cbe"][0] == pytest.approx(CLOSED["cbe"], rel=1e-5)
    assert table["fit_go"][1] == pytest.approx(3 * table["closed_go"][1], rel=1e-5)
    assert list(table["fit_residual"]) == [2e-3, 2e-3] and list(table["closed_residual"]) == [3e-3, 3e-3]


# playback of the fitted circuit

@pytest.mark.spice
def test_fitted_circuit_plays_its_own_residual(tmp_path):
    case = json.loads(CASE.read_text())
    intrinsic = case["intrinsic"]
    vce, ic = intrinsic["vce"], intrinsic["ic"]
    frequency = np.asarray(intrinsic["frequency"], dtype=float)
    y = np.asarray(intrinsic["real"], dtype=float) + 1j * np.asarray(intrinsic["imag"], dtype=float)
    result = optimiser.fit(frequency, y)
    assert math.isfinite(result.residual)

    row, = [row for row in case["rows"] if (row["vce"], row["ic_target"]) == (vce, ic)]
    outer = {name: float(row[name]) for name in ("rb", "rc", "re") + hybrid.PARASITICS}
    played = playback.Point(0, vce, ic, elements=dict(result.elements, **outer))
    y_device = playback.run_hybrid("npn13g2_1", "hbt_typ_27c", tmp_path, [played], frequency)[0]

    substrate = hybrid.substrate_y(frequency, outer["sub_cj"], outer["sub_rs"], outer["sub_rp"], outer["sub_cp"])
    z = twoport.deembed_parasitics(y_device, frequency, outer["cbep"], outer["cbcp"], outer["rb"], outer["rc"],
                                   substrate, outer["re"])

    # the subcircuit carries ten digits, so the two residuals agree far inside 1e-6
    assert optimiser.rms_error(twoport.inverse(z), y) == pytest.approx(result.residual, rel=1e-6)
