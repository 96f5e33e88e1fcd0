"""Checks of signoff/pending: no accuracy row on it, and the rows of the last runs' left-out regions, unstable elements and subcircuits."""

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

from . import corners, model, run

ACCURACY_ROWS = ("y11_error", "y12_error", "y21_error", "y22_error", "y11_floor", "y12_floor", "y21_floor",
                 "y22_floor", "band_low", "band_high", "holdout_points", "holdout_frequencies", "own_point_misses")
BOUND_PCT = 5.0


def read(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise ValueError(f"{path}:{number}: a pending row needs a key and a reason")
        rows.append((parts[0], parts[1].strip(), number))
    return rows


def cell_key(corner, vce_lo, vce_hi, ic_lo, ic_hi):
    def current(value):
        micro = float(value) * 1e6
        return f"{micro:.3g}u".replace(".", "p")
    voltage = lambda value: f"{float(value):g}".replace(".", "p")
    return f"thex:left_out:{corner}:v{voltage(vce_lo)}-{voltage(vce_hi)}_i{current(ic_lo)}-{current(ic_hi)}"


def point_label(vce, ic):
    current = f"{float(ic) * 1e6:.4g}u".replace(".", "p")
    voltage = f"{float(vce):g}".replace(".", "p")
    return f"v{voltage}_i{current}"


def unstable_key(corner, vce, ic, element):
    return f"thex:unstable:{corner}:{point_label(vce, ic)}:{element}"


def unstable_rows(metadata):
    """Pending rows of a model's unstable elements: key, reason and the movement in %."""
    corner = run.corner_name(metadata["section"], metadata["temp_c"])
    rows = {}
    for miss in metadata["misses"]:
        if miss.get("kind") != "unstable":
            continue
        key = unstable_key(corner, miss["vce"], miss["ic_target"], miss["element"])
        where = f"{miss['element']} at {miss['vce']:g} V, {miss['ic_target'] * 1e6:.4g} uA"
        rows[key] = (f"{where} {miss['reason']}; thex extract --corner {metadata['section']} "
                     f"--temp {metadata['temp_c']:g}", 100 * miss["movement"])
    return rows


MOVEMENT = re.compile(r" moves ([+-]\d+\.\d+)% ")


def both_ways(rows, prefix, measured, pending_path, absent, gone, differs):
    """Measured keys against the pending rows under prefix: a key without a row, a row without its
    key, and a row whose reason differs (differs gives the problem, or None)."""
    listed = {key: (reason, number) for key, reason, number in rows if key.startswith(prefix)}
    problems = [f"{absent} {key} has no pending row" for key in measured if key not in listed]
    for key, (reason, number) in listed.items():
        problem = gone if key not in measured else differs(key, reason)
        if problem:
            problems.append(f"{pending_path}:{number}: {key} {problem}")
    return problems


def check_unstable(rows, metadata, pending_path):
    """The model's unstable elements against the pending rows of its corner, both ways."""
    corner = run.corner_name(metadata["section"], metadata["temp_c"])
    if "widening" not in metadata:
        return [f"the model of {corner} has no widening study; extract it again"]
    measured = unstable_rows(metadata)

    def differs(key, reason):
        found = MOVEMENT.search(f" {reason} ")
        move = measured[key][1]
        if math.isfinite(move) and (not found or abs(float(found.group(1)) - move) > 0.01):
            return f"gives a movement other than the measured {move:+.2f}%"
        return None

    return both_ways(rows, f"thex:unstable:{corner}:", measured, pending_path, "unstable element",
                     "is stable now; take it off the list", differs)


def own_point_rows(metadata):
    """Pending rows of the subcircuits left out for missing at their own bias point, by key."""
    section, temp_c = metadata["section"], metadata["temp_c"]
    bound = 100 * metadata["own_points"]["bound"]
    rows = {}
    for miss in metadata["own_points"]["misses"]:
        where = f"({miss['vce']:g} V, {miss['ic_target'] * 1e6:.4g} uA)"
        if miss["errors_pct"] is None:
            found = f"cannot be played at its own bias point {where}: {miss['reason']}"
        else:
            found = (f"misses the self-heated device at its own bias point {where} by "
                     f"{model.errors_text(miss['errors_pct'])} (bound {bound:g}%)")
        rows[f"thex:own_point:{miss['name']}"] = (f"left out of the {section} {temp_c:g} C library and Touchstone "
                                                  f"views, it {found}; thex extract --corner {section} "
                                                  f"--temp {temp_c:g}")
    return rows


def check_own_points(rows, metadata, pending_path):
    """The subcircuits that a model leaves out for their own bias point against the pending rows of
    its library, both ways, each with the measured errors."""
    prefix = run.library_prefix(metadata["section"], metadata["temp_c"])
    if "own_points" not in metadata:
        return [f"the model of {prefix} played no subcircuit at its own bias point; extract it again"]
    measured = own_point_rows(metadata)
    return both_ways(rows, f"thex:own_point:{prefix}_", measured, pending_path,
                     "subcircuit left out for its own bias point",
                     "meets the bound at its own bias point now, or is not a subcircuit of the model; "
                     "take it off the list",
                     lambda key, reason: None if reason == measured[key]
                     else f"gives other errors than the measured: {measured[key]}")


def left_out_cells(path=run.LEFT_OUT):
    cells = {}
    lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    for fields in csv.reader(lines):
        section, temp, vce_lo, vce_hi, ic_lo, ic_hi, reason = fields
        corner = run.corner_name(section, float(temp))
        cells[cell_key(corner, vce_lo, vce_hi, ic_lo, ic_hi)] = (section, float(temp), float(vce_lo), float(vce_hi),
                                                                 float(ic_lo), float(ic_hi), reason)
    return cells


def left_out_rows(path=run.LEFT_OUT):
    """The pending rows of the left-out regions, as models/left_out.csv gives them."""
    return [f"{key}  left out of the {section} {temp:g} C model: {reason}"
            for key, (section, temp, *_, reason) in left_out_cells(path).items()]


def still_failing(cell, playback_rows):
    """A left-out cell stands while a held-out point in it misses the bound or cannot be played."""
    _, _, vce_lo, vce_hi, ic_lo, ic_hi, _ = cell
    inside = [row for row in playback_rows
              if row["vce_lo"] and abs(float(row["vce_lo"]) - vce_lo) < 1e-9 and abs(float(row["vce_hi"]) - vce_hi) < 1e-9
              and abs(float(row["ic_lo"]) / ic_lo - 1) < 1e-6 and abs(float(row["ic_hi"]) / ic_hi - 1) < 1e-6]
    if not inside:
        return None
    for row in inside:
        if row["status"] != "played":
            return True
        if max(float(row[f"{name}_error_pct"]) for name in ("y11", "y12", "y21", "y22")) > BOUND_PCT:
            return True
    return False


def corner_of(label):
    """(section, temp) of a signoff corner name such as hbt_wcs_125C or hbt_typ_m40C."""
    match = re.fullmatch(r"(hbt_[a-z]+)_(m?)(\d+)C", label)
    if not match:
        raise ValueError(f"{label!r} is not a corner name of the form hbt_typ_27C")
    return match.group(1), -float(match.group(3)) if match.group(2) else float(match.group(3))


def playback_reports(folder):
    """Each corner's playback.csv under the sign-off run's playback folder, by (section, temp)."""
    reports = {}
    for path in sorted(Path(folder).glob("*/playback.csv")):
        reports[corner_of(path.parent.name)] = path
    return reports


def check(pending_path, left_out_path=run.LEFT_OUT, playback_csv=None, models=(), playback_folder=None):
    problems = []
    rows = read(pending_path)
    for path in models:
        path = Path(path)
        if not path.is_file():
            problems.append(f"no model metadata at {path}; its unstable elements cannot be checked")
            continue
        metadata = json.loads(path.read_text())
        problems += check_unstable(rows, metadata, pending_path)
        problems += check_own_points(rows, metadata, pending_path)
    keys = {key for key, _, _ in rows}
    for key, reason, number in rows:
        parts = key.split(":")
        if len(parts) >= 3 and parts[1] == "spec" and (parts[2] in ACCURACY_ROWS or parts[2] == "*"):
            problems.append(f"{pending_path}:{number}: accuracy row {key} stands on the pending list")
    cells = left_out_cells(left_out_path)
    for key in cells:
        if key not in keys:
            problems.append(f"left-out region {key} has no pending row")
    for key in keys:
        if key.startswith("thex:left_out:") and key not in cells:
            problems.append(f"pending row {key} names no left-out region")
    reports = {}
    if playback_csv is not None:
        reports[("hbt_typ", 27.0)] = Path(playback_csv)
    if playback_folder is not None:
        reports.update(playback_reports(playback_folder))
        wanted = {(cell[0], cell[1]) for cell in cells.values()}
        for corner in sorted(wanted - set(reports)):
            problems.append(f"no playback report for {corner[0]} at {corner[1]:g} C under {playback_folder}")
    for key, cell in cells.items():
        if cell[6].startswith("card order: "):
            try:
                if not corners.still_inverted(cell[6], cell[0], cell[1]):
                    problems.append(f"{key}: the card order holds there now; take it off the list")
            except (corners.CornerError, FileNotFoundError, model.ModelError) as error:
                problems.append(f"{key}: cannot check the card order: {error}")
    for corner, path in reports.items():
        if not path.is_file():
            problems.append(f"no playback report at {path}; the left-out regions cannot be checked")
            continue
        with open(path, newline="") as handle:
            played = list(csv.DictReader(handle))
        for key, cell in cells.items():
            if (cell[0], cell[1]) != corner or cell[6].startswith("card order: "):
                continue
            state = still_failing(cell, played)
            if state is None:
                problems.append(f"{key}: no held-out point of the playback lies in it")
            elif not state:
                problems.append(f"{key}: every held-out point in it passes now; take it off the list")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m thex.pending", description=__doc__)
    parser.add_argument("pending", type=Path)
    parser.add_argument("--left-out-rows", action="store_true",
                        help="print the pending rows of models/left_out.csv and check nothing")
    parser.add_argument("--own-point-rows", action="store_true",
                        help="print the pending rows of the subcircuits that each --model leaves out for their own "
                             "bias point, and check nothing")
    parser.add_argument("--playback", type=Path, help="playback.csv of the typical 27 C corner")
    parser.add_argument("--playback-folder", type=Path,
                        help="the sign-off run's playback folder, with a playback.csv for each corner")
    parser.add_argument("--model", type=Path, action="append", default=[],
                        help="a model's metadata (.json), whose unstable elements must each have a row")
    options = parser.parse_args(argv)
    if options.left_out_rows:
        print("\n".join(left_out_rows()))
        return 0
    if options.own_point_rows:
        for path in options.model:
            for key, reason in own_point_rows(json.loads(path.read_text())).items():
                print(f"{key}  {reason}")
        return 0
    try:
        problems = check(options.pending, playback_csv=options.playback, models=options.model,
                         playback_folder=options.playback_folder)
    except (OSError, ValueError, KeyError) as error:
        problems = [f"cannot check: {error!r}"]
    for problem in problems:
        print(f"pending: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
