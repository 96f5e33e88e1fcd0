"""gbc and gav carrying more than 5% of Re Y12 in the band or of the output conductance.

Re Y12 at the sweep's bottom is the reading gbc is taken from, so it is judged over the band, where
Cc and Rbb give Re Y12 a part of its own. The output conductance is Re Y22 at the sweep's bottom.
"""

import numpy as np

from .. import hybrid
from .base import Finding, circuits, grid_sweep

LIMIT = 0.05
AVALANCHE = ("gbc", "gav")


def shares(elements, band, bottom):
    """{(element, quantity): share}: the change of Re Y12 (largest over the band) and of Re Y22 at the
    bottom frequency when the element is set to zero, over the value with it."""
    frequency = np.concatenate([[bottom], band])
    y = hybrid.intrinsic_y(frequency, **elements)
    found = {}
    for name in AVALANCHE:
        without = hybrid.intrinsic_y(frequency, **dict(elements, **{name: 0.0}))
        reverse = np.abs((y[1:, 0, 1] - without[1:, 0, 1]).real / y[1:, 0, 1].real)
        found[(name, "Re Y12")] = float(np.max(reverse))
        found[(name, "output conductance")] = float(abs((y[0, 1, 1] - without[0, 1, 1]).real / y[0, 1, 1].real))
    return found


def check(model):
    band = np.asarray(model.metadata["holdout_frequencies"], dtype=float)
    bottom = float(grid_sweep(model.metadata)[0])
    complete, found = circuits(model, "avalanche", "gbc, gav")
    for vce, ic, elements in complete:
        measured = shares(elements, band, bottom)
        past = {key: share for key, share in measured.items() if not share <= LIMIT}
        if not past:
            continue
        (name, quantity), worst = max(past.items(), key=lambda item: item[1])
        text = "; ".join(f"{element} carries {share * 100:.3g}% of {what}" for (element, what), share in past.items())
        found.append(Finding("avalanche", name, worst, text, vce, ic, severity=worst, cause=quantity))
    return found
