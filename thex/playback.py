"""Playback of the hybrid-pi model against the kit's VBIC model at held-out bias and frequency."""

import argparse
import csv
import io
import os
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import arithmetic, grid, kit, model, run, session, spice, store, thermal, twoport
from .accuracy import CLASSES, FLOOR_SIEMENS, worst_errors

MATCH = 1e-9
BOUND = 0.05
FROZEN_CIRCUIT = "playback_frozen.cir"
METADATA_KEYS = ("section", "temp_c", "grid", "extraction_bias", "extraction_frequencies", "holdout_points", "holdout_frequencies",
                 "left_out", "planned_region")


class PlaybackError(RuntimeError):
    pass


@dataclass
class Corner:
    label: str
    section: str
    temp_c: float
    folder: Path
    header: Path
    netlist: Path


@dataclass
class Point:
    index: int
    vce: float
    ic: float
    left_out: bool = False
    cell: tuple = None
    elements: dict = None
    reason: str = None
    unserved: bool = False
    beyond: bool = False
    errors: dict = field(default_factory=dict)
    ngspice_errors: dict = field(default_factory=dict)
    subcircuit: tuple = None

    @property
    def label(self):
        return f"point {self.vce:g} V {self.ic * 1e6:.4g} uA"


# load

def load(device, section, temp_c, build=run.BUILD):
    try:
        table, metadata = run.load(device, section, temp_c, build)
    except (FileNotFoundError, model.ModelError) as error:
        raise PlaybackError(str(error)) from error
    path = run.model_paths(device, section, temp_c, build)["json"]
    missing = [key for key in METADATA_KEYS if key not in metadata]
    if missing:
        raise PlaybackError(f"{path} has no {', '.join(missing)}; extract the model again")
    # a model of the study's arithmetic is never played as the published one
    built = metadata.get("arithmetic", {}).get("setting")
    if built != arithmetic.PINNED:
        raise PlaybackError(f"{path} was built with the {built or 'unrecorded'} arithmetic, not {arithmetic.PINNED}; "
                            f"extract the model again")
    return table, metadata


def same(a, b):
    return abs(a - b) <= MATCH * max(abs(a), abs(b))


def _matches(value, read):
    """same(value, each of read), on arrays."""
    return np.abs(value - read) <= MATCH * np.maximum(np.abs(value), np.abs(read))


def check_disjoint(metadata):
    """Held-out points and frequencies must be none of those the extraction read."""
    clashes = []
    bias = np.array(metadata["extraction_bias"], dtype=float).reshape(-1, 2)
    for vce, ic in metadata["holdout_points"]:
        count = int(np.count_nonzero(_matches(vce, bias[:, 0]) & _matches(ic, bias[:, 1])))
        clashes += [f"held-out point (vce={vce:g} V, ic={ic:g} A) is an extraction point"] * count
    read = np.array(metadata["extraction_frequencies"], dtype=float)
    for frequency in metadata["holdout_frequencies"]:
        if np.any(_matches(frequency, read)):
            clashes.append(f"held-out frequency {frequency:.6g} Hz is an extraction frequency")
    if clashes:
        raise PlaybackError("\n".join(clashes))


def check_holdout(metadata):
    """Held-out points strictly inside the grid, on no grid line, and exactly the list that the rule
    gives for the grid and the model's named points."""
    final = grid.Grid(tuple(metadata["grid"]["vce"]), tuple(metadata["grid"]["ic"]))
    problems = []
    listed = [(float(vce), float(ic)) for vce, ic in metadata["holdout_points"]]
    for vce, ic in listed:
        where = f"held-out point (vce={vce:g} V, ic={ic:g} A)"
        if not (final.vce[0] < vce < final.vce[-1] and final.ic[0] < ic < final.ic[-1]):
            problems.append(f"{where} is not inside the grid")
        elif grid.on_grid_line(final, vce, ic):
            problems.append(f"{where} lies on a grid line")
    expected = grid.holdout_points(final, grid.named_points(metadata["section"], metadata["temp_c"]))
    missing, extra = set(expected) - set(listed), set(listed) - set(expected)
    if missing or extra:
        problems.append(f"the held-out list is not the rule's for this grid and table: {len(missing)} of its "
                        f"{len(expected)} points missing, {len(extra)} others; extract the model again")
    if len(set(listed)) != len(listed):
        problems.append("the held-out list names a point twice")
    if problems:
        raise PlaybackError("\n".join(problems))


def check_frequencies(frequency, expected, where):
    frequency, expected = np.asarray(frequency), np.asarray(expected)
    if frequency.shape != expected.shape or np.any(np.abs(frequency / expected - 1) > MATCH):
        raise PlaybackError(f"{where}: ngspice ran {frequency.size} frequencies "
                            f"({frequency[0]:.6g} to {frequency[-1]:.6g} Hz) where the held-out list has "
                            f"{expected.size} ({expected[0]:.6g} to {expected[-1]:.6g} Hz)")


# points

def plan(table, metadata, survey=False, element_grid=None):
    """Held-out points with their cells and elements, or the reason they cannot be played.

    element_grid is the table's grid where the caller has built it; a table whose grid cannot be
    built gives every point that reason.
    """
    saturated = {(float(vce), float(ic)) for vce, ic, _ in metadata.get("saturation", {}).get("points", [])}
    points = []
    for index, (vce, ic) in enumerate(metadata["holdout_points"]):
        point = Point(index, float(vce), float(ic))
        point.left_out = any(run.in_region(region, point.vce, point.ic) for region in metadata["left_out"])
        try:
            if element_grid is None:
                element_grid = model.ElementGrid(table)
            point.cell = element_grid.cell_of(point.vce, point.ic)
            if any(corner in saturated for corner in point.cell):
                point.beyond = True
                point.reason = "beyond the saturation boundary"
            else:
                point.elements = element_grid.interpolate(point.vce, point.ic)
        except model.ModelError as error:
            point.reason = str(error)
        points.append(point)

    # A point outside every left-out region that the model cannot serve is played with no
    # model at all (|Y| = 0), so a broken extraction fails the error rows with a value.
    if not survey:
        for point in points:
            if point.reason and not point.left_out and not point.beyond:
                point.unserved = True
                print(f"{point.label}: outside every left-out region, and the model cannot serve it: "
                      f"{point.reason}", file=sys.stderr)
    return points


def floor_points(metadata, start):
    vces = metadata["grid"]["vce"]
    lowest = min(metadata["grid"]["ic"])
    return [Point(start + number, float(vce), float(lowest)) for number, vce in enumerate(vces)]


# own bias points

SUBCKT_LINE = re.compile(r"^\.subckt\s", re.M)
BLOCK = re.compile(r"^\.subckt (\S+) c b e\n.*?^\.ends (\S+)\n", re.M | re.S)


def library_blocks(path):
    """The subcircuits of a written library by name, each as its text from .subckt to .ends."""
    path = Path(path)
    if not path.is_file():
        raise PlaybackError(f"no library at {path}")
    text = path.read_text()
    blocks = {}
    for match in BLOCK.finditer(text):
        name, end = match.groups()
        if end != name:
            raise PlaybackError(f"{path}: subcircuit {name} ends as {end}")
        if name in blocks:
            raise PlaybackError(f"{path}: subcircuit {name} is written twice")
        blocks[name] = match.group(0)
    opened = len(SUBCKT_LINE.findall(text))
    if opened != len(blocks):
        raise PlaybackError(f"{path}: {opened} .subckt lines, of which {len(blocks)} read as whole subcircuits (c b e)")
    return blocks


def row_points(table, prefix, start, names=None):
    """A point at each complete row's bias point, playing the subcircuit that the library writer
    writes for it; with names, the rows of those subcircuits only, in their order."""
    rows = {model.subckt_name(prefix, row["vce"], row["ic_target"]): row for row in table.to_dict("records")}
    names = [name for name, row in rows.items() if model.complete(row)] if names is None else list(names)
    points = []
    for number, name in enumerate(names):
        if name not in rows:
            raise PlaybackError(f"subcircuit {name} names no bias point of the element table")
        row = rows[name]
        points.append(Point(start + number, float(row["vce"]), float(row["ic_target"]),
                            subcircuit=(name, model.subckt_text(name, row))))
    return points


def written_points(table, prefix, library, touchstone, start):
    """A point at each subcircuit of the library, playing the library's own text. The hybrid-pi
    Touchstone views must stand for exactly the same bias points."""
    blocks = library_blocks(library)
    points = row_points(table, prefix, start, blocks)
    for point in points:
        point.subcircuit = (point.subcircuit[0], blocks[point.subcircuit[0]])
    views = {path.stem for path in Path(touchstone).glob("hpi_*.s2p")}
    wanted = {model.subckt_name("hpi", point.vce, point.ic) for point in points}
    if views != wanted:
        extra, missing = sorted(views - wanted), sorted(wanted - views)
        raise PlaybackError(f"{touchstone}: the hybrid-pi Touchstone views and {library} differ: "
                            f"{len(extra)} views without a subcircuit ({', '.join(extra[:3]) or 'none'}), "
                            f"{len(missing)} subcircuits without a view ({', '.join(missing[:3]) or 'none'})")
    return points


def play_own(device, corner, points, frequencies, store_root=None):
    """Each point's subcircuit against the self-heated reference at its own bias point; a point the
    VBIC side cannot reach keeps its reason and no errors."""
    kit.prepare_run_folder(corner.folder)
    vbic = run_vbic(device, corner, points, frequencies, store_root)
    played = [point for point in points if vbic[point.index] is not None]
    y_hybrid = run_hybrid(device, corner.label, corner.folder, played, frequencies, store_root, corner) if played else {}
    for point in played:
        point.errors = worst_errors(y_hybrid[point.index], vbic[point.index].y)
    return points


def misses(point, bound=BOUND):
    """A subcircuit misses where it could not be played or any class exceeds the bound."""
    return not point.errors or max(point.errors.values()) > bound


def own_figures(points):
    return {"own_point_subcircuits": len(points), "own_point_misses": sum(misses(point) for point in points)}


def write_own_csv(path, points):
    """Every written subcircuit at its own bias point: its errors, or why it was not played."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["subcircuit", "vce", "ic"] + [f"{name}_error_pct" for name in CLASSES]
                        + ["misses", "reason"])
        for point in points:
            errors = [f"{100 * point.errors[name]:.6g}" if point.errors else "" for name in CLASSES]
            writer.writerow([point.subcircuit[0], f"{point.vce:g}", f"{point.ic:.6g}"] + errors
                            + ["true" if misses(point) else "false", point.reason or ""])


# decks

def _sweep(frequencies):
    """An 'ac dec' that lands on the held-out frequencies.

    ngspice 45 steps by exactly 10**(1/N) over less than a decade, but stretches the step to end
    on the stop frequency over a decade or more. The held-out list keeps the session's stretched
    step, so the sweep is run over at least a decade and the first points are kept.
    """
    ratio = float(frequencies[1]) / float(frequencies[0])
    steps = max(len(frequencies) - 1, int(np.ceil(np.log(10) / np.log(ratio))))
    return {"points_per_decade": session.SETTINGS["points_per_decade"],
            "start": repr(float(frequencies[0])), "stop": repr(float(frequencies[0]) * ratio ** steps)}


def _vbic_fields(device, corner):
    info = session.DEVICES[device]
    return dict(device=device, corner=corner.label, header=corner.header, netlist=corner.netlist,
                frozen=info["frozen"], instance=info["instance"], gm_param=f"{info['instance']}[gm]",
                thermal_node=info["thermal"], vbe_start=session.start_vbe(corner.temp_c),
                **{name: session.SETTINGS[name] for name in ("max_steps", "rel_tol", "max_step", "vbe_limit", "reltol",
                                                            "vntol", "abstol")})


def vbic_deck(device, corner, points, frequencies):
    """Points in the order given, which should be by vce then ic: each new vce starts a fresh search."""
    fresh = [1 if number == 0 or point.vce != points[number - 1].vce else 0
             for number, point in enumerate(points)]
    return session.render(
        "playback_vbic.sp", count=len(points), indices=" ".join(str(point.index) for point in points),
        vces=" ".join(f"{point.vce:.9g}" for point in points),
        targets=" ".join(f"{point.ic:.9g}" for point in points), fresh=" ".join(map(str, fresh)),
        **_vbic_fields(device, corner), **_sweep(frequencies))


def frozen_deck(device, corner):
    return session.render("playback_frozen.cir", **_vbic_fields(device, corner))


def hybrid_deck(device, corner_label, points, frequencies, table="hybrid"):
    """A point with a subcircuit plays that text under its own name; any other point plays its
    interpolated elements."""
    subcircuits, fixtures = [], []
    for point in points:
        if point.subcircuit is not None:
            name, text = point.subcircuit
        else:
            name = f"hpi_{point.index}"
            text = model.subckt_text(name, dict(point.elements, vce=point.vce, ic_target=point.ic))
        subcircuits.append(text)
        fixtures += [f"vb_{point.index} b_{point.index} 0 dc 0 ac 0",
                     f"vc_{point.index} c_{point.index} 0 dc 0 ac 0",
                     f"x_{point.index} c_{point.index} b_{point.index} 0 {name}"]
    return session.render(
        "playback_hybrid.sp", device=device, corner=corner_label, count=len(points), table=table,
        subcircuits="\n".join(subcircuits), fixtures="\n".join(fixtures),
        points=" ".join(str(point.index) for point in points),
        currents=" ".join(f"i(vb_{point.index}) i(vc_{point.index})" for point in points), **_sweep(frequencies))


def hybrid_columns(points):
    """Header of a hybrid wrdata table: the frequency, then the base and collector current of each
    point in deck order, each named twice (real and imaginary part)."""
    return ["frequency"] + [f"i(v{port}_{point.index})" for point in points for port in "bc" for _ in range(2)]


# runs

@dataclass
class Reference:
    """The VBIC side of a point: the self-heated reference that the gate uses, and ngspice's own
    self-heated AC, which gates nothing."""
    y: np.ndarray
    ngspice: np.ndarray
    loop_gain: float


def read_vbic(folder, points, frequencies, log, source=None):
    """The VBIC side by point index of a finished run, None where unreached or where the frozen device
    is not the self-heated one, with the reasons, and the indices that the bias search reached; the
    points are left as they are until every file has been read. source, when given, turns a file
    name into what spice.read_table reads in place of the file in folder."""
    source = source or (lambda name: Path(folder) / name)
    status = {int(index): ok == "1" for index, ok in re.findall(r"THEX point (\d+) ok (\d) steps \d+", log)}
    if f"THEX playback done {len(points)}" not in log or set(status) != {point.index for point in points}:
        raise PlaybackError(f"VBIC run in {folder} ended early: {len(status)} of {len(points)} points reported")

    results, reasons = {}, {}
    for point in points:
        reached = status[point.index]
        _, op = spice.read_table(source(f"op_{point.index}"), columns=9 if reached else 7)
        vce, target, vbe, ic, rise, power = op[0, 1:7]
        if not (same(vce, point.vce) and abs(target / point.ic - 1) < 1e-6):
            raise PlaybackError(f"{folder}/op_{point.index}: bias ({vce:g} V, {target:g} A) where "
                                f"{point.label} was expected")
        if not reached:
            results[point.index] = None
            reasons[point.index] = f"the VBIC bias search did not reach it (last Vbe {vbe:.4f} V, Ic {ic:.4g} A)"
            continue
        frequency, ngspice_y, y3 = read_sweeps(source(f"ac_{point.index}"), f"{folder}/ac_{point.index}")
        frequency, ngspice_y, y3 = frequency[:len(frequencies)], ngspice_y[:len(frequencies)], y3[:len(frequencies)]
        check_frequencies(frequency, frequencies, f"VBIC at {point.label}")
        problem = session.frozen_mismatch(ic, op[0, 7])
        if problem is None:
            try:
                closure = thermal.reference(y3, frequency, rise, power)
            except thermal.ThermalError as error:
                problem = str(error)
        if problem is not None:
            results[point.index] = None
            reasons[point.index] = problem
            continue
        results[point.index] = Reference(closure.y, ngspice_y, closure.loop_gain)
    return results, reasons, {index for index, ok in status.items() if ok}


# sweeps of an ac_K table
SWEEPS = (("ngspice", "b", ("i(vb)", "i(vc)")), ("ngspice", "c", ("i(vb)", "i(vc)")),
          ("frozen", "b", ("i(vb)", "i(vc)", "i(vt)")), ("frozen", "c", ("i(vb)", "i(vc)", "i(vt)")),
          ("frozen", "t", ("i(vb)", "i(vc)", "i(vt)")))


def read_sweeps(source, where):
    """ngspice's self-heated Y and the frozen device's three-port Y from one ac_K table.

    Each column is named PLOT.CURRENT, real part and then imaginary part; every sweep must come from
    a plot of its own, in the order of SWEEPS."""
    expected = [current for _, _, currents in SWEEPS for current in currents]
    names, data = spice.read_table(source, columns=1 + 2 * len(expected))
    plots, currents = [], []
    for real, imaginary in zip(names[1::2], names[2::2]):
        plot, _, current = real.partition(".")
        if real != imaginary or not current:
            raise PlaybackError(f"{where}: columns {real} and {imaginary} are not one complex current of a plot")
        plots.append(plot)
        currents.append(current)
    if currents != expected:
        raise PlaybackError(f"{where}: currents {' '.join(currents)} where {' '.join(expected)} were expected")
    starts = [0]
    for _, _, recorded in SWEEPS:
        starts.append(starts[-1] + len(recorded))
    sweep_plots = [plots[start:stop] for start, stop in zip(starts, starts[1:])]
    if any(len(set(group)) != 1 for group in sweep_plots) or len({group[0] for group in sweep_plots}) != len(SWEEPS):
        raise PlaybackError(f"{where}: the sweeps do not each come from a plot of their own ({' '.join(plots)})")

    values = data[:, 1::2] + 1j * data[:, 2::2]
    column = dict(zip(((device, port, current) for device, port, recorded in SWEEPS for current in recorded),
                      values.T))
    ngspice_y = twoport.y_from_excitations((-column[("ngspice", "b", "i(vb)")], -column[("ngspice", "c", "i(vb)")]),
                                           (-column[("ngspice", "b", "i(vc)")], -column[("ngspice", "c", "i(vc)")]))
    y3 = np.empty((data.shape[0], 3, 3), dtype=complex)
    for index, port in enumerate("bct"):
        for row, current in enumerate(("i(vb)", "i(vc)", "i(vt)")):
            y3[:, row, index] = -column[("frozen", port, current)]
    return data[:, 0], ngspice_y, y3


def vbic_outputs(indices, reached, log):
    """Files that a VBIC deck writes: every point's operating points, the sweeps of a reached one,
    and its log."""
    return [f"op_{index}" for index in indices] + [f"ac_{index}" for index in indices if index in reached] + [log]


def _fetch(root, name, log):
    """A stored entry's members as readable texts, after its log is found complete and clean."""
    archive = store.entry(root, name)
    members = store.fetch(root, name)

    def source(file):
        if file not in members:
            raise store.StoreError(f"{archive} has no {file}")
        return spice.Text(members[file], f"{archive}/{file}")

    stdout, mark, stderr = source(log).read().partition(spice.STDERR_MARK)
    problems = spice.problem_lines(stdout + "\n" + stderr)
    if not mark or problems:
        raise store.StoreError(f"stored log {log} is cut short or has error lines: {'; '.join(problems[:5])}")
    return archive, members, source, stdout


STORE_FAILURES = (store.StoreError, PlaybackError, spice.SpiceError, OSError, ValueError, IndexError, KeyError)


def _discard(root, name, error):
    print(f"stored result {name[:12]} discarded, simulating: {error}", file=sys.stderr)
    store.discard(root, name)


def _read_stored(root, name, corner, points, frequencies, log):
    """A stored result, parsed and checked exactly as a fresh run's; None where there is none.
    An entry that fails any check is discarded, so the caller runs ngspice."""
    if not store.entry(root, name).is_file():
        return None
    try:
        archive, members, source, stdout = _fetch(root, name, log)
        results, reasons, reached = read_vbic(archive, points, frequencies, stdout, source)
        if sorted(members) != sorted(vbic_outputs(results, reached, log)):
            raise store.StoreError("the stored files are not those that the deck writes")
    except STORE_FAILURES as error:
        _discard(root, name, error)
        return None

    # the stored log stands in the run folder where a fresh run leaves its own
    (corner.folder / log).write_text(members[log])
    return results, reasons


# ngspice 45 drops the values of a control-block list on a line of more than about 10,000 characters
# (a list of 1000 currents came back empty), so the VBIC side runs in decks of whole Vce rows, each
# of at most this many points.
VBIC_POINTS = 240


def vbic_chunks(points, size=VBIC_POINTS):
    """The points by vce then ic, in decks of whole vce rows where a row fits; a longer row is cut."""
    points = sorted(points, key=lambda point: (point.vce, point.ic))
    rows = [[point for point in points if point.vce == vce] for vce in dict.fromkeys(point.vce for point in points)]
    chunks, current = [], []
    for row in rows:
        for start in range(0, len(row), size):
            part = row[start:start + size]
            if current and len(current) + len(part) > size:
                chunks.append(current)
                current = []
            current += part
    if current:
        chunks.append(current)
    return chunks


def run_vbic(device, corner, points, frequencies, store_root=None):
    """Bias search, frozen AC and ngspice's self-heated AC at each point; a Reference by point index,
    None where unreached or where the frozen device is not the self-heated one.

    With store_root, a stored result of the same key is read in place of each deck's ngspice run,
    and a fresh run is stored there.
    """
    frozen = corner.folder / FROZEN_CIRCUIT
    frozen.write_text(frozen_deck(device, corner))
    results, reasons = {}, {}
    for number, chunk in enumerate(vbic_chunks(points)):
        deck = corner.folder / f"playback_vbic_{number}.sp"
        deck.write_text(vbic_deck(device, corner, chunk, frequencies))
        log = f"{deck.stem}.out"
        name = stored = None
        if store_root is not None:
            name = store.key(deck, corner.section, corner.temp_c, sourced=[frozen])
            stored = _read_stored(store_root, name, corner, chunk, frequencies, log)
        if stored is not None:
            found, why = stored
            print(f"VBIC reference, deck {number}: read from the store, key {name[:12]}")
        else:
            found, why, reached = read_vbic(corner.folder, chunk, frequencies, spice.run(corner.folder, deck.name))
            note = ""
            if name is not None:
                try:
                    store.save(store_root, name, vbic_outputs(found, reached, log), corner.folder)
                    note = f", stored under key {name[:12]}"
                except OSError as error:
                    print(f"VBIC result not stored: {error}", file=sys.stderr)
            print(f"VBIC reference, deck {number}: simulated{note}")
        results.update(found)
        reasons.update(why)

    for point in points:
        if point.index in reasons:
            point.reason = reasons[point.index]
    return results


def check_hybrid_columns(path, names, points):
    expected = hybrid_columns(points)
    for position, (name, wanted) in enumerate(zip(names, expected)):
        if name != wanted:
            raise PlaybackError(f"{path}: column {position + 1} is {name} where {wanted} was expected")
    if len(names) < len(expected):
        raise PlaybackError(f"{path}: no column {expected[len(names)]}, the header ends after "
                            f"{len(names)} of {len(expected)} columns")
    if len(names) > len(expected):
        raise PlaybackError(f"{path}: column {len(expected) + 1} ({names[len(expected)]}) is none of the deck's")


def read_hybrid(folder, points, frequencies, table="hybrid", source=None):
    """Y by point index from the two tables of a hybrid deck, one per excited port. source, when
    given, turns a file name into what spice.read_table reads in place of the file in folder."""
    source = source or (lambda name: Path(folder) / name)
    currents, scales = {}, {}
    for port in "bc":
        path = source(f"{table}_{port}")
        names, data = spice.read_table(path)
        check_hybrid_columns(getattr(path, "name", path), names, points)
        scales[port] = data[:, 0]
        currents[port] = data[:, 1::2] + 1j * data[:, 2::2]
    if scales["b"].shape != scales["c"].shape or np.any(scales["b"] != scales["c"]):
        raise PlaybackError(f"{folder}: {table}: hybrid-pi sweeps differ in frequency")
    frequency = scales["b"][:len(frequencies)]
    check_frequencies(frequency, frequencies, f"hybrid-pi in {folder}")

    results = {}
    for number, point in enumerate(points):
        base_b, collector_b = currents["b"][:len(frequencies), 2 * number:2 * number + 2].T
        base_c, collector_c = currents["c"][:len(frequencies), 2 * number:2 * number + 2].T
        results[point.index] = twoport.y_from_excitations((-base_b, -base_c), (-collector_b, -collector_c))
    return results


# ngspice 45's wrdata takes time that grows with the square of a deck's points (6.2 s for 601 points
# against 0.12 s for 50), so the hybrid-pi runs in decks of this many points, one after another.
HYBRID_POINTS = 50


def hybrid_outputs(table, log):
    return [f"{table}_b", f"{table}_c", log]


def _read_stored_hybrid(root, name, folder, points, frequencies, table, log):
    """A stored hybrid-pi result, parsed and checked as a fresh run's; None where there is none."""
    if not store.entry(root, name).is_file():
        return None
    try:
        archive, members, source, _ = _fetch(root, name, log)
        if sorted(members) != sorted(hybrid_outputs(table, log)):
            raise store.StoreError("the stored files are not those that the deck writes")
        results = read_hybrid(archive, points, frequencies, table, source)
    except STORE_FAILURES as error:
        _discard(root, name, error)
        return None
    (Path(folder) / log).write_text(members[log])
    return results


def run_hybrid(device, corner_label, folder, points, frequencies, store_root=None, corner=None):
    """Y of the hybrid-pi at each point, in decks of HYBRID_POINTS. With store_root, a deck that ran
    before under the same key (the deck holds every element of its subcircuits) is read from the
    store, and a fresh run is stored there; corner gives the key its section and temperature."""
    results, counts = {}, {"simulated": 0, "stored": 0}
    for number, start in enumerate(range(0, len(points), HYBRID_POINTS)):
        chunk = points[start:start + HYBRID_POINTS]
        table, deck = f"hybrid_{number}", f"playback_hybrid_{number}.sp"
        log = f"playback_hybrid_{number}.out"
        (Path(folder) / deck).write_text(hybrid_deck(device, corner_label, chunk, frequencies, table))
        name = found = None
        if store_root is not None:
            name = store.key(Path(folder) / deck, corner.section, corner.temp_c)
            found = _read_stored_hybrid(store_root, name, folder, chunk, frequencies, table, log)
        if found is None:
            spice.run(folder, deck)
            found = read_hybrid(folder, chunk, frequencies, table)
            counts["simulated"] += 1
            if name is not None:
                try:
                    store.save(store_root, name, hybrid_outputs(table, log), folder)
                except OSError as error:
                    print(f"hybrid-pi result not stored: {error}", file=sys.stderr)
        else:
            counts["stored"] += 1
        results.update(found)
    if store_root is not None:
        print(f"hybrid-pi: {counts['simulated']} decks simulated, {counts['stored']} read from the store")
    return results


# errors

def floor_pct(y_floor):
    """A as a share of each class's smallest |Y| over the band, across the lowest-current points."""
    return {name: 100 * FLOOR_SIEMENS / min(float(np.min(np.abs(y[:, i, j]))) for y in y_floor)
            for name, (i, j) in CLASSES.items()}


def figures(points, y_floor, frequencies, table, metadata, element_grid=None):
    counted = [point for point in points if point.errors and not point.left_out]
    if not counted:
        raise PlaybackError("no held-out point was played back outside the left-out regions")
    result = {f"{name}_error_pct": 100 * max(point.errors[name] for point in counted) for name in CLASSES}
    # ngspice's AC, gating nothing
    result.update({f"{name}_ngspice_ac_error_pct": 100 * max(point.ngspice_errors[name] for point in counted)
                   for name in CLASSES})
    result.update({f"{name}_floor_pct": value for name, value in floor_pct(y_floor).items()})
    result.update({
        "band_low_ghz": float(min(frequencies)) / 1e9,
        "band_high_ghz": float(max(frequencies)) / 1e9,
        "holdout_points": len(counted),
        "holdout_frequencies": len(frequencies),
        "coverage_pct": run.coverage_pct(table, metadata, element_grid),
    })
    return result


# report

def error_text(point):
    return " ".join(f"{name} {100 * point.errors[name]:.3f}%" for name in CLASSES)


def cell_text(point):
    if point.cell is None:
        return "cell outside the grid"
    (vce_lo, ic_lo), _, _, (vce_hi, ic_hi) = point.cell
    return f"cell {vce_lo:g}-{vce_hi:g} V {ic_lo * 1e6:.4g}-{ic_hi * 1e6:.4g} uA"


def status(point):
    if point.beyond:
        return "beyond saturation"
    if point.unserved:
        return "no model"
    return "played" if point.errors else "not played"


def write_csv(path, points):
    """Every held-out point: its cell, whether it is left out, how it was played and its errors."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["vce", "ic", "vce_lo", "vce_hi", "ic_lo", "ic_hi", "left_out", "status"]
                        + [f"{name}_error_pct" for name in CLASSES]
                        + [f"{name}_ngspice_ac_error_pct" for name in CLASSES] + ["reason"])
        for point in points:
            if point.cell is not None:
                (vce_lo, ic_lo), _, _, (vce_hi, ic_hi) = point.cell
                cell = [f"{vce_lo:g}", f"{vce_hi:g}", f"{ic_lo:.6g}", f"{ic_hi:.6g}"]
            else:
                cell = ["", "", "", ""]
            errors = [f"{100 * point.errors[name]:.6g}" if point.errors else "" for name in CLASSES]
            errors += [f"{100 * point.ngspice_errors[name]:.6g}" if point.ngspice_errors else "" for name in CLASSES]
            writer.writerow([f"{point.vce:g}", f"{point.ic:.6g}"] + cell
                            + ["true" if point.left_out else "false", status(point)] + errors
                            + [point.reason or ""])


def report(points, values, survey=False, own=()):
    for point in own:
        if misses(point):
            detail = error_text(point) if point.errors else f"not played: {point.reason}"
            print(f"written subcircuit {point.subcircuit[0]} at its own {point.label}: {detail}")
    for point in points:
        mark = " left out" if point.left_out else ""
        if survey:
            where = f"{point.label} {cell_text(point)}"
            detail = error_text(point) if point.errors else f"cannot be played: {point.reason}"
            print(f"{where}:{mark} {detail}")
        elif point.errors:
            note = " no model" if point.unserved else ""
            print(f"{point.label}: {error_text(point)}{mark}{note}")
        elif point.left_out:
            print(f"{point.label}: not played, left out and not served: {point.reason}")
    for name, value in (values or {}).items():
        print(f"{name} = {value:.6g}")


# main

def playback(device, corner, table, metadata, survey=False, store_root=None, views=None):
    """views, outside a survey, is the library's prefix, its path and the Touchstone folder: each of
    its subcircuits is played at its own bias point too."""
    check_disjoint(metadata)
    check_holdout(metadata)
    frequencies = np.array(metadata["holdout_frequencies"], dtype=float)
    try:
        element_grid = model.ElementGrid(table)
    except model.ModelError:
        element_grid = None
    points = plan(table, metadata, survey, element_grid)

    played = [point for point in points if point.reason is None or point.unserved]
    floors = [] if survey else floor_points(metadata, len(points))
    own = written_points(table, *views, len(points) + len(floors)) if views and not survey else []
    kit.prepare_run_folder(corner.folder)
    vbic = run_vbic(device, corner, played + floors + own, frequencies, store_root)

    unreached = [point for point in played + floors if vbic[point.index] is None]
    if unreached and not survey:
        raise PlaybackError("\n".join(f"{point.label}: {point.reason}" for point in unreached))
    played = [point for point in played if vbic[point.index] is not None]
    served = [point for point in played if not point.unserved]
    own_played = [point for point in own if vbic[point.index] is not None]
    y_hybrid = (run_hybrid(device, corner.label, corner.folder, served + own_played, frequencies, store_root, corner)
                if served or own_played else {})
    for point in played + own_played:
        reference = vbic[point.index]
        hybrid = y_hybrid[point.index] if not point.unserved else np.zeros_like(reference.y)
        point.errors = worst_errors(hybrid, reference.y)
        point.ngspice_errors = worst_errors(hybrid, reference.ngspice)

    write_csv(corner.folder / "playback.csv", points)
    values = None
    if not survey:
        values = figures(points, [vbic[point.index].y for point in floors], frequencies, table, metadata, element_grid)
    if views and not survey:
        write_own_csv(corner.folder / "own_points.csv", own)
        values.update(own_figures(own))
    report(points, values, survey, own)
    return points


def left_out_cells(points, bound=BOUND):
    """Cells whose held-out points miss the bound or cannot be played, one row each."""
    rows = {}
    for point in points:
        if point.cell is None:
            continue
        (vce_lo, ic_lo), _, _, (vce_hi, ic_hi) = point.cell
        key = (vce_lo, vce_hi, ic_lo, ic_hi)
        if point.errors and max(point.errors.values()) <= bound:
            continue
        if point.errors:
            reason = f"playback at {point.vce:g} V {point.ic * 1e6:.4g} uA: {error_text(point)}"
        else:
            reason = f"no model at {point.vce:g} V {point.ic * 1e6:.4g} uA: {point.reason}"
        rows.setdefault(key, reason)
    return rows


def write_left_out(points, section, temp_c, path=run.LEFT_OUT):
    """Rewrite the corner's rows of the committed left-out list from a survey."""
    path = Path(path)
    kept = []
    surveyed = left_out_cells(points)
    for line in path.read_text().splitlines():
        fields = next(csv.reader([line])) if line.strip() and not line.startswith("#") else None
        if fields and fields[0] == section and float(fields[1]) == float(temp_c):
            # rows that the corner-order check wrote stay, unless the survey leaves the cell out too
            cell = tuple(float(value) for value in fields[2:6])
            if fields[6].startswith("card order: ") and cell not in surveyed:
                kept.append(line)
            continue
        kept.append(line)
    buffer = []
    for (vce_lo, vce_hi, ic_lo, ic_hi), reason in sorted(surveyed.items()):
        row = [section, f"{temp_c:g}", f"{vce_lo:g}", f"{vce_hi:g}", f"{ic_lo:.6g}", f"{ic_hi:.6g}", reason]
        line = io.StringIO()
        csv.writer(line, lineterminator="").writerow(row)
        buffer.append(line.getvalue())
    path.write_text("\n".join(kept + buffer) + "\n")
    return len(buffer)


def local_corner(section, temp_c, build=run.BUILD, folder=None):
    """Header and netlist of a run without signoff, in folder, by default build/playback/CORNER."""
    kit.check_section(section)
    name = run.corner_name(section, temp_c)
    folder = Path(folder or Path(build) / "playback" / name)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    models = kit.models_dir()
    header = folder / "header.sp"
    header.write_text(f"* THEX playback header: {section} at {temp_c:g} C\n"
                      f".lib {models / 'cornerMOSlv.lib'} mos_tt\n"
                      f".lib {models / kit.HBT_LIBRARY} {section}\n"
                      f".temp {temp_c:g}\n")
    netlist = folder / "netlist.sp"
    netlist.write_text(f"* THEX playback netlist\n.include {session.CELLS / 'npn13g2_1.sp'}\n")
    return Corner(name, section, temp_c, folder, header, netlist)


SIGNOFF_NAMES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_HBT", "SIGNOFF_TEMP")


def signoff_section():
    missing = [name for name in SIGNOFF_NAMES if not os.environ.get(name)]
    if missing:
        raise PlaybackError(f"not under signoff ({', '.join(missing)} unset): give --corner and --temp")
    return f"hbt_{os.environ['SIGNOFF_HBT']}", float(os.environ["SIGNOFF_TEMP"])


def signoff_corner(section, temp_c):
    environment = os.environ
    return Corner(environment.get("SIGNOFF_CORNER", run.corner_name(section, temp_c)), section, temp_c,
                  Path(environment["SIGNOFF_DIR"]), Path(environment["SIGNOFF_HEADER"]).resolve(),
                  Path(environment["SIGNOFF_NETLIST"]).resolve())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m thex.playback", description=__doc__)
    parser.add_argument("device")
    parser.add_argument("--corner", help="HBT section, e.g. hbt_typ, for a run without signoff")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--survey", action="store_true", help="play every point the model serves; no figures")
    parser.add_argument("--build", type=Path, default=run.BUILD)
    parser.add_argument("--write-left-out", action="store_true",
                        help="with --survey: rewrite this corner's rows of models/left_out.csv")
    parser.add_argument("--no-store", action="store_true",
                        help="simulate the VBIC side and leave the build folder's playback store alone")
    options = parser.parse_args(argv)

    try:
        if options.device not in session.DEVICES:
            raise PlaybackError(f"unknown device {options.device!r}")
        section, temp_c = (options.corner, options.temp) if options.corner else signoff_section()
        table, metadata = load(options.device, section, temp_c, options.build)
        if options.corner:
            corner = local_corner(section, temp_c, options.build)
        else:
            corner = signoff_corner(section, temp_c)
        store_root = None if options.no_store else options.build
        paths = run.model_paths(options.device, section, temp_c, options.build)
        views = (run.library_prefix(section, temp_c), paths["lib"], paths["touchstone"])
        points = playback(options.device, corner, table, metadata, options.survey, store_root, views)
        if options.corner:
            print(f"playback report: {corner.folder / 'playback.csv'}")
        if options.survey and options.write_left_out:
            count = write_left_out(points, section, temp_c)
            print(f"{count} cells of {section} at {temp_c:g} C written to {run.LEFT_OUT}")
    except (PlaybackError, spice.SpiceError, kit.KitError, model.ModelError, store.StoreError, OSError) as error:
        print(f"playback: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
