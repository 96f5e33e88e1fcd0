"""Writes arithmetic_case.json: the readings of one bias point whose elements follow the arithmetic
(hbt_typ, -40 C, 1.9 V, 1 uA), and every number that the pinned arithmetic extracts from them.

    make models && .venv/bin/python tests/cases/make_arithmetic_case.py

The readings are those of the last `thex extract --all`, read again from its run folders, so the
case holds the very point of the model's table.
"""

import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import thex  # noqa: E402  (pins the arithmetic before numpy loads)
from thex import run, sensitivity  # noqa: E402

import arithmetic_case  # noqa: E402

DEVICE, SECTION, TEMP_C, VCE, IC = "npn13g2_1", "hbt_typ", -40.0, 1.9, 1e-6
CASE = HERE / "arithmetic_case.json"


def main():
    table, metadata = run.load(DEVICE, SECTION, TEMP_C)
    points, measured = sensitivity.session_points(DEVICE, metadata)
    point = sensitivity.find_point(points, VCE, IC)
    sensitivity.extract_again(point, measured, TEMP_C, table)
    case = {"generator": "tests/cases/make_arithmetic_case.py", "arithmetic": thex.ARITHMETIC, "device": DEVICE,
            "section": SECTION, "temp_c": TEMP_C}
    case.update(arithmetic_case.pack(point, measured))
    case["expected"] = arithmetic_case.extracted(case)
    CASE.write_text(json.dumps(case, separators=(",", ":")) + "\n")
    print(f"{CASE}: {len(case['expected'])} numbers")


if __name__ == "__main__":
    main()
