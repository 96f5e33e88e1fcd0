"""Local emission coefficients NE and NF from the frozen device's forward Gummel sweep."""

import numpy as np

HALF_WIDTH = 5e-3
MIN_POINTS = 5


class GummelError(ValueError):
    pass


def intrinsic_vbe(vbe, ib, ie, rb, re):
    return vbe - ib * rb - ie * re


def emission_coefficient(vbe_intrinsic, current, thermal_voltage):
    """N from a least-squares straight line of ln I against the intrinsic Vbe."""
    x = np.asarray(vbe_intrinsic, dtype=float)
    y = np.log(current)
    dx = x - x.mean()
    slope = float(np.dot(dx, y - y.mean()) / np.dot(dx, dx))
    if not np.isfinite(slope) or slope == 0:
        raise GummelError(f"the Gummel line has slope {slope:g}")
    return 1 / (slope * thermal_voltage)


def local_coefficients(sweep, vbe_point, rb, re, thermal_voltage, half_width=HALF_WIDTH):
    """NE and NF over half_width either side of the bias point's intrinsic Vbe."""
    vbe = intrinsic_vbe(sweep["vb"], sweep["ib"], sweep["ie"], rb, re)
    near = np.abs(vbe - vbe_point) <= half_width
    if near.sum() < MIN_POINTS:
        raise GummelError(f"only {near.sum()} Gummel points within {half_width * 1e3:g} mV of {vbe_point:.4f} V")
    if np.any(sweep["ib"][near] <= 0) or np.any(sweep["ic"][near] <= 0):
        raise GummelError("non-positive current in the Gummel window")
    ne = emission_coefficient(vbe[near], sweep["ib"][near], thermal_voltage)
    nf = emission_coefficient(vbe[near], sweep["ic"][near], thermal_voltage)
    return ne, nf, int(near.sum())
