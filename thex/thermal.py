"""The self-heated device from the frozen one: the thermal loop closed in numpy."""

from dataclasses import dataclass

import numpy as np

RIGHT = "right"
NGSPICE = "ngspice"
LOOP_LIMIT = 1.0


class ThermalError(ValueError):
    pass


@dataclass
class Closure:
    y: np.ndarray
    loop_gain: float
    conductance: float = None
    capacitance: float = None


def own_admittance(frequency, conductance, capacitance):
    """The thermal node's own network: rth parallel to the effective cth and the subcircuit's Rt."""
    return conductance + 2j * np.pi * np.asarray(frequency, dtype=float) * capacitance


def capacitance_of(frequency, y_tt):
    """The effective cth, as the slope of Im Y_tt against omega through the origin.

    The device's power terms are real, so the imaginary part of the holding source's own entry is
    the thermal capacitance alone. ngspice raises cth to 1 pF when rth is set.
    """
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return float(np.dot(omega, np.imag(y_tt)) / np.dot(omega, omega))


def close(y3, frequency, conductance, capacitance, sign=RIGHT, limit=LOOP_LIMIT):
    """The two-port Y of the self-heated device from the frozen device's three-port Y.

    y3 holds the currents into ports (b, c, t) for a unit drive of each, as ngspice 45's AC gives
    them: the device's part of the thermal row (the power terms and dP/dT) carries the opposite
    sign, while the row's own network (rth, cth, Rt) is stamped right. sign RIGHT closes the loop
    with the device's part turned back; NGSPICE closes it as the AC does, which reproduces
    ngspice's own self-heated AC.

    The loop gain is dP/dT, read at the sweep's first frequency, over the thermal node's own
    conductance; at 1 or more the self-heated device runs away, and the closure fails.
    """
    y3 = np.asarray(y3, dtype=complex)
    if y3.ndim != 3 or y3.shape[1:] != (3, 3):
        raise ThermalError(f"the frozen Y has shape {y3.shape}, not (points, 3, 3)")
    if not np.all(np.isfinite(y3)):
        raise ThermalError("the frozen Y holds a value that is not finite")
    if not (conductance > 0 and capacitance > 0):
        raise ThermalError(f"the thermal node's conductance {conductance:g} and capacitance {capacitance:g} "
                           f"must both be positive")
    own = own_admittance(frequency, conductance, capacitance)
    device = y3[:, 2, :].copy()
    device[:, 2] -= own
    if sign == RIGHT:
        device = -device
    elif sign != NGSPICE:
        raise ThermalError(f"unknown sign {sign!r}")
    loop_gain = float(-device[0, 2].real / conductance)
    if sign == RIGHT and not loop_gain < limit:
        raise ThermalError(f"thermal loop gain {loop_gain:.6g} at {float(np.asarray(frequency)[0]):.4g} Hz is "
                           f"{limit:g} or more: the self-heated device runs away")
    row = device
    row[:, 2] += own
    y = y3[:, :2, :2] - y3[:, :2, 2:3] * row[:, None, :2] / row[:, 2, None, None]
    return Closure(y, loop_gain)


def reference(y3, frequency, rise, power):
    """The self-heated reference at a bias point: the frozen three-port closed with the right sign.

    The thermal node's conductance is the device's power over its rise at the bias search's
    operating point (rth parallel to Rt), and its capacitance the effective cth of the frozen run.
    """
    if not (rise > 0 and power > 0):
        raise ThermalError(f"rise {rise:g} K and power {power:g} W do not give a thermal conductance")
    conductance = power / rise
    capacitance = capacitance_of(frequency, np.asarray(y3)[:, 2, 2])
    closure = close(y3, frequency, conductance, capacitance)
    closure.conductance, closure.capacitance = conductance, capacitance
    return closure
