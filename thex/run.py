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

from . import extraction, extrinsic, grid, hybrid, kit, model, session, touchstone, twoport, windows

ROOT = session.ROOT
BUILD = ROOT / "build"
LEFT_OUT = ROOT / "models" / "left_out.csv"


def corner_name(section, temp_c):
    return f"{section}_{temp_c:g}c".replace("-", "m")


def model_paths(device, section, temp_c, build=BUILD):
    base = Path(build) / "models" / device / corner_name(section, temp_c)
    paths = {kind: base.with_suffix(f".{kind}") for kind in ("csv", "json", "lib")}
    paths["touchstone"] = base.parent / f"{base.name}_s2p"
    return paths


def write_touchstone(folder, points, table, device, section, temp_c):
    """S at 50 ohm of the self-heated VBIC run and of the hybrid-pi at every reached grid point."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    rows = {(row["vce"], row["ic_target"]): row for _, row in table.iterrows()}
    written = 0
    for point in points:
        if not point.reachable:
            continue
        where = f"{device} at {section}, {temp_c:g} C, Vce {point.vce:g} V, Ic {point.ic_target:g} A"
        origin = f"thex extract --corner {section} --temp {temp_c:g}"
        s_device = twoport.s_from_z(twoport.z_from_y(point.sh_y))
        touchstone.write(folder / f"{model.subckt_name('vbic', point.vce, point.ic_target)}.s2p",
                         point.sh_frequency, s_device,
                         comments=[f"{where}: kit VBIC model with self-heating, ngspice AC", origin])
        row = rows[(point.vce, point.ic_target)]
        if not model.complete(row):
            continue
        elements = {name: float(row[name]) for name in model.MODEL_ELEMENTS}
        s_model = twoport.s_from_z(hybrid.device_z(point.sh_frequency, **elements))
        touchstone.write(folder / f"{model.subckt_name('hpi', point.vce, point.ic_target)}.s2p",
                         point.sh_frequency, s_model,
                         comments=[f"{where}: hybrid-pi of the element table, in closed form", origin])
        written += 1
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


def _session_job(arguments):
    kind, device, section, temp_c, folder, vces, ics = arguments
    started = time.perf_counter()
    if kind == "extrinsic":
        result = extrinsic.measure(device, section, temp_c, folder, top=max(vces))
    else:
        result = session.run_session(device, section, temp_c, vces, ics, folder)
    return kind, result, time.perf_counter() - started


def simulate(device, section, temp_c, bias_grid, jobs=None, build=BUILD):
    """The extrinsic benches and the extraction session, each in its own run folder."""
    runs = Path(build) / "runs"
    name = f"{device}_{corner_name(section, temp_c)}"
    work = [("extrinsic", device, section, temp_c, runs / f"{name}_extrinsic", bias_grid.vce, None),
            ("session", device, section, temp_c, runs / f"{name}_session", bias_grid.vce, bias_grid.ic)]
    jobs = jobs or os.cpu_count() or 1
    results, seconds = {}, {}
    if jobs > 1:
        with ProcessPoolExecutor(max_workers=min(jobs, len(work))) as pool:
            for kind, result, spent in pool.map(_session_job, work):
                results[kind], seconds[kind] = result, spent
    else:
        for item in work:
            kind, result, spent = _session_job(item)
            results[kind], seconds[kind] = result, spent
    return results["extrinsic"], results["session"], seconds


def miss_rows(point, result):
    """The miss list's rows of one bias point: elements with no value, then unstable ones."""
    where = {"vce": point.vce, "ic_target": point.ic_target}
    rows = [dict(where, element=element, kind="no value", reason=reason) for element, reason in result.misses]
    rows += [dict(where, element=element, kind="unstable", movement=move, reason=reason)
             for element, move, reason in result.unstable]
    return rows


def extract(device="npn13g2_1", section="hbt_typ", temp_c=27.0, bias_grid=grid.FIRST_GRID, jobs=None,
            build=BUILD):
    """Run one (device, corner, temperature) and write its element table and model views."""
    kit.check_section(section)
    started = time.perf_counter()
    measured, points, seconds = simulate(device, section, temp_c, bias_grid, jobs, build)
    rows, misses = [], []
    for point in points:
        result = extraction.extract_point(point, measured, temp_c)
        rows.append(result.row)
        misses += miss_rows(point, result)
    table = pd.DataFrame(rows)
    paths = model_paths(device, section, temp_c, build)
    paths["csv"].parent.mkdir(parents=True, exist_ok=True)
    model.write_table(table, paths["csv"])
    prefix = f"hpi_{corner_name(section, temp_c)}"
    model.write_library(table, paths["lib"], prefix)
    write_touchstone(paths["touchstone"], points, table, device, section, temp_c)

    frequencies = sorted({float(f) for point in points if point.reachable for f in point.iso_frequency})
    self_heated = sorted({float(f) for point in points if point.reachable for f in point.sh_frequency})
    metadata = {
        "generator": "thex extract",
        "device": device,
        "section": section,
        "temp_c": temp_c,
        "grid": {"vce": list(bias_grid.vce), "ic": list(bias_grid.ic)},
        "extraction_bias": [[point.vce, point.ic_target] for point in points],
        "extraction_frequencies": sorted(set(frequencies + self_heated + cold_frequencies(measured.cold))),
        "holdout_points": [list(point) for point in grid.holdout_points(bias_grid)],
        "holdout_frequencies": [float(f) for f in grid.holdout_frequencies(self_heated)],
        "planned_region": grid.PLANNED_REGION,
        "left_out": read_left_out(section, temp_c),
        "extrinsic": {"rb": measured.rb, "rc": measured.rc, "re": measured.re, "card": measured.card,
                      "substrate_share": measured.substrate_share},
        "cold": dict(measured.cold.summary(), vces=[float(v) for v in measured.cold.substrate.vcs],
                     network_worst_error=worst_network_error(table)),
        "widening": {"share": windows.WIDENING, "unstable_limit": extraction.UNSTABLE_LIMIT},
        "misses": misses,
        "seconds": {"simulation": seconds, "total": time.perf_counter() - started},
    }
    _write_json(paths["json"], metadata)
    return table, metadata, paths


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


def covered_cells(table, metadata):
    """Cells of the grid that the written model serves: all corners usable and not left out."""
    served = []
    for cell in model.cells(table):
        (vce_lo, ic_lo), (_, ic_hi), (vce_hi, _), _ = cell.corners
        centre = ((vce_lo + vce_hi) / 2, math.sqrt(ic_lo * ic_hi))
        if cell.usable and not any(in_region(region, *centre) for region in metadata["left_out"]):
            served.append(((vce_lo, vce_hi), (ic_lo, ic_hi)))
    return served


def coverage_pct(table, metadata):
    planned = metadata["planned_region"]
    area = sum(grid.region_area(vce, ic) for vce, ic in covered_cells(table, metadata))
    return 100 * area / grid.region_area(planned["vce"], planned["ic"])
