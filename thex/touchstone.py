"""Two-port S parameters in Touchstone version 1 files."""

import cmath
import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import model

DIGITS = 9
RECORD = 9
# Touchstone v1 lists a two-port as N11 N21 N12 N22, not in matrix order
ORDER = ((0, 0), (1, 0), (0, 1), (1, 1))
UNITS = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}
PARAMETERS = ("S", "Y", "Z", "H", "G")
FORMATS = ("MA", "DB", "RI")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class TouchstoneError(ValueError):
    pass


class Sweep(NamedTuple):
    frequency: np.ndarray
    s: np.ndarray
    z0: float
    comments: list


def _number(value):
    return f"{value:.{DIGITS}e}"


# writing

def write(path, frequency, s, z0=50.0, comments=()):
    """S of a two-port over frequency in Hz, written in GHz as magnitude and angle."""
    model.write_atomic(path, text(frequency, s, z0, comments))


def text(frequency, s, z0=50.0, comments=()):
    """The Touchstone file of S over frequency in Hz, as write writes it."""
    frequency, s = _checked(frequency, s)
    z0 = _checked_z0(z0)
    comments = _checked_comments(comments)

    lines = [f"! {text}" for text in comments]
    lines.append(f"# GHz S MA R {z0:g}")
    columns = [frequency / 1e9]
    for i, j in ORDER:
        # adding zero turns -0.0 into 0.0, so a real S prints without a minus sign
        angle = np.degrees(np.angle(s[:, i, j])) + 0.0
        for row in np.flatnonzero(angle < -179):
            if float(_number(angle[row])) <= -180:
                angle[row] = 180.0
        columns += [np.abs(s[:, i, j]), angle]
    table = np.column_stack(columns)
    record = " ".join([f"%.{DIGITS}e"] * RECORD)
    lines.append("\n".join([record] * len(table)) % tuple(table.ravel().tolist()))
    return "\n".join(lines) + "\n"


def _checked(frequency, s):
    frequency = np.asarray(frequency)
    s = np.asarray(s)
    if np.iscomplexobj(frequency):
        raise TouchstoneError("frequency must be real")
    try:
        frequency = frequency.astype(float)
        s = s.astype(complex)
    except (TypeError, ValueError) as error:
        raise TouchstoneError(f"frequency and s must be numbers: {error}") from None

    if frequency.ndim != 1 or frequency.size == 0:
        raise TouchstoneError(f"frequency has shape {frequency.shape}; expected a non-empty 1-D array")
    if s.shape != (frequency.size, 2, 2):
        raise TouchstoneError(f"s has shape {s.shape}; expected {(frequency.size, 2, 2)} for "
                              f"{frequency.size} frequencies")
    if not np.all(np.isfinite(frequency)):
        raise TouchstoneError("frequency has non-finite entries")
    if frequency[0] <= 0:
        raise TouchstoneError(f"frequencies must be positive, the first is {frequency[0]:g} Hz")
    steps = np.flatnonzero(np.diff(frequency) <= 0)
    if steps.size:
        k = steps[0] + 1
        raise TouchstoneError(f"frequencies must be strictly increasing, entry {k} is "
                              f"{frequency[k]:g} Hz after {frequency[k - 1]:g} Hz")
    bad = np.flatnonzero(~np.all(np.isfinite(s), axis=(1, 2)))
    if bad.size:
        raise TouchstoneError(f"s has non-finite entries at {frequency[bad[0]]:g} Hz")
    return frequency, s


def _checked_z0(z0):
    try:
        z0 = float(z0)
    except (TypeError, ValueError):
        raise TouchstoneError(f"z0 is {z0!r}; expected a real number of ohms") from None
    if not (math.isfinite(z0) and z0 > 0):
        raise TouchstoneError(f"z0 is {z0:g}; expected a positive number of ohms")
    # The option line keeps only six digits of z0, so refuse one that would come back changed.
    if float(f"{z0:g}") != z0:
        raise TouchstoneError(f"z0 {z0!r} would be written as {z0:g}")
    return z0


def _checked_comments(comments):
    if isinstance(comments, str):
        raise TouchstoneError("comments must be a sequence of lines, not one string")
    comments = list(comments)
    for text in comments:
        if not isinstance(text, str):
            raise TouchstoneError(f"comment {text!r} is not a string")
        if "\n" in text or "\r" in text:
            raise TouchstoneError(f"comment {text!r} holds a line break")
    return comments


# reading

def read(path):
    """Frequency in Hz, S, z0 and the comment lines of a two-port Touchstone v1 file."""
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            lines = list(stream)
    except FileNotFoundError:
        raise TouchstoneError(f"{path}: no such file") from None
    except OSError as error:
        raise TouchstoneError(f"{path}: cannot read: {error.strerror}") from None
    if not any(line.strip() for line in lines):
        raise TouchstoneError(f"{path}: empty file")

    comments = []
    option = None
    unit, z0, form = UNITS["GHZ"], 50.0, "MA"
    records = []
    starts = []
    pending = []
    for number, line in enumerate(lines, start=1):
        where = f"{path}:{number}"
        body = line.partition("!")[0].strip()

        # comments and blank lines
        if not body:
            text = line.strip()
            if text.startswith("!"):
                comments.append(text[2:] if text.startswith("! ") else text[1:])
            continue

        # option line
        if body.startswith("#"):
            if option is not None:
                raise TouchstoneError(f"{where}: second option line, the first is line {option}")
            option = number
            unit, z0, form = _options(body[1:].split(), where)
            continue

        # data
        if body.startswith("["):
            raise TouchstoneError(f"{where}: keyword {body.split()[0]} belongs to Touchstone 2, "
                                  f"only version 1 is read")
        if option is None:
            raise TouchstoneError(f"{where}: data before any option line")
        values = [_value(token, where) for token in body.split()]
        if not pending:
            starts.append(number)
        held = len(pending)
        pending += values
        if len(pending) > RECORD:
            if held == 0:
                raise TouchstoneError(f"{where}: {len(values)} numbers on one line, "
                                      f"a two-port record has {RECORD}")
            raise TouchstoneError(f"{path}:{starts[-1]}: record has {held} numbers and line {number} "
                                  f"adds {len(values)}, more than the {RECORD} of a two-port record")
        if len(pending) == RECORD:
            _check_frequency(pending, records, unit, starts, path)
            records.append(pending)
            pending = []

    # end of file
    if pending:
        raise TouchstoneError(f"{path}:{starts[-1]}: record has {len(pending)} numbers at the end "
                              f"of the file, a two-port record has {RECORD}")
    if option is None:
        raise TouchstoneError(f"{path}: no option line")
    if not records:
        raise TouchstoneError(f"{path}:{option}: no data after the option line")

    return Sweep(*_convert(np.array(records), unit, form, starts, path), z0, comments)


def _options(tokens, where):
    """Frequency multiplier, reference impedance and format from the tokens after '#'."""
    found = {}
    words = iter(tokens)
    for token in words:
        word = token.upper()
        if word in UNITS:
            kind, value = "frequency unit", UNITS[word]
        elif word in PARAMETERS:
            kind, value = "parameter", word
        elif word in FORMATS:
            kind, value = "format", word
        elif word == "R":
            text = next(words, None)
            if text is None:
                raise TouchstoneError(f"{where}: R without a reference impedance")
            kind, value = "reference impedance", _value(text, where)
            if value <= 0:
                raise TouchstoneError(f"{where}: reference impedance {text} is not positive")
        else:
            raise TouchstoneError(f"{where}: cannot read option {token!r}")
        if kind in found:
            raise TouchstoneError(f"{where}: second {kind} {token!r} on the option line")
        found[kind] = value

    parameter = found.get("parameter", "S")
    if parameter != "S":
        raise TouchstoneError(f"{where}: parameter {parameter} is not read, only S")
    return (found.get("frequency unit", UNITS["GHZ"]), found.get("reference impedance", 50.0),
            found.get("format", "MA"))


def _value(token, where):
    # float() alone would also take forms such as 1_000 or infinity
    if not NUMBER.fullmatch(token):
        if token.lower().lstrip("+-") in ("nan", "inf", "infinity"):
            raise TouchstoneError(f"{where}: non-finite number {token!r}")
        raise TouchstoneError(f"{where}: cannot read {token!r} as a number")
    value = float(token)
    if not math.isfinite(value):
        raise TouchstoneError(f"{where}: {token} does not fit a float")
    return value


def _check_frequency(record, records, unit, starts, path):
    where = f"{path}:{starts[-1]}"
    if record[0] < 0:
        raise TouchstoneError(f"{where}: negative frequency {record[0] * unit:g} Hz")
    if records and record[0] <= records[-1][0]:
        raise TouchstoneError(f"{where}: frequency {record[0] * unit:g} Hz does not rise above "
                              f"{records[-1][0] * unit:g} Hz on line {starts[-2]}")


def _convert(records, unit, form, starts, path):
    frequency = records[:, 0] * unit
    first = records[:, 1::2]
    second = records[:, 2::2]
    with np.errstate(over="ignore", invalid="ignore"):
        if form == "RI":
            values = first + 1j * second
        else:
            magnitude = 10 ** (first / 20) if form == "DB" else first
            values = magnitude * np.exp(1j * np.deg2rad(second))

    bad = np.flatnonzero(~(np.isfinite(frequency) & np.all(np.isfinite(values), axis=1)))
    if bad.size:
        raise TouchstoneError(f"{path}:{starts[bad[0]]}: record does not fit a float once scaled")
    s = np.empty((len(records), 2, 2), dtype=complex)
    for k, (i, j) in enumerate(ORDER):
        s[:, i, j] = values[:, k]
    return frequency, s
