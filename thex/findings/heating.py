"""The part of the device's behaviour that the extraction from the frozen device leaves out: the thermal
residue of Y22 over the band, and the DC gm with self-heating against the frozen device's."""

import math

import numpy as np

from .base import Finding

LIMIT = 0.05


def residue(point, band):
    """Largest |Y22 self-heated - Y22 frozen| / |Y22 frozen| over the frozen sweep's frequencies in the
    band, with its frequency. The self-heated Y22 is the reference that closes the frozen device's
    thermal loop, at the same frequencies."""
    frequency = point.frozen_frequency
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if not inside.any():
        raise ValueError(f"no frozen sweep frequency at {point.vce:g} V, {point.ic_target:g} A lies in the band")
    frozen = point.frozen_y[inside, 1, 1]
    size = np.abs(point.reference_y[inside, 1, 1] - frozen) / np.abs(frozen)
    worst = int(np.argmax(size))
    return float(size[worst]), float(frequency[inside][worst])


def gm_offset(point):
    """dIc/dVbe of the self-heated device over the frozen one's, less 1, both from DC operating
    points a step either side of the point's Vbe at fixed Vce."""
    return float(point.dc_gm["self_heated"] / point.dc_gm["frozen"] - 1)


def check(model, points):
    band = (min(model.metadata["holdout_frequencies"]), max(model.metadata["holdout_frequencies"]))
    found = []
    for point in points:
        if not point.reachable:
            continue
        if not point.dc_gm:
            raise ValueError(f"the session has no DC gm at {point.vce:g} V, {point.ic_target:g} A; "
                             f"extract the model again")
        size, frequency = residue(point, band)
        if size > LIMIT:
            found.append(Finding("heating", "Y22", size, f"thermal residue of Y22 {size * 100:.3g}% at "
                                 f"{frequency / 1e9:.3g} GHz", point.vce, point.ic_target, severity=size,
                                 cause="thermal residue", frequency=frequency))
        offset = gm_offset(point)
        if not abs(offset) <= LIMIT:
            found.append(Finding("heating", "gm", offset, f"DC gm with self-heating {offset * 100:+.3g}% from the "
                                 f"frozen device's", point.vce, point.ic_target,
                                 severity=abs(offset) if math.isfinite(offset) else math.inf, cause="DC gm"))
    return found
