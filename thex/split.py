"""The Cbc/Cc split carried from neighbouring grid points where the extraction flips it."""

import math

import numpy as np

from . import extraction, model

INTRINSIC = extraction.INTRINSIC
RULE = ("a grid point whose Cbc or Cc is negative takes Cbc/(Cbc + Cc) as the mean over its neighbours one step "
        "away in Vce and in Ic whose Cbc and Cc are both positive; the other elements are solved again with "
        f"the split held and kept where every reading closes within {100 * extraction.FLAT_LIMIT:g}%")


def flipped(row):
    """A complete row whose Cbc or Cc is negative."""
    return model.complete(row) and (float(row["cbc"]) < 0 or float(row["cc"]) < 0)


def share(row):
    return float(row["cbc"]) / (float(row["cbc"]) + float(row["cc"]))


def extracted_flips(table):
    """Grid points whose extracted Cbc or Cc is negative, as (vce, ic_target), before any carry."""
    points = []
    for row in table.to_dict("records"):
        values = dict(row)
        if "cbc_extracted" in row and math.isfinite(float(row["cbc_extracted"])):
            values.update(cbc=row["cbc_extracted"], cc=row["cc_extracted"])
        if flipped(values):
            points.append((float(row["vce"]), float(row["ic_target"])))
    return points


def neighbour_shares(table):
    """The split that each flipped grid point takes from its neighbours, None where it has none."""
    element_grid = model.ElementGrid(table)
    vces, ics = list(element_grid.vce), list(element_grid.ic)
    shares = {}
    for (vce, ic), row in element_grid.rows.items():
        if not flipped(row):
            continue
        i, j = vces.index(vce), ics.index(ic)
        found = []
        for a, b in ((i - 1, j), (i + 1, j), (i, j - 1), (i, j + 1)):
            if 0 <= a < len(vces) and 0 <= b < len(ics):
                other = element_grid.rows[(vces[a], ics[b])]
                if model.complete(other) and float(other["cbc"]) > 0 and float(other["cc"]) > 0:
                    found.append(share(other))
        shares[(vce, ic)] = float(np.mean(found)) if found else None
    return shares


def solve_held(result, held):
    """The point's elements with the split held, or the reason they are not taken."""
    try:
        elements, closure = result.extraction.solve_split(held)
    except (extraction.ExtractionError, np.linalg.LinAlgError) as error:
        return None, None, str(error)
    worst = max(closure, key=lambda name: abs(closure[name]))
    if not abs(closure[worst]) <= extraction.FLAT_LIMIT:
        return None, closure, (f"reading {worst} closes to {100 * abs(closure[worst]):.3g}% with the split held, "
                               f"past {100 * extraction.FLAT_LIMIT:g}%")
    return elements, closure, None


def carry(table, extract_again):
    """The table with the split carried at every flipped grid point where it can be, and the record.

    extract_again(vce, ic_target) gives the point's extraction result again (with its PointExtraction).
    The extracted values stay in the *_extracted columns of every row.
    """
    shares = neighbour_shares(table)
    table = table.copy()
    for name in INTRINSIC:
        table[f"{name}_extracted"] = table[name].astype(float)
    table["split_carried"] = False
    table["split_held"] = math.nan
    carried, kept = [], []
    for (vce, ic), held in sorted(shares.items()):
        where = f"({vce:g} V, {ic * 1e6:.4g} uA)"
        if held is None:
            kept.append([vce, ic, f"{where}: no neighbour with Cbc and Cc both positive"])
            continue
        elements, closure, reason = solve_held(extract_again(vce, ic), held)
        if reason:
            kept.append([vce, ic, f"{where}: {reason}"])
            continue
        index = table.index[(table["vce"] == vce) & (table["ic_target"] == ic)]
        for name, value in elements.items():
            table.loc[index, name] = value
        table.loc[index, "split_carried"] = True
        table.loc[index, "split_held"] = held
        carried.append([vce, ic, held, max(abs(value) for value in closure.values())])
    record = {"rule": RULE, "carried": carried, "kept": kept,
              "negative_after": len([row for row in table.to_dict("records") if flipped(row)])}
    return table, record
