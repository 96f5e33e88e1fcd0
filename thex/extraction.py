"""The element table: parasitic de-embedding, DC Rbe and gmo, windows and closed forms."""

import math
from dataclasses import dataclass, field

import numpy as np

from . import closed_forms as forms
from . import cold, grid, gummel, hybrid, kit, readings, twoport, windows
from . import extrinsic as extrinsic_module

# search ranges of the windows
P1_TOP = 10e9
RBB_BOTTOM = 20e9
TAU_BOTTOM = 1e9
# P3 and P4 are read where j omega D1 dominates go in the denominator of (19); a low-frequency
# stretch where go dominates is also a straight line and would otherwise win.
CROSSOVER_MARGIN = 30.0

# top of the low-frequency readings of gbc and gav: the lowest decade of the frozen sweep
LOW_TOP = 10e3
MAX_CORRECTIONS = 20
CORRECTION_STOP = 1e-9
HALVINGS = 10
SINGULAR_CUT = 1e-5
STALL = 1e-6
WINDOW_PASSES = 3
FLAT_LIMIT = 0.02
UNSTABLE_LIMIT = 0.05
INTRINSIC = ("go", "cbe", "cbc", "cc", "rbb", "cce", "tau_d")
DEEMBEDDED = ("rb", "rc", "re") + hybrid.PARASITICS
LOW_FREQUENCY = ("gbc", "gav")
# the elements that the seven readings take as given
GIVEN = ("rbe", "gmo") + LOW_FREQUENCY + DEEMBEDDED
READINGS = ("p1", "p2", "p3", "p4", "rbb", "cce", "tau_d")
EXPRESSION_NUMBER = {"p1": 1, "p2": 2, "p3": 3, "p4": 4, "rbb": 7, "cce": 8, "tau_d": 9}


class ExtractionError(RuntimeError):
    pass


@dataclass
class Reading:
    name: str
    expression: int
    window: windows.Window


@dataclass
class PointResult:
    row: dict
    misses: list = field(default_factory=list)
    unstable: list = field(default_factory=list)
    extraction: object = None


def window_value(frequency, values, form, start, stop):
    """The value a given window gives, in its form; values may carry a leading batch axis."""
    y = values[..., start:stop]
    mean = y.mean(axis=-1)
    if form == "constant":
        return mean if np.ndim(mean) else float(mean)
    omega2 = (2 * np.pi * frequency[start:stop]) ** 2
    x = omega2 - omega2.mean()
    slope = np.sum(x * (y - mean[..., None]), axis=-1) / np.dot(x, x)
    value = mean - slope * omega2.mean() if form == "intercept" else slope
    return value if np.ndim(value) else float(value)


def window_weights(frequency, form, start, stop):
    """Weights that turn a window's values into its reading in a form: the mean, or the intercept or
    slope of the straight line against omega squared (the same line as window_value)."""
    count = stop - start
    if form == "constant":
        return np.full(count, 1 / count)
    omega2 = (2 * np.pi * frequency[start:stop]) ** 2
    x = omega2 - omega2.mean()
    slope = x / np.dot(x, x)
    if form == "slope":
        return slope
    return 1 / count - slope * omega2.mean()


def paper_forward(elements, gmo, rbe, gbc=0.0, gav=0.0):
    """The P1 to P4 that the printed forms (10) to (13) tie to a set of elements."""
    re = forms.re_of(gmo, rbe)
    coupling = elements["go"] * re * elements["cbe"]
    p2 = elements["cbc"] + elements["cc"] + 2 * coupling
    return {
        "p1": forms.p1_of_go(elements["go"], gmo, rbe, gbc, gav) if gbc or gav else elements["go"] / (gmo * rbe),
        "p2": p2,
        "p3": re * elements["cbe"] / p2,
        "p4": elements["rbb"] * (elements["cc"] * (1 + coupling / (p2 - 2 * coupling)) + coupling) / p2,
    }


ELEMENT_OF = {"p1": "go", "p2": "cbc", "p3": "cbe", "p4": "cc", "rbb": "rbb", "cce": "cce", "tau_d": "tau_d"}


def unstable(moves, limit=UNSTABLE_LIMIT):
    """Elements that move past the limit when widened, or could not be extracted again, worst first.

    A flat window does not excuse a move: the flat rule looks only inside the window.
    """
    rows = [(element, move) for element, move in moves.items() if not abs(move) <= limit]
    return sorted(rows, key=lambda row: -abs(row[1]) if np.isfinite(row[1]) else -math.inf)


def frequency_text(value):
    for unit, scale in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3)):
        if value >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:.3g} Hz"


READING_OF = {element: name for name, element in ELEMENT_OF.items()}


def unstable_reason(row, element, move):
    name = READING_OF[element]
    window = f"{frequency_text(row[f'{name}_f_lo'])} to {frequency_text(row[f'{name}_f_hi'])}"
    wide = f"{frequency_text(row[f'{name}_wide_f_lo'])} to {frequency_text(row[f'{name}_wide_f_hi'])}"
    flat = "flat" if row[f"{name}_flat"] else "not flat"
    if not np.isfinite(move):
        return f"could not be extracted again when its window ({name}, {window}, {flat}) was widened to {wide}"
    return f"moves {100 * move:+.2f}% when its window ({name}, {window}, {flat}) is widened to {wide}"


class PointExtraction:
    """Closed-form extraction at one bias point from its intrinsic Z."""

    def __init__(self, frequency, z, gmo, rbe):
        self.frequency = np.asarray(frequency, dtype=float)
        self.omega2 = (2 * np.pi * self.frequency) ** 2
        self.z = z
        self.taken = readings.measured(self.frequency, z)
        self.sweep = windows.Sweep(self.frequency)
        self._low_intercepts = None
        self.gmo = gmo
        self.rbe = rbe
        self.gbc = 0.0
        self.gav = 0.0
        self.low = {}
        self.readings = {}
        self.misses = []
        self.passes = 0
        self.window_passes = 0
        self.first_series = {}
        self.widened = {}
        self.moves = {}
        self.first_moves = {}

    def expressions(self, z, elements, index=slice(None), y=None):
        """The seven expressions on a Z, in numpy: the reports draw them, the solve has its own."""
        f = self.frequency[index]
        return {
            "p1": forms.expression_1(f, z),
            "p2": forms.expression_2(f, z),
            "p3": forms.expression_3(f, z),
            "p4": forms.expression_4(f, z),
            "rbb": forms.expression_7(f, z),
            "cce": forms.expression_8(f, z, elements["rbb"], elements["cc"], self.gbc, y),
            "tau_d": forms.expression_9(f, z, self.rbe, elements["cbe"], self.gav),
        }

    def model_y(self, elements, index=slice(None)):
        values = {name: elements[name] for name in INTRINSIC}
        return hybrid.intrinsic_y(self.frequency[index], gmo=self.gmo, rbe=self.rbe, gbc=self.gbc, gav=self.gav,
                                  **values)

    def modelled(self, elements, index=slice(None)):
        """The expressions on the Fig. 1 circuit of the elements."""
        y = self.model_y(elements, index)
        return self.expressions(twoport.z_from_y(y), elements, index, y=y)

    def read_low_frequency(self, rbb):
        """gbc and gav where the circuit is resistive, and Re Y21 as the check on the DC gmo.

        With Rbe and gmo from DC, Re Y11 gives gav, and Re Y21 over-determines the set; read from
        Y21 instead, gav can take the wrong sign and flip Re Y11.
        """
        re11, re12, re21 = self.low_intercepts()
        divider = 1 - re11 * rbb
        self.gbc = -re12 / divider
        gbe = re11 / divider - self.gbc
        self.gav = 1 / self.rbe - gbe
        gm_y21 = re21 / divider + self.gbc
        self.low = {"re_y11": re11, "re_y12": re12, "re_y21": re21, "gbe_lf": gbe, "gm_y21": gm_y21,
                    "gm_check": gm_y21 / (self.gmo + self.gav) - 1}

    def low_intercepts(self):
        """Re Y11, Re Y12 and Re Y21 at zero frequency: intercepts against omega squared over the lowest
        decade. They do not depend on the elements, so they are read once."""
        if self._low_intercepts is None:
            inside = self.frequency <= LOW_TOP
            if np.count_nonzero(inside) < 5:
                raise ExtractionError(f"fewer than 5 sweep points up to {LOW_TOP:g} Hz for the low-frequency "
                                      f"readings")
            y = twoport.inverse(self.z[inside])
            x = self.omega2[inside] - self.omega2[inside].mean()
            intercepts = []
            for i, j in ((0, 0), (0, 1), (1, 0)):
                values = y[:, i, j].real
                slope = np.dot(x, values - values.mean()) / np.dot(x, x)
                intercepts.append(float(values.mean() - slope * self.omega2[inside].mean()))
            self._low_intercepts = tuple(intercepts)
        return self._low_intercepts

    def implied(self, elements):
        values = paper_forward(elements, self.gmo, self.rbe, self.gbc, self.gav)
        values.update({name: elements[name] for name in ("rbb", "cce", "tau_d")})
        return values

    def given(self):
        return np.array([self.gmo, self.rbe, self.gbc, self.gav])

    def corrected(self, elements):
        """Each expression less its defect on the Fig. 1 circuit of the elements, in the element's units.

        On a Fig. 1 circuit every corrected series is exactly flat at the element's value.
        """
        taken = self.taken
        vector = np.array([elements[name] for name in readings.ELEMENTS], dtype=float)
        difference = -readings.series(vector, self.given(), taken["omega"], taken["fixed"], taken["y_sum"],
                                      taken["y_cce"], taken["quotient"])
        difference[READINGS.index("p3")] /= self.omega2
        implied = self.implied(elements)
        return {name: difference[row] + implied[name] for row, name in enumerate(READINGS)}

    def references(self, elements):
        # tau_d is zero on a card without excess phase, so its spread is taken over the transit time
        transit = abs(forms.re_of(self.gmo, self.rbe) * elements["cbe"])
        return {name: (transit if name == "tau_d" else 0.0) for name in READINGS}

    def limits(self, crossover):
        # Where avalanche is strong, P1 holds gbc and thirty times the crossover can pass the top of
        # the sweep; those readings then start where Rbb is read.
        bottom = min(CROSSOVER_MARGIN * crossover, RBB_BOTTOM)
        return {"p1": {"f_hi": P1_TOP}, "p2": {}, "p3": {"f_lo": bottom}, "p4": {"f_lo": bottom},
                "rbb": {"f_lo": RBB_BOTTOM}, "cce": {"f_lo": bottom}, "tau_d": {"f_lo": TAU_BOTTOM}}

    def sizes(self, elements):
        """The capacitance and time by which the solves scale the elements, and the readings' scale."""
        capacitance = abs(elements["cbc"] + elements["cc"]) or abs(elements["cbe"])
        time = abs(forms.re_of(self.gmo, self.rbe) * elements["cbe"])
        reading_scale = np.array([abs(self.implied(elements)[name]) for name in ("p1", "p2", "p3", "p4")]
                                 + [abs(elements["rbb"]), capacitance, time])
        return capacitance, time, reading_scale

    def solve(self, elements, weights):
        """Gauss-Newton steps on the seven readings, from the given elements.

        weights maps each reading to (start, weights over its window): a reading is the weighted sum
        over its window of the expression on the circuit less the measured one. The steps use the
        readings' exact derivatives and a truncated pseudo-inverse: Cc, Cbc and Cce trade almost
        freely against each other below 200 GHz on this device, and a plain Newton step walks along
        that direction without lowering the residual. A reading that no Fig. 1 circuit matches keeps
        its residual, which is recorded as the closure of that reading.
        """
        capacitance, time, reading_scale = self.sizes(elements)
        scale = np.array([abs(elements["go"]) or 1e-12, abs(elements["cbe"]), capacitance, capacitance,
                          abs(elements["rbb"]), capacitance, time])
        vector = np.array([elements[name] for name in INTRINSIC]) / scale
        taken = self.taken
        vector, current, condition, steps, status = readings.solve(
            vector, scale, reading_scale, self.given(), taken["omega"], taken["fixed"], taken["y_sum"],
            taken["y_cce"], taken["quotient"], *self.window_arrays(weights), MAX_CORRECTIONS, SINGULAR_CUT,
            HALVINGS, CORRECTION_STOP, STALL)
        self.passes += steps
        if status == 1:
            raise ExtractionError("the Jacobian is not finite: the circuit is singular at these elements")
        if status == 2:
            raise ExtractionError("the Newton steps left a non-finite element")
        self.condition = float(condition)
        self.closure = dict(zip(READINGS, current))
        return dict(zip(INTRINSIC, vector * scale))

    def solve_split(self, share, elements=None):
        """The intrinsic elements again with Cbc/(Cbc + Cc) held at share, on the extraction's last windows.

        The six unknowns are go, Cbe, Cbc + Cc, Rbb, Cce and tau_d, solved by Gauss-Newton on the seven
        readings in the least-squares sense. Returns the elements and each reading's closure; the
        extraction's own elements, closure and step count are kept.
        """
        if not self.readings:
            raise ExtractionError("the point has no final windows to solve the split on")
        start = dict(self.solved if elements is None else elements)
        spans = {name: (reading.window.start, reading.window.stop) for name, reading in self.readings.items()}
        evaluate = self.readings_of(self.mean_weights(spans))
        total = start["cbc"] + start["cc"]
        capacitance, time, reading_scale = self.sizes(start)
        scale = np.array([abs(start["go"]) or 1e-12, abs(start["cbe"]), capacitance, abs(start["rbb"]), capacitance,
                          time])
        # the six unknowns into the seven elements
        spread = np.zeros((7, 6))
        for row, column in ((0, 0), (1, 1), (4, 3), (5, 4), (6, 5)):
            spread[row, column] = 1.0
        spread[2, 2], spread[3, 2] = share, 1 - share

        def elements_of(vector):
            return spread @ (vector * scale)

        vector = np.array([start["go"], start["cbe"], total, start["rbb"], start["cce"], start["tau_d"]]) / scale
        current = evaluate(elements_of(vector))[0] / reading_scale
        for _ in range(MAX_CORRECTIONS):
            _, derivative = evaluate(elements_of(vector), True)
            jacobian = (derivative @ spread) * scale[None, :] / reading_scale[:, None]
            if not np.all(np.isfinite(jacobian)):
                raise ExtractionError("the Jacobian is not finite with the split held")
            delta = -np.linalg.lstsq(jacobian, current, rcond=SINGULAR_CUT)[0]

            # halve a step that does not lower the residual
            for _ in range(HALVINGS):
                trial = evaluate(elements_of(vector + delta))[0] / reading_scale
                if np.all(np.isfinite(trial)) and np.linalg.norm(trial) < np.linalg.norm(current):
                    break
                delta = delta / 2
            else:
                break
            improvement = 1 - np.linalg.norm(trial) / max(np.linalg.norm(current), 1e-300)
            vector, current = vector + delta, trial
            if np.max(np.abs(delta)) < CORRECTION_STOP or improvement < STALL:
                break
        values = elements_of(vector)
        if not np.all(np.isfinite(values)):
            raise ExtractionError("the steps with the split held left a non-finite element")
        return dict(zip(INTRINSIC, values)), dict(zip(READINGS, current))

    @staticmethod
    def window_arrays(weights):
        """Sweep index, reading number and weight of every point of the readings' windows."""
        index = np.concatenate([np.arange(weights[name][0], weights[name][0] + len(weights[name][1]))
                                for name in READINGS])
        which = np.concatenate([np.full(len(weights[name][1]), row) for row, name in enumerate(READINGS)])
        weight = np.concatenate([np.asarray(weights[name][1], dtype=float) for name in READINGS])
        return index, which, weight

    def readings_of(self, weights):
        """The readings over the given windows as a function of the elements (in INTRINSIC order),
        with their exact derivatives when asked."""
        arrays = self.window_arrays(weights)
        taken = self.taken
        given = self.given()

        def evaluate(vector, jacobian=False):
            return readings.residual(np.asarray(vector, dtype=float), given, taken["omega"], taken["fixed"],
                                     taken["y_sum"], taken["y_cce"], taken["quotient"], *arrays, jacobian)
        return evaluate

    def mean_weights(self, spans):
        """Weights that make each reading the mean of its corrected series over its span, less the
        implied value: the measured expression less the circuit's (P3's over omega squared)."""
        weights = {}
        for name, (start, stop) in spans.items():
            weight = np.full(stop - start, -1 / (stop - start))
            if name == "p3":
                weight = weight / self.omega2[start:stop]
            weights[name] = (start, weight)
        return weights

    def solve_on(self, spans, elements):
        """The seven elements solved again from readings on other windows, and their closure.

        The extraction's own closure and step count are kept.
        """
        kept = self.closure, self.passes, self.condition
        try:
            solved = self.solve(elements, self.mean_weights(spans))
            return solved, self.closure
        finally:
            self.closure, self.passes, self.condition = kept

    def widen(self, elements):
        """Every chosen window widened, and the seven elements solved again from the widened readings."""
        self.widened = {name: windows.widen(self.frequency, reading.window.start, reading.window.stop)
                        for name, reading in self.readings.items()}
        references = self.references(elements)
        try:
            wide, _ = self.solve_on(self.widened, elements)
        except (ExtractionError, np.linalg.LinAlgError):
            wide = {name: math.nan for name in INTRINSIC}
        self.moves = {ELEMENT_OF[name]: windows.movement(elements[ELEMENT_OF[name]], wide[ELEMENT_OF[name]],
                                                         references[name]) for name in READINGS}

    def search_spans(self):
        """Each reading's whole search range as a window."""
        spans = {}
        for name, limits in self.search.items():
            inside = np.ones(self.frequency.size, dtype=bool)
            if "f_lo" in limits:
                inside &= self.frequency >= limits["f_lo"]
            if "f_hi" in limits:
                inside &= self.frequency <= limits["f_hi"]
            chosen = np.flatnonzero(inside)
            spans[name] = (int(chosen[0]), int(chosen[-1]) + 1)
        return spans

    def widen_first(self):
        """The first pass's readings again on their widened windows, in their own forms."""
        transit = abs(forms.re_of(self.gmo, self.rbe) * self.printed["cbe"])
        for name, window in self.first.items():
            span = windows.widen(self.frequency, window.start, window.stop)
            value = window_value(self.frequency, self.first_series[name], window.form, *span)
            reference = transit if name == "tau_d" else 0.0
            self.first_moves[name] = (span, windows.movement(window.best, value, reference))

    def start(self, printed, p):
        """Newton's starting point: the printed forms, with P4 shared between Cc and Cce.

        At low current Cce/(gmo Csum) is most of P4, and the printed (13) then puts a Cc of tens
        of fF on a device whose whole base-collector capacitance is about 2 fF.
        """
        elements = dict(printed)
        total = abs(p["p2"])
        elements["cc"] = elements["cbc"] = total / 2
        elements["cce"] = max((p["p4"] - p["rbb"] / 2) * self.gmo * total, 0.1 * total)
        return elements

    def run(self):
        """The seven elements, or None with the reason on the miss list."""
        try:
            return self._run()
        except windows.WindowError as error:
            self.misses.append(("window", str(error)))
            return None

    def _run(self):
        f, z = self.frequency, self.z

        # first pass: each expression as printed, in its own form
        first, series = {}, self.first_series
        fixed = self.taken["fixed"]
        series["p1"], series["p2"] = fixed[0], fixed[1]
        first["p1"] = windows.choose(self.sweep, series["p1"], "intercept", f_hi=P1_TOP)
        first["p2"] = windows.choose(self.sweep, series["p2"], "constant")
        p = {name: window.best for name, window in first.items()}
        go_estimate = self.gmo * self.rbe * p["p1"]
        crossover = abs(go_estimate) / (2 * math.pi * abs(1 + self.gmo * self.rbe) * abs(p["p2"]))
        limits = self.search = self.limits(crossover)
        series["p3"], series["p4"], series["rbb"] = fixed[2], fixed[3], fixed[4]
        first["p3"] = windows.choose(self.sweep, series["p3"], "slope", **limits["p3"])
        first["p4"] = windows.choose(self.sweep, series["p4"], "constant", **limits["p4"])
        first["rbb"] = windows.choose(self.sweep, series["rbb"], "constant", **limits["rbb"])
        p.update({name: first[name].best for name in ("p3", "p4", "rbb")})
        try:
            self.read_low_frequency(p["rbb"])
        except ExtractionError as error:
            self.misses.append(("low frequency", str(error)))
            return None
        printed = forms.paper_elements(p["p1"], p["p2"], p["p3"], p["p4"], p["rbb"], self.gmo, self.rbe,
                                       self.gbc, self.gav)
        printed["rbb"] = p["rbb"]
        series["tau_d"] = forms.expression_9(f, z, self.rbe, printed["cbe"], self.gav)
        first["tau_d"] = windows.choose(self.sweep, series["tau_d"], "constant",
                                        reference=abs(forms.re_of(self.gmo, self.rbe) * printed["cbe"]), **limits["tau_d"])
        printed["tau_d"] = first["tau_d"].best
        series["cce"] = forms.expression_8(f, z, p["rbb"], printed["cc"], self.gbc)
        first["cce"] = windows.choose(self.sweep, series["cce"], "constant", **limits["cce"])
        printed["cce"] = first["cce"].best
        self.printed = printed
        self.first = first
        self.widen_first()
        if not all(math.isfinite(printed[name]) for name in INTRINSIC):
            self.misses.append(("printed", "the printed forms gave a non-finite element"))
            return None

        # the circuit's readings less the measured ones, each in its window's form
        first_weights = {name: (first[name].start, window_weights(f, first[name].form, first[name].start,
                                                                  first[name].stop))
                         for name in READINGS}

        try:
            elements = self.solve(self.start(printed, p), first_weights)
        except (ExtractionError, np.linalg.LinAlgError) as error:
            self.misses.append(("correction", str(error)))
            return None

        # then each corrected expression, in constant form, until the windows settle
        chosen = None
        for self.window_passes in range(1, WINDOW_PASSES + 1):
            self.read_low_frequency(elements["rbb"])
            series = self.corrected(elements)
            references = self.references(elements)
            picked = dict(zip(READINGS, windows.choose_constant(
                self.sweep, [series[name] for name in READINGS],
                [(limits[name].get("f_lo"), limits[name].get("f_hi")) for name in READINGS],
                [references[name] for name in READINGS])))
            spans = {name: (window.start, window.stop) for name, window in picked.items()}
            if chosen is not None and spans == chosen:
                break
            chosen = spans
            try:
                elements = self.solve(elements, self.mean_weights(spans))
            except (ExtractionError, np.linalg.LinAlgError) as error:
                self.misses.append(("correction", str(error)))
                return None
        self.readings = {name: Reading(name, EXPRESSION_NUMBER[name], window) for name, window in picked.items()}
        self.solved = dict(elements)
        self.widen(elements)
        for name, window in picked.items():
            closure = abs(self.closure[name])
            if closure > FLAT_LIMIT:
                self.misses.append((ELEMENT_OF[name], f"reading {name} not matched by the Fig. 1 circuit "
                                                      f"(closure {closure * 100:.2f}%)"))
                elements[ELEMENT_OF[name]] = math.nan
            elif not window.flat:
                self.misses.append((ELEMENT_OF[name], f"no flat window (best spread {window.spread * 100:.2f}% "
                                                      f"over {window.f_lo:.3g} to {window.f_hi:.3g} Hz)"))
                elements[ELEMENT_OF[name]] = math.nan
        return elements


def deembedded(point, extrinsic, substrate=None, access=None):
    """The intrinsic Z of a reachable bias point: the frozen device's Y less the overlaps, the access
    resistances at the point's junction temperature and the substrate branch at its
    collector-substrate voltage."""
    measured = extrinsic.cold
    access = access or extrinsic.at(point.rise)
    if substrate is None:
        substrate = measured.substrate.at(point.vce - point.frozen_op["ic"] * access["rc"], point.frozen_frequency)
    return twoport.deembed_parasitics(point.frozen_y, point.frozen_frequency, measured.cbep, measured.cbcp,
                                      access["rb"], access["rc"], substrate, access["re"])


def extract_point(point, extrinsic, temp_c):
    """One row of the element table from a bias point of the session."""
    row = {"vce": point.vce, "ic_target": point.ic_target, "reachable": point.reachable, "saturated": False,
           "steps": point.steps, "vbe": point.vbe, "ic": point.ic, "ib": point.ib, "ie": point.ie,
           "isub": point.isub, "rise": point.rise, "rb": math.nan, "rc": math.nan, "re": math.nan}
    for name in ("ne", "nf", "rbe", "gmo", "p1", "p2", "p3", "p4") + INTRINSIC + LOW_FREQUENCY + hybrid.PARASITICS:
        row[name] = math.nan
    if not point.reachable:
        reason = point.reason or f"unreachable, last Ic {point.ic:.4g} A after {point.steps} steps"
        # the last iterate's forced gain decides whether the point lies beyond the saturation boundary
        row["saturated"] = bool(math.isfinite(point.ic) and math.isfinite(point.ib) and grid.saturated(point.ic, point.ib))
        return PointResult(row, [("bias", reason)])
    row["gain"] = point.ic / point.ib if point.ib else math.inf
    row["saturated"] = grid.saturated(point.ic, point.ib)

    # access resistances at the junction's temperature
    try:
        access = extrinsic.at(point.rise)
    except extrinsic_module.ExtrinsicError as error:
        return PointResult(row, [("extrinsic", str(error))])
    rb, rc, re = access["rb"], access["rc"], access["re"]
    row.update(rb=rb, rc=rc, re=re)
    tj = temp_c + point.rise
    thermal = kit.thermal_voltage(tj)
    ic, ib, ie = point.frozen_op["ic"], point.frozen_op["ib"], point.frozen_op["ie"]
    vbe_int = gummel.intrinsic_vbe(point.vbe, ib, ie, rb, re)
    try:
        ne, nf, used = gummel.local_coefficients(point.gummel, vbe_int, rb, re, thermal)
    except gummel.GummelError as error:
        return PointResult(row, [("gummel", str(error))])
    rbe = ne * thermal / ib
    gmo = ic / (nf * thermal)
    row.update(tj=tj, vbe_int=vbe_int, ne=ne, nf=nf, rbe=rbe, gmo=gmo, gummel_points=used,
               gm_card=point.frozen_op["gm"])

    # parasitics in the paper's order; the substrate branch at this point's collector-substrate voltage
    measured = extrinsic.cold
    if measured is None:
        return PointResult(row, [("parasitics", "no cold bench result to de-embed")])
    vcs = point.vce - ic * rc
    try:
        substrate = measured.substrate.at(vcs, point.frozen_frequency)
        network = measured.substrate.network_at(vcs, point.frozen_frequency)
    except cold.ColdError as error:
        return PointResult(row, [("parasitics", str(error))])
    row.update(vcs=vcs, cbep=measured.cbep, cbcp=measured.cbcp, sub_cj=network["junction"],
               sub_rs=network["series"], sub_rp=network["parallel"], sub_cp=network["shunt"],
               sub_fit_error=network["worst_error"])
    z = deembedded(point, extrinsic, substrate, access)
    extraction = PointExtraction(point.frozen_frequency, z, gmo, rbe)
    elements = extraction.run()
    # P1 to P4 as the paper reads them, from the expressions as printed
    for name, window in getattr(extraction, "first", {}).items():
        if name in ("p1", "p2", "p3", "p4"):
            row[name] = window.best
    frequency = extraction.frequency
    for name, ((start, stop), move) in extraction.first_moves.items():
        window = extraction.first[name]
        row[f"{name}_first_f_lo"], row[f"{name}_first_f_hi"] = window.f_lo, window.f_hi
        row[f"{name}_first_spread"] = window.spread
        row[f"{name}_first_wide_f_lo"], row[f"{name}_first_wide_f_hi"] = frequency[start], frequency[stop - 1]
        row[f"{name}_first_move"] = move
    for name, reading in extraction.readings.items():
        window = reading.window
        row[f"{name}_f_lo"], row[f"{name}_f_hi"] = window.f_lo, window.f_hi
        row[f"{name}_spread"], row[f"{name}_flat"] = window.spread, window.flat
        row[f"{name}_closure"] = extraction.closure[name]
        start, stop = extraction.widened[name]
        row[f"{name}_wide_f_lo"], row[f"{name}_wide_f_hi"] = frequency[start], frequency[stop - 1]
    row.update({f"{element}_move": move for element, move in extraction.moves.items()})
    if extraction.low:
        row.update(extraction.low, gbc=extraction.gbc, gav=extraction.gav)
    if elements is not None:
        row.update({name: elements[name] for name in INTRINSIC})
        row["newton_steps"] = extraction.passes
        row["window_passes"] = extraction.window_passes
    if hasattr(extraction, "printed"):
        row.update({f"{name}_printed": extraction.printed[name] for name in INTRINSIC})
    moved = [(element, move, unstable_reason(row, element, move)) for element, move in unstable(extraction.moves)]
    return PointResult(row, extraction.misses, moved, extraction)
