"""The seven readings of the Fig. 1 circuit against the measured ones, with their exact derivatives.

A reading is an expression of Dousset et al. ((1) to (4), (7) to (9)) taken over a window of the
sweep: the weighted sum over the window's points of the expression on the circuit of the trial
elements less the expression on the measured Z. The weights give a mean, or the intercept or slope
of a straight line against omega squared. The derivatives with respect to the seven elements are
written out (dZ = -Z dY Z, then each expression's own derivative), so the solve needs no finite
differences. Compiled with numba; the expressions on the measured Z are computed once per point by
the caller.
"""

import cmath

import numba
import numpy as np

from . import closed_forms as forms
from . import twoport

# the elements, in the order of a trial vector and of the Jacobian's columns
ELEMENTS = ("go", "cbe", "cbc", "cc", "rbb", "cce", "tau_d")
# the readings, in the order of the residual
READINGS = ("p1", "p2", "p3", "p4", "rbb", "cce", "tau_d")
GO, CBE, CBC, CC, RBB, CCE, TAU = range(7)
P1, P2, P3, P4, R7, R8, R9 = range(7)


def measured(frequency, z):
    """What the readings take from the measured Z: (1) to (4) and (7) as they are, and the parts of
    (8) and (9) that do not depend on the elements, as arrays over the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    z = np.asarray(z)
    if frequency.ndim != 1 or z.shape != (frequency.size, 2, 2):
        raise ValueError(f"Z has shape {z.shape}; expected {(frequency.size, 2, 2)} for {frequency.size} frequencies")
    omega = 2 * np.pi * frequency
    fixed = np.empty((5, omega.size))
    for row, expression in enumerate((forms.expression_1, forms.expression_2, forms.expression_3,
                                      forms.expression_4, forms.expression_7)):
        fixed[row] = expression(frequency, z)
    y = twoport.inverse(z)
    return {"omega": omega, "fixed": fixed, "y_sum": y[:, 1, 0] + y[:, 0, 0],
            "y_cce": (y[:, 1, 1] + y[:, 0, 1]).imag / omega,
            "quotient": (z[:, 0, 1] - z[:, 1, 0]) / (z[:, 1, 1] - z[:, 0, 1])}


@numba.njit(cache=True, error_model="numpy")
def _divisor(value):
    """A complex divisor, or NaN in place of an exact zero: numba raises on a complex division by
    zero, where the solve wants a non-finite residual that its step halving turns down."""
    if value == 0:
        return complex(np.nan, np.nan)
    return value


@numba.njit(cache=True, error_model="numpy")
def _circuit(omega, go, cbe, cbc, cc, rbb, cce, tau_d, gmo, rbe, gbc, gav):
    """Y of the intrinsic circuit at one frequency, with the terms its derivatives reuse."""
    delayed = gmo * cmath.exp(-1j * omega * tau_d)
    gm = delayed + gav
    ybe = 1 / rbe - gav + 1j * omega * cbe
    g = 1 / rbb
    y_outer = 1j * omega * cbc
    y_inner = gbc + 1j * omega * cc
    yce = go + 1j * omega * cce
    s = _divisor(g + ybe + y_inner)
    inverse_s = 1 / s
    share = g * inverse_s
    y11 = g + y_outer - g * share
    y12 = -y_outer - y_inner * share
    y21 = -y_outer + (gm - y_inner) * share
    y22 = y_outer + y_inner + yce + (gm - y_inner) * y_inner * inverse_s
    return y11, y12, y21, y22, delayed, gm, g, y_inner, s, share


@numba.njit(cache=True, error_model="numpy")
def _y_derivatives(omega, gm, g, y_inner, s, share, delayed, d11, d12, d21, d22):
    """dY by each element, into four arrays of seven."""
    d11[:] = 0
    d12[:] = 0
    d21[:] = 0
    d22[:] = 0
    jw = 1j * omega
    through = gm - y_inner
    square = _divisor(s * s)

    # go, Cce and Cbc sit outside the divider
    d22[GO] = 1.0
    d22[CCE] = jw
    d11[CBC] = jw
    d12[CBC] = -jw
    d21[CBC] = -jw
    d22[CBC] = jw

    # tau_d moves gm alone
    d_gm = -jw * delayed
    d21[TAU] = d_gm * share
    d22[TAU] = d_gm * y_inner / s

    # Cbe moves s
    d_share = -g * jw / square
    d11[CBE] = -g * d_share
    d12[CBE] = -y_inner * d_share
    d21[CBE] = through * d_share
    d22[CBE] = -through * y_inner * jw / square

    # Cc moves y_inner and s
    d_share = -g * jw / square
    d11[CC] = -g * d_share
    d12[CC] = -jw * share - y_inner * d_share
    d21[CC] = -jw * share + through * d_share
    d22[CC] = jw + (-jw * y_inner + through * jw) / s - through * y_inner * jw / square

    # Rbb moves g and s
    d_g = -g * g
    d_share = d_g * (s - g) / square
    d11[RBB] = d_g - d_g * share - g * d_share
    d12[RBB] = -y_inner * d_share
    d21[RBB] = through * d_share
    d22[RBB] = -through * y_inner * d_g / square


@numba.njit(cache=True, error_model="numpy")
def _reading(which, omega, y11, y12, y21, y22, z11, z12, z21, z22, cc, rbb, cbe, gbc, gav, rbe):
    """Expression `which` on the circuit."""
    difference = _divisor(z12 - z21)
    lower = _divisor(z22 - z12)
    if which == P1:
        return (1 / difference).real
    if which == P2:
        return (1 / difference).imag / omega
    if which == P3:
        return omega * omega * (z22 - z12).real
    if which == P4:
        return (z11 - z12).real
    if which == R7:
        return ((z11 * lower + z12 * difference) / lower).real
    if which == R8:
        return ((y22 + y12) - (gbc + 1j * omega * cc) * rbb * (y21 + y11)).imag / omega
    ybe = 1 / rbe - gav + 1j * omega * cbe
    return -cmath.phase(ybe * difference / lower - gav) / omega


@numba.njit(cache=True, error_model="numpy")
def _measured_reading(which, point, omega, fixed, y_sum, y_cce, quotient, cc, rbb, cbe, gbc, gav, rbe):
    """Expression `which` on the measured Z, given the trial's Cc, Rbb and Cbe."""
    if which < R7 or which == R7:
        return fixed[which, point]
    if which == R8:
        return y_cce[point] - rbb * (gbc * y_sum[point].imag / omega + cc * y_sum[point].real)
    ybe = 1 / rbe - gav + 1j * omega * cbe
    return -cmath.phase(ybe * quotient[point] - gav) / omega


@numba.njit(cache=True, error_model="numpy")
def residual(elements, given, omega, fixed, y_sum, y_cce, quotient, index, which, weight, jacobian):
    """Each reading's weighted sum of circuit less measured over its points; with jacobian True,
    also its derivatives by the seven elements (a 7 x 7 array, readings by elements)."""
    go, cbe, cbc, cc, rbb, cce, tau_d = elements[0], elements[1], elements[2], elements[3], elements[4], \
        elements[5], elements[6]
    gmo, rbe, gbc, gav = given[0], given[1], given[2], given[3]
    result = np.zeros(7)
    derivative = np.zeros((7, 7))
    d11 = np.empty(7, dtype=np.complex128)
    d12 = np.empty(7, dtype=np.complex128)
    d21 = np.empty(7, dtype=np.complex128)
    d22 = np.empty(7, dtype=np.complex128)
    for entry in range(index.size):
        point = index[entry]
        reading = which[entry]
        w = omega[point]
        y11, y12, y21, y22, delayed, gm, g, y_inner, s, share = _circuit(w, go, cbe, cbc, cc, rbb, cce, tau_d,
                                                                          gmo, rbe, gbc, gav)
        inverse = 1 / _divisor(y11 * y22 - y12 * y21)
        z11, z12, z21, z22 = y22 * inverse, -y12 * inverse, -y21 * inverse, y11 * inverse
        circuit = _reading(reading, w, y11, y12, y21, y22, z11, z12, z21, z22, cc, rbb, cbe, gbc, gav, rbe)
        taken = _measured_reading(reading, point, w, fixed, y_sum, y_cce, quotient, cc, rbb, cbe, gbc, gav, rbe)
        result[reading] += weight[entry] * (circuit - taken)
        if not jacobian:
            continue

        # Each expression's change is sum C_ab dZ_ab with dZ = -Z dY Z, which is
        # -sum (Z C^T Z)_dc dY_cd: one adjoint per point, then four products per element.
        _y_derivatives(w, gm, g, y_inner, s, share, delayed, d11, d12, d21, d22)
        c11 = c12 = c21 = c22 = 0j
        if reading == P1 or reading == P2:
            difference = _divisor(z12 - z21)
            c12 = -1 / _divisor(difference * difference)
            c21 = -c12
        elif reading == P3:
            c22, c12 = 1.0 + 0j, -1.0 + 0j
        elif reading == P4:
            c11, c12 = 1.0 + 0j, -1.0 + 0j
        elif reading == R7:
            lower = _divisor(z22 - z12)
            difference = z12 - z21
            c11 = 1.0 + 0j
            c12 = difference / lower + z12 / lower + z12 * difference / (lower * lower)
            c21 = -z12 / lower
            c22 = -z12 * difference / (lower * lower)
        elif reading == R9:
            ybe = 1 / rbe - gav + 1j * w * cbe
            lower = _divisor(z22 - z12)
            difference = z12 - z21
            c12 = ybe * (1 / lower + difference / (lower * lower))
            c21 = -ybe / lower
            c22 = -ybe * difference / (lower * lower)
        t11 = c11 * z11 + c21 * z21
        t12 = c11 * z12 + c21 * z22
        t21 = c12 * z11 + c22 * z21
        t22 = c12 * z12 + c22 * z22
        m11 = z11 * t11 + z12 * t21
        m12 = z11 * t12 + z12 * t22
        m21 = z21 * t11 + z22 * t21
        m22 = z21 * t12 + z22 * t22
        for element in range(7):
            change = -(m11 * d11[element] + m21 * d12[element] + m12 * d21[element] + m22 * d22[element])
            if reading == P1 or reading == P4 or reading == R7:
                slope = change.real
            elif reading == P2:
                slope = change.imag / w
            elif reading == P3:
                slope = w * w * change.real
            elif reading == R8:
                coupling = (gbc + 1j * w * cc) * rbb
                change = d22[element] + d12[element] - coupling * (d21[element] + d11[element])
                if element == CC:
                    change -= 1j * w * rbb * (y21 + y11)
                    slope = change.imag / w + rbb * y_sum[point].real
                elif element == RBB:
                    change -= (gbc + 1j * w * cc) * (y21 + y11)
                    slope = change.imag / w + gbc * y_sum[point].imag / w + cc * y_sum[point].real
                else:
                    slope = change.imag / w
            else:
                ybe = 1 / rbe - gav + 1j * w * cbe
                lower = _divisor(z22 - z12)
                inner = _divisor(ybe * (z12 - z21) / lower - gav)
                if element == CBE:
                    change += 1j * w * (z12 - z21) / lower
                    taken_inner = _divisor(ybe * quotient[point] - gav)
                    slope = -(change / inner).imag / w + (1j * w * quotient[point] / taken_inner).imag / w
                else:
                    slope = -(change / inner).imag / w
            derivative[reading, element] += weight[entry] * slope
    return result, derivative


@numba.njit(cache=True, error_model="numpy")
def series(elements, given, omega, fixed, y_sum, y_cce, quotient):
    """Every expression on the circuit less the measured one, at every point of the sweep (7 x n)."""
    go, cbe, cbc, cc, rbb, cce, tau_d = elements[0], elements[1], elements[2], elements[3], elements[4], \
        elements[5], elements[6]
    gmo, rbe, gbc, gav = given[0], given[1], given[2], given[3]
    result = np.empty((7, omega.size))
    for point in range(omega.size):
        w = omega[point]
        y11, y12, y21, y22, _, _, _, _, _, _ = _circuit(w, go, cbe, cbc, cc, rbb, cce, tau_d, gmo, rbe, gbc, gav)
        inverse = 1 / _divisor(y11 * y22 - y12 * y21)
        z11, z12, z21, z22 = y22 * inverse, -y12 * inverse, -y21 * inverse, y11 * inverse
        for reading in range(7):
            circuit = _reading(reading, w, y11, y12, y21, y22, z11, z12, z21, z22, cc, rbb, cbe, gbc, gav, rbe)
            taken = _measured_reading(reading, point, w, fixed, y_sum, y_cce, quotient, cc, rbb, cbe, gbc, gav, rbe)
            result[reading, point] = circuit - taken
    return result


@numba.njit(cache=True, error_model="numpy")
def _norm(vector):
    return np.sqrt(np.dot(vector, vector))


@numba.njit(cache=True, error_model="numpy")
def solve(vector, scale, reading_scale, given, omega, fixed, y_sum, y_cce, quotient, index, which, weight,
          most, cut, halvings, stop, stall):
    """Gauss-Newton steps on the scaled readings from a scaled start, with a truncated pseudo-inverse.

    Returns the scaled elements, the scaled residual, the condition number of the last Jacobian,
    the steps taken and a status: 0 done, 1 the Jacobian was not finite, 2 a step left a
    non-finite element.
    """
    values, _ = residual(vector * scale, given, omega, fixed, y_sum, y_cce, quotient, index, which, weight, False)
    current = values / reading_scale
    jacobian = np.zeros((7, 7))
    steps = 0
    for _ in range(most):
        _, derivative = residual(vector * scale, given, omega, fixed, y_sum, y_cce, quotient, index, which, weight,
                                 True)
        for row in range(7):
            for column in range(7):
                jacobian[row, column] = derivative[row, column] * scale[column] / reading_scale[row]
        if not np.all(np.isfinite(jacobian)):
            return vector, current, np.inf, steps, 1

        # truncated pseudo-inverse
        left, singular, right = np.linalg.svd(jacobian)
        limit = cut * singular.max()
        inverse = np.zeros(7)
        for column in range(7):
            if singular[column] > limit:
                inverse[column] = 1 / singular[column]
        delta = -(right.T @ (inverse * (left.T @ current)))

        # halve a step that does not lower the residual
        accepted = False
        for _ in range(halvings):
            values, _ = residual((vector + delta) * scale, given, omega, fixed, y_sum, y_cce, quotient, index,
                                 which, weight, False)
            trial = values / reading_scale
            if np.all(np.isfinite(trial)) and _norm(trial) < _norm(current):
                accepted = True
                break
            delta = delta / 2
        if not accepted:
            break
        improvement = 1 - _norm(trial) / max(_norm(current), 1e-300)
        vector = vector + delta
        current = trial
        steps += 1
        if not np.all(np.isfinite(vector)):
            return vector, current, np.inf, steps, 2
        if np.max(np.abs(delta)) < stop or improvement < stall:
            break
    singular = np.linalg.svd(jacobian)[1]
    return vector, current, singular[0] / singular[-1], steps, 0


def warm():
    """Compile or load the residual, the series and the solve for the argument types of the extraction."""
    frequency = np.logspace(3, 11, 9)
    z = np.empty((9, 2, 2), dtype=complex)
    z[:] = [[100.0 + 1j, 10.0], [-2000.0 + 5j, 300.0 - 1j]]
    taken = measured(frequency, z)
    arrays = (taken["omega"], taken["fixed"], taken["y_sum"], taken["y_cce"], taken["quotient"])
    elements = np.array([1e-6, 1e-14, 1e-15, 1e-15, 60.0, 1e-15, 1e-13])
    given = np.array([0.04, 1e4, 1e-7, 1e-6])
    index = np.arange(7, dtype=np.int64)
    which = np.arange(7, dtype=np.int64)
    weight = np.full(7, 1.0)
    residual(elements, given, *arrays, index, which, weight, True)
    series(elements, given, *arrays)
    solve(np.ones(7), elements, np.ones(7), given, *arrays, index, which, weight, 1, 1e-5, 1, 1e-9, 1e-6)
