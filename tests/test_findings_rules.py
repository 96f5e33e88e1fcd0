"""The findings rules on tests/cases/findings_case.*, a built model with values either side of each limit."""

import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from thex import corners, findings, hybrid, model
from thex.findings import (approximation, avalanche, base, corner_order, extrinsic, heating, left_out, listed,
                           monotonic, negative, unreachable, window)
from thex.findings.base import Finding, FindingsError

CASES = Path(__file__).resolve().parent / "cases"
TABLE, METADATA = CASES / "findings_case.csv", CASES / "findings_case.json"
DEVICE, SECTION, TEMP_C = "npn13g2_1", "hbt_typ", 27.0

# tiles of the case grid: halfway in Vce, geometric halfway in Ic, the grid's own ends at the edges
VCE_EDGES = (1.0, 1.05, 1.15, 1.25, 1.35, 1.4)
IC_EDGES = (1e-6, math.sqrt(1e-6 * 1e-5), math.sqrt(1e-5 * 1e-4), math.sqrt(1e-4 * 1e-3), 1e-3)


def case_parts():
    return model.read_table(TABLE), json.loads(METADATA.read_text())


@pytest.fixture
def case():
    return base.from_parts(*case_parts())


def judged(case_model, points=()):
    case_model.points = list(points)
    return findings.judge(case_model)


def one(found, vce, ic, quantity):
    matching = [finding for finding in found if (finding.vce, finding.ic, finding.quantity) == (vce, ic, quantity)]
    assert len(matching) == 1, matching
    return matching[0]


def elements_at(case_model, vce, ic):
    row = case_model.row(vce, ic)
    return {name: float(row[name]) for name in hybrid.ELEMENTS}


# negative elements

def test_negative_cce_just_past_its_uncertainty_is_resolved(case):
    past = one(negative.check(case), 1.0, 1e-6, "cce")
    spread = base.uncertainty(case.row(1.0, 1e-6), "cce")
    assert past.resolved and -past.value == pytest.approx(1.01 * spread)


def test_negative_cce_just_under_its_uncertainty_is_unresolved(case):
    under = one(negative.check(case), 1.1, 1e-6, "cce")
    spread = base.uncertainty(case.row(1.1, 1e-6), "cce")
    assert not under.resolved and -under.value == pytest.approx(0.99 * spread)


def test_negative_rbe_only_where_the_base_current_is_reversed(case):
    reversed_ib, forward_ib = case.row(1.1, 1e-3), case.row(1.2, 1e-3)
    assert reversed_ib["rbe"] < 0 and reversed_ib["ib"] < 0
    assert forward_ib["rbe"] < 0 < forward_ib["ib"]
    rbe = [(finding.vce, finding.ic, finding.resolved) for finding in negative.check(case) if finding.quantity == "rbe"]
    assert rbe == [(1.1, 1e-3, True)]


def test_every_negative_finding_of_the_case(case):
    found = {(finding.quantity, finding.vce, finding.ic, finding.resolved) for finding in negative.check(case)}
    assert found == {("cce", 1.0, 1e-6, True), ("cce", 1.1, 1e-6, False), ("cbe", 1.2, 1e-6, False),
                     ("rbe", 1.1, 1e-3, True)}


# uncertainty

def test_unknown_move_gives_an_infinite_uncertainty_and_an_unresolved_negative(case):
    row = case.row(1.2, 1e-6)
    assert math.isnan(row["cbe_move"]) and row["cbe"] < 0
    assert base.uncertainty(row, "cbe") == math.inf
    finding = one(negative.check(case), 1.2, 1e-6, "cbe")
    assert not finding.resolved and "unknown" in finding.text


@pytest.mark.parametrize("element", negative.ELEMENTS)
def test_a_move_of_nan_makes_any_element_uncertain(case, element):
    row = case.row(1.4, 1e-4).copy()
    assert math.isfinite(base.uncertainty(row, element))
    row[f"{element}_move"] = math.nan
    assert base.uncertainty(row, element) == math.inf


def test_uncertainty_takes_the_spread_where_it_is_larger_than_the_move(case):
    row = case.row(1.2, 1e-5)
    assert (row["p3_spread"], row["cbe_move"]) == (0.03, 1e-4)
    assert base.uncertainty(row, "cbe") == pytest.approx(0.03 * row["cbe"], rel=1e-12)


def test_uncertainty_takes_the_move_where_it_is_larger_than_the_spread(case):
    row = case.row(1.4, 1e-4).copy()
    row["cce_move"] = -0.2
    assert base.uncertainty(row, "cce") == pytest.approx(0.2 * row["cce"], rel=1e-12)


def test_go_spread_is_carried_over_from_p1(case):
    row = case.row(1.3, 1e-6)
    go, gmo, rbe, gbc, gav = (row[name] for name in ("go", "gmo", "rbe", "gbc", "gav"))
    gm, gbe = gmo + gav, 1 / rbe - gav
    p1 = ((gbe + gbc) * go + gbc * (gbe + gm)) / gm
    spread = row["p1_spread"] * abs(p1) * abs(gm / (gbe + gbc))
    assert gbc > 0 and spread > abs(row["go_move"]) * go
    assert base.uncertainty(row, "go") == pytest.approx(spread, rel=1e-12)


# non-monotonic elements

def test_go_falling_just_past_two_percent_is_resolved_and_just_under_gives_nothing(case):
    go = [finding for finding in monotonic.check(case) if finding.quantity == "go"]
    assert [(finding.vce, finding.ic, finding.others, finding.resolved) for finding in go] == [
        (1.0, 1e-4, ((1.0, 1e-5),), True)]
    assert go[0].value == pytest.approx(0.0201, rel=1e-6)
    below, above = case.row(1.1, 1e-5)["go"], case.row(1.1, 1e-4)["go"]
    assert (below - above) / below == pytest.approx(0.0199, rel=1e-6)


def test_a_fall_past_two_percent_within_the_combined_uncertainty_is_unresolved(case):
    below, above = case.row(1.2, 1e-5)["cbe"], case.row(1.2, 1e-4)["cbe"]
    combined = math.hypot(0.03 * below, 0.03 * above)
    assert 0.02 * below < below - above < combined
    finding = one(monotonic.check(case), 1.2, 1e-4, "cbe")
    assert not finding.resolved and finding.others == ((1.2, 1e-5),)


def test_every_monotonic_finding_of_the_case(case):
    found = {(finding.quantity, finding.vce, finding.ic, finding.resolved) for finding in monotonic.check(case)}
    assert found == {("go", 1.0, 1e-4, True), ("cbe", 1.2, 1e-4, False)}


# approximation limit

def test_first_past_takes_the_lowest_frequency_above_the_limit():
    frequency = np.array([11e9, 12e9, 13e9, 14e9])
    assert approximation.first_past(frequency, np.array([0.01, 0.0499, 0.0501, 0.2])) == (13e9, 0.0501)
    never = approximation.first_past(frequency, np.array([0.01, 0.0499, 0.05, 0.02]))
    assert all(math.isnan(number) for number in never)


def test_first_past_counts_an_unknown_error_as_past():
    frequency = np.array([11e9, 12e9, 13e9])
    start, size = approximation.first_past(frequency, np.array([0.01, math.nan, 0.2]))
    assert start == 12e9 and math.isnan(size)


def test_approximation_findings_start_at_the_first_frequency_past_the_limit_above_10_ghz(case):
    sweep = base.grid_sweep(case.metadata)
    above = sweep[sweep > 10e9 * (1 + 1e-9)]
    found = [finding for finding in approximation.check(case) if finding.resolved]
    assert found
    for finding in found:
        error = approximation.errors(above, elements_at(case, finding.vce, finding.ic))
        error = error[approximation.EXPRESSIONS.index(finding.quantity)]
        start = int(np.flatnonzero(above == finding.frequency)[0])
        assert error[start] > 0.05 and np.all(error[:start] <= 0.05)


def test_approximation_is_undecided_only_at_reachable_points_without_an_element(case):
    undecided = {(finding.vce, finding.ic) for finding in approximation.check(case) if finding.cause == "undecided"}
    assert undecided == {(1.2, 1e-6), (1.4, 1e-6)}


# avalanche onset

def band_and_bottom(case_model):
    return np.asarray(case_model.metadata["holdout_frequencies"]), float(base.grid_sweep(case_model.metadata)[0])


def test_avalanche_just_past_five_percent_is_found_and_just_under_is_not(case):
    found = {(finding.vce, finding.ic): finding for finding in avalanche.check(case) if finding.resolved}
    past = found[(1.3, 1e-6)]
    assert (past.quantity, past.cause) == ("gbc", "output conductance")
    assert past.value == pytest.approx(0.0501, abs=1e-6)
    assert (1.3, 1e-5) not in found
    under = avalanche.shares(elements_at(case, 1.3, 1e-5), *band_and_bottom(case))
    assert max(under.values()) == pytest.approx(0.0499, abs=1e-6)


@pytest.mark.parametrize("ic, larger, smaller", [(1e-4, "gbc", "gav"), (1e-3, "gav", "gbc")])
def test_avalanche_names_the_larger_share_in_either_order(case, ic, larger, smaller):
    finding = one(avalanche.check(case), 1.3, ic, larger)
    shares = avalanche.shares(elements_at(case, 1.3, ic), *band_and_bottom(case))
    worst = {name: max(share for (element, _), share in shares.items() if element == name)
             for name in avalanche.AVALANCHE}
    assert worst[larger] > worst[smaller] > avalanche.LIMIT
    assert finding.value == max(shares.values()) and smaller in finding.text


def test_avalanche_is_undecided_where_a_reachable_point_has_no_element(case):
    undecided = {(finding.vce, finding.ic) for finding in avalanche.check(case) if finding.cause == "undecided"}
    assert undecided == {(1.2, 1e-6), (1.4, 1e-6)}


# windows

def test_window_findings_by_cause(case):
    found = {(finding.vce, finding.ic, finding.quantity): (finding.cause, finding.value)
             for finding in window.check(case)}
    assert found == {
        (1.2, 1e-6, "cce"): ("no flat window", pytest.approx(0.0298)),
        (1.2, 1e-6, "tau_d"): ("not closed", pytest.approx(0.182)),
        (1.3, 1e-4, "cce"): ("unstable window", pytest.approx(0.0734)),
        (1.4, 1e-6, "correction"): ("no solve", math.inf),
    }


def test_a_miss_off_the_grid_fails_the_window_rule(case):
    case.metadata["misses"] = [dict(case.metadata["misses"][2], vce=1.05)]
    with pytest.raises(ValueError, match="not a grid point"):
        window.check(case)


# unreachable bias

def test_unreachable_findings_by_cause(case):
    found = {finding.cause: (finding.vce, finding.ic, finding.value) for finding in unreachable.check(case)}
    assert found == {"bias search": (1.0, 1e-3, 6.2e-4), "saturation": (1.1, 1e-3, -5000.0),
                     "Gummel sweep": (1.1, 1e-3, 0.0)}


# extrinsic mismatch

@pytest.mark.parametrize("ratio, flagged", [(1.101, True), (1.099, False), (0.899, True), (0.901, False)])
def test_re_offset_just_past_and_just_under_ten_percent(case, ratio, flagged):
    card = case.metadata["extrinsic"]["card"]["re"]
    case.metadata["extrinsic"] = dict(case.metadata["extrinsic"], re=card * ratio)
    found = extrinsic.check(case)
    assert [finding.value for finding in found] == ([pytest.approx(ratio - 1)] if flagged else [])


def test_the_case_re_is_within_ten_percent(case):
    assert extrinsic.check(case) == []
    assert extrinsic.ratios(case)["re"] == pytest.approx(28.67 / 28.52)


# self-heating

def heated_point(residue, offset, vce=1.2, ic=1e-4, reachable=True, dc_gm=True, shares=(1.0, 1.0, 1.0)):
    """A session point with a flat frozen Y22 and its self-heated reference off by the given share
    times shares at 6, 10 and 20 GHz, off by half at 2 GHz, below the band, and the DC gm with
    self-heating off by the given offset."""
    frozen_frequency = np.array([1e3, 2e9, 6e9, 1e10, 2e10, 1e11])
    frozen_y = np.zeros((6, 2, 2), dtype=complex)
    frozen_y[:, 1, 1] = 2e-5 + 3e-4j
    reference_y = frozen_y.copy()
    reference_y[:, 1, 1] *= np.array([1.0, 1.5] + [1 + residue * share for share in shares] + [1.0])
    gm = {"self_heated": 0.03 * (1 + offset), "frozen": 0.03} if dc_gm else None
    return SimpleNamespace(vce=vce, ic_target=ic, reachable=reachable, frozen_frequency=frozen_frequency,
                           frozen_y=frozen_y, reference_y=reference_y, dc_gm=gm)


@pytest.mark.parametrize("shares, frequency", [((0.5, 1.0, 0.2), 10e9), ((1.0, 0.2, 0.5), 6e9)],
                         ids=["worst_at_10_ghz", "worst_at_6_ghz"])
def test_thermal_residue_takes_the_worst_frequency_in_the_band(shares, frequency):
    size, where = heating.residue(heated_point(0.08, 0.0, shares=shares), (5e9, 40e9))
    assert size == pytest.approx(0.08) and where == frequency


@pytest.mark.parametrize("residue, flagged", [(0.0501, True), (0.0499, False)])
def test_thermal_residue_just_past_and_just_under_five_percent(case, residue, flagged):
    found = heating.check(case, [heated_point(residue, 0.0)])
    assert [(finding.cause, finding.value) for finding in found] == (
        [("thermal residue", pytest.approx(residue))] if flagged else [])


@pytest.mark.parametrize("offset, flagged", [(0.0501, True), (-0.0501, True), (0.0499, False), (-0.0499, False)])
def test_gm_offset_just_past_and_just_under_five_percent(case, offset, flagged):
    found = heating.check(case, [heated_point(0.0, offset)])
    assert [(finding.cause, finding.value) for finding in found] == (
        [("DC gm", pytest.approx(offset))] if flagged else [])


def test_heating_skips_unreachable_points_and_needs_the_dc_gm(case):
    assert heating.check(case, [heated_point(0.2, 0.2, reachable=False)]) == []
    with pytest.raises(ValueError, match="extract the model again"):
        heating.check(case, [heated_point(0.0, 0.0, dc_gm=False)])


# corner order

def inverted(bcs_factor, wcs_factor, typical=3e-15):
    """Cbe at the three sections, each off its typical value scaled by the card's cje by the given factor."""
    scaled = {section: typical * corners.factor(section, ("vbic_cje",)) / corners.factor("hbt_typ", ("vbic_cje",))
              for section in ("hbt_bcs", "hbt_wcs")}
    return SimpleNamespace(quantity="cbe", values={"hbt_typ": typical, "hbt_bcs": scaled["hbt_bcs"] * bcs_factor,
                                                   "hbt_wcs": scaled["hbt_wcs"] * wcs_factor})


def test_corner_order_blames_the_section_farther_off_in_either_order():
    assert corner_order.deviating(inverted(1.3, 0.95)) == ("hbt_bcs", pytest.approx(math.log(1.3)))
    assert corner_order.deviating(inverted(0.95, 1.3)) == ("hbt_wcs", pytest.approx(math.log(1.3)))


def test_corner_order_takes_a_value_of_the_other_sign_as_infinitely_far():
    assert corner_order.deviating(inverted(1.3, -1.0)) == ("hbt_wcs", math.inf)


def test_corner_order_needs_all_nine_models(case):
    with pytest.raises(corners.CornerError, match="all nine"):
        corner_order.check({(SECTION, TEMP_C): case})


# regions

def flag(vce, ic, severity=1.0):
    return Finding("negative", "go", -1e-9, f"at {vce:g} V, {ic:g} A", vce, ic, severity=severity)


def rectangles(merged):
    return [(*region.vce, *region.ic, region.points) for region in merged]


def test_tile_edges_of_the_case_grid(case):
    assert list(base.edges(case.vces)) == pytest.approx(VCE_EDGES, rel=1e-12)
    assert list(base.edges(case.ics, logarithmic=True)) == pytest.approx(IC_EDGES, rel=1e-12)


def test_an_l_shape_and_a_block_merge_into_the_written_out_rectangles(case):
    # an L at the lowest Ic and Vce, a two by two block at the top Ic with one tile more below it
    flagged = [(1.0, 1e-6), (1.0, 1e-5), (1.0, 1e-4), (1.1, 1e-6), (1.2, 1e-6),
               (1.2, 1e-4), (1.2, 1e-3), (1.3, 1e-4), (1.3, 1e-3), (1.4, 1e-4)]
    merged = base.regions([flag(*point) for point in flagged], case.vces, case.ics)
    expected = [
        (1.0, 1.05, 1e-6, math.sqrt(1e-4 * 1e-3), 3),
        (1.05, 1.25, 1e-6, math.sqrt(1e-6 * 1e-5), 2),
        (1.15, 1.35, math.sqrt(1e-5 * 1e-4), 1e-3, 4),
        (1.35, 1.4, math.sqrt(1e-5 * 1e-4), math.sqrt(1e-4 * 1e-3), 1),
    ]
    assert len(merged) == len(expected)
    for got, want in zip(rectangles(merged), expected):
        assert got == pytest.approx(want, rel=1e-12)


def test_two_flagged_points_merge_the_same_in_either_order(case):
    milder, worse = flag(1.1, 1e-5, severity=0.3), flag(1.1, 1e-4, severity=0.7)
    forward = base.regions([milder, worse], case.vces, case.ics)
    backward = base.regions([worse, milder], case.vces, case.ics)
    assert forward == backward
    region, = forward
    assert region.points == 2 and region.worst == worse


def test_the_worse_of_two_findings_at_one_point_is_kept_in_either_order(case):
    milder, worse = flag(1.1, 1e-5, severity=0.3), flag(1.1, 1e-5, severity=0.7)
    for order in ([milder, worse], [worse, milder]):
        region, = base.regions(order, case.vces, case.ics)
        assert region.worst == worse and region.points == 1


def test_unresolved_and_whole_model_findings_make_no_region(case):
    unresolved = Finding("negative", "cce", -1e-18, "", 1.1, 1e-6, resolved=False)
    whole = Finding("extrinsic", "re", 0.2, "")
    assert base.regions([unresolved, whole], case.vces, case.ics) == []


def test_a_finding_off_the_grid_fails_the_merge(case):
    with pytest.raises(FindingsError, match="not a grid point"):
        base.regions([flag(1.05, 1e-5)], case.vces, case.ics)


def test_the_go_fall_of_the_case_covers_both_its_points(case):
    region, = judged(case).regions(("monotonic", "go", ""))
    assert rectangles([region])[0] == pytest.approx((1.0, 1.05, IC_EDGES[1], IC_EDGES[3], 2), rel=1e-12)


# left-out cells

def test_each_left_out_cell_of_the_case_is_explained_by_the_first_rule_with_a_finding(case):
    explanations = judged(case).explanations
    found = {(explanation.vce, explanation.ic): (explanation.rule, explanation.finding and (
        explanation.finding.quantity, explanation.finding.vce, explanation.finding.ic)) for explanation in explanations}
    assert found == {
        ((1.0, 1.1), (1e-6, 1e-5)): ("corner_order", None),
        ((1.0, 1.1), (1e-5, 1e-4)): ("monotonic", ("go", 1.0, 1e-4)),
        ((1.0, 1.1), (1e-4, 1e-3)): ("unreachable", ("Ic", 1.0, 1e-3)),
        ((1.1, 1.2), (1e-6, 1e-5)): ("window", ("tau_d", 1.2, 1e-6)),
        ((1.1, 1.2), (1e-5, 1e-4)): ("unexplained", None),
        ((1.1, 1.2), (1e-4, 1e-3)): ("unreachable", None),
    }


def test_left_out_takes_the_worse_window_finding_in_either_order(case):
    found = window.check(case)
    for order in (found, found[::-1]):
        explanations, _ = left_out.explain(case, order)
        chosen, = [explanation.finding for explanation in explanations
                   if (explanation.vce, explanation.ic) == ((1.1, 1.2), (1e-6, 1e-5))]
        assert (chosen.quantity, chosen.severity) == ("tau_d", pytest.approx(0.182))


def test_an_unexplained_cell_carries_its_largest_playback_error(case):
    finding, = [finding for finding in judged(case).findings if finding.rule == "unexplained"]
    assert (finding.vce, finding.ic, finding.others) == (1.1, 1e-5, ((1.2, 1e-4),))
    assert finding.value == pytest.approx(6.304)


# the report and the pending list

def test_judge_needs_the_session(case):
    with pytest.raises(FindingsError, match="session"):
        findings.judge(case)


def test_judge_counts_of_the_case(case):
    report = judged(case)
    counts = findings.count_line(report)
    counts.pop("approximation")
    assert counts == {"negative": 2, "monotonic": 1, "corner_order": 0, "avalanche": 3, "window": 4, "heating": 0,
                      "unreachable": 3, "extrinsic": 0, "optimiser": 0, "unexplained": 1}
    assert (len(report.unresolved()), len(report.undecided())) == (3, 4)


UNRESOLVED_ROW = "thex:unresolved:hbt_typ_27c:v1p2_i100u:cbe:monotonic"
LISTED_ROWS = {
    "thex:unresolved:hbt_typ_27c:v1p1_i1u:cce:negative",
    "thex:unresolved:hbt_typ_27c:v1p2_i1u:cbe:negative",
    UNRESOLVED_ROW,
    "thex:unexplained:hbt_typ_27c:v1p1-1p2_i10u-100u",
}


def pending_list(path, rows):
    path.write_text("# rows of the findings\n" + "".join(f"{key}  {reason}\n" for key, reason in rows.items()))
    return path


def line_of(path, key):
    return next(number for number, line in enumerate(path.read_text().splitlines(), start=1) if line.startswith(key))


@pytest.fixture
def reports(case):
    return {(SECTION, TEMP_C): judged(case)}


def test_listed_rows_of_the_case(reports):
    assert set(listed.rows(reports)) == LISTED_ROWS


def test_a_list_true_to_the_findings_has_no_problem(reports, tmp_path):
    assert listed.check(reports, pending_list(tmp_path / "pending", listed.rows(reports))) == []


def test_a_missing_pending_row_is_a_problem(reports, tmp_path):
    rows = listed.rows(reports)
    del rows[UNRESOLVED_ROW]
    problem, = listed.check(reports, pending_list(tmp_path / "pending", rows))
    assert UNRESOLVED_ROW in problem and "no row" in problem


def test_a_heated_point_explains_the_cell_and_leaves_its_pending_row_stale(reports, tmp_path):
    path = pending_list(tmp_path / "pending", listed.rows(reports))
    heated = judged(base.from_parts(*case_parts()), [heated_point(0.0501, 0.0, vce=1.1, ic=1e-5)])
    explanation, = [explanation for explanation in heated.explanations
                    if (explanation.vce, explanation.ic) == ((1.1, 1.2), (1e-5, 1e-4))]
    assert explanation.rule == "heating"
    key = "thex:unexplained:hbt_typ_27c:v1p1-1p2_i10u-100u"
    problem, = listed.check({(SECTION, TEMP_C): heated}, path)
    assert problem.startswith(f"{path}:{line_of(path, key)}: {key} ")


def test_a_pending_row_with_other_figures_is_a_problem(reports, tmp_path):
    rows = listed.rows(reports)
    rows[UNRESOLVED_ROW] = rows[UNRESOLVED_ROW].replace("uncertainty", "uncertainty 1", 1)
    path = pending_list(tmp_path / "pending", rows)
    problem, = listed.check(reports, path)
    assert problem.startswith(f"{path}:{line_of(path, UNRESOLVED_ROW)}: {UNRESOLVED_ROW} gives other figures")


def test_a_stale_pending_row_is_a_problem(reports, tmp_path):
    stale = "thex:unresolved:hbt_typ_27c:v1p3_i10u:go:negative"
    rows = dict(listed.rows(reports), **{stale: "negative element of go at 1.3 V, 10 uA"})
    path = pending_list(tmp_path / "pending", rows)
    problem, = listed.check(reports, path)
    assert problem.startswith(f"{path}:{line_of(path, stale)}: {stale} ")


# reading the built model

def written_build(root, table_text=None, metadata_text=None):
    folder = root / "models" / DEVICE
    folder.mkdir(parents=True)
    (folder / "hbt_typ_27c.csv").write_text(table_text or TABLE.read_text())
    (folder / "hbt_typ_27c.json").write_text(metadata_text or METADATA.read_text())
    return root


def table_with(column, line, text):
    lines = TABLE.read_text().splitlines()
    index = lines[0].split(",").index(column)
    fields = lines[line].split(",")
    fields[index] = text
    lines[line] = ",".join(fields)
    return "\n".join(lines) + "\n"


def table_without(column):
    lines = TABLE.read_text().splitlines()
    index = lines[0].split(",").index(column)
    return "".join(",".join(field for number, field in enumerate(line.split(",")) if number != index) + "\n"
                   for line in lines)


def test_load_reads_the_case_from_a_build_folder(tmp_path):
    loaded = base.load(DEVICE, SECTION, TEMP_C, written_build(tmp_path))
    assert (loaded.vces, loaded.ics, len(loaded.rows)) == ([1.0, 1.1, 1.2, 1.3, 1.4], [1e-6, 1e-5, 1e-4, 1e-3], 20)


def test_load_fails_without_the_model_files(tmp_path):
    with pytest.raises(FindingsError, match="cannot read the model"):
        base.load(DEVICE, SECTION, TEMP_C, tmp_path)


def test_load_fails_on_a_non_number_in_an_element_column(tmp_path):
    build = written_build(tmp_path, table_text=table_with("go", 7, "4.3e-9x"))
    with pytest.raises(FindingsError, match="go"):
        base.load(DEVICE, SECTION, TEMP_C, build)


def test_load_fails_on_a_non_number_in_a_spread_column(tmp_path):
    build = written_build(tmp_path, table_text=table_with("p3_spread", 19, "n/a"))
    with pytest.raises(FindingsError):
        base.load(DEVICE, SECTION, TEMP_C, build)


def test_load_fails_on_garbled_metadata(tmp_path):
    build = written_build(tmp_path, metadata_text=METADATA.read_text()[:200])
    with pytest.raises(FindingsError, match="metadata"):
        base.load(DEVICE, SECTION, TEMP_C, build)


@pytest.mark.parametrize("column", ["p3_spread", "rbe"])
def test_load_fails_on_a_table_without_a_column(tmp_path, column):
    build = written_build(tmp_path, table_text=table_without(column))
    with pytest.raises(FindingsError, match=column):
        base.load(DEVICE, SECTION, TEMP_C, build)


@pytest.mark.parametrize("column", base.COLUMNS)
def test_a_table_without_a_column_cannot_be_judged(column):
    table, metadata = case_parts()
    with pytest.raises(FindingsError, match=rf"no column {column}$"):
        base.from_parts(table.drop(columns=column), metadata)


@pytest.mark.parametrize("key", base.METADATA)
def test_metadata_without_a_key_cannot_be_judged(key):
    table, metadata = case_parts()
    del metadata[key]
    with pytest.raises(FindingsError, match=rf"metadata has no {key}$"):
        base.from_parts(table, metadata)


def test_a_grid_point_without_a_row_cannot_be_judged():
    table, metadata = case_parts()
    kept = table[~((table["vce"] == 1.3) & (table["ic_target"] == 1e-4))]
    with pytest.raises(FindingsError, match="no row at 1.3 V, 0.0001 A"):
        base.from_parts(kept, metadata)
