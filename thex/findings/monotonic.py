"""go, Cce and Cbe falling as Ic rises at a fixed Vce."""

import math

from .base import Finding, uncertainty, value
from .negative import amount

ELEMENTS = ("go", "cbe", "cce")
LIMIT = 0.02


def check(model):
    found = []
    for vce in model.vces:
        for low, high in zip(model.ics, model.ics[1:]):
            below, above = model.row(vce, low), model.row(vce, high)
            for name in ELEMENTS:
                first, second = value(below, name), value(above, name)
                if not (math.isfinite(first) and math.isfinite(second)):
                    continue
                fall = first - second
                if not fall > LIMIT * abs(first):
                    continue
                combined = math.hypot(uncertainty(below, name), uncertainty(above, name))
                resolved = fall > combined
                share = fall / abs(first)
                text = (f"{name} falls {share * 100:.3g}% from {amount(name, first)} at {low * 1e6:.4g} uA to "
                        f"{amount(name, second)} at {high * 1e6:.4g} uA, combined uncertainty "
                        f"{amount(name, combined) if math.isfinite(combined) else 'unknown'}"
                        + ("" if resolved else "; within it, unresolved"))
                found.append(Finding("monotonic", name, share, text, vce, high, resolved, severity=share,
                                     others=((vce, low),)))
    return found
