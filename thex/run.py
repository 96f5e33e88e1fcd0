"""A corner's extraction run: the benches, the element table and the model views."""

import csv
import json
import math
import os
import shutil
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pandas as pd

from . import (arithmetic, extraction, extrinsic, grid, hybrid, kit, model, refine, session, split, touchstone,
               twoport, windows)

ROOT = session.ROOT
BUILD = ROOT / "build"
LEFT_OUT = ROOT / "models" / "left_out.csv"


def corner_name(section, temp_c):
    return f"{section}_{temp_c:g}c".replace("-", "m")


def library_prefix(section, temp_c):
    return f"hpi_{corner_name(section, temp_c)}"


def model_paths(device, section, temp_c, build=BUILD):
    base = Path(build) / "models" / device / corner_name(section, temp_c)
    paths = {kind: base.with_suffix(f".{kind}") for kind in ("csv", "json", "lib")}
    paths["touchstone"] = base.parent / f"{base.name}_s2p"
    return paths


# first Touchstone frequency
TOUCHSTONE_START = 1e9


def write_touchstone(folder, points, table, device, section, temp_c, leave=()):
    """S at 50 ohm of the self-heated reference at every reached grid point, and of the hybrid-pi at
    every complete one that is not in leave, at the frozen sweep's frequencies from 1 GHz.

    The files are written into a fresh folder beside the old one, which then takes its place.
    """
    folder = Path(folder)
    work = folder.parent / f".{folder.name}.tmp{os.getpid()}"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    rows = {(row["vce"], row["ic_target"]): row for row in table.to_dict("records")}
    written = 0
    try:
        for point in points:
            if not point.reachable:
                continue
            where = f"{device} at {section}, {temp_c:g} C, Vce {point.vce:g} V, Ic {point.ic_target:g} A"
            origin = f"thex extract --corner {section} --temp {temp_c:g}"
            band = point.frozen_frequency >= TOUCHSTONE_START
            frequency = point.frozen_frequency[band]
            s_device = twoport.s_from_z(twoport.z_from_y(point.reference_y[band]))
            (work / f"{model.subckt_name('vbic', point.vce, point.ic_target)}.s2p").write_text(touchstone.text(
                frequency, s_device, comments=[f"{where}: kit VBIC model with self-heating, the frozen device's "
                                               f"AC with the thermal loop closed", origin]))
            row = rows[(point.vce, point.ic_target)]
            if not model.complete(row) or (point.vce, point.ic_target) in leave:
                continue
            elements = {name: float(row[name]) for name in model.MODEL_ELEMENTS}
            s_model = twoport.s_from_z(hybrid.device_z(frequency, **elements))
            (work / f"{model.subckt_name('hpi', point.vce, point.ic_target)}.s2p").write_text(touchstone.text(
                frequency, s_model, comments=[f"{where}: hybrid-pi of the element table, in closed form",
                                                       origin]))
            written += 1
    except BaseException:
        shutil.rmtree(work, ignore_errors=True)
        raise
    if folder.exists():
        shutil.rmtree(folder)
    os.replace(work, folder)
    return written


def read_left_out(section, temp_c, path=LEFT_OUT):
    """The committed regions left out of a corner's model."""
    rows = []
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"missing list of left-out regions {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    for number, fields in enumerate(csv.reader(lines), start=1):
        if len(fields) != 7:
            raise ValueError(f"{path}: row {number} has {len(fields)} fields, not 7")
        corner, temp, vce_lo, vce_hi, ic_lo, ic_hi, reason = fields
        if corner != section or float(temp) != float(temp_c):
            continue
        rows.append({"vce": [float(vce_lo), float(vce_hi)], "ic": [float(ic_lo), float(ic_hi)],
                     "reason": reason.strip()})
    return rows


def cores():
    """The cores this process may run on (its affinity, which a container or taskset may narrow)."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


CORNERS = tuple((section, temp_c) for section in ("hbt_typ", "hbt_bcs", "hbt_wcs") for temp_c in (-40.0, 27.0, 125.0))


def _session_job(arguments):
    kind, device, section, temp_c, folder, vces, ics = arguments
    started = time.perf_counter()
    if kind[0] == "extrinsic":
        result = extrinsic.measure(device, section, temp_c, folder, top=max(vces))
    else:
        result = session.run_session(device, section, temp_c, vces, ics, folder)
    return kind, result, time.perf_counter() - started


def run_jobs(work, jobs):
    """Benches and sessions, each in its own run folder, as many at once as jobs allows."""
    results, seconds = {}, {}
    if jobs > 1 and len(work) > 1:
        with ProcessPoolExecutor(max_workers=min(jobs, len(work))) as pool:
            for kind, result, spent in pool.map(_session_job, work):
                results[kind], seconds[kind] = result, spent
    else:
        for item in work:
            kind, result, spent = _session_job(item)
            results[kind], seconds[kind] = result, spent
    return results, seconds


def session_folders(device, section, temp_c, build=BUILD):
    runs = Path(build) / "runs"
    name = f"{device}_{corner_name(section, temp_c)}"
    return {"extrinsic": runs / f"{name}_extrinsic", "session": runs / f"{name}_session",
            "rows": runs / f"{name}_refined_rows", "columns": runs / f"{name}_refined_columns"}


def simulate(device, section, temp_c, bias_grid, jobs=None, build=BUILD):
    """The extrinsic benches and the extraction session, each in its own run folder."""
    folders = session_folders(device, section, temp_c, build)
    work = [(("extrinsic", section, temp_c), device, section, temp_c, folders["extrinsic"], bias_grid.vce, None),
            (("session", section, temp_c), device, section, temp_c, folders["session"], bias_grid.vce, bias_grid.ic)]
    results, seconds = run_jobs(work, jobs or cores())
    return (results[("extrinsic", section, temp_c)], results[("session", section, temp_c)],
            {key[0]: value for key, value in seconds.items()})


def refined_folder(device, section, temp_c, kind, step, build=BUILD):
    """Run folder of a refinement pass's new rows or new columns."""
    folder = session_folders(device, section, temp_c, build)[kind]
    return folder if step == 1 else folder.with_name(f"{folder.name}_{step}")


def simulate_refined(device, section, temp_c, base, final, jobs=None, build=BUILD, step=1):
    """Sessions for the points that a refinement pass adds: the new rows across the final currents,
    and the old rows across the new currents. Returns the points, the seconds and the sessions run,
    each as its folder's name with its rows and columns."""
    rows = [vce for vce in final.vce if vce not in base.vce]
    columns = [ic for ic in final.ic if ic not in base.ic]
    sessions = []
    if rows:
        sessions.append(("rows", tuple(rows), final.ic))
    if columns:
        sessions.append(("columns", base.vce, tuple(columns)))
    folders = {kind: refined_folder(device, section, temp_c, kind, step, build) for kind, _, _ in sessions}
    work = [((kind,), device, section, temp_c, folders[kind], vces, ics) for kind, vces, ics in sessions]
    results, seconds = run_jobs(work, jobs or cores())
    points = [point for kind in ("rows", "columns") for point in results.get((kind,), [])]
    record = [{"folder": folders[kind].name, "vce": list(vces), "ic": list(ics)} for kind, vces, ics in sessions]
    return points, {f"{key[0]}_{step}" if step > 1 else key[0]: value for key, value in seconds.items()}, record


def clear_refined(device, section, temp_c, build=BUILD):
    """Remove the refinement folders of an earlier run, which could pass for this run's."""
    folders = session_folders(device, section, temp_c, build)
    for kind in ("rows", "columns"):
        for stale in folders[kind].parent.glob(f"{folders[kind].name}*"):
            shutil.rmtree(stale, ignore_errors=True)


def session_runs(device, metadata, build=BUILD):
    """Folder, rows and columns of every session of a corner's last extraction."""
    section, temp_c = metadata["section"], metadata["temp_c"]
    folders = session_folders(device, section, temp_c, build)
    if "sessions" not in metadata.get("refinement", {}):
        raise FileNotFoundError(f"the model of {section} at {temp_c:g} C does not list its sessions; extract it again")
    base = metadata["base_grid"]
    runs = [(folders["session"], base["vce"], base["ic"])]
    runs += [(folders["session"].parent / entry["folder"], entry["vce"], entry["ic"])
             for entry in metadata["refinement"]["sessions"]]
    return runs


_SHARED = {}


def _share(measured, temp_c):
    _SHARED.update(measured=measured, temp_c=temp_c)


def _extract_shared(point):
    result = extraction.extract_point(point, _SHARED["measured"], _SHARED["temp_c"])
    return extraction.PointResult(result.row, result.misses, result.unstable)


def extract_points(points, measured, temp_c, jobs=1):
    """Each bias point's extraction, in a pool of workers when jobs allows; each worker gets the
    extrinsic result once."""
    # compiled once here, so that forked workers inherit the kernels instead of each loading them
    from . import readings, scan
    scan.warm()
    readings.warm()
    if jobs > 1 and len(points) > 1:
        with ProcessPoolExecutor(max_workers=jobs, initializer=_share, initargs=(measured, temp_c)) as pool:
            return list(pool.map(_extract_shared, points, chunksize=4))
    return [extraction.extract_point(point, measured, temp_c) for point in points]


def miss_rows(point, result):
    """The miss list's rows of one bias point: elements with no value, then unstable ones."""
    where = {"vce": point.vce, "ic_target": point.ic_target}
    rows = [dict(where, element=element, kind="no value", reason=reason) for element, reason in result.misses]
    rows += [dict(where, element=element, kind="unstable", movement=move, reason=reason)
             for element, move, reason in result.unstable]
    return rows


def extract_all(device="npn13g2_1", corners=CORNERS, bias_grid=grid.FULL_GRID, jobs=None, build=BUILD):
    """Every corner's model: all benches and sessions side by side first, then each extraction."""
    jobs = jobs or cores()
    started = time.perf_counter()
    work = []
    for section, temp_c in corners:
        kit.check_section(section)
        folders = session_folders(device, section, temp_c, build)
        work += [(("extrinsic", section, temp_c), device, section, temp_c, folders["extrinsic"], bias_grid.vce, None),
                 (("session", section, temp_c), device, section, temp_c, folders["session"], bias_grid.vce,
                  bias_grid.ic)]
    results, seconds = run_jobs(work, jobs)
    built = []
    for section, temp_c in corners:
        simulated = (results[("extrinsic", section, temp_c)], results[("session", section, temp_c)],
                     {"extrinsic": seconds[("extrinsic", section, temp_c)],
                      "session": seconds[("session", section, temp_c)]})
        built.append(extract(device, section, temp_c, bias_grid, jobs, build, simulated=simulated))
    return built, time.perf_counter() - started


def extract(device="npn13g2_1", section="hbt_typ", temp_c=27.0, bias_grid=grid.FULL_GRID, jobs=None,
            build=BUILD, simulated=None):
    """Run one (device, corner, temperature) and write its element table and model views.

    simulated, when given, holds the extrinsic result, the session's points and their seconds.
    """
    kit.check_section(section)
    started = time.perf_counter()
    jobs = jobs or cores()
    measured, points, seconds = simulated or simulate(device, section, temp_c, bias_grid, jobs, build)
    results = extract_points(points, measured, temp_c, jobs)

    # refinement where the elements curve, read at the grid points
    self_heated = sorted({float(f) for point in points if point.reachable for f in point.sh_frequency})
    band = grid.holdout_frequencies(self_heated)
    sessions = []
    clear_refined(device, section, temp_c, build)

    def add(coarse, wider, step):
        added, refined_seconds, ran = simulate_refined(device, section, temp_c, coarse, wider, jobs, build, step)
        extracted = extract_points(added, measured, temp_c, jobs)
        seconds.update(refined_seconds)
        sessions.extend(ran)
        points.extend(added)
        results.extend(extracted)
        return [result.row for result in extracted]

    final, refinement = refine.passes([result.row for result in results], bias_grid, band, add)

    order = sorted(range(len(points)), key=lambda number: (points[number].vce, points[number].ic_target))
    points = [points[number] for number in order]
    results = [results[number] for number in order]
    misses = [miss for point, result in zip(points, results) for miss in miss_rows(point, result)]
    table = pd.DataFrame([result.row for result in results])

    # where the extraction flips the Cbc/Cc split, it is carried from the neighbours; the pool's
    # workers return no PointExtraction, so those few points are extracted again here
    by_bias = {(point.vce, point.ic_target): point for point in points}
    table, split_record = split.carry(
        table, lambda vce, ic: extraction.extract_point(by_bias[(vce, ic)], measured, temp_c))
    paths = model_paths(device, section, temp_c, build)
    paths["csv"].parent.mkdir(parents=True, exist_ok=True)
    model.write_table(table, paths["csv"])
    prefix = library_prefix(section, temp_c)
    played = time.perf_counter()
    own = own_points(device, section, temp_c, table, prefix, band, build)
    seconds["own_points"] = time.perf_counter() - played
    model.write_library(table, paths["lib"], prefix, own["misses"], 100 * own["bound"])
    write_touchstone(paths["touchstone"], points, table, device, section, temp_c,
                     {(miss["vce"], miss["ic_target"]) for miss in own["misses"]})

    frequencies = sorted({float(f) for point in points if point.reachable for f in point.frozen_frequency})
    saturation = [[point.vce, point.ic_target, point.ic / point.ib] for point in points
                  if math.isfinite(point.ic) and math.isfinite(point.ib) and grid.saturated(point.ic, point.ib)]
    metadata = {
        "generator": "thex extract",
        "arithmetic": arithmetic.summary(),
        "device": device,
        "section": section,
        "temp_c": temp_c,
        "grid": {"vce": list(final.vce), "ic": list(final.ic)},
        "base_grid": {"vce": list(bias_grid.vce), "ic": list(bias_grid.ic)},
        "refinement": {"bound": refine.BOUND, "share": refine.SHARE, "candidates": refinement, "sessions": sessions},
        "saturation": {"rule": f"0 < Ic/Ib < {grid.SATURATION_GAIN:g}", "points": saturation},
        "unreachable": [[point.vce, point.ic_target, point.ic, point.steps, point.reason or "bias search"]
                        for point in points if not point.reachable],
        "extraction_bias": [[point.vce, point.ic_target] for point in points],
        "extraction_frequencies": sorted(set(frequencies + self_heated + cold_frequencies(measured.cold))),
        "split": split_record,
        "holdout_points": [list(point) for point in grid.holdout_points(final, grid.named_points(section, temp_c))],
        "holdout_frequencies": [float(f) for f in grid.holdout_frequencies(self_heated)],
        "planned_region": grid.PLANNED_REGION,
        "left_out": read_left_out(section, temp_c),
        "extrinsic": {"rb": measured.rb, "rc": measured.rc, "re": measured.re, "card": measured.card,
                      "substrate_share": measured.substrate_share, "rises": list(measured.rises),
                      "by_rise": measured.by_rise},
        "cold": dict(measured.cold.summary(), vces=[float(v) for v in measured.cold.substrate.vcs],
                     network_worst_error=worst_network_error(table)),
        "widening": {"share": windows.WIDENING, "unstable_limit": extraction.UNSTABLE_LIMIT},
        "misses": misses,
        "own_points": own,
        "seconds": {"simulation": seconds, "total": time.perf_counter() - started},
    }
    _write_json(paths["json"], metadata)
    return table, metadata, paths


def own_point_folder(device, section, temp_c, build=BUILD):
    return Path(build) / "runs" / f"{device}_{corner_name(section, temp_c)}_own_points"


def own_points(device, section, temp_c, table, prefix, frequencies, build=BUILD):
    """Every complete row's subcircuit, as the library writes it, played as the playback plays it at
    its own bias point; the record lists those that miss the bound in a class or cannot be played."""
    from . import playback  # which imports this module

    corner = playback.local_corner(section, temp_c, build, own_point_folder(device, section, temp_c, build))
    points = playback.play_own(device, corner, playback.row_points(table, prefix, 0), frequencies, build)
    misses = [{"name": point.subcircuit[0], "vce": point.vce, "ic_target": point.ic,
               "errors_pct": {name: 100 * value for name, value in point.errors.items()} if point.errors else None,
               "reason": point.reason or ""}
              for point in points if playback.misses(point)]
    return {"bound": playback.BOUND, "played": len(points), "misses": misses}


def cold_frequencies(measured):
    """Every frequency at which the cold bench read the device."""
    return [float(f) for f in np.concatenate([measured.band_frequency, measured.substrate.frequency])]


def worst_network_error(table):
    """Largest error of the fitted substrate network over its band, across the table."""
    errors = table["sub_fit_error"].dropna() if "sub_fit_error" in table else []
    if len(errors) == 0:
        raise ValueError("no bias point has a fitted substrate network")
    return float(errors.max())


def _write_json(path, data):
    model.write_atomic(path, json.dumps(data, indent=1, default=float) + "\n")


def load(device, section, temp_c, build=BUILD):
    paths = model_paths(device, section, temp_c, build)
    for kind in ("csv", "json"):
        if not paths[kind].is_file():
            raise FileNotFoundError(f"no model at {paths[kind]}; run 'thex extract' for {section} at {temp_c:g} C")
    table = model.read_table(paths["csv"])
    metadata = json.loads(paths["json"].read_text())
    return table, metadata


def in_region(region, vce, ic):
    return (region["vce"][0] - 1e-12 <= vce <= region["vce"][1] + 1e-12
            and region["ic"][0] * (1 - 1e-9) <= ic <= region["ic"][1] * (1 + 1e-9))


def saturated_cells(table, element_grid=None):
    """Cells with a saturated corner: beyond the saturation boundary, neither planned nor counted."""
    element_grid = element_grid or model.ElementGrid(table)
    flagged = {key for key, row in element_grid.rows.items() if bool(row.get("saturated", False))}
    cells = []
    for cell in element_grid.cells():
        (vce_lo, ic_lo), (_, ic_hi), (vce_hi, _), _ = cell.corners
        if any(corner in flagged for corner in cell.corners):
            cells.append(((vce_lo, vce_hi), (ic_lo, ic_hi)))
    return cells


def covered_cells(table, metadata, element_grid=None):
    """Cells of the grid that the written model serves: all corners usable and not left out."""
    served = []
    for cell in (element_grid or model.ElementGrid(table)).cells():
        (vce_lo, ic_lo), (_, ic_hi), (vce_hi, _), _ = cell.corners
        centre = ((vce_lo + vce_hi) / 2, math.sqrt(ic_lo * ic_hi))
        if cell.usable and not any(in_region(region, *centre) for region in metadata["left_out"]):
            served.append(((vce_lo, vce_hi), (ic_lo, ic_hi)))
    return served


def coverage_pct(table, metadata, element_grid=None):
    """Served area over the planned region less the cells beyond the saturation boundary."""
    planned = metadata["planned_region"]
    element_grid = element_grid or model.ElementGrid(table)
    beyond = saturated_cells(table, element_grid)
    area = sum(grid.region_area(vce, ic) for vce, ic in covered_cells(table, metadata, element_grid)
               if (vce, ic) not in beyond)
    planned_area = grid.region_area(planned["vce"], planned["ic"]) - sum(grid.region_area(*cell) for cell in beyond)
    return 100 * area / planned_area
