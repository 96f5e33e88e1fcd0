"""Cold bench: the overlap capacitances by a C(V) fit, and the substrate branch against frequency and voltage."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, session, spice

BASE_SWEEP = tuple(round(-1.0 + 0.05 * step, 2) for step in range(29))
COLLECTOR_SWEEP = (0.1, 2.0)
COLLECTOR_STEP = 0.05
BAND = (1e8, 1e9)
NETWORK_BAND = (1e9, 200e9)
NETWORK = ("junction", "series", "parallel", "shunt")
MARGIN = 0.1
# Above about 0.2 V the forward-biased junction adds diffusion charge to its depletion charge (at
# +0.4 V it moves Cbep by 0.12% on the typical card), so the fits stop at this forward voltage.
FORWARD_LIMIT = 0.1
RMS_LIMIT = 1e-5
CHANGE = 1e-4
VANISH_LIMIT = 1e-3
# the card gives the overlaps no temperature or corner factor
REFERENCE_TEMP = 27.0
DRIFT_LIMIT = 0.01
FIT_STARTS = ((0.3, 0.1), (0.6, 0.3), (1.0, 0.5), (2.0, 0.2))
MAX_EVALUATIONS = 400
UNTIED, TIED = "", "tied_"


class ColdError(RuntimeError):
    pass


def _least_squares(*arguments, **options):
    # scipy is imported at the first fit, not with the module: it takes half a second, and the
    # playback and the other readers of built models import this module without fitting
    from scipy.optimize import least_squares

    return least_squares(*arguments, **options)


# C(V) fit

def _shape(voltage, potential, grading):
    return (1 - voltage / potential) ** -grading


@dataclass
class CvFit:
    """Cov + Cj (1 - V/p)^-m over the voltages below the card's linearisation point."""

    name: str
    overlap: float
    junction: float
    potential: float
    grading: float
    rms: float
    worst: float
    sensitivity: dict
    bound: dict
    resolved: bool
    fitted: float
    voltages: np.ndarray = field(repr=False)
    readings: np.ndarray = field(repr=False)

    def summary(self):
        return {"overlap": self.overlap, "fitted_overlap": self.fitted, "junction": self.junction,
                "potential": self.potential, "grading": self.grading, "rms": self.rms,
                "sensitivity": self.sensitivity, "bound": self.bound, "resolved": self.resolved,
                "v_lo": float(self.voltages.min()), "v_hi": float(self.voltages.max()),
                "points": int(self.voltages.size)}


def _jacobian(voltage, overlap, junction, potential, grading):
    shape = _shape(voltage, potential, grading)
    return np.column_stack([
        np.ones_like(voltage),
        shape,
        -junction * grading * voltage / potential ** 2 * shape / (1 - voltage / potential),
        -junction * shape * np.log(1 - voltage / potential),
    ])


def fit_cv(voltages, readings, name, with_overlap=True):
    """Fit a C(V) law; the overlap and junction are solved linearly for each (p, m).

    The fit reports, for each value, how far a relative change of 1e-4 in the readings can move it
    (its sensitivity), and the bound that its own largest residual gives. An overlap within that
    bound is not resolved and comes back as zero; a negative one beyond it fails.
    """
    voltage = np.asarray(voltages, dtype=float)
    reading = np.asarray(readings, dtype=float)
    unknowns = 4 if with_overlap else 3
    if voltage.shape != reading.shape or voltage.size < unknowns + 2:
        raise ColdError(f"{name}: {voltage.size} readings, the C(V) fit needs at least {unknowns + 2}")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(reading))) or np.any(reading <= 0):
        raise ColdError(f"{name}: a reading is not a positive finite capacitance")

    def linear(potential, grading):
        shape = _shape(voltage, potential, grading)
        design = np.column_stack([np.ones_like(voltage), shape]) if with_overlap else shape[:, None]
        coefficients, *_ = np.linalg.lstsq(design / reading[:, None], np.ones_like(reading), rcond=None)
        return coefficients, design @ coefficients / reading - 1

    top = float(voltage.max())
    lower = [max(top, 0.0) + 1e-3, 1e-3]
    best = None
    for offset, grading in FIT_STARTS:
        result = _least_squares(lambda x: linear(*x)[1], [lower[0] + offset, grading], bounds=(lower, [20.0, 3.0]),
                                xtol=1e-15, ftol=1e-15, gtol=1e-15, max_nfev=MAX_EVALUATIONS, method="trf")
        if best is None or result.cost < best.cost:
            best = result
    potential, grading = (float(value) for value in best.x)
    coefficients, residual = linear(potential, grading)
    if with_overlap:
        overlap, junction = float(coefficients[0]), float(coefficients[1])
    else:
        overlap, junction = 0.0, float(coefficients[0])
    rms = float(np.sqrt(np.mean(residual ** 2)))
    worst = float(np.max(np.abs(residual)))
    if not math.isfinite(rms) or rms > RMS_LIMIT:
        raise ColdError(f"{name}: the C(V) fit misses the readings by {rms:.3g} rms over {voltage.min():g} to "
                        f"{top:g} V, above the limit of {RMS_LIMIT:g} of the reading")

    # columns scaled by their values, so that the pseudo-inverse treats farads and volts alike
    values = np.array([overlap, junction, potential, grading])
    scale = np.where(values != 0, np.abs(values), junction)
    jacobian = _jacobian(voltage, overlap, junction, potential, grading) * scale / reading[:, None]
    names = ("overlap", "junction", "potential", "grading")
    if not with_overlap:
        jacobian, names, scale = jacobian[:, 1:], names[1:], scale[1:]
    inverse = np.linalg.pinv(jacobian, rcond=1e-12)
    sensitivity = {key: float(CHANGE * size * np.sum(np.abs(row))) for key, size, row in zip(names, scale, inverse)}
    bound = {key: value * worst / CHANGE for key, value in sensitivity.items()}
    resolved, fitted = True, overlap
    if with_overlap:
        resolved = abs(overlap) > bound["overlap"]
        if overlap < 0 and resolved:
            raise ColdError(f"{name}: the fit gives a negative overlap of {overlap:.4g} F, beyond its bound of "
                            f"{bound['overlap']:.3g} F")
        if not resolved:
            overlap = 0.0
    return CvFit(name, overlap, junction, potential, grading, rms, worst, sensitivity, bound, resolved, fitted,
                 voltage, reading)


# readings

def intercept(frequency, values):
    """Value at zero frequency of a straight line against omega squared."""
    omega2 = (2 * np.pi * np.asarray(frequency)) ** 2
    slope, value = np.polyfit(omega2, values, 1)
    return float(value)


def in_band(frequency, band=BAND):
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 5:
        raise ColdError(f"fewer than 5 frequencies between {band[0]:.3g} and {band[1]:.3g} Hz")
    return inside


def collector_sweep(top=None):
    """Vce of the collector sweep: 0.1 V to 2.0 V, or on to the grid's top Vce."""
    high = max(COLLECTOR_SWEEP[1], top or 0.0)
    count = int(round((high - COLLECTOR_SWEEP[0]) / COLLECTOR_STEP))
    values = [round(COLLECTOR_SWEEP[0] + COLLECTOR_STEP * step, 3) for step in range(count + 1)]
    if values[-1] < high - 1e-9:
        values.append(round(high, 3))
    return tuple(values)


@dataclass
class Substrate:
    """The substrate branch's admittance, seen from the collector inside Rc, by Vcs and frequency."""

    frequency: np.ndarray
    vcs: np.ndarray
    admittance: np.ndarray
    networks: np.ndarray = None

    def share(self, vcs):
        """The interval of the collector sweep that holds vcs, and the share of the way along it."""
        index = min(int(np.searchsorted(self.vcs, vcs, side="right")) - 1, self.vcs.size - 2)
        index = max(index, 0)
        return index, (vcs - self.vcs[index]) / (self.vcs[index + 1] - self.vcs[index])

    def network_at(self, vcs, frequency=None):
        """The fitted network at vcs, each element linear between the sweep's voltages, and its worst
        error over the band against the measured branch there."""
        measured = self.at(vcs, frequency)
        index, share = self.share(vcs)
        values = (1 - share) * self.networks[index] + share * self.networks[index + 1]
        inside = in_band(self.frequency, NETWORK_BAND)
        error = np.abs(network_admittance(self.frequency[inside], *values) - measured[inside]) / np.abs(measured[inside])
        return dict(zip(NETWORK, (float(value) for value in values)), worst_error=float(error.max()))

    def at(self, vcs, frequency=None):
        if not self.vcs[0] - 1e-12 <= vcs <= self.vcs[-1] + 1e-12:
            raise ColdError(f"Vcs = {vcs:.4g} V lies outside the cold bench's collector sweep "
                            f"({self.vcs[0]:g} V to {self.vcs[-1]:g} V)")
        if frequency is not None:
            frequency = np.asarray(frequency)
            if frequency.shape != self.frequency.shape or np.any(np.abs(frequency / self.frequency - 1) > 1e-9):
                raise ColdError("the cold bench's sweep differs in frequency from the sweep to be de-embedded")
        index, share = self.share(vcs)
        return (1 - share) * self.admittance[index] + share * self.admittance[index + 1]


@dataclass
class Cold:
    """The cold bench's result at one corner and temperature."""

    base_emitter: CvFit
    base_collector: CvFit
    junction: CvFit
    substrate: Substrate
    vanish: float
    band_frequency: np.ndarray = None
    network: dict = None
    card: dict = None
    drift: dict = None

    @property
    def cbep(self):
        return self.base_emitter.overlap

    @property
    def cbcp(self):
        return self.base_collector.overlap

    def summary(self):
        return {"cbep": self.cbep, "cbcp": self.cbcp, "base_emitter": self.base_emitter.summary(),
                "base_collector": self.base_collector.summary(), "junction": self.junction.summary(),
                "tied_over_untied": self.vanish, "network": self.network, "card": self.card,
                "drift_from_27c": self.drift,
                "ratios": ratios(self, self.card) if self.card else None}


# bench

def kit_setup(device, section, temp_c):
    fields = session.fields_for(device, section, temp_c)
    setup = f".lib cornerHBT.lib {section}\n.include {fields['wrapper']}\n.temp {temp_c:g}"
    return setup, f"xdut c b e s {device} selft=0", f"{device} at {section}, {temp_c:g} C"


def write_decks(folder, setup, instance, title, vces):
    folder = Path(folder)
    settings = session.SETTINGS
    for prefix, substrate, text, vectors in (
            (UNTIED, "vs s 0 dc 0", "on its own 0 V source", "i(vb) i(vc) i(vs)"),
            (TIED, "es s 0 c 0 1", "tied to the collector", "i(vb) i(vc)")):
        deck = session.render("cold.sp", title=f"{title}, substrate {text}", substrate_text=text, setup=setup,
                              substrate=substrate, instance=instance, prefix=prefix, vectors=vectors,
                              vbes=session.number_list(BASE_SWEEP), vces=session.number_list(vces),
                              points_per_decade=settings["points_per_decade"], band_start=repr(BAND[0]),
                              band_stop=repr(BAND[1]), sweep_start=settings["frozen_start"],
                              sweep_stop=settings["frozen_stop"])
        (folder / f"cold{'_tied' if prefix else ''}.sp").write_text(deck)


def run_decks(folder, vces):
    for deck, prefix in (("cold.sp", UNTIED), ("cold_tied.sp", TIED)):
        log = spice.run(folder, deck)
        expected = " ".join(f"THEX cold done {prefix} {len(vces)}".split())
        if expected not in " ".join(log.split()):
            raise spice.SpiceError(f"cold bench {Path(folder) / deck} ended early (no '{expected}')")


def run_bench(folder, setup, instance, title, rc, card, top=None, files=()):
    """Run the cold bench on any device with ports (c b e s) and read it; files go beside the decks."""
    vces = collector_sweep(top)
    folder = Path(folder)
    kit.prepare_run_folder(folder, extra_files=files)
    write_decks(folder, setup, instance, title, vces)
    run_decks(folder, vces)
    return read(folder, vces, rc, card)


def measure(device, section, temp_c, folder, rc, top=None):
    """The cold bench on the kit's device at a corner and temperature.

    Away from 27 C the bench runs at 27 C too, into its own folder, and the overlaps must stay
    within 1% of their values there.
    """
    files = [session.CELLS / session.DEVICES[device]["wrapper"]]
    setup, instance, title = kit_setup(device, section, temp_c)
    result = run_bench(folder, setup, instance, title, rc, kit.card_parasitics(section, temp_c), top, files)
    reference = result
    if temp_c != REFERENCE_TEMP:
        setup, instance, title = kit_setup(device, section, REFERENCE_TEMP)
        reference = run_bench(Path(folder) / "reference_27c", setup, instance, title, rc,
                              kit.card_parasitics(section, REFERENCE_TEMP), top, files)
    result.drift = drift(result, reference, temp_c)
    return result


def drift(result, reference, temp_c, limit=DRIFT_LIMIT):
    """Each overlap over its value at 27 C, less one; past the limit the bench fails."""
    changes = {}
    for name in ("cbep", "cbcp"):
        value, base = getattr(result, name), getattr(reference, name)
        change = 0.0 if value == base else (value / base - 1 if base else math.inf)
        if not abs(change) <= limit:
            raise ColdError(f"{name} at {temp_c:g} C is {value:.5g} F against {base:.5g} F at {REFERENCE_TEMP:g} C, "
                            f"a change of {change:+.3g} where the card has no temperature factor")
        changes[name] = change
    return changes


# parsing

def read_pair(folder, name, vectors):
    """Frequency and the source currents of one wrdata file."""
    return spice.read_complex(Path(folder) / name, vectors)


def read(folder, vces, rc, card, limits=None):
    """The three C(V) fits, the substrate table and the tied check from the bench's files.

    limits gives the highest voltage of each fit; by default fc p(T) of the card less the margin, and
    never above the forward limit.
    """
    folder = Path(folder)
    limits = limits or {name: min(card[name]["limit"] - MARGIN, FORWARD_LIMIT) for name in ("be", "bc", "sub")}

    # base sweep at Vce = 0
    base = {"be": [], "bc": []}
    substrate_zero = None
    for index, vbe in enumerate(BASE_SWEEP):
        frequency, (ib_b, ic_b, _) = read_pair(folder, f"base_b_{index}", 3)
        frequency_c, (ib_c, ic_c, is_c) = read_pair(folder, f"base_c_{index}", 3)
        _same_sweep(frequency, frequency_c, folder / f"base_c_{index}")
        inside = in_band(frequency)
        omega = 2 * np.pi * frequency[inside]
        y11, y12 = -ib_b[inside], -ib_c[inside]
        base["be"].append((vbe, intercept(frequency[inside], (y11 + y12).imag / omega)))
        base["bc"].append((vbe, intercept(frequency[inside], -y12.imag / omega)))
        if abs(vbe) < 1e-12:
            substrate_zero = (frequency[inside], is_c[inside], -ib_c[inside], -ic_c[inside])
        frequency_band = frequency
    if substrate_zero is None:
        raise ColdError(f"{folder}: the base sweep has no point at Vbe = 0")

    # collector sweep at Vbe = 0
    collector_bc, currents = [], []
    sweep_frequency = None
    for index, vce in enumerate(vces):
        frequency, (ib_c, ic_c, is_c) = read_pair(folder, f"collector_c_{index}", 3)
        if sweep_frequency is None:
            sweep_frequency = frequency
        _same_sweep(sweep_frequency, frequency, folder / f"collector_c_{index}")
        inside = in_band(frequency)
        omega = 2 * np.pi * frequency[inside]
        collector_bc.append((-vce, intercept(frequency[inside], ib_c[inside].imag / omega)))
        currents.append((-ib_c, -ic_c, is_c))

    base_emitter = _fit_below(base["be"], limits["be"], "base-emitter C(V)", True)
    base_collector = _fit_below(base["bc"] + collector_bc, limits["bc"], "base-collector C(V)", True)

    # substrate branch, seen from the collector inside Rc
    cbcp = base_collector.overlap
    admittance = np.array([branch(sweep_frequency, y22, is_c, cbcp, rc) for _, y22, is_c in currents])
    zero_frequency, zero_is, _, zero_y22 = substrate_zero
    zero = branch(zero_frequency, zero_y22, zero_is, cbcp, rc)
    inside = in_band(sweep_frequency)
    omega = 2 * np.pi * sweep_frequency[inside]
    readings = [(0.0, intercept(zero_frequency, zero.imag / (2 * np.pi * zero_frequency)))]
    readings += [(-vce, intercept(sweep_frequency[inside], row[inside].imag / omega))
                 for vce, row in zip(vces, admittance)]
    junction = _fit_below(readings, limits["sub"], "substrate junction C(V)", False)

    vanish = tied_ratio(folder, vces, currents)
    # the network at every voltage of the sweep, each fit started from the one before
    fits, start = [], None
    for row in admittance:
        fit = fit_network(sweep_frequency, row, start=start)
        fits.append(fit)
        start = [fit[name] for name in NETWORK]
    networks = np.array([[fit[name] for name in NETWORK] for fit in fits])
    substrate = Substrate(sweep_frequency, np.array(vces, dtype=float), admittance, networks)
    result = Cold(base_emitter, base_collector, junction, substrate, vanish, band_frequency=frequency_band,
                  card=card)
    result.network = dict(fits[0], vcs=float(vces[0]))
    return result


def _same_sweep(expected, frequency, path):
    if expected.shape != frequency.shape or np.any(np.abs(frequency / expected - 1) > 1e-9):
        raise ColdError(f"{path}: its frequencies differ from the rest of the bench")


def _fit_below(pairs, limit, name, with_overlap):
    voltage = np.array([pair[0] for pair in pairs])
    reading = np.array([pair[1] for pair in pairs])
    keep = voltage <= limit + 1e-12
    return fit_cv(voltage[keep], reading[keep], name, with_overlap)


def branch(frequency, y22, substrate_current, cbcp, rc):
    """Substrate current over the voltage of the collector inside Rc, with the collector excited.

    Cbcp carries part of the collector current outside Rc, so it comes off before the drop on Rc.
    """
    omega = 2 * np.pi * np.asarray(frequency)
    inner_collector = y22 - 1j * omega * cbcp
    return substrate_current / (1 - rc * inner_collector)


def tied_ratio(folder, vces, untied):
    """The collector-emitter reading with the substrate tied to the collector, over the one without."""
    ratios = []
    for index, (vce, (y12, y22, _)) in enumerate(zip(vces, untied)):
        frequency, (ib_c, ic_c) = read_pair(folder, f"{TIED}collector_c_{index}", 2)
        inside = in_band(frequency)
        omega = 2 * np.pi * frequency[inside]
        tied = intercept(frequency[inside], (-ic_c[inside] - ib_c[inside]).imag / omega)
        free = intercept(frequency[inside], (y22[inside] + y12[inside]).imag / omega)
        if free <= 0:
            raise ColdError(f"{folder}: no collector-emitter capacitance at Vce = {vce:g} V with the substrate free")
        ratios.append(abs(tied / free))
    return vanishing(ratios, folder)


def vanishing(ratios, where):
    """The largest tied-over-free ratio, which must stay below the limit."""
    worst = max(ratios)
    if not worst <= VANISH_LIMIT:
        raise ColdError(f"{where}: with the substrate tied to the collector the collector-emitter reading keeps "
                        f"{worst:.3g} of its value, so it is not the substrate junction alone")
    return worst


# substrate network

def network_admittance(frequency, junction, series, parallel, shunt):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    impedance = 1 / (1j * omega * junction) + series + parallel / (1 + 1j * omega * parallel * shunt)
    return 1 / impedance


def fit_network(frequency, admittance, band=NETWORK_BAND, start=None):
    """Junction, series resistance and a parallel R and C fitted to the branch over the band.

    Without a start, the fit tries three starts read off the admittance and keeps the best.
    """
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    f, y = frequency[inside], admittance[inside]
    if f.size < 8:
        raise ColdError("fewer than 8 frequencies for the substrate network fit")
    size = np.abs(y)

    omega = 2 * np.pi * f

    def residual(x):
        error = (network_admittance(f, *np.exp(x)) - y) / size
        return np.concatenate([error.real, error.imag])

    def jacobian(x):
        # dY = -Y^2 dZ, with each element taken on its logarithm
        junction, series, parallel, shunt = np.exp(x)
        inner = 1 + 1j * omega * parallel * shunt
        admittance = network_admittance(f, junction, series, parallel, shunt)
        impedance = np.column_stack([-1 / (1j * omega * junction), np.full(f.size, series),
                                     parallel / inner ** 2, -1j * omega * parallel ** 2 * shunt / inner ** 2])
        change = -(admittance ** 2)[:, None] * impedance / size[:, None]
        return np.concatenate([change.real, change.imag])

    impedance = 1 / y
    junction = -1 / (2 * np.pi * f[0] * impedance[0].imag)
    top = max(impedance[-1].real, 1e-3)
    low = max(impedance[0].real - top, top)
    if start is None:
        starts = [[junction, share * top, low, corner / (2 * np.pi * 20e9 * low)]
                  for share, corner in ((0.5, 1.0), (0.9, 0.3), (0.2, 3.0))]
    else:
        starts = [start]
    best = None
    for values in starts:
        result = _least_squares(residual, np.log(values), jac=jacobian, xtol=1e-14, ftol=1e-14, gtol=1e-14,
                                max_nfev=MAX_EVALUATIONS)
        if best is None or result.cost < best.cost:
            best = result
    junction, series, parallel, shunt = (float(value) for value in np.exp(best.x))
    error = np.abs(network_admittance(f, junction, series, parallel, shunt) - y) / size
    return {"junction": junction, "series": series, "parallel": parallel, "shunt": shunt,
            "worst_error": float(np.max(error)), "f_lo": float(f[0]), "f_hi": float(f[-1])}


# the card

def ratios(cold, card):
    """Each measured element over the card's value at the run's corner and temperature."""
    network = cold.network or {}
    result = {
        "cbep_over_cbeo": cold.cbep / card["be"]["overlap"],
        "cbcp_over_cbco": cold.cbcp / card["bc"]["overlap"],
        "junction_over_cjcp": cold.junction.junction / card["sub"]["junction"],
    }
    if network:
        result["series_over_card"] = network["series"] / card["network"]["series"]
        result["parallel_over_rsub"] = network["parallel"] / card["network"]["rsub"]
        result["shunt_over_csub"] = network["shunt"] / card["network"]["csub"]
    return result
