"""The part of the device's behaviour that the isothermal extraction leaves out: the thermal residue
of Y22 over the band, and the DC gm with self-heating against the isothermal one."""

import math

import numpy as np

from .base import Finding

LIMIT = 0.05


def residue(point, band):
    """Largest |Y22 self-heated - Y22 isothermal| / |Y22 isothermal| over the self-heated sweep's
    frequencies in the band, with its frequency. The isothermal Y22 is taken between its own sweep
    points, linearly in log frequency."""
    frequency = point.sh_frequency
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if not inside.any():
        raise ValueError(f"no self-heated frequency at {point.vce:g} V, {point.ic_target:g} A lies in the band")
    log_iso = np.log(point.iso_frequency)
    iso = (np.interp(np.log(frequency[inside]), log_iso, point.iso_y[:, 1, 1].real)
           + 1j * np.interp(np.log(frequency[inside]), log_iso, point.iso_y[:, 1, 1].imag))
    size = np.abs(point.sh_y[inside, 1, 1] - iso) / np.abs(iso)
    worst = int(np.argmax(size))
    return float(size[worst]), float(frequency[inside][worst])


def gm_offset(point):
    """dIc/dVbe of the self-heated device over the isothermal one's, less 1, both from DC operating
    points a step either side of the point's Vbe at fixed Vce."""
    return float(point.dc_gm["self_heated"] / point.dc_gm["isothermal"] - 1)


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
                                 f"isothermal one", point.vce, point.ic_target,
                                 severity=abs(offset) if math.isfinite(offset) else math.inf, cause="DC gm"))
    return found
