"""What every rule returns, and the reading of a built model that the rules share."""

import math
from dataclasses import dataclass, field

import numpy as np
import pandas as pd

from .. import closed_forms as forms
from .. import grid, hybrid, model, run

# rules in the order the pages list them
RULES = ("negative", "monotonic", "corner_order", "approximation", "avalanche", "window", "heating",
         "unreachable", "extrinsic", "optimiser", "unexplained")
TITLES = {
    "negative": "negative element",
    "monotonic": "non-monotonic element",
    "corner_order": "inverted corner order",
    "approximation": "approximation limit",
    "avalanche": "avalanche onset",
    "window": "unstable or missing window",
    "heating": "self-heating",
    "unreachable": "unreachable bias",
    "extrinsic": "extrinsic mismatch",
    "optimiser": "optimiser hides a non-physical circuit",
    "unexplained": "left out, unexplained",
}

# the columns that the rules read; a table without one of them cannot be judged
COLUMNS = ("vce", "ic_target", "reachable", "ib", "rbe", "gmo", "go", "cbe", "cbc", "cc", "rbb", "cce", "tau_d",
           "gbc", "gav", "p1_spread", "p3_spread", "cce_spread", "go_move", "cbe_move", "cce_move")
METADATA = ("device", "section", "temp_c", "grid", "unreachable", "saturation", "misses", "left_out", "extrinsic",
            "extraction_frequencies", "holdout_frequencies")


class FindingsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Finding:
    """One rule's verdict at a grid point, or over the whole model where vce is NaN.

    An unresolved finding lies within the uncertainty of what it compares: it is printed and listed,
    and kept out of the regions to avoid.
    """

    rule: str
    quantity: str
    value: float
    text: str
    vce: float = math.nan
    ic: float = math.nan
    resolved: bool = True
    severity: float = 0.0
    cause: str = ""
    frequency: float = math.nan
    # further grid points that the finding covers, such as the lower end of a fall
    others: tuple = ()

    @property
    def at_point(self):
        return math.isfinite(self.vce)

    def where(self):
        return f"{self.vce:g} V, {self.ic * 1e6:.4g} uA" if self.at_point else "every bias point"


@dataclass
class Model:
    """A built model as the rules read it: the element table, its metadata and its grid."""

    table: object
    metadata: dict
    device: str
    section: str
    temp_c: float
    vces: list
    ics: list
    rows: dict = field(default_factory=dict)
    points: list = None
    measured: object = None

    @property
    def corner(self):
        return run.corner_name(self.section, self.temp_c)

    @property
    def label(self):
        return f"{self.section} {self.temp_c:g} C"

    def row(self, vce, ic):
        return self.rows.get((vce, ic))


def load(device, section, temp_c, build=run.BUILD):
    """A built model, checked for every column and metadata key that the rules read."""
    try:
        table, metadata = run.load(device, section, temp_c, build)
    except (FileNotFoundError, model.ModelError) as error:
        raise FindingsError(f"cannot read the model of {section} at {temp_c:g} C: {error}") from None
    except ValueError as error:
        raise FindingsError(f"cannot read the metadata of {section} at {temp_c:g} C: {error}") from None
    return from_parts(table, metadata)


def from_parts(table, metadata):
    missing = [name for name in COLUMNS if name not in table.columns]
    if missing:
        raise FindingsError(f"the element table has no column {', '.join(missing)}")
    absent = [name for name in METADATA if name not in metadata]
    if absent:
        raise FindingsError(f"the model's metadata has no {', '.join(absent)}")
    for name in COLUMNS:
        if name == "reachable":
            continue
        numbers = pd.to_numeric(table[name], errors="coerce")
        garbled = numbers.isna() & table[name].notna() & (table[name].astype(str).str.strip().str.lower() != "nan")
        if garbled.any():
            row = int(garbled.to_numpy().nonzero()[0][0])
            raise FindingsError(f"the element table's {name} is not a number in row {row + 1}: {table[name].iloc[row]!r}")
        table[name] = numbers
    vces, ics = [float(v) for v in metadata["grid"]["vce"]], [float(i) for i in metadata["grid"]["ic"]]
    rows = {(float(row["vce"]), float(row["ic_target"])): row for _, row in table.iterrows()}
    lost = [(vce, ic) for vce in vces for ic in ics if (vce, ic) not in rows]
    if lost:
        raise FindingsError(f"the element table has no row at {lost[0][0]:g} V, {lost[0][1]:g} A "
                            f"({len(lost)} grid points missing)")
    return Model(table, metadata, metadata["device"], metadata["section"], float(metadata["temp_c"]), vces, ics,
                 rows)


def value(row, name):
    number = float(row[name])
    return number if math.isfinite(number) else math.nan


def circuits(model, rule, quantity):
    """(vce, ic, elements) of every grid point whose circuit is complete, and an undecided finding for
    each reachable point where an element has no value."""
    complete, undecided = [], []
    for (vce, ic), row in sorted(model.rows.items()):
        elements = {name: value(row, name) for name in hybrid.ELEMENTS}
        lacking = [name for name, number in elements.items() if not math.isfinite(number)]
        if not lacking:
            complete.append((vce, ic, elements))
        elif bool(row["reachable"]):
            undecided.append(Finding(rule, quantity, math.nan, f"undecided: no value for {', '.join(lacking)}", vce,
                                     ic, resolved=False, cause="undecided"))
    return complete, undecided


# uncertainty

# the reading each element is taken from, and the relation that carries its spread over
READING = {"go": "p1", "cbe": "p3", "cce": "cce"}


def uncertainty(row, element):
    """The larger of the element's window spread and its movement when the window is widened, in the
    element's own units; infinite where either is unknown."""
    element_value = value(row, element)
    spread, move = value(row, f"{READING[element]}_spread"), value(row, f"{element}_move")
    if not (math.isfinite(element_value) and math.isfinite(spread) and math.isfinite(move)):
        return math.inf
    return max(spread_in_element(row, element, spread), abs(move) * abs(element_value))


def spread_in_element(row, element, spread):
    """A reading's relative spread as an absolute spread of the element it gives.

    P3 and Cce read Cbe and Cce in proportion. P1 holds gbc beside go, so go moves by
    gm'/(gbe' + gbc) per unit of P1.
    """
    element_value = value(row, element)
    if element != "go":
        return spread * abs(element_value)
    gmo, rbe, gbc, gav = (value(row, name) for name in ("gmo", "rbe", "gbc", "gav"))
    p1 = forms.p1_of_go(element_value, gmo, rbe, gbc, gav)
    gain = (gmo + gav) / (1 / rbe - gav + gbc)
    return spread * abs(p1) * abs(gain)


# tiles and regions

def edges(values, logarithmic=False):
    """Each grid value's tile: halfway to its neighbours (geometric halfway on a logarithmic axis),
    and the grid's own ends at the first and last value."""
    values = np.asarray(values, dtype=float)
    middle = np.sqrt(values[:-1] * values[1:]) if logarithmic else (values[:-1] + values[1:]) / 2
    return np.concatenate([[values[0]], middle, [values[-1]]])


@dataclass(frozen=True)
class Region:
    vce: tuple
    ic: tuple
    points: int
    worst: Finding

    def text(self):
        return (f"Vce {self.vce[0]:.3g} to {self.vce[1]:.3g} V, Ic {self.ic[0] * 1e6:.4g} to "
                f"{self.ic[1] * 1e6:.4g} uA")


def regions(findings, vces, ics):
    """The resolved findings at grid points merged into rectangles of their tiles in (Vce, ln Ic).

    Rows of Vce are taken from the lowest; a rectangle starts at the lowest unmerged Ic of a row,
    runs up Ic while the points are flagged, then takes the next Vce rows while they are flagged over
    the same run. Each rectangle keeps its worst finding.
    """
    index = {(vce, ic): (i, j) for i, vce in enumerate(vces) for j, ic in enumerate(ics)}
    flagged = {}
    for finding in findings:
        if not (finding.resolved and finding.at_point):
            continue
        for point in ((finding.vce, finding.ic),) + tuple(finding.others):
            key = index.get(point)
            if key is None:
                raise FindingsError(f"{finding.rule} at {point[0]:g} V, {point[1]:g} A is not a grid point")
            if key not in flagged or finding.severity > flagged[key].severity:
                flagged[key] = finding
    vce_edges, ic_edges = edges(vces), edges(ics, logarithmic=True)
    merged, used = [], set()
    for i, j in sorted(flagged):
        if (i, j) in used:
            continue
        top = j
        while (i, top + 1) in flagged and (i, top + 1) not in used:
            top += 1
        bottom = i
        while all((bottom + 1, k) in flagged and (bottom + 1, k) not in used for k in range(j, top + 1)):
            bottom += 1
        cells = [(row, k) for row in range(i, bottom + 1) for k in range(j, top + 1)]
        used.update(cells)
        worst = max((flagged[cell] for cell in cells), key=lambda finding: finding.severity)
        merged.append(Region((float(vce_edges[i]), float(vce_edges[bottom + 1])),
                             (float(ic_edges[j]), float(ic_edges[top + 1])), len(cells), worst))
    return merged


def grid_sweep(metadata):
    """The frozen sweep the extraction read, taken from the metadata's frequencies."""
    from .. import session
    start, stop = (spice_number(session.SETTINGS[name]) for name in ("frozen_start", "frozen_stop"))
    sweep = grid.sweep(start, stop, session.SETTINGS["points_per_decade"])
    known = np.asarray(metadata["extraction_frequencies"], dtype=float)
    # ngspice writes twelve digits, so each sweep point is matched to its nearest neighbour
    above = np.clip(np.searchsorted(known, sweep), 1, known.size - 1)
    nearest = np.where(np.abs(known[above] - sweep) < np.abs(known[above - 1] - sweep), above, above - 1)
    if not np.allclose(known[nearest], sweep, rtol=1e-9, atol=0):
        raise FindingsError(f"the model's frequencies do not hold the frozen sweep {start:g} to {stop:g} Hz")
    return known[nearest]


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    text = str(text).strip().lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * SUFFIXES[suffix]
    return float(text)
