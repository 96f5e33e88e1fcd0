"""Writes findings_points_hbt_typ_27c.json: .venv/bin/python tests/cases/make_findings_points.py after thex extract --corner hbt_typ --temp 27.

The case holds the element-table rows of the bias points that tests/test_findings_checks.py and
tests/test_optimiser.py simulate again, the frozen sweep and the band the rules read from the
model's metadata, and the intrinsic Y over the frozen sweep at the optimiser's point. NaN is
written as null.
"""

import json
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

import thex  # noqa: E402,F401  (pins the arithmetic before numpy loads)
import numpy as np  # noqa: E402

from thex import extraction, model, sensitivity, twoport  # noqa: E402
from thex.findings import attach_session, base  # noqa: E402

DEVICE = "npn13g2_1"
SECTION, TEMP_C = "hbt_typ", 27.0
CASE = HERE / "findings_points_hbt_typ_27c.json"

POINTS = ((1.0, 1e-3), (2.2, 4.21697e-3), (2.2, 1e-3))
OPTIMISER_POINT = (1.0, 1e-3)
COLUMNS = tuple(dict.fromkeys(model.REQUIRED_COLUMNS + base.COLUMNS))


def number(value):
    value = float(value)
    return value if math.isfinite(value) else None


def row_of(typical, vce, ic):
    row = typical.row(vce, ic)
    if row is None:
        raise SystemExit(f"the model of {SECTION} at {TEMP_C:g} C has no row at {vce:g} V, {ic:g} A")
    return {name: bool(row[name]) if name == "reachable" else number(row[name]) for name in COLUMNS}


def intrinsic(typical, vce, ic):
    point = sensitivity.find_point(typical.points, vce, ic)
    y = twoport.inverse(extraction.deembedded(point, typical.measured))
    return {"vce": vce, "ic": ic, "frequency": point.frozen_frequency.tolist(),
            "real": np.real(y).tolist(), "imag": np.imag(y).tolist()}


def main():
    typical = base.load(DEVICE, SECTION, TEMP_C)
    attach_session(typical)
    case = {
        "generator": "tests/cases/make_findings_points.py",
        "device": DEVICE,
        "section": SECTION,
        "temp_c": TEMP_C,
        # only the frozen sweep of the model's frequencies, which is all that grid_sweep matches
        "extraction_frequencies": base.grid_sweep(typical.metadata).tolist(),
        "holdout_frequencies": [float(frequency) for frequency in typical.metadata["holdout_frequencies"]],
        "rows": [row_of(typical, vce, ic) for vce, ic in POINTS],
        "intrinsic": intrinsic(typical, *OPTIMISER_POINT),
    }
    CASE.write_text(json.dumps(case, separators=(",", ":"), allow_nan=False) + "\n")
    print(f"{CASE}: {len(case['rows'])} rows, {len(case['intrinsic']['frequency'])} frequencies, "
          f"{CASE.stat().st_size / 1e3:.0f} kB")


if __name__ == "__main__":
    main()
