"""Targets for the planted extraction faults: where a fault must show on the playback."""

import numpy as np

from . import hybrid, model, run


def ne_for_nf_change(elements, ne, nf, frequency):
    """Largest relative change of |Y21| over the frequencies when gmo is Ic/(NE VT) instead of Ic/(NF VT)."""
    values = {name: elements[name] for name in model.MODEL_ELEMENTS}
    right = hybrid.device_y(frequency, **values)
    values["gmo"] = elements["gmo"] * nf / ne
    wrong = hybrid.device_y(frequency, **values)
    return float(np.max(np.abs(np.abs(wrong[:, 1, 0]) / np.abs(right[:, 1, 0]) - 1)))


def coefficients_at(table, vce, ic, grids=None):
    """NE and NF interpolated like a linear element of the model.

    grids, when given, keeps the grid of each coefficient between calls on the same table.
    """
    grids = {} if grids is None else grids
    values = {}
    for name in ("ne", "nf"):
        if name not in grids:
            view = table.copy()
            view["rbb"] = table[name]
            grids[name] = model.ElementGrid(view)
        values[name] = grids[name].interpolate(vce, ic)["rbb"]
    return values["ne"], values["nf"]


def ne_for_nf_targets(table, metadata, bound=0.05):
    """Held-out points inside the model where the fault moves |Y21| by at least twice the bound."""
    frequency = np.array(metadata["holdout_frequencies"])
    targets = []
    element_grid = None
    coefficient_grids = {}
    for vce, ic in metadata["holdout_points"]:
        if any(run.in_region(region, vce, ic) for region in metadata["left_out"]):
            continue
        try:
            if element_grid is None:
                element_grid = model.ElementGrid(table)
            elements = element_grid.interpolate(vce, ic)
        except model.ModelError:
            continue
        ne, nf = coefficients_at(table, vce, ic, coefficient_grids)
        change = ne_for_nf_change(elements, ne, nf, frequency)
        if change >= 2 * bound:
            targets.append((vce, ic, change))
    return targets
