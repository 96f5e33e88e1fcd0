"""Two-port algebra: Y from two excitations, Z, S at 50 ohm, extrinsic de-embedding."""

import numpy as np

Z0 = 50.0


def y_from_excitations(base_currents, collector_currents):
    """Y from a base-excited run (V1 = 1) and a collector-excited run (V2 = 1).

    Each argument is a pair (run with base excited, run with collector excited) of the
    currents flowing into the device's port, one complex array per frequency.
    """
    y = np.empty((len(base_currents[0]), 2, 2), dtype=complex)
    y[:, 0, 0] = base_currents[0]
    y[:, 1, 0] = collector_currents[0]
    y[:, 0, 1] = base_currents[1]
    y[:, 1, 1] = collector_currents[1]
    return y


def inverse(matrix):
    """Inverse of a stack of 2 x 2 matrices, written out."""
    a, b = matrix[..., 0, 0], matrix[..., 0, 1]
    c, d = matrix[..., 1, 0], matrix[..., 1, 1]
    determinant = a * d - b * c
    result = np.empty_like(matrix)
    result[..., 0, 0] = d / determinant
    result[..., 0, 1] = -b / determinant
    result[..., 1, 0] = -c / determinant
    result[..., 1, 1] = a / determinant
    return result


def z_from_y(y):
    return inverse(y)


def y_from_z(z):
    return inverse(z)


def s_from_z(z, z0=Z0):
    identity = np.eye(2)
    return (z - z0 * identity) @ np.linalg.inv(z + z0 * identity)


def z_from_s(s, z0=Z0):
    identity = np.eye(2)
    return z0 * (identity + s) @ np.linalg.inv(identity - s)


def extrinsic_z(rb, rc, re):
    return np.array([[rb + re, re], [re, rc + re]], dtype=complex)


def deembed(z, rb, rc, re):
    """Intrinsic Z: the series Rb, Rc and common RE taken off the measured Z."""
    return z - extrinsic_z(rb, rc, re)


def outer_y(frequency, cbep, cbcp):
    """Y of Cbep (base to emitter) and Cbcp (base to collector) at the outer terminals."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    y = np.zeros((omega.size, 2, 2), dtype=complex)
    y[:, 0, 0] = 1j * omega * (cbep + cbcp)
    y[:, 0, 1] = y[:, 1, 0] = -1j * omega * cbcp
    y[:, 1, 1] = 1j * omega * cbcp
    return y


def deembed_parasitics(y, frequency, cbep, cbcp, rb, rc, substrate, re):
    """Intrinsic Z in the paper's order: Cbep and Cbcp off Y, Rb and Rc off Z, the substrate branch
    (admittance by frequency) off Y at the collector inside Rc, RE off Z last."""
    z = z_from_y(y - outer_y(frequency, cbep, cbcp)) - extrinsic_z(rb, rc, 0.0)
    inner = y_from_z(z)
    inner[:, 1, 1] -= substrate
    return z_from_y(inner) - extrinsic_z(0.0, 0.0, re)


def embed_parasitics(z, frequency, cbep, cbcp, rb, rc, substrate, re):
    """The device's Y around an intrinsic Z, the steps of deembed_parasitics in reverse."""
    inner = y_from_z(z + extrinsic_z(0.0, 0.0, re))
    inner[:, 1, 1] += substrate
    return y_from_z(z_from_y(inner) + extrinsic_z(rb, rc, 0.0)) + outer_y(frequency, cbep, cbcp)
