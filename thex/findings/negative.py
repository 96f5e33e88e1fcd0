"""Elements below zero: go, Cce and Cbe beyond their uncertainty, and Rbe where Ib has reversed."""

import math

from .base import Finding, uncertainty, value

ELEMENTS = ("go", "cbe", "cce")
UNITS = {"go": (1e-6, "uS"), "cbe": (1e-15, "fF"), "cce": (1e-15, "fF")}


def amount(name, number):
    scale, unit = UNITS[name]
    return f"{number / scale:.4g} {unit}"


def check(model):
    found = []
    for (vce, ic), row in sorted(model.rows.items()):
        for name in ELEMENTS:
            element = value(row, name)
            if not element < 0:
                continue
            spread = uncertainty(row, name)
            resolved = -element > spread
            text = (f"{name} {amount(name, element)}, uncertainty {amount(name, spread) if math.isfinite(spread) else 'unknown'}"
                    + ("" if resolved else "; within its uncertainty, unresolved"))
            found.append(Finding("negative", name, element, text, vce, ic, resolved, severity=-element))

        # Rbe follows the base current's sign; a reversed Ib is the device's, not a window's
        rbe, ib = value(row, "rbe"), value(row, "ib")
        if rbe < 0 and ib < 0:
            found.append(Finding("negative", "rbe", rbe, f"rbe {rbe / 1e3:.4g} kohm where Ib is {ib * 1e9:.4g} nA",
                                 vce, ic, severity=-ib))
    return found
