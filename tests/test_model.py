"""Tests of thex.model: element tables, subcircuits and interpolation."""

import math

import numpy as np
import pandas as pd
import pytest

from thex import hybrid, model, spice, twoport

VCE = (0.8, 1.2, 2.0)
IC = (1e-4, 1e-3, 1e-2)

ELEMENTS = dict(rb=20.0, rc=50.0, re=28.0, rbb=60.0, cbc=3e-15, cc=1.5e-15, cbe=40e-15, rbe=7000.0,
                gmo=0.038, tau_d=0.3e-12, go=5e-6, cce=1.5e-15,
                gbc=2e-7, gav=1e-6, cbep=0.2e-15, cbcp=0.6e-15, sub_cj=1.2e-15, sub_rs=36.0, sub_rp=400.0, sub_cp=21.5e-15)


def grid_table(vce=VCE, ic=IC):
    rows = []
    for a, v in enumerate(vce):
        for b, i in enumerate(ic):
            row = dict(vce=v, ic_target=i, reachable=True, **ELEMENTS)
            row.update(gmo=i / 0.026 * (1 + 0.1 * v), cbe=2e-14 + 4e-12 * i + 1e-15 * v,
                       rbe=0.026 * 120 / i * (1 + 0.05 * v), go=1e-6 * (1 + a + 4 * b),
                       rbb=40 + 7 * a + 2 * b * b, rb=20 + a + 3 * b, gbc=1e-7 * (1 + 2 * a + 5 * b * b),
                       gav=1e-6 * (-1) ** (a + b) * (1 + 0.3 * a + 0.2 * b), sub_cj=1e-15 * (1 + 0.1 * a + 0.03 * b * b))
            rows.append(row)
    return pd.DataFrame(rows)


def corner(table, vce, ic, name):
    return float(table.loc[(table.vce == vce) & (table.ic_target == ic), name].iloc[0])


def bilinear(f00, f01, f10, f11, t, u):
    return (1 - u) * ((1 - t) * f00 + t * f01) + u * ((1 - t) * f10 + t * f11)


# interpolation

@pytest.mark.parametrize("vce, ic, cell", [
    (1.0, 3e-4, (0, 0)),
    (1.7, 4e-3, (1, 1)),
    (1.7, 2e-4, (1, 0)),
    (0.9, 9e-3, (0, 1)),
])
def test_interpolate_matches_bilinear_formula(vce, ic, cell):
    table = grid_table()
    v0, v1 = VCE[cell[0]], VCE[cell[0] + 1]
    i0, i1 = IC[cell[1]], IC[cell[1] + 1]
    t = math.log(ic / i0) / math.log(i1 / i0)
    u = (vce - v0) / (v1 - v0)
    result = model.interpolate(table, vce, ic)

    gmo = [corner(table, v, i, "gmo") for v in (v0, v1) for i in (i0, i1)]
    expected_gmo = math.exp(bilinear(*np.log(gmo), t, u))
    assert abs(result["gmo"] / expected_gmo - 1) < 1e-12

    rbb = [corner(table, v, i, "rbb") for v in (v0, v1) for i in (i0, i1)]
    assert abs(result["rbb"] / bilinear(*rbb, t, u) - 1) < 1e-12

    conductance = [1 / corner(table, v, i, "rbe") for v in (v0, v1) for i in (i0, i1)]
    expected_rbe = 1 / math.exp(bilinear(*np.log(conductance), t, u))
    assert abs(result["rbe"] / expected_rbe - 1) < 1e-12

    # the avalanche elements: gbc positive at every corner, on its logarithm; gav changes sign, linear
    gbc = [corner(table, v, i, "gbc") for v in (v0, v1) for i in (i0, i1)]
    assert abs(result["gbc"] / math.exp(bilinear(*np.log(gbc), t, u)) - 1) < 1e-12
    gav = [corner(table, v, i, "gav") for v in (v0, v1) for i in (i0, i1)]
    assert len(set(gav)) == 4 and abs(result["gav"] - bilinear(*gav, t, u)) < 1e-18
    junction = [corner(table, v, i, "sub_cj") for v in (v0, v1) for i in (i0, i1)]
    assert abs(result["sub_cj"] / bilinear(*junction, t, u) - 1) < 1e-12

    assert model.cell_of(table, vce, ic) == ((v0, i0), (v0, i1), (v1, i0), (v1, i1))


def test_sign_change_uses_linear_interpolation():
    table = grid_table(vce=(1.0, 2.0), ic=(1e-4, 1e-3))
    table.loc[1, "go"] = -2e-6
    go = list(table["go"])
    gmo = list(table["gmo"])
    result = model.interpolate(table, 1.4, 5e-4)
    t, u = math.log(5) / math.log(10), 0.4

    assert all(math.isfinite(value) for value in result.values())
    assert abs(result["go"] - bilinear(*go, t, u)) < 1e-18
    assert abs(result["gmo"] / math.exp(bilinear(*np.log(gmo), t, u)) - 1) < 1e-12


def test_grid_nodes_and_access_resistors():
    table = grid_table()
    table["rc"] = 50.0
    result = model.interpolate(table, 2.0, 1e-2)
    assert result["gmo"] == pytest.approx(corner(table, 2.0, 1e-2, "gmo"))
    assert model.interpolate(table, 1.5, 5e-3)["rc"] == 50.0


@pytest.mark.parametrize("vce, ic", [(0.7, 1e-3), (2.1, 1e-3), (1.0, 9e-5), (1.0, 1.1e-2)])
def test_outside_query_raises(vce, ic):
    with pytest.raises(model.ModelError, match="outside"):
        model.interpolate(grid_table(), vce, ic)


def test_unreachable_corner():
    table = grid_table()
    table.loc[(table.vce == 2.0) & (table.ic_target == 1e-2), "reachable"] = False
    with pytest.raises(model.ModelError, match=r"corner \(vce=2, ic_target=0.01\) is unreachable"):
        model.interpolate(table, 1.7, 4e-3)

    # On the line shared with a usable cell the usable cell is taken.
    assert math.isfinite(model.interpolate(table, 1.2, 4e-3)["gmo"])
    assert [cell.usable for cell in model.cells(table)] == [True, True, True, False]


def test_grid_must_be_complete():
    table = grid_table()
    with pytest.raises(model.ModelError, match="missing"):
        model.interpolate(table.drop(index=4), 1.0, 1e-3)
    with pytest.raises(model.ModelError, match="twice"):
        model.interpolate(pd.concat([table, table.iloc[[0]]]), 1.0, 1e-3)


# subcircuits

def test_writer_rejects_bad_elements():
    row = dict(vce=1.2, ic_target=1e-3, reachable=True, **ELEMENTS)
    with pytest.raises(model.ModelError, match=r"cbe.*vce=1.2 V, ic_target=0.001 A"):
        model.subckt_text("point", {**row, "cbe": math.nan})
    with pytest.raises(model.ModelError, match=r"rbe is zero.*vce=1.2 V"):
        model.subckt_text("point", {**row, "rbe": 0.0})

    text = model.subckt_text("point", {**row, "go": -5e-6, "cbc": -1e-16, "rbb": -3.0})
    assert "Ggo ci ei ci ei -5.000000000e-06" in text
    assert "Cbc b1 ci -1.000000000e-16" in text
    assert "Rbb b1 bi -3.000000000e+00" in text


def test_library_leaves_out_unusable_points(tmp_path):
    table = grid_table()
    table.loc[0, "reachable"] = False
    table.loc[1, "gmo"] = math.nan
    path = tmp_path / "hybrid.lib"
    model.write_library(table, path, "npn")
    text = path.read_text()

    assert text.count(".subckt ") == 7
    assert ".subckt npn_v800mv_i0p01a c b e" in text
    assert "left out" in text.splitlines()[1] and "ic_target=0.0001" in text.splitlines()[1]


def test_library_leaves_out_points_that_miss_at_their_own_bias(tmp_path):
    table = grid_table()
    misses = [{"name": "npn_v1200mv_i0p001a", "vce": 1.2, "ic_target": 1e-3, "reason": "",
               "errors_pct": {"y11": 16.91, "y12": 0.1842, "y21": 0.2794, "y22": 2534.2}},
              {"name": "npn_v2000mv_i0p0001a", "vce": 2.0, "ic_target": 1e-4, "errors_pct": None,
               "reason": "the VBIC bias search did not reach it"}]
    path = tmp_path / "hybrid.lib"
    model.write_library(table, path, "npn", misses, 5)
    text = path.read_text()

    assert text.count(".subckt ") == 7
    assert "npn_v1200mv_i0p001a c b e" not in text and "npn_v2000mv_i0p0001a c b e" not in text
    assert ".subckt npn_v1200mv_i0p01a c b e" in text
    lines = text.splitlines()
    assert lines[2].startswith("* left out, missing the self-heated device by more than 5% in a class")
    assert lines[3] == "*   npn_v1200mv_i0p001a at (vce=1.2 V, ic_target=0.001 A): Y11 16.91%, Y12 0.1842%, Y21 0.2794%, Y22 2534%"
    assert lines[4] == ("*   npn_v2000mv_i0p0001a at (vce=2 V, ic_target=0.0001 A): not played, the VBIC bias search did "
                        "not reach it")


def test_library_without_misses_says_none(tmp_path):
    path = tmp_path / "hybrid.lib"
    model.write_library(grid_table(), path, "npn")
    assert path.read_text().splitlines()[2].endswith("held-out frequencies): none")


# CSV

def test_csv_round_trip(tmp_path):
    table = grid_table()
    table["gmo"] *= 1.234567890123
    table["note"] = "fit"
    table["iterations"] = range(len(table))
    table["converged"] = [True, False] * 4 + [True]
    table.loc[2, "reachable"] = False
    table.loc[3, "tau_d"] = math.nan
    path = tmp_path / "elements.csv"
    model.write_table(table, path)
    back = model.read_table(path)

    assert list(back.columns) == list(table.columns)
    for name in model.MODEL_ELEMENTS + ("vce", "ic_target"):
        original, read = table[name].to_numpy(), back[name].to_numpy()
        assert np.array_equal(np.isnan(original), np.isnan(read))
        finite = np.isfinite(original)
        assert np.all(np.abs(read[finite] / original[finite] - 1) < 6e-10)
    assert list(back["reachable"]) == list(table["reachable"])
    assert list(back["note"]) == ["fit"] * 9
    assert list(back["iterations"]) == list(range(9))
    assert list(back["converged"]) == list(table["converged"])


def test_garbled_csv(tmp_path):
    path = tmp_path / "elements.csv"
    model.write_table(grid_table(), path)
    lines = path.read_text().splitlines()
    fields = lines[3].split(",")
    fields[list(lines[0].split(",")).index("cbc")] = "abc"
    lines[3] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(model.ModelError, match=r":4: column cbc"):
        model.read_table(path)
    with pytest.raises(model.ModelError, match="no element table"):
        model.read_table(tmp_path / "absent.csv")


# second simulation

DECK = """hybrid-pi two-port check
{subckt}
X1 coll1 base1 0 point
V1 base1 0 dc 0 ac 1
V2 coll1 0 dc 0 ac 0
X2 coll2 base2 0 point
V3 base2 0 dc 0 ac 0
V4 coll2 0 dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
ac lin 40 1e9 40e9
wrdata y.txt i(v1) i(v2) i(v3) i(v4)
.endc
.end
"""


@pytest.mark.spice
@pytest.mark.parametrize("tau_d, bound", [(0.3e-12, 1e-4), (0.0, 1e-4), (-0.05e-12, 1e-3)])
def test_subckt_matches_closed_form(tmp_path, tau_d, bound):
    elements = {**ELEMENTS, "tau_d": tau_d}
    subckt = model.subckt_text("point", dict(vce=1.2, ic_target=1e-3, **elements))
    (tmp_path / "check.sp").write_text(DECK.format(subckt=subckt))
    spice.run(tmp_path, "check.sp")

    frequency, currents = spice.read_complex(tmp_path / "y.txt", 4)
    base, collector, base_2, collector_2 = (-current for current in currents)
    y = twoport.y_from_excitations((base, base_2), (collector, collector_2))
    picks = [int(np.argmin(np.abs(frequency - target))) for target in (1e9, 10e9, 40e9)]
    assert np.all(np.abs(frequency[picks] / np.array([1e9, 10e9, 40e9]) - 1) < 1e-9)

    ratio = y[picks] / hybrid.device_y(frequency[picks], **elements)
    assert np.all(np.abs(np.abs(ratio) - 1) < bound)
    assert np.all(np.abs(np.angle(ratio)) < bound)


@pytest.mark.parametrize("value, text", [(7.9403, "7.94%"), (2534.203, "2534%"), (9999.4, "9999%"),
                                         (18258.754, "18259%")])
def test_percent_has_no_exponent(value, text):
    assert model.percent(value) == text
