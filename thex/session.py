"""One ngspice session per (device, corner, temperature): bias search, AC and Gummel runs."""

import os
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, spice, twoport

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"

DEVICES = {"npn13g2_1": {"wrapper": "npn13g2_1.sp", "instance": "q.xdut.x1.qnpn13g2", "thermal": "xdut.x1.t"}}

SETTINGS = {
    "vbe_start": 0.75,
    "max_steps": 12,
    "rel_tol": 1e-3,
    "max_step": 0.1,
    "vbe_limit": 1.3,
    "points_per_decade": 40,
    "iso_start": "1k",
    "iso_stop": "200g",
    "sh_start": "1g",
    "sh_stop": "60g",
    "gummel_span": 0.03,
    "gummel_step": 0.001,
}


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
    iso_op: dict = field(default_factory=dict)
    iso_frequency: np.ndarray = None
    iso_y: np.ndarray = None
    sh_frequency: np.ndarray = None
    sh_y: np.ndarray = None
    gummel: dict = field(default_factory=dict)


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
    return {"device": device, "section": section, "temp": f"{temp_c:g}", "wrapper": info["wrapper"]}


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


def run_session(device, section, temp_c, vces, ics, folder, settings=None, card_files=()):
    """Run the extraction session; returns the parsed bias points. Fails on any ngspice error.

    card_files are model files copied beside the deck, where ngspice finds them before the kit's.
    """
    values = dict(SETTINGS, **(settings or {}))
    fields = fields_for(device, section, temp_c)
    info = DEVICES[device]
    work = fresh_folder(folder)
    shutil.copy(CELLS / info["wrapper"], work / info["wrapper"])
    for path in card_files:
        shutil.copy(path, work / Path(path).name)
    fields.update(values)
    fields.update({
        "vces": number_list(vces),
        "ics": number_list(ics),
        "gm_param": f"{info['instance']}[gm]",
        "iso_dtemp": f"{info['instance']}[dtemp]",
        "thermal_node": info["thermal"],
    })
    try:
        (work / "session.sp").write_text(render("session.sp", **fields))
        (work / "iso.cir").write_text(render("iso.cir", **fields))
        log = spice.run(work, "session.sp")
        points = parse_session(work, log, vces, ics)
    except BaseException:
        shutil.rmtree(work, ignore_errors=True)
        raise
    finish(work, folder)
    return points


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
        _, op = spice.read_table(folder / f"op_{index}", columns=9)
        vce, target, vbe, ic, ib, ie, isub, rise = op[0, 1:]
        reachable, steps = status[index]
        point = BiasPoint(index, vces[index // len(ics)], ics[index % len(ics)], reachable, steps,
                          vbe, ic, ib, ie, isub, rise)
        if abs(vce - point.vce) > 1e-9 or abs(target / point.ic_target - 1) > 1e-6:
            raise spice.SpiceError(f"{folder}/op_{index}: bias ({vce}, {target}) where ({point.vce}, {point.ic_target}) was expected")
        if reachable:
            _, iso_op = spice.read_table(folder / f"iso_op_{index}", columns=4)
            point.iso_op = dict(zip(("ic", "ib", "ie"), iso_op[0, 1:]))
            point.iso_frequency, point.iso_y = read_two_port(folder, "iso", index)
            point.sh_frequency, point.sh_y = read_two_port(folder, "sh", index)
            _, gummel = spice.read_table(folder / f"gummel_{index}", columns=4)
            point.gummel = {"vb": gummel[:, 0], "ib": -gummel[:, 1], "ic": -gummel[:, 2], "ie": gummel[:, 3]}
        points.append(point)
    return points


def read_two_port(folder, kind, index):
    frequency, (base_b, collector_b) = spice.read_complex(Path(folder) / f"{kind}_b_{index}", 2)
    frequency_c, (base_c, collector_c) = spice.read_complex(Path(folder) / f"{kind}_c_{index}", 2)
    if frequency.shape != frequency_c.shape or np.any(frequency != frequency_c):
        raise spice.SpiceError(f"{folder}: {kind} sweeps of point {index} differ in frequency")
    y = twoport.y_from_excitations((-base_b, -base_c), (-collector_b, -collector_c))
    return frequency, y
