"""Y and Z of the Fig. 1 hybrid-pi with the avalanche elements, in closed form.

Node names follow the written subcircuit: the outer base b1 lies between Rb and Rbb, the
inner base bi after Rbb, the intrinsic collector ci and emitter ei. Cbc joins b1 to ci and
Cc joins bi to ci; with that placement the appendix expressions (14) to (20) of Dousset et
al. hold exactly, with C the series value of Cbc and Cc. Our extension adds gbc = 1/Rbc beside
Cc, and gav, a current from ci into bi controlled by v(bi, ei); the appendix then holds with
j omega Cc replaced by gbc + j omega Cc, 1/Rbe by gbe' = 1/Rbe - gav and gm by gm + gav.
"""

import numpy as np

from . import twoport

ELEMENTS = ("rbb", "cbc", "cc", "cbe", "rbe", "gmo", "tau_d", "go", "cce", "gbc", "gav")


def intrinsic_y(frequency, rbb, cbc, cc, cbe, rbe, gmo, tau_d, go, cce, gbc=0.0, gav=0.0):
    """Y of the intrinsic circuit; elements may be arrays that broadcast against frequency."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    j = 1j
    gm = gmo * np.exp(-j * omega * tau_d) + gav
    ybe = 1 / rbe - gav + j * omega * cbe
    g = 1 / rbb
    y_outer = j * omega * cbc
    y_inner = gbc + j * omega * cc
    yce = go + j * omega * cce
    s = g + ybe + y_inner
    share = g / s
    y = np.empty(np.broadcast(s, omega).shape + (2, 2), dtype=complex)
    y[..., 0, 0] = g + y_outer - g * share
    y[..., 0, 1] = -y_outer - y_inner * share
    y[..., 1, 0] = -y_outer + (gm - y_inner) * share
    y[..., 1, 1] = y_outer + y_inner + yce + (gm - y_inner) * y_inner / s
    return y


def intrinsic_z(frequency, **elements):
    return twoport.z_from_y(intrinsic_y(frequency, **{k: elements[k] for k in ELEMENTS}))


PARASITICS = ("cbep", "cbcp", "sub_cj", "sub_rs", "sub_rp", "sub_cp")


def substrate_y(frequency, sub_cj, sub_rs, sub_rp, sub_cp):
    """The model's substrate branch: junction, series resistance, then Rp parallel to Cp."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (1 / (1j * omega * sub_cj) + sub_rs + sub_rp / (1 + 1j * omega * sub_rp * sub_cp))


def device_y(frequency, rb, rc, re, cbep, cbcp, sub_cj, sub_rs, sub_rp, sub_cp, **elements):
    z = intrinsic_z(frequency, **elements)
    substrate = substrate_y(frequency, sub_cj, sub_rs, sub_rp, sub_cp)
    return twoport.embed_parasitics(z, frequency, cbep, cbcp, rb, rc, substrate, re)


def device_z(frequency, **elements):
    return twoport.z_from_y(device_y(frequency, **elements))
