"""Closed forms of Dousset et al.: expressions (1) to (4), (7) to (9) and elements (10) to (13)."""

import numpy as np

from . import twoport


def z_terms(z):
    return z[:, 0, 0], z[:, 0, 1], z[:, 1, 0], z[:, 1, 1]


def omega_of(frequency):
    return 2 * np.pi * np.asarray(frequency, dtype=float)


# expressions (1) to (4)

def expression_1(frequency, z):
    """Re[1/(Z12 - Z21)]: P1 is its intercept against omega squared."""
    _, z12, z21, _ = z_terms(z)
    return (1 / (z12 - z21)).real


def expression_2(frequency, z):
    """Im[1/(Z12 - Z21)]/omega: flat at P2."""
    _, z12, z21, _ = z_terms(z)
    return (1 / (z12 - z21)).imag / omega_of(frequency)


def expression_3(frequency, z):
    """omega^2 Re[Z22 - Z12]: P3 is its slope against omega squared."""
    _, z12, _, z22 = z_terms(z)
    return omega_of(frequency) ** 2 * (z22 - z12).real


def expression_4(frequency, z):
    """Re[Z11 - Z12]: flat at P4."""
    z11, z12, _, _ = z_terms(z)
    return (z11 - z12).real


# expressions (7) to (9)

def expression_7(frequency, z):
    """Re[(Z11 (Z22 - Z12) + Z12 (Z12 - Z21))/(Z22 - Z12)]: tends to Rbb at high frequency."""
    z11, z12, z21, z22 = z_terms(z)
    return ((z11 * (z22 - z12) + z12 * (z12 - z21)) / (z22 - z12)).real


def expression_8(frequency, z, rbb, cc):
    """Im[(Y22 + Y12) - j omega Rbb Cc (Y21 + Y11)]/omega: flat at Cce."""
    y = twoport.inverse(z)
    omega = omega_of(frequency)
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    return ((y22 + y12) - 1j * omega * rbb * cc * (y21 + y11)).imag / omega


def expression_9(frequency, z, rbe, cbe):
    """-arg[(1 + j omega Rbe Cbe)(Z12 - Z21)/(Z22 - Z12)]/omega: flat at tau_d."""
    _, z12, z21, z22 = z_terms(z)
    omega = omega_of(frequency)
    return -np.angle((1 + 1j * omega * rbe * cbe) * (z12 - z21) / (z22 - z12)) / omega


# elements (10) to (13), as printed

def re_of(gmo, rbe):
    return rbe / (1 + gmo * rbe)


def paper_elements(p1, p2, p3, p4, rbb, gmo, rbe):
    """go, Cbe, Cbc and Cc by (10) to (13) in the form the paper prints them."""
    re = re_of(gmo, rbe)
    go = gmo * rbe * p1
    cbe = p2 * p3 / re
    coupling = go * re * cbe
    cc = (p2 * p4 / rbb - coupling) / (1 + coupling / (p2 - 2 * coupling))
    cbc = p2 - (cc + 2 * coupling)
    return {"go": go, "cbe": cbe, "cbc": cbc, "cc": cc}
