"""The Cbc/Cc split carried from the neighbours: the rule on small tables, and the solve with the split held."""

import math
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from thex import extraction, model, split

from test_readings import CIRCUIT, extraction_on

VCES = (0.8, 0.9, 1.0)
ICS = (1e-4, 1.77828e-4, 3.16228e-4)
FIXED = dict(rb=20.0, rc=50.0, re=28.0, cbep=0.2e-15, cbcp=0.6e-15, rbe=7000.0, gmo=0.038, tau_d=0.3e-12, go=5e-6,
             cce=1.5e-15, gbc=2e-7, gav=1e-6, sub_cj=1.2e-15, sub_rs=36.0, sub_rp=400.0, sub_cp=21.5e-15)
LAST_CELL = [(0.9, 1.77828e-4), (0.9, 3.16228e-4), (1.0, 1.77828e-4), (1.0, 3.16228e-4)]


def plain_table():
    """A 3 x 3 table whose Cbc, Cc, Rbb and Cbe differ at every grid point."""
    rows = []
    for i, vce in enumerate(VCES):
        for j, ic in enumerate(ICS):
            rows.append(dict(FIXED, vce=vce, ic_target=ic, reachable=True, cbc=(0.50 + 0.07 * i + 0.013 * j) * 1e-15,
                             cc=(0.40 + 0.05 * i + 0.021 * j) * 1e-15, rbb=60.0 + 3 * i + 1.1 * j,
                             cbe=(3.0 + 0.2 * i + 0.9 * j) * 1e-15))
    return pd.DataFrame(rows)


def flip(table, vce, ic, sign):
    """The point's sum kept and its split flipped: Cc (sign +1) or Cbc (sign -1) at -1 fF."""
    index = table.index[(table["vce"] == vce) & (table["ic_target"] == ic)]
    total = float(table.loc[index, "cbc"].iloc[0] + table.loc[index, "cc"].iloc[0])
    low, high = -1e-15, total + 1e-15
    table.loc[index, ["cbc", "cc"]] = (high, low) if sign > 0 else (low, high)
    return total


class HeldSum:
    """Stands in for a point's extraction: the split held, the sum and the other elements kept."""

    def __init__(self, table, closure=None, error=None):
        self.rows = {(row["vce"], row["ic_target"]): row for row in table.to_dict("records")}
        self.closure = closure or {name: 0.0 for name in extraction.READINGS}
        self.error = error
        self.asked = []

    def __call__(self, vce, ic):
        row = self.rows[(vce, ic)]

        def solve_split(held):
            self.asked.append((vce, ic, held))
            if self.error:
                raise self.error
            total = row["cbc"] + row["cc"]
            elements = {name: row[name] for name in extraction.INTRINSIC}
            elements.update(cbc=held * total, cc=(1 - held) * total)
            return elements, dict(self.closure)
        return SimpleNamespace(extraction=SimpleNamespace(solve_split=solve_split))


def share_at(table, vce, ic):
    row = table[(table["vce"] == vce) & (table["ic_target"] == ic)].iloc[0]
    return row["cbc"] / (row["cbc"] + row["cc"])


def neighbours(vce, ic):
    i, j = VCES.index(vce), ICS.index(ic)
    return [(VCES[a], ICS[b]) for a, b in ((i - 1, j), (i + 1, j), (i, j - 1), (i, j + 1))
            if 0 <= a < len(VCES) and 0 <= b < len(ICS)]


def bilinear(values, vce, ic, cell):
    """The weights written out, (1-u)(1-t), (1-u)t, u(1-t) and ut, on the corners in ElementGrid's order."""
    (v0, i0), _, _, (v1, i1) = cell
    u, t = (vce - v0) / (v1 - v0), math.log(ic / i0) / math.log(i1 / i0)
    weights = ((1 - u) * (1 - t), (1 - u) * t, u * (1 - t), u * t)
    return sum(weight * value for weight, value in zip(weights, values))


# the rule on a table

@pytest.mark.parametrize("position", range(4), ids=["low_vce_low_ic", "low_vce_high_ic", "high_vce_low_ic",
                                                     "high_vce_high_ic"])
@pytest.mark.parametrize("sign", [1, -1], ids=["cc_negative", "cbc_negative"])
def test_flipped_corner_of_the_last_cell_takes_its_neighbours_split(position, sign):
    plain = plain_table()
    table = plain.copy()
    vce, ic = LAST_CELL[position]
    total = flip(table, vce, ic, sign)
    expected_share = np.mean([share_at(plain, *point) for point in neighbours(vce, ic)])

    carried, record = split.carry(table, HeldSum(table))

    row = carried[(carried["vce"] == vce) & (carried["ic_target"] == ic)].iloc[0]
    assert abs(row["split_held"] - expected_share) < 1e-12
    assert abs(row["cbc"] / (row["cbc"] + row["cc"]) - expected_share) < 1e-12
    assert abs(row["cbc"] + row["cc"] - total) < 1e-12 * total
    assert row["split_carried"] and row["cbc_extracted"] == table.loc[row.name, "cbc"]
    assert record["carried"] == [[vce, ic, pytest.approx(expected_share, abs=1e-12), 0.0]]
    assert record["kept"] == [] and record["negative_after"] == 0
    others = carried.drop(index=row.name)
    assert np.array_equal(others["cbc"], plain.drop(index=row.name)["cbc"])
    assert not others["split_carried"].any()

    # off the grid in both axes, inside the last interval of both
    element_grid = model.ElementGrid(carried)
    for query in ((0.93, 2.1e-4), (0.985, 2.9e-4)):
        cell = element_grid.cell_of(*query)
        assert list(cell) == LAST_CELL
        values = element_grid.interpolate(*query)
        rows = [carried[(carried["vce"] == a) & (carried["ic_target"] == b)].iloc[0] for a, b in cell]
        for name in ("cbc", "cc"):
            assert values[name] > 0
            assert abs(values[name] - bilinear([r[name] for r in rows], *query, cell)) < 1e-9 * values[name]
        sums = [r["cbc_extracted"] + r["cc_extracted"] for r in rows]
        assert abs(values["cbc"] + values["cc"] - bilinear(sums, *query, cell)) < 1e-9 * sum(sums)


def test_plain_table_is_left_alone():
    table = plain_table()
    carried, record = split.carry(table, HeldSum(table))
    assert record == {"rule": split.RULE, "carried": [], "kept": [], "negative_after": 0}
    assert np.array_equal(carried["cbc"], table["cbc"]) and not carried["split_carried"].any()


def test_flipped_neighbour_and_missing_value_are_not_taken():
    plain = plain_table()
    table = plain.copy()
    flip(table, 0.9, 1.77828e-4, 1)
    flip(table, 1.0, 1.77828e-4, -1)
    table.loc[(table["vce"] == 0.9) & (table["ic_target"] == 1e-4), "cc"] = math.nan
    shares = split.neighbour_shares(table)
    assert set(shares) == {(0.9, 1.77828e-4), (1.0, 1.77828e-4)}
    assert abs(shares[(0.9, 1.77828e-4)] - np.mean([share_at(plain, 0.8, 1.77828e-4),
                                                    share_at(plain, 0.9, 3.16228e-4)])) < 1e-12
    assert abs(shares[(1.0, 1.77828e-4)] - np.mean([share_at(plain, 1.0, 1e-4),
                                                    share_at(plain, 1.0, 3.16228e-4)])) < 1e-12


def test_point_without_a_positive_neighbour_is_kept():
    table = plain_table()
    for vce, ic in [(0.8, 1e-4)] + neighbours(0.8, 1e-4):
        flip(table, vce, ic, 1)
    stand_in = HeldSum(table)
    carried, record = split.carry(table, stand_in)
    assert [row[:2] for row in record["kept"]] == [[0.8, 1e-4]]
    assert "no neighbour with Cbc and Cc both positive" in record["kept"][0][2]
    assert (0.8, 1e-4) not in [(vce, ic) for vce, ic, _ in stand_in.asked]
    assert record["negative_after"] == 1 and len(record["carried"]) == 2


@pytest.mark.parametrize("closure, carried", [(0.0199, True), (0.0201, False), (-0.0201, False)],
                         ids=["just_inside", "just_past", "just_past_negative"])
def test_split_is_carried_only_where_the_readings_close(closure, carried):
    table = plain_table()
    flip(table, 0.9, 1.77828e-4, 1)
    closures = {name: 0.0 for name in extraction.READINGS}
    closures["cce"] = closure
    result, record = split.carry(table, HeldSum(table, closure=closures))
    assert bool(result["split_carried"].any()) is carried
    assert record["negative_after"] == (0 if carried else 1)
    if not carried:
        assert "reading cce closes to 2.01% with the split held, past 2%" in record["kept"][0][2]


@pytest.mark.parametrize("order", [("p4", "cce"), ("cce", "p4")])
def test_worst_closure_is_named_in_either_order(order):
    table = plain_table()
    flip(table, 0.9, 1.77828e-4, 1)
    closures = {name: 0.0 for name in extraction.READINGS}
    closures[order[0]], closures[order[1]] = 0.021, -0.034
    _, record = split.carry(table, HeldSum(table, closure=closures))
    assert f"reading {order[1]} closes to 3.4%" in record["kept"][0][2]
    _, record = split.carry(table, HeldSum(table, closure={**closures, order[1]: 0.0}))
    assert f"reading {order[0]} closes to 2.1%" in record["kept"][0][2]


def test_failed_solve_keeps_the_point_with_its_reason():
    table = plain_table()
    flip(table, 0.9, 1.77828e-4, 1)
    error = extraction.ExtractionError("the Jacobian is not finite with the split held")
    result, record = split.carry(table, HeldSum(table, error=error))
    assert record["kept"] == [[0.9, 1.77828e-4, "(0.9 V, 177.8 uA): the Jacobian is not finite with the split held"]]
    assert not result["split_carried"].any()


def test_table_without_cc_fails():
    with pytest.raises(model.ModelError, match="missing column"):
        split.carry(plain_table().drop(columns="cc"), HeldSum(plain_table()))


def test_extracted_flips_read_the_extraction_not_the_carry():
    table = plain_table()
    flip(table, 1.0, 3.16228e-4, -1)
    assert split.extracted_flips(table) == [(1.0, 3.16228e-4)]
    carried, _ = split.carry(table, HeldSum(table))
    assert split.extracted_flips(carried) == [(1.0, 3.16228e-4)]
    assert not any(split.flipped(row) for row in carried.to_dict("records"))


# the solve with the split held

def test_held_split_of_the_circuit_gives_the_circuit_again():
    run = extraction_on(CIRCUIT)
    assert run.run() is not None
    share = CIRCUIT["cbc"] / (CIRCUIT["cbc"] + CIRCUIT["cc"])
    start = dict(run.solved, cbc=0.3 * (CIRCUIT["cbc"] + CIRCUIT["cc"]), cc=0.7 * (CIRCUIT["cbc"] + CIRCUIT["cc"]),
                 rbb=1.3 * CIRCUIT["rbb"])
    elements, closure = run.solve_split(share, start)
    for name in extraction.INTRINSIC:
        assert abs(elements[name] / CIRCUIT[name] - 1) < 1e-6, name
    assert max(abs(value) for value in closure.values()) < 1e-9
    assert set(closure) == set(extraction.READINGS)


def test_held_split_stays_held_and_the_extraction_is_kept():
    run = extraction_on(CIRCUIT)
    run.run()
    solved, closure, passes = dict(run.solved), dict(run.closure), run.passes
    elements, held_closure = run.solve_split(0.9)
    assert abs(elements["cbc"] / (elements["cbc"] + elements["cc"]) - 0.9) < 1e-12
    assert max(abs(value) for value in held_closure.values()) > 1e-6
    assert run.solved == solved and run.closure == closure and run.passes == passes


def test_held_split_without_windows_fails():
    run = extraction_on(CIRCUIT)
    with pytest.raises(extraction.ExtractionError, match="no final windows"):
        run.solve_split(0.5)
