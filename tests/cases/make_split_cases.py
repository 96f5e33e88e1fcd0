"""Writes split_case_*.json: the two points where a flipped Cbc/Cc split at one corner put the playback
past 5% inside a served cell, with what the test needs to carry the split and play the point again.

    make models && .venv/bin/python tests/cases/make_split_cases.py

Each case holds the element table's rows (as extracted, before any carry) of the cell's corners and
of their neighbours, the readings of every flipped corner as the last `thex extract --all` took them
from its run folders, and the elements that the model carries there.
"""

import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import thex  # noqa: E402  (pins the arithmetic before numpy loads)
from thex import extraction, model, run, sensitivity, split  # noqa: E402

import arithmetic_case  # noqa: E402

DEVICE = "npn13g2_1"
CASES = {
    "split_case_bcs_125c.json": ("hbt_bcs", 125.0, 0.9, 1.33352e-4),
    "split_case_wcs_125c.json": ("hbt_wcs", 125.0, 0.401, 4.21697e-4),
}
COLUMNS = model.REQUIRED_COLUMNS


def as_extracted(row):
    """A table row with the extraction's own intrinsic elements, as if the split had not been carried."""
    values = {name: row[name] for name in COLUMNS}
    values.update({name: row[f"{name}_extracted"] for name in extraction.INTRINSIC})
    values["reachable"] = bool(row["reachable"])
    return {name: (value if isinstance(value, bool) else float(value)) for name, value in values.items()}


def case(section, temp_c, vce, ic):
    table, metadata = run.load(DEVICE, section, temp_c)
    element_grid = model.ElementGrid(table)
    corners = element_grid.cell_of(vce, ic)
    i, j = list(element_grid.vce).index(corners[0][0]), list(element_grid.ic).index(corners[0][1])
    vces = element_grid.vce[max(i - 1, 0):i + 3]
    ics = element_grid.ic[max(j - 1, 0):j + 3]
    rows = [as_extracted(element_grid.rows[(a, b)]) for a in vces for b in ics]

    points, measured = sensitivity.session_points(DEVICE, metadata)
    flipped = []
    for corner in corners:
        row = element_grid.rows[corner]
        if not row["split_carried"]:
            continue
        point = sensitivity.find_point(points, *corner)
        flipped.append(dict(arithmetic_case.pack(point, measured), split_held=float(row["split_held"]),
                            carried={name: float(row[name]) for name in extraction.INTRINSIC}))
    return {"generator": "tests/cases/make_split_cases.py", "arithmetic": thex.ARITHMETIC, "device": DEVICE,
            "section": section, "temp_c": temp_c, "point": [vce, ic], "corners": [list(c) for c in corners],
            "holdout_frequencies": metadata["holdout_frequencies"], "rows": rows, "flipped": flipped,
            "split_rule": split.RULE}


def main():
    for name, arguments in CASES.items():
        data = case(*arguments)
        (HERE / name).write_text(json.dumps(data, separators=(",", ":")) + "\n")
        print(f"{HERE / name}: {len(data['rows'])} rows, {len(data['flipped'])} flipped corners")


if __name__ == "__main__":
    main()
