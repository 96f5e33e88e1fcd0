"""Rb, Rc and RE at each bias point's junction temperature."""

import dataclasses
import math

import pytest

from thex import extraction, extrinsic, session

RISES = (0.0, 25.0, 50.0, 75.0, 100.0, 125.0)
# all values differ
BY_RISE = {"rb": [23.0, 24.1, 25.5, 26.6, 28.2, 29.0], "rc": [52.0, 53.3, 54.1, 55.6, 56.2, 57.9],
           "re": [28.5, 27.9, 27.1, 26.6, 25.8, 25.5]}


@pytest.mark.parametrize("rise, expected", [
    (0.0, {"rb": 23.0, "rc": 52.0, "re": 28.5}),
    (60.0, {"rb": 25.5 + 0.4 * 1.1, "rc": 54.1 + 0.4 * 1.5, "re": 27.1 - 0.4 * 0.5}),
    (112.5, {"rb": 28.2 + 0.5 * 0.8, "rc": 56.2 + 0.5 * 1.7, "re": 25.8 - 0.5 * 0.3}),
    (125.0, {"rb": 29.0, "rc": 57.9, "re": 25.5}),
], ids=["ambient", "between_rises", "last_interval", "top"])
def test_resistances_between_the_rises(rise, expected):
    assert extrinsic.at_rise(RISES, BY_RISE, rise) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("rise", [-0.01, 125.01, math.nan])
def test_a_rise_outside_the_benches_fails(rise):
    with pytest.raises(extrinsic.ExtrinsicError, match="outside the benches"):
        extrinsic.at_rise(RISES, BY_RISE, rise)


@pytest.mark.parametrize("rises, by_rise, message", [
    ((0.0, 50.0, 25.0, 75.0, 100.0, 125.0), BY_RISE, "not at least two rising values"),
    ((0.0,), {name: values[:1] for name, values in BY_RISE.items()}, "not at least two rising values"),
    (RISES, dict(BY_RISE, rb=BY_RISE["rb"][:5]), "rb has no finite value at every rise"),
    (RISES, dict(BY_RISE, re=BY_RISE["re"][:3] + [math.nan] + BY_RISE["re"][4:]), "re has no finite value"),
], ids=["unordered", "one_rise", "short_column", "nan"])
def test_a_garbled_bench_table_fails(rises, by_rise, message):
    with pytest.raises(extrinsic.ExtrinsicError, match=message):
        extrinsic.at_rise(rises, by_rise, 30.0)


# gmo against VBIC's gm

JUNCTION_POINTS = [("hbt_typ", 27.0, 2.2, 4.21697e-3), ("hbt_typ", 125.0, 2.2, 4.21697e-3),
                   ("hbt_typ", -40.0, 0.6, 3.16228e-3)]


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    found = {}
    for section, temp_c, vce, ic in JUNCTION_POINTS:
        folder = tmp_path_factory.mktemp(f"junction_{temp_c:g}")
        measured = extrinsic.measure("npn13g2_1", section, temp_c, folder / "extrinsic", top=vce)
        point, = session.run_session("npn13g2_1", section, temp_c, [vce], [ic], folder / "session")
        found[(section, temp_c, vce, ic)] = (measured, point)
    return found


@pytest.mark.spice
@pytest.mark.parametrize("where", JUNCTION_POINTS, ids=["typ_27c", "typ_125c", "typ_m40c"])
def test_gmo_follows_the_card_gm_with_junction_resistances(benches, where):
    measured, point = benches[where]
    row = extraction.extract_point(point, measured, where[1]).row
    assert row["gmo"] == pytest.approx(row["gm_card"], rel=0.03)
    assert row["re"] == pytest.approx(measured.at(point.rise)["re"], rel=1e-12)


@pytest.mark.spice
def test_ambient_resistances_at_a_hot_junction_miss_the_card_gm(benches):
    """The same point with the ambient Rb, Rc and RE taken off a junction 105 K hotter."""
    measured, point = benches[JUNCTION_POINTS[0]]
    assert point.rise > 100
    ambient = dataclasses.replace(measured, by_rise={name: [getattr(measured, name)] * len(measured.rises)
                                                     for name in ("rb", "rc", "re")})
    row = extraction.extract_point(point, ambient, 27.0).row
    assert abs(row["gmo"] / row["gm_card"] - 1) > 0.10


@pytest.mark.spice
def test_the_resistances_change_with_the_rise(benches):
    measured, _ = benches[JUNCTION_POINTS[0]]
    assert measured.rises == RISES
    # the card's temperature laws: re falls (xre < 0), rb and rc rise (xrb, xrc > 0)
    assert measured.by_rise["re"][-1] < measured.by_rise["re"][0]
    assert measured.by_rise["rb"][-1] > measured.by_rise["rb"][0]
    assert measured.by_rise["rc"][-1] > measured.by_rise["rc"][0]
    assert (measured.rb, measured.rc, measured.re) == tuple(measured.by_rise[name][0] for name in ("rb", "rc", "re"))
