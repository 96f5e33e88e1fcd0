"""Where (1) to (4), as the paper approximates them, part from their exact values on the extracted
circuit above 10 GHz, the paper's own bound on its approximations."""

import math

import numpy as np

from .. import closed_forms as forms
from .. import extraction, hybrid
from .base import Finding, circuits, grid_sweep

BOTTOM = 10e9
LIMIT = 0.05
EXPRESSIONS = ("(1)", "(2)", "(3)", "(4)")


def approximated(frequency, elements):
    """(1) to (4) by the paper's right-hand sides, with P1 to P4 from the relations (10) to (13) of
    the elements; C is the series value of Cbc and Cc."""
    rbb, cbc, cc, cbe, rbe, gmo, tau_d, go = (elements[name] for name in
                                                ("rbb", "cbc", "cc", "cbe", "rbe", "gmo", "tau_d", "go"))
    p = extraction.paper_forward(elements, gmo, rbe, elements["gbc"], elements["gav"])
    re = forms.re_of(gmo, rbe)
    total, series = cbc + cc, cbc * cc / (cbc + cc)
    omega2 = (2 * np.pi * np.asarray(frequency, dtype=float)) ** 2
    return np.array([
        p["p1"] - total * (re * cbe + rbb * series) * omega2,
        p["p2"] * (1 - ((re * cbe - rbb * cbc - rbb * series) * tau_d + tau_d ** 2) * omega2),
        go / ((1 + gmo * rbe) ** 2 * total * p["p2"]) + p["p3"] * omega2
        - re * cbe * rbb * series * (re * cbe - tau_d) * omega2 ** 2 / p["p2"],
        np.full(omega2.shape, p["p4"]),
    ])


def exact(frequency, elements=None, z=None):
    """(1) to (4) on the circuit's Z, or on a Z given."""
    if z is None:
        z = hybrid.intrinsic_z(frequency, **elements)
    return np.array([forms.expression_1(frequency, z), forms.expression_2(frequency, z),
                     forms.expression_3(frequency, z), forms.expression_4(frequency, z)])


def errors(frequency, elements, z=None):
    """|approximated/exact - 1| of each expression at each frequency."""
    return np.abs(approximated(frequency, elements) / exact(frequency, elements, z) - 1)


def first_past(frequency, error, limit=LIMIT):
    """The lowest frequency at which the error passes the limit, with the error there; NaN where it
    never does."""
    past = np.flatnonzero(~(error <= limit))
    if past.size == 0:
        return math.nan, math.nan
    return float(frequency[past[0]]), float(error[past[0]])


def check(model):
    sweep = grid_sweep(model.metadata)
    frequency = sweep[sweep > BOTTOM * (1 + 1e-9)]
    complete, found = circuits(model, "approximation", "(1) to (4)")
    for vce, ic, elements in complete:
        error = errors(frequency, elements)
        for number, name in enumerate(EXPRESSIONS):
            start, size = first_past(frequency, error[number])
            if math.isnan(start):
                continue
            text = (f"{name} off by {size * 100:.3g}% from {start / 1e9:.4g} GHz; "
                    f"{error[number][0] * 100:.3g}% at {frequency[0] / 1e9:.4g} GHz")
            found.append(Finding("approximation", name, start, text, vce, ic, severity=1e9 / start, frequency=start))
    return found
