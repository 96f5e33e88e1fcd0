"""Writes solve_reference_hbt_typ_27c.csv: the seven solved elements of every bias point of the
hbt_typ, 27 C table as the solve of a given commit gives them from this tree's readings.

    .venv/bin/python tests/cases/make_solve_reference.py COMMIT

This tree runs its benches and sessions as tests/test_solve_reference.py does, over the final grid of
its own extraction, and writes what the commit's extract_point reads of each bias point to a JSON
file. That is the bias, the frozen device's Y, frequency and operating point under the commit's
names (iso_y, iso_frequency, iso_op), the Gummel sweep, and Rb, Rc and RE at the point's junction
temperature. The commit is checked out into a temporary worktree, where its own extrinsic.measure
runs the cold bench and its extract_point solves every point with that point's Rb, Rc and RE.
"""

import csv
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import thex  # noqa: F401  (pins the arithmetic before numpy loads)
from thex import grid, run

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
OUTPUT = HERE / "solve_reference_hbt_typ_27c.csv"
ELEMENTS = ("go", "cbe", "cbc", "cc", "rbb", "cce", "tau_d")
DEVICE, SECTION, TEMP = "npn13g2_1", "hbt_typ", 27.0
BIAS = ("index", "vce", "ic_target", "reachable", "steps", "vbe", "ic", "ib", "ie", "isub", "rise", "reason")

OLD_SOLVE = '''
import dataclasses
import json
import sys

import numpy as np

from thex import cold, extraction, extrinsic, session


def complex_array(parts):
    return np.stack([parts["real"], parts["imag"]], axis=-1).view(complex)[..., 0]


def bias_point(entry):
    point = session.BiasPoint(**entry["bias"])
    if entry["iso_y"] is not None:
        point.iso_op = entry["iso_op"]
        point.iso_frequency = np.array(entry["iso_frequency"])
        point.iso_y = complex_array(entry["iso_y"])
        point.gummel = {name: np.array(values) for name, values in entry["gummel"].items()}
    return point


source, folder, output = sys.argv[1:]
readings = json.load(open(source))
device, section, temp_c, top = (readings[name] for name in ("device", "section", "temp_c", "top"))
measured = extrinsic.measure(device, section, temp_c, folder, top=top)
# The substrate branch is read inside Rc, and the commit's flyback gives an ambient Rc 2.3e-5 away
# from this tree's, so the cold bench is read again with this tree's.
measured.cold = extrinsic.read_cold(folder, readings["rc"], temp_c, section, cold.collector_sweep(top))
if not (measured.cold.cbep == readings["cbep"] and measured.cold.cbcp == readings["cbcp"]
        and np.array_equal(measured.cold.substrate.admittance, complex_array(readings["substrate"]))):
    sys.exit("the cold bench of the commit does not read what this tree's reads")

rows = []
for entry in readings["points"]:
    here = dataclasses.replace(measured, **entry["access"]) if entry["access"] else measured
    row = extraction.extract_point(bias_point(entry), here, temp_c).row
    rows.append([repr(float(row[name])) for name in readings["columns"]])
json.dump(rows, open(output, "w"))
'''


def parts(values):
    return {"real": values.real.tolist(), "imag": values.imag.tolist()}


def reading(point, measured):
    """What the commit's extract_point reads of a bias point, under its names."""
    entry = {"bias": {name: getattr(point, name) for name in BIAS}, "access": None, "iso_op": None,
             "iso_frequency": None, "iso_y": None, "gummel": None}
    if point.reachable:
        entry.update(access=measured.at(point.rise), iso_op=point.frozen_op,
                     iso_frequency=point.frozen_frequency.tolist(), iso_y=parts(point.frozen_y),
                     gummel={name: values.tolist() for name, values in point.gummel.items()})
    return entry


def readings(build):
    _, metadata, _ = run.extract(DEVICE, SECTION, TEMP, build=build / "extract")
    final = grid.Grid(vce=tuple(sorted(metadata["grid"]["vce"])), ic=tuple(sorted(metadata["grid"]["ic"])))
    measured, points, _ = run.simulate(DEVICE, SECTION, TEMP, grid.FULL_GRID, build=build / "readings")
    added, _, _ = run.simulate_refined(DEVICE, SECTION, TEMP, grid.FULL_GRID, final, build=build / "readings")
    points = sorted(points + added, key=lambda point: (point.vce, point.ic_target))
    return {"device": DEVICE, "section": SECTION, "temp_c": TEMP, "top": max(grid.FULL_GRID.vce),
            "columns": ("vce", "ic_target") + ELEMENTS, "rc": measured.rc, "cbep": measured.cold.cbep,
            "cbcp": measured.cold.cbcp, "substrate": parts(measured.cold.substrate.admittance),
            "points": [reading(point, measured) for point in points]}


def main(commit):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        source = folder / "readings.json"
        source.write_text(json.dumps(readings(folder / "build")))
        tree = folder / "tree"
        subprocess.run(["git", "-C", str(ROOT), "worktree", "add", "--detach", str(tree), commit], check=True)
        try:
            script = folder / "old_solve.py"
            script.write_text(OLD_SOLVE)
            dump = folder / "elements.json"
            # The environment carries the arithmetic that importing thex pinned here. Without it the
            # commit's C(V) fit put Cbep 2.6e-11 away from this tree's.
            subprocess.run([sys.executable, str(script), str(source), str(folder / "extrinsic"), str(dump)],
                           cwd=tree, check=True, env={**os.environ, "PYTHONPATH": str(tree)})
            rows = json.loads(dump.read_text())
        finally:
            subprocess.run(["git", "-C", str(ROOT), "worktree", "remove", "--force", str(tree)], check=True)

    with OUTPUT.open("w", newline="") as handle:
        handle.write(f"# generated by tests/cases/make_solve_reference.py with the solve of commit {commit}, "
                     f"run on the readings of this tree's extraction of hbt_typ at 27 C\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(("vce", "ic_target") + ELEMENTS)
        writer.writerows(rows)
    print(f"{len(rows)} bias points written to {OUTPUT}")


if __name__ == "__main__":
    main(sys.argv[1])
