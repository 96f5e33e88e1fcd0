"""The transient check: a transient of the self-heated device against the self-heated reference.

The reference is the frozen device's AC with the thermal loop closed in numpy. A transient of the
device as the kit ships it has no AC stamp to get wrong, so its fundamental at a small drive
confirms or refutes the reference.
"""

import math
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, run, session, spice

DEVICE = "npn13g2_1"

# transient against reference
LIMIT = 1e-3
# frozen device against its AC
OWN_LIMIT = 2e-4

# 1 mV already reads |Y11| 0.1% high at hbt_bcs, -40 C, 0.6 V, 4.22 mA
AMPLITUDE = 0.25e-3

# Trapezoidal steps warp the capacitances by (2 pi / points)**2 / 12, 0.002% at 400 points a period.
# Finer steps gain nothing at hbt_bcs, -40 C, where the error grows again past 400.
POINTS_PER_PERIOD = 400

# The thermal node decays over 57 periods at 5 GHz and 453 at 40 GHz. The slope fitted in
# fundamental() takes that decay, so that ten periods after five read |Y| within 0.0006% of runs
# settled for more than eight time constants.
SETTLE_PERIODS = 5
MEASURE_PERIODS = 10
PRINT_STEPS = 10

# The self-heated transient's first Ic against the bias search's. ngspice's own operating point
# lands up to 6.1e-10 away; the frozen device is held to session.FROZEN_MATCH.
START_MATCH = 1e-8

ELEMENTS = {"Y11": (0, 0), "Y12": (0, 1), "Y21": (1, 0), "Y22": (1, 1)}
COLUMNS = ("time", "v(b)", "v(c)", "i(vb)", "i(vc)")
DONE = "THEX transient done"


class TransientError(RuntimeError):
    pass


@dataclass(frozen=True)
class Target:
    section: str
    temp_c: float
    vce: float
    ic: float

    @property
    def label(self):
        return f"{self.section} {self.temp_c:g} C {self.vce:g} V {self.ic * 1e3:g} mA"

    @property
    def folder_name(self):
        return f"transient_{run.corner_name(self.section, self.temp_c)}"


# one point per temperature
POINTS = (Target("hbt_bcs", -40.0, 0.6, 4.21697e-3),
          Target("hbt_typ", 27.0, 1.6, 3e-3),
          Target("hbt_bcs", 125.0, 2.2, 4.21697e-3))
OWN = POINTS[0]
FREQUENCY = 5e9


@dataclass
class Reading:
    element: str
    transient: float
    reference: float

    @property
    def error(self):
        """|Y| of the transient over the reference's, less one; not a number when either is unusable."""
        if not (self.reference > 0 and math.isfinite(self.reference) and math.isfinite(self.transient)):
            return math.nan
        return self.transient / self.reference - 1


def _distance(reading):
    return abs(reading.error) if math.isfinite(reading.error) else math.inf


def worst(readings):
    """The reading farthest from its reference; one with no error counts as the farthest."""
    return max(readings, key=_distance)


def within(readings, limit):
    return bool(readings) and all(abs(reading.error) <= limit for reading in readings)


@dataclass
class Check:
    label: str
    frequency: float
    limit: float
    readings: list = field(default_factory=list)
    reason: str = None

    @property
    def passed(self):
        return self.reason is None and len(self.readings) == len(ELEMENTS) and within(self.readings, self.limit)


def readings(transient_y, reference_y):
    """The four elements' |Y|, transient against reference, each a 2 x 2 Y at one frequency."""
    return [Reading(name, float(abs(transient_y[row, column])), float(abs(reference_y[row, column])))
            for name, (row, column) in ELEMENTS.items()]


def fundamental(time, values, frequency):
    """The phasor p of values at frequency, with values = Re(p exp(j omega t)) + the rest.

    A Fourier projection over whole periods, with an offset and a slope fitted beside the sinusoid.
    The thermal node's slow decay leans on a plain projection, by up to 0.003% of |Y| after five
    periods at 5 GHz, and the slope takes most of it out.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    omega = 2 * np.pi * frequency
    middle = 0.5 * (time[0] + time[-1])
    span = time[-1] - time[0]
    basis = np.column_stack([np.cos(omega * time), np.sin(omega * time), np.ones_like(time), (time - middle) / span])
    # the mean off first, since a collector current is up to 10**5 times its fundamental
    coefficients = np.linalg.lstsq(basis, values - values.mean(), rcond=None)[0]
    return complex(coefficients[0], -coefficients[1])


def window(frequency):
    """The measuring window's sample times: whole periods after the settling periods."""
    step = 1 / (frequency * POINTS_PER_PERIOD)
    first = SETTLE_PERIODS * POINTS_PER_PERIOD
    return step * np.arange(first, first + MEASURE_PERIODS * POINTS_PER_PERIOD)


def read_drive(path, frequency, port):
    """One column of Y (currents into base and collector over the drive) from a drive's output.

    ngspice's time points are taken onto the uniform window by linear interpolation. Its gain and
    delay are the same for voltage and current at one frequency and cancel in their ratio.
    """
    names, data = spice.read_table(path, columns=len(COLUMNS))
    session.check_names(names, COLUMNS, path)
    time = data[:, 0]
    times = window(frequency)
    if time[0] != 0 or np.any(np.diff(time) <= 0):
        raise spice.SpiceError(f"{path}: the time column does not start at 0 and rise")
    if time[-1] < times[-1]:
        raise spice.SpiceError(f"{path}: ends at {time[-1]:.6g} s, before the measuring window ends at "
                               f"{times[-1]:.6g} s")
    voltages = [fundamental(times, np.interp(times, time, data[:, column]), frequency) for column in (1, 2)]
    currents = [-fundamental(times, np.interp(times, time, data[:, column]), frequency) for column in (3, 4)]

    # the drive as the file holds it; interpolation reads it up to 3e-5 low
    drive = abs(voltages[port])
    if abs(drive / AMPLITUDE - 1) > 1e-3 or abs(voltages[1 - port]) > 1e-6 * AMPLITUDE:
        raise spice.SpiceError(f"{path}: the drive reads {abs(voltages[0]):.6g} V on the base and "
                               f"{abs(voltages[1]):.6g} V on the collector where {AMPLITUDE:g} V on the "
                               f"{('base', 'collector')[port]} was set")
    return data[0, 4], np.array(currents) / voltages[port]


def nearest(frequencies, wanted):
    """The index of the sweep frequency nearest wanted."""
    frequencies = np.asarray(frequencies, dtype=float)
    if not frequencies[0] <= wanted <= frequencies[-1]:
        raise TransientError(f"{wanted:g} Hz lies outside the frozen sweep, {frequencies[0]:g} Hz to "
                             f"{frequencies[-1]:g} Hz")
    return int(np.argmin(np.abs(frequencies - wanted)))


def bias(target, folder, device=DEVICE):
    """The target's bias point from its own session; an unreached point fails."""
    point, = session.run_session(device, target.section, target.temp_c, (target.vce,), (target.ic,), folder)
    if not point.reachable:
        raise TransientError(f"{target.label} is not reached: {point.reason}")
    return point


def simulate(point, target, frequency, folder, frozen=False, device=DEVICE):
    """Y (2 x 2) from the base drive and the collector drive of one transient deck."""
    info = session.DEVICES[device]
    folder = Path(folder)
    kit.prepare_run_folder(folder, extra_files=[session.CELLS / info["wrapper"]])
    kind = "frozen" if frozen else "self_heated"
    step = 1 / (frequency * POINTS_PER_PERIOD)
    fields = session.fields_for(device, target.section, target.temp_c)
    fields.update({name: session.SETTINGS[name] for name in ("reltol", "vntol", "abstol")})

    # The rise goes in at full precision. Rounded to six digits it moves the frozen Ic by 3.6e-9 at
    # hbt_bcs, -40 C, past session.FROZEN_MATCH.
    if frozen:
        holder = f"vt t 0 dc {float(point.rise)!r}"
        instance = f"xdut c b e s t {info['frozen']}"
    else:
        holder = "* the thermal node is the device's own"
        instance = f"xdut c b e s {device}"
    fields.update({
        "kind": kind.replace("_", "-"),
        "vce": repr(float(target.vce)),
        "vbe": repr(float(point.vbe)),
        "frequency": repr(float(frequency)),
        "amplitude": repr(AMPLITUDE),
        "step": repr(step),
        "print_step": repr(PRINT_STEPS * step),
        "stop": repr((SETTLE_PERIODS + MEASURE_PERIODS) / float(frequency)),
        "holder": holder,
        "instance": instance,
        "output": kind,
    })
    deck = f"transient_{kind}.sp"
    (folder / deck).write_text(session.render("transient.sp", **fields))
    log = spice.run(folder, deck)
    if DONE not in log:
        raise spice.SpiceError(f"ngspice did not finish {folder / deck}")

    limit = session.FROZEN_MATCH if frozen else START_MATCH
    y = np.empty((2, 2), dtype=complex)
    for port, suffix in enumerate("bc"):
        start, y[:, port] = read_drive(folder / f"{kind}_{suffix}", frequency, port)
        mismatch = abs(-start / point.ic - 1)
        if not mismatch <= limit:
            raise spice.SpiceError(f"{folder / deck}: the transient starts at Ic = {-start:.12g} A against the "
                                   f"bias search's {point.ic:.12g} A, {mismatch:.3g} apart where at most "
                                   f"{limit:g} is allowed")
    return y


def fresh(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def measure(target, frequency, folder, frozen=False, device=DEVICE):
    """The bias point, the index of the sweep frequency nearest frequency, and the transient's Y there."""
    folder = fresh(folder)
    point = bias(target, folder / "session", device)
    index = nearest(point.frozen_frequency, frequency)
    y = simulate(point, target, float(point.frozen_frequency[index]), folder, frozen, device)
    return point, index, y


FAILURES = (TransientError, spice.SpiceError, kit.KitError, ValueError, OSError)


def check_point(target, frequency, folder, device=DEVICE):
    """The self-heated transient against the reference at one point; a failed run fails the check."""
    try:
        point, index, y = measure(target, frequency, folder, device=device)
    except FAILURES as error:
        return Check(target.label, frequency, LIMIT, reason=str(error))
    return Check(target.label, float(point.frozen_frequency[index]), LIMIT, readings(y, point.reference_y[index]))


def own_case(folder, frequency=FREQUENCY, device=DEVICE):
    """The frozen device's transient against its own AC."""
    try:
        point, index, y = measure(OWN, frequency, folder, frozen=True, device=device)
    except FAILURES as error:
        return Check(OWN.label, frequency, OWN_LIMIT, reason=str(error))
    return Check(OWN.label, float(point.frozen_frequency[index]), OWN_LIMIT, readings(y, point.frozen_y[index]))


def check_all(frequency=FREQUENCY, build=run.BUILD, device=DEVICE, targets=POINTS):
    """Every target in its own run folder, one after another."""
    runs = Path(build) / "runs"
    return [check_point(target, frequency, runs / target.folder_name, device) for target in targets]


def table_lines(checks):
    lines = [f"{'point':34s} {'frequency':>11s}  {'element':7s} {'transient |Y|':>14s} {'reference |Y|':>14s} "
             f"{'error':>9s}"]
    for check in checks:
        where = f"{check.label:34s} {check.frequency / 1e9:7.4f} GHz"
        if check.reason is not None:
            lines.append(f"{where}  run failed: {check.reason}")
            continue
        for reading in check.readings:
            lines.append(f"{where}  {reading.element:7s} {reading.transient:12.6e} S {reading.reference:12.6e} S "
                         f"{reading.error * 100:+8.4f}%")
    return lines


def verdict(checks):
    """The closing line: how many points passed, and the worst element of all."""
    passed = sum(check.passed for check in checks)
    line = f"transient check: {passed} of {len(checks)} points within their limits"
    read = [check for check in checks if check.readings]
    if read:
        owner = max(read, key=lambda check: _distance(worst(check.readings)))
        farthest = worst(owner.readings)
        line += (f"; worst {farthest.element} at {owner.label}, {farthest.error * 100:+.4f}% against "
                 f"{owner.limit * 100:g}%")
    return line + ("; PASS" if checks and passed == len(checks) else "; FAIL")
