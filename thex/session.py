"""One ngspice session per (device, corner, temperature): bias search, AC and Gummel runs."""

import contextlib
import json
import math
import os
import re
import shutil
import subprocess
import tarfile
import tempfile
from dataclasses import dataclass, field
from pathlib import Path, PurePosixPath

import numpy as np

from . import kit, spice, thermal, twoport

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"

DEVICES = {"npn13g2_1": {"wrapper": "npn13g2_1.sp", "frozen": "npn13g2_1_5t", "instance": "q.xdut.x1.qnpn13g2",
                         "thermal": "xdut.x1.t"}}

SETTINGS = {
    "vbe_start": 0.75,
    "max_steps": 12,
    "rel_tol": 1e-3,
    "max_step": 0.1,
    "vbe_limit": 1.3,
    "points_per_decade": 40,
    "frozen_start": "1k",
    "frozen_stop": "200g",
    "sh_start": "1g",
    "sh_stop": "60g",
    # Vbe step either side of the point for the DC gm of both devices
    "gm_step": 1e-3,
    "gummel_span": 0.03,
    "gummel_step": 0.001,
    # The frozen device must carry the bias search's Ic to 1e-9; with ngspice's default tolerances
    # ordinary points missed by up to 4.4e-8.
    "reltol": 1e-9,
    "vntol": 1e-12,
    "abstol": 1e-15,
}

# frozen Ic match
FROZEN_MATCH = 1e-9


@dataclass
class BiasPoint:
    index: int
    vce: float
    ic_target: float
    reachable: bool
    steps: int
    vbe: float
    ic: float
    ib: float
    ie: float
    isub: float
    rise: float
    power: float = math.nan
    frozen_op: dict = field(default_factory=dict)
    frozen_frequency: np.ndarray = None
    frozen_y: np.ndarray = None
    frozen_y3: np.ndarray = None
    reference_y: np.ndarray = None
    thermal: dict = field(default_factory=dict)
    sh_frequency: np.ndarray = None
    sh_y: np.ndarray = None
    dc_gm: dict = field(default_factory=dict)
    gummel: dict = field(default_factory=dict)
    reason: str = None


def number_list(values):
    return " ".join(f"{value:.6g}" for value in values)


def render(template, **fields):
    """A deck from its template; {bias_search} takes the search that both bias decks share."""
    text = (BENCHES / template).read_text()
    if "{bias_search}" in text:
        fields = dict(fields, bias_search=(BENCHES / "bias_search.inc").read_text().format(**fields).rstrip("\n"))
    return text.format(**fields)


def fields_for(device, section, temp_c):
    if device not in DEVICES:
        raise kit.KitError(f"unknown device {device!r}")
    kit.check_section(section)
    info = DEVICES[device]
    return {"device": device, "section": section, "temp": f"{temp_c:g}", "wrapper": info["wrapper"],
            "frozen": info["frozen"]}


def fresh_folder(final):
    """A temporary folder beside final; finish() moves it into place only after success."""
    final = Path(final)
    final.parent.mkdir(parents=True, exist_ok=True)
    work = final.parent / f".{final.name}.tmp{os.getpid()}"
    if work.exists():
        shutil.rmtree(work)
    kit.prepare_run_folder(work)
    return work


def finish(work, final):
    final = Path(final)
    if final.exists():
        shutil.rmtree(final)
    os.replace(work, final)
    return final


# the lines of a failed run that are convergence trouble, which a rerun from a nearer start can cure;
# any other error (a deck error, a missing vector) fails the run as it is
CONVERGENCE = re.compile(r"singular matrix|gmin stepping failed|no convergence|iteration limit|timestep too small",
                         re.IGNORECASE)


def convergence_only(error):
    """Whether every problem line that ngspice printed is convergence trouble."""
    text = str(error)
    if ": " not in text or " (log " not in text:
        return False
    lines = text.split(": ", 1)[1].rsplit(" (log ", 1)[0].split("; ")
    return all(CONVERGENCE.search(line) for line in lines)


def start_vbe(temp_c):
    """The bias search's first Vbe: 0.75 V at 27 C, less 2 mV per kelvin.

    A start that is 0.2 V too high at 125 C drives the self-heated device into thermal runaway, and
    ngspice then steps gmin with singular-matrix warnings.
    """
    return round(SETTINGS["vbe_start"] - 0.002 * (temp_c - 27.0), 4)


def run_session(device, section, temp_c, vces, ics, folder, settings=None, card_files=()):
    """Run the extraction session; returns the parsed bias points.

    When ngspice warns, the grid is run again a Vce row per session, and a row that warns again a
    point per session, each started from the nearest point that converged. A point that still warns
    is unreachable, with ngspice's words as its reason; no warning is let through.
    card_files are model files copied beside the deck, where ngspice finds them before the kit's.
    """
    values = dict(SETTINGS, vbe_start=start_vbe(temp_c))
    values.update(settings or {})
    job = (device, section, temp_c, values, list(card_files))
    work = fresh_folder(folder)
    try:
        try:
            points = _run_part(job, work, vces, ics, values["vbe_start"])
            parts = [{"folder": ".", "vces": list(vces), "ics": list(ics)}]
        except spice.SpiceError as error:
            if not convergence_only(error):
                raise
            points, parts = _run_by_rows(job, work, vces, ics)
        (work / "parts.json").write_text(json.dumps(parts, indent=1) + "\n")
    except BaseException:
        shutil.rmtree(work, ignore_errors=True)
        raise
    finish(work, folder)
    for point in points:
        point.index = vces.index(point.vce) * len(ics) + list(ics).index(point.ic_target)
    return sorted(points, key=lambda point: point.index)


def _run_part(job, folder, vces, ics, vbe_start):
    """One session deck over (vces, ics) in folder."""
    device, section, temp_c, values, card_files = job
    info = DEVICES[device]
    folder = Path(folder)
    kit.prepare_run_folder(folder, extra_files=[CELLS / info["wrapper"]] + card_files)
    fields = fields_for(device, section, temp_c)
    fields.update(values)
    fields.update({
        "vbe_start": f"{vbe_start:.6g}",
        "vces": number_list(vces),
        "ics": number_list(ics),
        "gm_param": f"{info['instance']}[gm]",
        "instance": info["instance"],
        "thermal_node": info["thermal"],
    })
    (folder / "session.sp").write_text(render("session.sp", **fields))
    (folder / "frozen.cir").write_text(render("frozen.cir", **fields))
    log = spice.run(folder, "session.sp")
    points = parse_session(folder, log, list(vces), list(ics))
    pack(folder)
    return points


# A session leaves about seven files per bias point. Once read, they go into one archive, because
# sign-off copies the whole build folder for every planted fault, and thousands of small files
# cost far more to copy than their bytes.
OUTPUTS = re.compile(r"(op|frozen_op|frozen_b|frozen_c|frozen_t|sh_b|sh_c|gm|gummel)_\d+")
ARCHIVE = "outputs.tar"


def pack(folder):
    """Move a session folder's output files into its archive."""
    folder = Path(folder)
    names = sorted(path.name for path in folder.iterdir() if OUTPUTS.fullmatch(path.name))
    result = subprocess.run(["tar", "-cf", ARCHIVE, "--remove-files", "-T", "-"], cwd=folder,
                            input="\n".join(names) + "\n", capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SpiceError(f"cannot archive the outputs of {folder}: {result.stderr.strip()}")


@contextlib.contextmanager
def unpacked(folder):
    """The folder's outputs, taken out of its archive into a temporary folder where it has one."""
    folder = Path(folder)
    archive = folder / ARCHIVE
    if not archive.is_file():
        yield folder
        return
    with tempfile.TemporaryDirectory(prefix="thex_session_") as scratch:
        try:
            with tarfile.open(archive) as outputs:
                members = checked_members(outputs, archive)
                outputs.extractall(scratch, members=members, **DATA_FILTER)
        except (tarfile.TarError, OSError) as error:
            raise spice.SpiceError(f"cannot read the archive {archive}: {error}") from None
        yield Path(scratch)


# Python 3.11.2 has no extraction filter, so the members are checked here on every version
DATA_FILTER = {"filter": "data"} if hasattr(tarfile, "data_filter") else {}


def checked_members(outputs, archive):
    """The archive's members, each a regular file or folder under a relative name without '..'."""
    members = outputs.getmembers()
    for member in members:
        name = member.name
        if not (member.isfile() or member.isdir()):
            raise spice.SpiceError(f"the archive {archive} holds {name!r}, which is not a regular file or folder")
        if name.startswith("/") or ".." in PurePosixPath(name).parts:
            raise spice.SpiceError(f"the archive {archive} holds {name!r}, which lies outside its folder")
    return members


def _run_by_rows(job, work, vces, ics):
    """The grid a row at a time, and a warned row a point at a time."""
    points, parts = [], []
    start = job[3]["vbe_start"]
    for row, vce in enumerate(vces):
        folder = work / f"row_{row}"
        try:
            found = _run_part(job, folder, [vce], ics, start)
            parts.append({"folder": folder.name, "vces": [vce], "ics": list(ics)})
        except spice.SpiceError as error:
            if not convergence_only(error):
                raise
            shutil.rmtree(folder, ignore_errors=True)
            found, row_parts = _run_by_points(job, folder, vce, ics, start)
            parts += row_parts
        points += found
        reached = [point for point in found if point.reachable]
        if reached:
            start = min(reached, key=lambda point: point.ic_target).vbe
    return points, parts


def _run_by_points(job, folder, vce, ics, start):
    """Each point of a row alone, started from the Vbe of its nearest converged neighbour."""
    points, parts = [], []
    for number, ic in enumerate(ics):
        reached = [point for point in points if point.reachable]
        begin = reached[-1].vbe if reached else start
        here = folder / f"point_{number}"
        try:
            points += _run_part(job, here, [vce], [ic], begin)
            parts.append({"folder": f"{folder.name}/{here.name}", "vces": [vce], "ics": [ic]})
        except spice.SpiceError as error:
            if not convergence_only(error):
                raise
            shutil.rmtree(here, ignore_errors=True)
            reason = f"ngspice warned even when run alone from Vbe = {begin:.4f} V: {str(error).split(': ', 1)[-1]}"
            points.append(BiasPoint(0, vce, ic, False, 0, begin, math.nan, math.nan, math.nan, math.nan, math.nan,
                                    reason=reason[:400]))
            parts.append({"folder": None, "vces": [vce], "ics": [ic], "reason": reason[:400]})
    return points, parts


def read_session(folder, vces, ics):
    """The bias points of a finished session folder, read again, in the session's order."""
    folder = Path(folder)
    manifest = folder / "parts.json"
    if not manifest.is_file():
        raise spice.SpiceError(f"no parts.json in {folder}; run the session again")
    points = []
    for part in json.loads(manifest.read_text()):
        if part["folder"] is None:
            points.append(BiasPoint(0, part["vces"][0], part["ics"][0], False, 0, math.nan, math.nan, math.nan,
                                    math.nan, math.nan, math.nan, reason=part["reason"]))
            continue
        here = folder / part["folder"]
        log = here / "session.out"
        if not log.is_file():
            raise spice.SpiceError(f"missing session log {log}")
        with unpacked(here) as outputs:
            points += parse_session(outputs, log.read_text(), part["vces"], part["ics"])
    for point in points:
        point.index = list(vces).index(point.vce) * len(ics) + list(ics).index(point.ic_target)
    return sorted(points, key=lambda point: point.index)


def parse_session(folder, log, vces, ics):
    folder = Path(folder)
    status = {int(index): (ok == "1", int(steps))
              for index, ok, steps in re.findall(r"THEX point (\d+) ok (\d) steps (\d+)", log)}
    expected = len(vces) * len(ics)
    done = re.search(r"THEX session done (\d+)", log)
    if not done or int(done.group(1)) != expected or len(status) != expected:
        raise spice.SpiceError(f"session in {folder} ended early: {len(status)} of {expected} bias points reported")
    points = []
    for index in range(expected):
        _, op = spice.read_table(folder / f"op_{index}", columns=10)
        vce, target, vbe, ic, ib, ie, isub, rise, power = op[0, 1:]
        reachable, steps = status[index]
        point = BiasPoint(index, vces[index // len(ics)], ics[index % len(ics)], reachable, steps,
                          vbe, ic, ib, ie, isub, rise, power)
        if abs(vce - point.vce) > 1e-9 or abs(target / point.ic_target - 1) > 1e-6:
            raise spice.SpiceError(f"{folder}/op_{index}: bias ({vce}, {target}) where ({point.vce}, {point.ic_target}) was expected")
        if reachable:
            read_frozen(folder, index, point)
        points.append(point)
    return points


FROZEN_OP = ("ic_frozen", "ib_frozen", "ie_frozen", "isub_frozen", "it_frozen", "gm_frozen")
FROZEN_CURRENTS = ("i(vb)", "i(vc)", "i(vt)")


def read_frozen(folder, index, point, source=None):
    """The frozen device's operating point, Y and DC gm at a reached point, and the self-heated
    reference closed from them. A point whose frozen Ic misses the bias search's, or whose thermal
    loop runs away, is marked unreached with the reason; an output that is missing or garbled fails
    the run."""
    source = source or (lambda name: Path(folder) / name)
    names, frozen = spice.read_table(source(f"frozen_op_{index}"), columns=7)
    check_names(names[1:], FROZEN_OP, f"{folder}/frozen_op_{index}")
    point.frozen_op = dict(zip(("ic", "ib", "ie", "isub", "it", "gm"), frozen[0, 1:]))
    point.frozen_frequency, point.frozen_y3 = read_three_port(folder, "frozen", index, source)
    point.frozen_y = point.frozen_y3[:, :2, :2]
    point.sh_frequency, point.sh_y = read_two_port(folder, "sh", index, source)
    _, gm = spice.read_table(source(f"gm_{index}"), columns=6)
    up, down, frozen_up, frozen_down, step = gm[0, 1:]
    point.dc_gm = {"self_heated": (up - down) / (2 * step), "frozen": (frozen_up - frozen_down) / (2 * step)}
    _, gummel = spice.read_table(source(f"gummel_{index}"), columns=4)
    point.gummel = {"vb": gummel[:, 0], "ib": -gummel[:, 1], "ic": -gummel[:, 2], "ie": gummel[:, 3]}

    problem = frozen_mismatch(point.ic, point.frozen_op["ic"])
    if problem is None:
        try:
            closure = thermal.reference(point.frozen_y3, point.frozen_frequency, point.rise, point.power)
            point.reference_y = closure.y
            point.thermal = {"conductance": closure.conductance, "capacitance": closure.capacitance,
                             "loop_gain": closure.loop_gain}
        except thermal.ThermalError as error:
            problem = str(error)
    if problem is not None:
        point.reachable = False
        point.reason = problem
    return point


def frozen_mismatch(ic_search, ic_frozen, limit=FROZEN_MATCH):
    """Why the frozen device is not the self-heated one, or None when its Ic matches."""
    mismatch = abs(ic_frozen / ic_search - 1) if ic_search else math.inf
    if mismatch <= limit:
        return None
    return (f"the frozen device carries Ic = {ic_frozen:.12g} A against the bias search's {ic_search:.12g} A, "
            f"{mismatch:.3g} apart where at most {limit:g} is allowed; its rise is not the self-heated device's")


def check_names(names, expected, where):
    if list(names) != list(expected):
        raise spice.SpiceError(f"{where}: columns {' '.join(names)} where {' '.join(expected)} were expected")


def read_three_port(folder, kind, index, source=None):
    """Y of the ports (b, c, t) from the three drives of a frozen run, as ngspice's AC gives it."""
    source = source or (lambda name: Path(folder) / name)
    frequency = None
    y = None
    for column, port in enumerate("bct"):
        path = source(f"{kind}_{port}_{index}")
        names, data = spice.read_table(path, columns=1 + 2 * len(FROZEN_CURRENTS))
        check_names(names[1::2], FROZEN_CURRENTS, f"{folder}/{kind}_{port}_{index}")
        if frequency is None:
            frequency = data[:, 0]
            y = np.empty((frequency.size, 3, 3), dtype=complex)
        elif data.shape[0] != frequency.size or np.any(data[:, 0] != frequency):
            raise spice.SpiceError(f"{folder}: {kind} sweeps of point {index} differ in frequency")
        for row in range(3):
            y[:, row, column] = -(data[:, 1 + 2 * row] + 1j * data[:, 2 + 2 * row])
    return frequency, y


def read_two_port(folder, kind, index, source=None):
    """Y of a point from its two sweeps. source, when given, turns a file name into what
    spice.read_complex reads in place of the file of that name in folder."""
    source = source or (lambda name: Path(folder) / name)
    frequency, (base_b, collector_b) = spice.read_complex(source(f"{kind}_b_{index}"), 2)
    frequency_c, (base_c, collector_c) = spice.read_complex(source(f"{kind}_c_{index}"), 2)
    if frequency.shape != frequency_c.shape or np.any(frequency != frequency_c):
        raise spice.SpiceError(f"{folder}: {kind} sweeps of point {index} differ in frequency")
    y = twoport.y_from_excitations((-base_b, -base_c), (-collector_b, -collector_c))
    return frequency, y
