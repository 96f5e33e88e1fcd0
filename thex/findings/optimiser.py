"""The closed form against a least-squares fit of every element to the same intrinsic Y."""

import math
from dataclasses import dataclass
from pathlib import Path

import lmfit
import numpy as np

from .. import extraction, hybrid, twoport
from .base import Finding, FindingsError

# Every fit starts here, whatever the point: a 1-emitter npn13G2 between 100 uA and 1 mA.
START = {"rbb": 50.0, "cbc": 1e-15, "cc": 1e-15, "cbe": 10e-15, "rbe": 10e3, "gmo": 10e-3, "tau_d": 0.3e-12,
         "go": 1e-6, "cce": 1e-15, "gbc": 0.0, "gav": 0.0}

# The solver moves each element in units of its start value, so that every step is of order one.
# gbc and gav start at zero and take 1 uS as their unit.
SCALE = {name: abs(value) or 1e-6 for name, value in START.items()}

# Calls of the residual, the finite-difference Jacobian's included. The points of hbt_typ 27 C
# converge in 100 to 300; the few that do not stop here at about 0.4 s.
EVALUATIONS = 1000

FACTOR = 2.0


@dataclass
class Fit:
    elements: dict
    residual: float
    evaluations: int
    message: str


@dataclass
class Row:
    vce: float
    ic: float
    closed_residual: float
    fit_residual: float
    closed: dict
    fitted: dict
    negative: tuple
    far: tuple
    message: str = ""

    @property
    def lower(self):
        return math.isfinite(self.fit_residual) and self.fit_residual < self.closed_residual


# residual

def matrices(y):
    y = np.asarray(y, dtype=complex)
    if y.ndim != 3 or y.shape[1:] != (2, 2):
        raise ValueError(f"Y of shape {y.shape} is not a stack of 2 x 2 matrices")
    if not np.isfinite(y).all():
        raise ValueError("Y holds a value that is not finite")
    size = np.abs(y)
    if not size.all():
        raise ValueError("Y has an entry of zero, which cannot scale a relative error")
    return y, size


def checked(frequency, y):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or not np.isfinite(frequency).all():
        raise ValueError("the frequencies are not a row of finite numbers")
    y, size = matrices(y)
    if len(y) != frequency.size:
        raise ValueError(f"Y has {len(y)} frequencies where the sweep has {frequency.size}")
    return frequency, y, size


def rms_error(y_circuit, y):
    """Root mean square, over frequencies and the four entries, of |Y_circuit - Y| / |Y| taken entry by entry."""
    y, size = matrices(y)
    y_circuit = np.asarray(y_circuit, dtype=complex)
    if y_circuit.shape != y.shape:
        raise ValueError(f"Y of the circuit has shape {y_circuit.shape} where Y has {y.shape}")
    return float(np.sqrt(np.mean(np.abs((y_circuit - y) / size) ** 2)))


def residual(frequency, y, elements):
    """How far the circuit of elements is from Y: rms_error of the circuit's Y against Y over the band."""
    frequency, y, _ = checked(frequency, y)
    return rms_error(hybrid.intrinsic_y(frequency, **{name: elements[name] for name in hybrid.ELEMENTS}), y)


# fit

def fit(frequency, y, start=START, evaluations=EVALUATIONS):
    """The eleven elements fitted to Y by lmfit's least_squares from start, with no bounds.

    The fit minimises the sum of squares of the real and imaginary parts of (Y_circuit - Y) / |Y|,
    which is the square of residual() up to a constant. A fit that raises or ends on a value that
    is not finite is returned with an infinite residual and the reason as its message.
    """
    frequency, y, size = checked(frequency, y)
    parameters = lmfit.Parameters()
    for name in hybrid.ELEMENTS:
        parameters.add(name, value=start[name] / SCALE[name])

    def difference(parameters):
        elements = {name: parameters[name].value * SCALE[name] for name in hybrid.ELEMENTS}
        error = (hybrid.intrinsic_y(frequency, **elements) - y) / size
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    # A step onto rbb or rbe of exactly zero raises ZeroDivisionError, and a circuit whose Y overflows
    # makes lmfit raise ValueError on the NaN.
    try:
        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            result = lmfit.minimize(difference, parameters, method="least_squares", max_nfev=evaluations)
    except (ValueError, ArithmeticError, np.linalg.LinAlgError) as error:
        return Fit({name: math.nan for name in hybrid.ELEMENTS}, math.inf, 0, f"fit failed: {error}")

    elements = {name: result.params[name].value * SCALE[name] for name in hybrid.ELEMENTS}
    if not all(math.isfinite(value) for value in elements.values()):
        return Fit(elements, math.inf, result.nfev, f"fit ended on a value that is not finite: {result.message}")
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        error = residual(frequency, y, elements)
    if not math.isfinite(error):
        return Fit(elements, math.inf, result.nfev, f"fit ended on a circuit with no finite Y: {result.message}")
    return Fit(elements, error, result.nfev, result.message)


# comparison

def ratio(fitted, closed):
    if closed == 0:
        return 1.0 if fitted == 0 else math.copysign(math.inf, fitted)
    return fitted / closed


def departure(fitted, closed):
    """|fitted - closed| over the smaller magnitude: 1 at a factor 2 either way, above 2 across zero."""
    smaller = min(abs(fitted), abs(closed))
    if smaller == 0:
        return 0.0 if fitted == closed else math.inf
    return abs(fitted - closed) / smaller


def is_far(fitted, closed):
    if not (math.isfinite(fitted) and math.isfinite(closed)):
        return False
    share = ratio(fitted, closed)
    return not 1 / FACTOR <= share <= FACTOR


def judged(vce, ic, closed, closed_residual, result):
    """A Row from the closed form and a Fit. An element with no closed-form value (NaN) is never far."""
    fitted = result.elements
    negative = tuple(name for name in hybrid.ELEMENTS if fitted[name] < 0)
    far = tuple(name for name in hybrid.ELEMENTS if is_far(fitted[name], closed[name]))
    return Row(float(vce), float(ic), closed_residual, result.residual, dict(closed), fitted, negative, far,
               result.message)


def compare(table, points, measured):
    """The fit beside the closed form at every reachable point, one Row each.

    The closed form has no residual (NaN) where any of its elements is NaN. A closed-form value of
    exactly zero (possible for gbc and gav) counts every nonzero fitted value as far, an infinite
    factor away, and a fitted zero as equal.
    """
    rows = []
    for point in points:
        if not point.reachable:
            continue
        match = table[(table.vce == point.vce) & (table.ic_target == point.ic_target)]
        if len(match) != 1:
            raise FindingsError(f"the element table has {len(match)} rows at {point.vce:g} V, {point.ic_target:g} A")
        closed = {name: float(match[name].iloc[0]) for name in hybrid.ELEMENTS}
        frequency = point.frozen_frequency
        y = twoport.inverse(extraction.deembedded(point, measured))

        closed_residual = math.nan
        if all(math.isfinite(value) for value in closed.values()):
            closed_residual = residual(frequency, y, closed)
        rows.append(judged(point.vce, point.ic_target, closed, closed_residual, fit(frequency, y)))
    return rows


# findings

def findings(rows):
    """A finding where the fit reads Y better than the closed form with a negative element or one
    more than a factor 2 off. Severity is the worst element's departure()."""
    found = []
    for row in rows:
        offending = [name for name in hybrid.ELEMENTS if name in row.negative or name in row.far]
        if not (row.lower and offending):
            continue
        worst = max(offending, key=lambda name: departure(row.fitted[name], row.closed[name]))
        parts = []
        for name in offending:
            note = " (negative)" if name in row.negative else ""
            parts.append(f"{name} {row.fitted[name]:.4g}{note} against {row.closed[name]:.4g}")
        text = (f"fit residual {row.fit_residual:.4g} below the closed form's {row.closed_residual:.4g}, "
                f"with {', '.join(parts)}")
        found.append(Finding(rule="optimiser", quantity=worst, value=ratio(row.fitted[worst], row.closed[worst]),
                             text=text, vce=row.vce, ic=row.ic,
                             severity=departure(row.fitted[worst], row.closed[worst])))
    return found


def write_csv(rows, path):
    """Both residuals and both sets of elements at every point, side by side."""
    header = (["vce", "ic", "closed_residual", "fit_residual"]
              + [f"{kind}_{name}" for name in hybrid.ELEMENTS for kind in ("closed", "fit")]
              + ["negative", "far", "message"])
    lines = [",".join(header)]
    for row in rows:
        numbers = [row.vce, row.ic, row.closed_residual, row.fit_residual]
        numbers += [value for name in hybrid.ELEMENTS for value in (row.closed[name], row.fitted[name])]
        text = [" ".join(row.negative), " ".join(row.far), '"' + row.message.replace('"', "'") + '"']
        lines.append(",".join([f"{number:.6g}" for number in numbers] + text))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def summary(rows):
    lower = [row for row in rows if row.lower]
    return {
        "points fitted": sum(math.isfinite(row.fit_residual) for row in rows),
        "fit's residual lower": len(lower),
        "lower with a negative element": sum(bool(row.negative) for row in lower),
        "lower with an element past a factor 2": sum(bool(row.far) for row in lower),
        "findings": len(findings(rows)),
    }
