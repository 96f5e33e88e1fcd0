"""Writes findings_case.csv and findings_case.json, a small built model of hbt_typ at 27 C whose values
sit just past and just under the limits of thex.findings, for tests/test_findings_rules.py.

    .venv/bin/python tests/cases/make_findings_case.py

thex.model.read_table takes the first line of the CSV as its header, so the table cannot carry a note
of its own; the JSON's "generator" field names this script for both files.
"""

import json
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

import thex  # noqa: E402,F401  (pins the arithmetic before numpy loads)
import pandas as pd  # noqa: E402

from thex import extraction, grid, model, session  # noqa: E402
from thex.findings import avalanche, base  # noqa: E402

VCES = (1.0, 1.1, 1.2, 1.3, 1.4)
ICS = (1e-6, 1e-5, 1e-4, 1e-3)

# hbt_typ at 27 C and 1.2 V, rounded, by Ic. The extracted Cce wanders about zero, so the case takes a
# small rising one; gbc and gav are zero except where a point sets them, which keeps their shares at zero.
TYPICAL = {
    "rbe": (2.07e7, 2.2e6, 2.27e5, 1.73e4),
    "gmo": (3.78e-5, 3.76e-4, 3.63e-3, 2.88e-2),
    "go": (4.3e-9, 4.26e-8, 3.97e-7, 2.49e-6),
    "cbe": (2.55e-15, 2.71e-15, 3.55e-15, 9.46e-15),
    "cbc": (7.8e-16, 7.8e-16, 7.9e-16, 8.0e-16),
    "cc": (5.9e-16, 5.9e-16, 5.9e-16, 5.9e-16),
    "rbb": (72.5, 71.5, 69.3, 53.6),
    "cce": (1e-17, 2e-17, 3e-17, 4e-17),
    "tau_d": (2.4e-14, 2.35e-14, 2.24e-14, 2.15e-14),
    "gbc": (0.0, 0.0, 0.0, 0.0),
    "gav": (0.0, 0.0, 0.0, 0.0),
}
GAIN = (740.0, 795.0, 819.0, 612.0)
CONSTANT = {"rb": 23.15, "rc": 52.78, "re": 28.67, "cbep": 2.07e-16, "cbcp": 5.9e-16, "sub_cj": 1.12e-15,
            "sub_rs": 37.29, "sub_rp": 398.8, "sub_cp": 2.146e-14}
CARD = {"re": 28.52, "rcx": 52.0, "rci": 51.6, "rbx": 25.86, "rbi": 82.11}
READINGS = ("p1", "p2", "p3", "p4", "rbb", "cce", "tau_d")
# spreads, moves and closures of a clean point, relative
SMALL = 1e-4

SATURATION_RULE = "0 < Ic/Ib < 10"
AVALANCHE_PAST, AVALANCHE_UNDER = 0.0501, 0.0499


def typical_row(vce, ic):
    j = ICS.index(ic)
    row = {"vce": vce, "ic_target": ic, "reachable": True, "saturated": False, "ic": ic, "ib": ic / GAIN[j],
           "gain": GAIN[j]}
    row.update(CONSTANT)
    row.update({name: values[j] for name, values in TYPICAL.items()})
    for reading in READINGS:
        row[f"{reading}_spread"] = SMALL
        row[f"{reading}_closure"] = SMALL
    for element in extraction.INTRINSIC:
        row[f"{element}_move"] = SMALL
    return row


def sweeps():
    """The frozen sweep as the extraction reads it, and the part from 5 to 40 GHz as the band."""
    start, stop = (base.spice_number(session.SETTINGS[name]) for name in ("frozen_start", "frozen_stop"))
    sweep = grid.sweep(start, stop, session.SETTINGS["points_per_decade"])
    return sweep, sweep[(sweep >= 5e9) & (sweep <= 40e9)]


def worst_share(row, band, bottom):
    elements = {name: row[name] for name in TYPICAL}
    return max(avalanche.shares(elements, band, bottom).values())


def tuned_gbc(row, target, band, bottom):
    """The gbc at which the row's largest avalanche share is the target; the share rises with gbc."""
    low, high = 1e-12, 1e-6
    for _ in range(200):
        middle = math.sqrt(low * high)
        if worst_share(dict(row, gbc=middle), band, bottom) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def case_rows(band, bottom):
    rows = {(vce, ic): typical_row(vce, ic) for vce in VCES for ic in ICS}

    # negative cce at 1.01 and 0.99 times its uncertainty
    for vce, times in ((1.0, 1.01), (1.1, 0.99)):
        rows[(vce, 1e-6)].update(cce=-5e-18, cce_spread=1 / times)

    # go falls by 2.01% and 1.99%; cbe falls by 3% within a 3% spread at each end
    rows[(1.0, 1e-4)]["go"] = rows[(1.0, 1e-5)]["go"] * (1 - 0.0201)
    rows[(1.1, 1e-4)]["go"] = rows[(1.1, 1e-5)]["go"] * (1 - 0.0199)
    rows[(1.2, 1e-4)]["cbe"] = rows[(1.2, 1e-5)]["cbe"] * (1 - 0.03)
    for ic in (1e-5, 1e-4):
        rows[(1.2, ic)]["p3_spread"] = 0.03

    # the search stopped short at 1.0 V, 1 mA; the row keeps what extract_point leaves there
    unreachable = rows[(1.0, 1e-3)]
    unreachable.update(reachable=False, ic=6.2e-4, ib=6.2e-4 / GAIN[3], gain=math.nan)
    for name in ("rbe", "gmo", "cbep", "cbcp", "sub_cj", "sub_rs", "sub_rp", "sub_cp") + tuple(TYPICAL):
        unreachable[name] = math.nan
    for name in unreachable:
        if name.endswith(("_spread", "_closure", "_move")):
            unreachable[name] = math.nan

    # Rbe below zero with Ib reversed (saturated as well), and below zero with Ib forward
    rows[(1.1, 1e-3)].update(rbe=-1.73e4, ib=-2e-7, gain=1e-3 / -2e-7, saturated=True)
    rows[(1.2, 1e-3)]["rbe"] = -1.73e4

    # Cbe below zero where its window could not be widened, and the windows that gave Cce and tau_d nothing
    rows[(1.2, 1e-6)].update(cbe=-1e-16, cbe_move=math.nan, cce=math.nan, cce_spread=0.0298, tau_d=math.nan,
                             tau_d_closure=0.182)

    # the correction failed, so no intrinsic element
    for name in extraction.INTRINSIC:
        rows[(1.4, 1e-6)][name] = math.nan

    # avalanche: gbc alone just past and just under 5%, then gbc and gav both past, each the larger once
    rows[(1.3, 1e-6)]["gbc"] = tuned_gbc(rows[(1.3, 1e-6)], AVALANCHE_PAST, band, bottom)
    rows[(1.3, 1e-5)]["gbc"] = tuned_gbc(rows[(1.3, 1e-5)], AVALANCHE_UNDER, band, bottom)
    rows[(1.3, 1e-4)].update(gbc=2e-8, gav=-4.4e-4)
    rows[(1.3, 1e-3)].update(gbc=2e-8, gav=-2e-3)
    for ic, larger in ((1e-4, "gbc"), (1e-3, "gav")):
        elements = {name: rows[(1.3, ic)][name] for name in TYPICAL}
        shares = avalanche.shares(elements, band, bottom)
        worst = {name: max(shares[(name, quantity)] for quantity in ("Re Y12", "output conductance"))
                 for name in avalanche.AVALANCHE}
        assert min(worst.values()) > avalanche.LIMIT and max(worst, key=worst.get) == larger, (ic, worst)
    return rows


def metadata(sweep, band, rows):
    return {
        "generator": "tests/cases/make_findings_case.py, which writes findings_case.csv beside this file too",
        "device": "npn13g2_1",
        "section": "hbt_typ",
        "temp_c": 27.0,
        "grid": {"vce": list(VCES), "ic": list(ICS)},
        "unreachable": [[1.0, 1e-3, 6.2e-4, 12, "bias search"]],
        "saturation": {"rule": SATURATION_RULE, "points": [[1.1, 1e-3, rows[(1.1, 1e-3)]["gain"]]]},
        "misses": [
            {"vce": 1.0, "ic_target": 1e-3, "element": "bias", "kind": "no value",
             "reason": "unreachable, last Ic 0.00062 A after 12 steps"},
            {"vce": 1.1, "ic_target": 1e-3, "element": "gummel", "kind": "no value",
             "reason": "only 0 Gummel points within 5 mV of 0.9480 V"},
            {"vce": 1.2, "ic_target": 1e-6, "element": "cce", "kind": "no value",
             "reason": "no flat window (best spread 2.98% over 1.26e+10 to 1.89e+10 Hz)"},
            {"vce": 1.2, "ic_target": 1e-6, "element": "tau_d", "kind": "no value",
             "reason": "reading tau_d not matched by the Fig. 1 circuit (closure 18.20%)"},
            {"vce": 1.3, "ic_target": 1e-4, "element": "cce", "kind": "unstable", "movement": 0.0734,
             "reason": "moves +7.34% when its window (cce, 10.6 GHz to 15.9 GHz, flat) is widened to "
                       "8.93 GHz to 18.9 GHz"},
            {"vce": 1.4, "ic_target": 1e-6, "element": "correction", "kind": "no value",
             "reason": "the corrected solve did not converge"},
        ],
        "left_out": [
            {"vce": [1.0, 1.1], "ic": [1e-6, 1e-5],
             "reason": "card order: cbe at vce=1.1 ic=1e-05 inverted (hbt_bcs 2.25e-15, hbt_typ 2.71e-15, "
                       "hbt_wcs 2.6e-15); hbt_wcs deviates"},
            {"vce": [1.0, 1.1], "ic": [1e-5, 1e-4],
             "reason": "playback at 1.05 V 31.62 uA: y11 5.210% y12 1.904% y21 0.122% y22 5.876%"},
            {"vce": [1.0, 1.1], "ic": [1e-4, 1e-3],
             "reason": "no model at 1.05 V 316.2 uA: cannot interpolate at (vce=1.05, ic=0.000316228): corner "
                       "(vce=1, ic_target=0.001) has no value for rbb, cbc, cc, cbe, rbe, gmo, tau_d, go, cce"},
            {"vce": [1.1, 1.2], "ic": [1e-6, 1e-5],
             "reason": "playback at 1.15 V 3.162 uA: y11 6.120% y12 2.204% y21 0.310% y22 7.415%"},
            {"vce": [1.1, 1.2], "ic": [1e-5, 1e-4],
             "reason": "playback at 1.15 V 31.62 uA: y11 5.612% y12 2.431% y21 0.215% y22 6.304%"},
            {"vce": [1.1, 1.2], "ic": [1e-4, 1e-3],
             "reason": "no model at 1.15 V 316.2 uA: beyond the saturation boundary"},
        ],
        "extrinsic": {"rb": 23.15, "rc": 52.78, "re": 28.67, "card": CARD},
        "extraction_frequencies": [float(frequency) for frequency in sweep],
        "holdout_frequencies": [float(frequency) for frequency in band],
    }


def main():
    sweep, band = sweeps()
    rows = case_rows(band, float(sweep[0]))
    table = pd.DataFrame([rows[(vce, ic)] for vce in VCES for ic in ICS])
    model.write_table(table, HERE / "findings_case.csv")
    fields = [f" {json.dumps(key)}: {json.dumps(value)}" for key, value in metadata(sweep, band, rows).items()]
    model.write_atomic(HERE / "findings_case.json", "{\n" + ",\n".join(fields) + "\n}\n")


if __name__ == "__main__":
    main()
