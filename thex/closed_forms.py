"""Closed forms of Dousset et al.: expressions (1) to (4), (7) to (9) and elements (10) to (13).

(8), (9) and (10) carry our avalanche elements: gbc = 1/Rbc beside Cc, and gav from the intrinsic
collector into the inner base, so that the inner base sees gbe' = 1/Rbe - gav and the collector
gm' = gmo + gav. With gbc = gav = 0 they are the paper's.
"""

import numpy as np

from . import twoport


def z_terms(z):
    return z[..., 0, 0], z[..., 0, 1], z[..., 1, 0], z[..., 1, 1]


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


def expression_8(frequency, z, rbb, cc, gbc=0.0, y=None):
    """Im[(Y22 + Y12) - (gbc + j omega Cc) Rbb (Y21 + Y11)]/omega: flat at Cce; y, when given, is inv(z)."""
    y11, y12, y21, y22 = z_terms(twoport.inverse(z) if y is None else y)
    omega = omega_of(frequency)
    return ((y22 + y12) - (gbc + 1j * omega * cc) * rbb * (y21 + y11)).imag / omega


def expression_9(frequency, z, rbe, cbe, gav=0.0):
    """-arg[(gbe' + j omega Cbe)(Z12 - Z21)/(Z22 - Z12) - gav]/omega: flat at tau_d."""
    _, z12, z21, z22 = z_terms(z)
    omega = omega_of(frequency)
    return -np.angle((1 / rbe - gav + 1j * omega * cbe) * (z12 - z21) / (z22 - z12) - gav) / omega


# elements (10) to (13), as printed

def re_of(gmo, rbe):
    """1/(gbe + gmo); gav drops out of gbe' + gm'."""
    return rbe / (1 + gmo * rbe)


def go_of_p1(p1, gmo, rbe, gbc=0.0, gav=0.0):
    """(10) with the avalanche elements: the low-frequency limit of (1) solved for go."""
    gbe, gm = 1 / rbe - gav, gmo + gav
    return (gm * p1 - gbc * (gbe + gm)) / (gbe + gbc)


def p1_of_go(go, gmo, rbe, gbc=0.0, gav=0.0):
    gbe, gm = 1 / rbe - gav, gmo + gav
    return ((gbe + gbc) * go + gbc * (gbe + gm)) / gm


def paper_elements(p1, p2, p3, p4, rbb, gmo, rbe, gbc=0.0, gav=0.0):
    """go, Cbe, Cbc and Cc by (10) to (13) in the form the paper prints them, (10) with our elements."""
    re = re_of(gmo, rbe)
    go = go_of_p1(p1, gmo, rbe, gbc, gav) if gbc or gav else gmo * rbe * p1
    cbe = p2 * p3 / re
    coupling = go * re * cbe
    cc = (p2 * p4 / rbb - coupling) / (1 + coupling / (p2 - 2 * coupling))
    cbc = p2 - (cc + 2 * coupling)
    return {"go": go, "cbe": cbe, "cbc": cbc, "cc": cc}
