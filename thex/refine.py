"""Grid refinement by element curvature, read at grid points only."""

import math

import numpy as np
import pandas as pd

from . import accuracy, grid, hybrid, model

BOUND = 0.05
SHARE = 0.5


def _coordinate(axis, value):
    return math.log(value) if axis == "ic" else value


def _transform(name, values):
    """An element in the space the model interpolates it in, and the way back."""
    values = np.asarray(values, dtype=float)
    if name in model.LOG_ELEMENTS and np.all(values > 0):
        return np.log(values), np.exp
    if name == "rbe" and np.all(values != 0):
        inverse = 1 / values
        if np.all(inverse > 0):
            return np.log(inverse), lambda value: 1 / np.exp(value)
        return inverse, lambda value: 1 / value
    return values, lambda value: value


def midpoint_elements(rows, positions, left, right):
    """Elements at the midpoint of (left, right): linear between them, and quadratic through the
    three rows at positions, each in the model's interpolation space."""
    middle = (left + right) / 2
    x0, x1, x2 = positions
    weights = [(middle - x1) * (middle - x2) / ((x0 - x1) * (x0 - x2)),
               (middle - x0) * (middle - x2) / ((x1 - x0) * (x1 - x2)),
               (middle - x0) * (middle - x1) / ((x2 - x0) * (x2 - x1))]
    linear, quadratic = {}, {}
    for name in model.MODEL_ELEMENTS:
        values, back = _transform(name, [row[name] for row in rows])
        ends = {position: value for position, value in zip(positions, values)}
        linear[name] = float(back((ends[left] + ends[right]) / 2))
        quadratic[name] = float(back(float(np.dot(weights, values))))
    return linear, quadratic


def predicted_error(linear, quadratic, frequency):
    """Worst |Y| difference of the two element sets over the frequencies, by the playback's formula."""
    y_linear = hybrid.device_y(frequency, **linear)
    y_quadratic = hybrid.device_y(frequency, **quadratic)
    return max(float(np.max(values)) for values in accuracy.class_errors(y_linear, y_quadratic).values())


def stencils(axis_values, left, right):
    """Three grid values around the interval (left, right), on each side where they exist."""
    values = list(axis_values)
    i, j = values.index(left), values.index(right)
    found = []
    if i > 0:
        found.append((values[i - 1], left, right))
    if j < len(values) - 1:
        found.append((left, right, values[j + 1]))
    return found


def decide(table, bias_grid, frequency, candidates=None, bound=BOUND, share=SHARE):
    """The candidate rows and columns whose interval the curvature says to refine.

    Returns the added Vce and Ic values and a record of every candidate: the worst predicted error
    over the other axis and where, or why it could not be predicted.
    """
    candidates = candidates or {"vce": grid.REFINE_VCE, "ic": grid.REFINE_IC}
    rows = {(float(row["vce"]), float(row["ic_target"])): row for row in table.to_dict("records")
            if model.complete(row)}
    axes = {"vce": list(bias_grid.vce), "ic": list(bias_grid.ic)}
    added = {"vce": [], "ic": []}
    record = []
    for axis, values in candidates.items():
        other = "ic" if axis == "vce" else "vce"
        for value in values:
            inside = [(a, b) for a, b in zip(axes[axis], axes[axis][1:]) if a < value < b]
            if not inside:
                continue
            left, right = inside[0]
            worst, where = -1.0, None
            for across in axes[other]:
                for stencil in stencils(axes[axis], left, right):
                    keys = [(point, across) if axis == "vce" else (across, point) for point in stencil]
                    if not all(key in rows for key in keys):
                        continue
                    positions = [_coordinate(axis, point) for point in stencil]
                    linear, quadratic = midpoint_elements([rows[key] for key in keys], positions,
                                                          _coordinate(axis, left), _coordinate(axis, right))
                    error = predicted_error(linear, quadratic, frequency)
                    if error > worst:
                        worst, where = error, across
            entry = {"axis": axis, "value": value, "interval": [left, right]}
            if where is None:
                entry["reason"] = "no three complete grid points around the interval"
            else:
                entry.update(predicted_error=worst, at=where, refined=worst > share * bound)
                if entry["refined"]:
                    added[axis].append(value)
            record.append(entry)
    return added["vce"], added["ic"], record


def passes(rows, bias_grid, frequency, add, candidates=None, bound=BOUND, share=SHARE):
    """Refinement passes, each on the grid and the rows so far, until one adds nothing.

    add(grid, wider, step) runs the points that wider has beyond grid and returns their rows. A
    column that a pass adds can show a bend that the coarser stencils missed, so the candidates
    left are decided again. Returns the final grid and every pass's record, each entry with its step.
    """
    candidates = dict(candidates or {"vce": grid.REFINE_VCE, "ic": grid.REFINE_IC})
    rows, final, record = list(rows), bias_grid, []
    for step in range(1, sum(len(values) for values in candidates.values()) + 2):
        vces, ics, entries = decide(pd.DataFrame(rows), final, frequency, candidates, bound, share)
        record += [dict(entry, step=step) for entry in entries]
        if not vces and not ics:
            break
        wider = grid.refined(final, vces, ics)
        rows += add(final, wider, step)
        final = wider
        candidates = {"vce": [value for value in candidates["vce"] if value not in final.vce],
                      "ic": [value for value in candidates["ic"] if value not in final.ic]}
    return final, record
