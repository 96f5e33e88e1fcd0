"""Element tables of the Fig. 1 hybrid-pi: CSV files, SPICE subcircuits and interpolation."""

import csv
import io
import math
import os
import tempfile
from pathlib import Path
from typing import NamedTuple

import numpy as np
import pandas as pd

MODEL_ELEMENTS = ("rb", "rc", "re", "cbep", "cbcp", "rbb", "cbc", "cc", "cbe", "rbe", "gmo", "tau_d", "go", "cce",
                  "gbc", "gav", "sub_cj", "sub_rs", "sub_rp", "sub_cp")
GRID_COLUMNS = ("vce", "ic_target")
REQUIRED_COLUMNS = GRID_COLUMNS + ("reachable",) + MODEL_ELEMENTS
RESISTORS = ("rb", "rbb", "rbe", "rc", "re", "sub_rs", "sub_rp")
BRANCH = ("sub_cj", "sub_rs", "sub_rp", "sub_cp")
LOG_ELEMENTS = ("gmo", "go", "cbe", "gbc", "gav")
CONSTANTS = ("rb", "rc", "re", "cbep", "cbcp")
LINE_IMPEDANCE = 50.0


class ModelError(ValueError):
    pass


class Cell(NamedTuple):
    corners: tuple
    usable: bool


def _number(value):
    return f"{value:.9e}"


def _point(row):
    return f"(vce={row.get('vce', math.nan):g} V, ic_target={row.get('ic_target', math.nan):g} A)"


# atomic write

def write_atomic(path, text):
    path = Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w", newline="") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


# CSV

def _check_columns(columns, where):
    missing = [name for name in REQUIRED_COLUMNS if name not in columns]
    if missing:
        raise ModelError(f"{where}: missing column(s) {', '.join(missing)}")


def write_table(table, path):
    _check_columns(table.columns, path)
    frame = table.copy()
    for name in GRID_COLUMNS + MODEL_ELEMENTS:
        try:
            frame[name] = frame[name].astype(float)
        except (TypeError, ValueError) as error:
            raise ModelError(f"{path}: column {name} is not numeric: {error}") from error

    reachable = []
    for index, value in frame["reachable"].items():
        if not isinstance(value, (bool, np.bool_)):
            raise ModelError(f"{path}: reachable is {value!r} in row {index}, not true or false")
        reachable.append("true" if value else "false")
    frame["reachable"] = reachable
    for name in frame.columns:
        if frame[name].dtype == bool:
            frame[name] = frame[name].map({True: "true", False: "false"})

    columns = [_csv_texts(frame[name]) for name in frame.columns]
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(list(frame.columns))
    writer.writerows(zip(*columns))
    write_atomic(path, buffer.getvalue())


def _csv_texts(column):
    """A column as the CSV holds it: floats in %.9e, a missing value as an empty field."""
    values = column.tolist()
    if column.dtype.kind == "f":
        return ["" if value != value else "%.9e" % value for value in values]
    return ["" if value is None or (isinstance(value, float) and value != value) else str(value) for value in values]


def _parse_float(text, path, line, name):
    text = text.strip()
    if not text:
        return math.nan
    try:
        return float(text)
    except ValueError:
        raise ModelError(f"{path}:{line}: column {name}: cannot read {text!r} as a number") from None


def _parse_bool(text, path, line, name):
    word = text.strip().lower()
    if word not in ("true", "false"):
        raise ModelError(f"{path}:{line}: column {name}: {text!r} is not true or false")
    return word == "true"


def _infer(values):
    """Extra columns come back as int, float, bool or text, whichever reads all values."""
    stripped = [value.strip() for value in values]
    try:
        return np.array([int(value) for value in stripped], dtype=np.int64)
    except ValueError:
        pass
    try:
        return np.array([float(value) if value else math.nan for value in stripped])
    except ValueError:
        pass
    if stripped and all(value.lower() in ("true", "false") for value in stripped):
        return np.array([value.lower() == "true" for value in stripped])
    return np.array(values, dtype=object)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no element table at {path}")

    rows = []
    try:
        with path.open(newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header is None:
                raise ModelError(f"{path}: empty file")
            for fields in reader:
                if not fields:
                    continue
                if len(fields) != len(header):
                    raise ModelError(f"{path}:{reader.line_num}: {len(fields)} fields where the "
                                     f"header has {len(header)}")
                rows.append((reader.line_num, fields))
    except csv.Error as error:
        raise ModelError(f"{path}: unreadable CSV: {error}") from error

    header = [name.strip() for name in header]
    if len(set(header)) != len(header):
        raise ModelError(f"{path}: repeated column names in the header")
    _check_columns(header, path)

    columns = {}
    for index, name in enumerate(header):
        if name == "reachable":
            columns[name] = np.array([_parse_bool(fields[index], path, line, name)
                                      for line, fields in rows], dtype=bool)
        elif name in GRID_COLUMNS or name in MODEL_ELEMENTS:
            columns[name] = np.array([_parse_float(fields[index], path, line, name)
                                      for line, fields in rows], dtype=float)
        else:
            columns[name] = _infer([fields[index] for _, fields in rows])
    return pd.DataFrame(columns, columns=header)


# subcircuits

def _elements(row):
    values = {}
    for name in MODEL_ELEMENTS:
        try:
            value = float(row[name])
        except (KeyError, TypeError, ValueError):
            raise ModelError(f"element {name} is missing or not a number at {_point(row)}") from None
        if not math.isfinite(value):
            raise ModelError(f"element {name} is {value} at {_point(row)}")
        if name in RESISTORS and value == 0:
            raise ModelError(f"resistance {name} is zero at {_point(row)}")
        if name in BRANCH and value <= 0:
            raise ModelError(f"substrate branch element {name} is {value:g}, not positive, at {_point(row)}")
        values[name] = value
    return values


def subckt_text(name, row):
    """The Fig. 1 circuit as a subcircuit with ports (c b e)."""
    values = _elements(row)
    number = {key: _number(value) for key, value in values.items()}
    tau_d = values["tau_d"]

    lines = [
        f"* npn13G2 hybrid-pi at {_point(row)}",
        f".subckt {name} c b e",
        f"Rb b b1 {number['rb']}",
        f"Rbb b1 bi {number['rbb']}",
        f"Cbc b1 ci {number['cbc']}",
        f"Cc bi ci {number['cc']}",
        f"Rbe bi ei {number['rbe']}",
        f"Cbe bi ei {number['cbe']}",
        f"Rc c ci {number['rc']}",
        f"RE e ei {number['re']}",
        f"Ggo ci ei ci ei {number['go']}",
        "* avalanche: 1/Rbc as a conductance, and gav from ci into bi controlled by v(bi,ei)",
        f"Gbc bi ci bi ci {number['gbc']}",
        f"Ggav ci bi bi ei {number['gav']}",
        f"Cce ci ei {number['cce']}",
        "* substrate branch, from the collector inside Rc to the outer emitter",
        f"Csj ci s1 {number['sub_cj']}",
        f"Rss s1 s2 {number['sub_rs']}",
        f"Rsp s2 e {number['sub_rp']}",
        f"Csp s2 e {number['sub_cp']}",
    ]
    # an overlap that the cold bench could not resolve is zero and is left out
    lines += [f"{label} b {node} {number[name]}" for label, name, node in (("Cbep", "cbep", "e"), ("Cbcp", "cbcp", "c"))
              if values[name] != 0]

    # transconductance
    if tau_d > 0:
        lines += [
            "* gm reads v(bi,ei) at the far end of a matched delay line",
            "Ecopy near 0 bi ei 1",
            f"Tdelay near 0 far 0 Z0={_number(LINE_IMPEDANCE)} TD={number['tau_d']}",
            f"Rmatch far 0 {_number(LINE_IMPEDANCE)}",
            f"Ggm ci ei far 0 {number['gmo']}",
        ]
    elif tau_d < 0:
        lines += [
            "* tau_d < 0 cannot be a delay line: gm = gmo*(1 - j*omega*tau_d) to first order,",
            "* the second term as gmo times the current of a capacitor of |tau_d| across v(bi,ei)",
            f"Ggm ci ei bi ei {number['gmo']}",
            "Ecopy copy 0 bi ei 1",
            "Vslope copy slope 0",
            f"Cslope slope 0 {_number(-tau_d)}",
            f"Fslope ci ei Vslope {number['gmo']}",
        ]
    else:
        lines.append(f"Ggm ci ei bi ei {number['gmo']}")

    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def subckt_name(prefix, vce, ic_target):
    name = f"{prefix}_v{round(vce * 1000)}mv_i{ic_target:.4g}a"
    return name.replace(".", "p").replace("-", "m")


def complete(row):
    return bool(row["reachable"]) and all(math.isfinite(float(row[name])) for name in MODEL_ELEMENTS)


def percent(value):
    """Four digits, and no exponent for errors of 10000% and more."""
    return f"{value:.4g}%" if abs(value) < 1e4 else f"{value:.0f}%"


def errors_text(errors_pct):
    return ", ".join(f"{name.upper()} {percent(value)}" for name, value in errors_pct.items())


def miss_text(record):
    """A subcircuit left out for its own bias point: its name, the point and the errors in %."""
    where = f"{record['name']} at {_point(dict(vce=record['vce'], ic_target=record['ic_target']))}"
    if record["errors_pct"] is None:
        return f"{where}: not played, {record['reason']}"
    return f"{where}: {errors_text(record['errors_pct'])}"


def write_library(table, path, prefix, misses=(), bound_pct=5):
    """One subcircuit per complete row, less the rows of misses, which the header names with their
    errors at their own bias point."""
    _check_columns(table.columns, path)
    leave = {(record["vce"], record["ic_target"]) for record in misses}
    blocks = []
    left_out = []
    for row in table.to_dict("records"):
        if not complete(row):
            left_out.append(_point(row))
            continue
        if (row["vce"], row["ic_target"]) in leave:
            continue
        blocks.append(subckt_text(subckt_name(prefix, row["vce"], row["ic_target"]), row))

    header = [f"* {prefix}: npn13G2 hybrid-pi subcircuits (c b e), one per bias point",
              "* left out (unreachable or incomplete): " + (", ".join(left_out) or "none"),
              f"* left out, missing the self-heated device by more than {bound_pct:g}% in a class at its own bias "
              f"point (the playback's errors over its held-out frequencies):" + ("" if misses else " none")]
    header += [f"*   {miss_text(record)}" for record in misses]
    text = "\n".join(header) + "\n\n" + "\n".join(blocks)
    write_atomic(path, text)


# grid

class ElementGrid:
    """The element table as a rectangular grid in (vce, ic_target), built once and queried per point.

    Rows are held by (vce, ic_target) as plain dicts, so a query reads no pandas object.
    """

    def __init__(self, table):
        _check_columns(table.columns, "element table")
        self.vce = np.array(sorted(set(table["vce"].astype(float))))
        self.ic = np.array(sorted(set(table["ic_target"].astype(float))))
        if not (np.all(np.isfinite(self.vce)) and np.all(np.isfinite(self.ic))):
            raise ModelError("the grid has a non-finite vce or ic_target")
        if self.ic[0] <= 0:
            raise ModelError(f"ic_target {self.ic[0]:g} A is not positive; the grid is in ln(Ic)")
        if len(self.vce) < 2 or len(self.ic) < 2:
            raise ModelError("the grid needs at least two vce and two ic_target values")

        self.rows = {}
        for row in table.to_dict("records"):
            key = (float(row["vce"]), float(row["ic_target"]))
            if key in self.rows:
                raise ModelError(f"grid point (vce={key[0]:g}, ic_target={key[1]:g}) appears twice")
            self.rows[key] = row
        for vce in self.vce:
            for ic in self.ic:
                if (vce, ic) not in self.rows:
                    raise ModelError(f"grid point (vce={vce:g}, ic_target={ic:g}) is missing")
        self._problems = {}

    def problem(self, corner):
        if corner not in self._problems:
            self._problems[corner] = self._find_problem(corner)
        return self._problems[corner]

    def _find_problem(self, corner):
        row = self.rows[corner]
        where = f"corner (vce={corner[0]:g}, ic_target={corner[1]:g})"
        if not bool(row["reachable"]):
            return f"{where} is unreachable"
        empty = [name for name in MODEL_ELEMENTS if not math.isfinite(float(row[name]))]
        if empty:
            return f"{where} has no value for {', '.join(empty)}"
        return None

    def corners(self, i, j):
        return tuple((self.vce[a], self.ic[b]) for a in (i, i + 1) for b in (j, j + 1))

    @staticmethod
    def _intervals(axis, value, label):
        if not math.isfinite(value) or value < axis[0] or value > axis[-1]:
            raise ModelError(f"{label} = {value:g} is outside the grid [{axis[0]:g}, {axis[-1]:g}]")
        index = min(int(np.searchsorted(axis, value, side="right")) - 1, len(axis) - 2)
        # On an inner grid line the point belongs to the cells on both sides.
        if value == axis[index] and index > 0:
            return [index - 1, index]
        return [index]

    def locate(self, vce, ic):
        """Cell of a query: the first usable of the cells holding it, else the first."""
        candidates = [(i, j) for i in self._intervals(self.vce, vce, "vce")
                      for j in self._intervals(self.ic, ic, "ic")]
        for i, j in candidates:
            if all(self.problem(corner) is None for corner in self.corners(i, j)):
                return i, j
        return candidates[0]

    def cell_of(self, vce, ic):
        """Corners (vce, ic_target) of the cell holding a query, ordered by vce then ic_target."""
        return self.corners(*self.locate(float(vce), float(ic)))

    def cells(self):
        result = []
        for i in range(len(self.vce) - 1):
            for j in range(len(self.ic) - 1):
                corners = self.corners(i, j)
                result.append(Cell(corners, all(self.problem(corner) is None for corner in corners)))
        return result

    def interpolate(self, vce, ic):
        """Elements at (vce, ic) inside the grid, bilinear in (ln Ic, Vce)."""
        vce, ic = float(vce), float(ic)
        i, j = self.locate(vce, ic)
        corners = self.corners(i, j)
        for corner in corners:
            problem = self.problem(corner)
            if problem:
                raise ModelError(f"cannot interpolate at (vce={vce:g}, ic={ic:g}): {problem}")

        u = (vce - self.vce[i]) / (self.vce[i + 1] - self.vce[i])
        t = math.log(ic / self.ic[j]) / math.log(self.ic[j + 1] / self.ic[j])
        rows = [self.rows[corner] for corner in corners]

        result = {}
        for name in MODEL_ELEMENTS:
            values = [float(row[name]) for row in rows]
            if name in LOG_ELEMENTS:
                result[name] = _positive_bilinear(values, t, u)
            elif name == "rbe":
                if 0 in values:
                    raise ModelError(f"rbe is zero at a corner of the cell of (vce={vce:g}, ic={ic:g})")
                conductance = _positive_bilinear([1 / value for value in values], t, u)
                result[name] = 1 / conductance if conductance != 0 else math.inf
            elif name in CONSTANTS and len(set(values)) == 1:
                result[name] = values[0]
            else:
                result[name] = _bilinear(values, t, u)
        return result


def _bilinear(values, t, u):
    """values ordered (v0 i0, v0 i1, v1 i0, v1 i1); t along ln(Ic), u along Vce."""
    low, high = (1 - t) * values[0] + t * values[1], (1 - t) * values[2] + t * values[3]
    return (1 - u) * low + u * high


def _positive_bilinear(values, t, u):
    if all(value > 0 for value in values):
        return math.exp(_bilinear([math.log(value) for value in values], t, u))
    return _bilinear(values, t, u)


# single queries on a table

def cell_of(table, vce, ic):
    """Corners (vce, ic_target) of the cell holding a query, ordered by vce then ic_target."""
    return ElementGrid(table).cell_of(vce, ic)


def cells(table):
    yield from ElementGrid(table).cells()


def interpolate(table, vce, ic):
    """Elements at (vce, ic) inside the grid, bilinear in (ln Ic, Vce)."""
    vce, ic = float(vce), float(ic)
    return ElementGrid(table).interpolate(vce, ic)
