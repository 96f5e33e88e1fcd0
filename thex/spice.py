"""Running ngspice on a deck in its own folder and reading what it wrote."""

import io
import re
import shutil
import subprocess
import warnings
from pathlib import Path

import numpy as np

from . import kit

ERROR_PATTERNS = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\berror:", re.IGNORECASE),
    re.compile(r"fatal", re.IGNORECASE),
    re.compile(r"warning from checkvalid", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"iteration limit reached", re.IGNORECASE),
    re.compile(r"no convergence", re.IGNORECASE),
    re.compile(r"\b(aborted|interrupted)\b", re.IGNORECASE),
]


# any of the patterns anywhere in a log; only a log that holds one is read line by line
ANY_ERROR = re.compile("|".join(f"(?:{pattern.pattern})" for pattern in ERROR_PATTERNS),
                       re.IGNORECASE | re.MULTILINE)
# Every pattern holds one of these words. A case-blind regular expression over a playback deck's log
# of a megabyte took 20 ms; a look for the words in the lowered text comes first.
KEYWORDS = ("error", "fatal", "checkvalid", "no such vector", "timestep too small", "singular matrix",
            "iteration limit reached", "no convergence", "aborted", "interrupted")
STDERR_MARK = "\n---- stderr\n"


class SpiceError(RuntimeError):
    pass


def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise SpiceError("ngspice is not on the path")
    return path


def problem_lines(text):
    lowered = text.lower()
    if not any(word in lowered for word in KEYWORDS) or not ANY_ERROR.search(text):
        return []
    return [line.strip() for line in text.splitlines() if any(pattern.search(line) for pattern in ERROR_PATTERNS)]


def version():
    """The version line of `ngspice -v`, such as 'ngspice-45 : Circuit level simulation program'."""
    result = subprocess.run([ngspice(), "-v"], capture_output=True, text=True, errors="replace")
    lines = [line.strip(" *") for line in result.stdout.splitlines() if re.search(r"\bngspice-\S+", line)]
    if result.returncode != 0 or not lines:
        raise SpiceError(f"'ngspice -v' printed no version line (exit code {result.returncode})")
    return lines[0]


def run(folder, deck, log_name=None, kit_name=kit.KIT):
    """Run ngspice in batch mode on folder/deck; any error line fails the run."""
    folder = Path(folder)
    log_path = folder / (log_name or Path(deck).stem + ".out")
    # stdout and stderr are kept apart: ngspice buffers one and not the other, and a warning
    # could otherwise land inside one of the bench's own lines
    result = subprocess.run([ngspice(), "-b", deck], cwd=folder, env=kit.spice_env(kit_name),
                            capture_output=True, text=True, errors="replace")
    log_path.write_text(result.stdout + STDERR_MARK + result.stderr)
    problems = problem_lines(result.stdout + "\n" + result.stderr)
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or f"exit code {result.returncode}"
        raise SpiceError(f"ngspice failed on {folder / deck}: {detail} (log {log_path})")
    return result.stdout


class Text(io.StringIO):
    """Output held in memory, such as a member of the playback store, named as its file would be."""

    def __init__(self, text, name):
        super().__init__(text)
        self.name = name


def read_table(source, columns=None):
    """Read a wrdata table (one scale column, named header) from a path or an open text file such
    as Text; returns (names, rows). A file is named in messages by its name attribute.

    numpy reads a clean table at once; any table it refuses or that holds a non-finite value is read
    again line by line, which names the line at fault.
    """
    if hasattr(source, "read"):
        return _read_open_table(source, getattr(source, "name", "text"), columns)
    path = Path(source)
    if not path.is_file():
        raise SpiceError(f"missing simulator output {path}")
    with path.open() as handle:
        return _read_open_table(handle, path, columns)


def _read_open_table(handle, label, columns):
    # numpy is handed the open file, because a path costs it a search through its data sources
    names = handle.readline().split()
    try:
        with warnings.catch_warnings():
            # an empty body is read again below, where it fails by name
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(handle, ndmin=2)
    except ValueError:
        data = None
    if data is not None and data.size and data.shape[1] == len(names) and np.all(np.isfinite(data)):
        if columns is not None and len(names) != columns:
            raise SpiceError(f"{label}: {len(names)} columns where {columns} were expected")
        return names, data
    handle.seek(0)
    return _read_table_by_line(handle.read(), label, columns)


def _read_table_by_line(text, label, columns=None):
    numbered = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if len(numbered) < 2:
        raise SpiceError(f"{label}: no data rows")
    names = numbered[0][1].split()
    rows = []
    for number, line in numbered[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise SpiceError(f"{label}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise SpiceError(f"{label}:{number}: unparsed line: {line.strip()}") from error
        if not all(np.isfinite(row)):
            raise SpiceError(f"{label}:{number}: non-finite value: {line.strip()}")
        rows.append(row)
    data = np.array(rows)
    if columns is not None and len(names) != columns:
        raise SpiceError(f"{label}: {len(names)} columns where {columns} were expected")
    return names, data


def read_complex(source, vectors):
    """Read an AC wrdata table of complex vectors, from what read_table reads; returns (frequency,
    [vector arrays])."""
    names, data = read_table(source, columns=1 + 2 * vectors)
    return data[:, 0], [data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i] for i in range(vectors)]
