"""The corner-order check: hbt_bcs, hbt_typ and hbt_wcs compared at equal temperature and bias.

Quantities whose order the card's sections define must follow it; an inversion there is a fault of
the extraction. For the intrinsic elements an inversion is a finding about the kit and gates nothing.
"""

import argparse
import csv
import io
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kit, model, run

SECTIONS = ("hbt_bcs", "hbt_typ", "hbt_wcs")
TEMPERATURES = (-40.0, 27.0, 125.0)

# card-ordered quantities and the factor of cornerHBT.lib that sets their order; the gain follows
# is/ibei, and Cbe/gmo follows tf and cje, which the sections scale the same way
CARD_ORDERED = {
    "re": ("vbic_re",), "rc": ("vbic_rcx",), "rb": ("vbic_rbx",),
    "cje": ("vbic_cje",), "cjc": ("vbic_cjc",), "cjcp": ("vbic_cjcp",),
    "gain": ("vbic_is", "/vbic_ibei"), "transit": ("vbic_tf",),
}
INTRINSIC = {"cbe": ("vbic_cje",), "cbc": ("vbic_cjc",), "cc": ("vbic_cjc",), "rbb": ("vbic_rbx",),
             "tau_d": ("vbic_tf",), "go": None, "cce": None}


# left-out rows of a model whose card-ordered reading inverts the order at a bias point
REASON = "card order: "


class CornerError(RuntimeError):
    pass


@dataclass
class Inversion:
    quantity: str
    temp_c: float
    bias: tuple
    values: dict
    expected: tuple

    def text(self):
        where = "" if not self.bias else f", {self.bias[0]:g} V, {self.bias[1] * 1e6:.4g} uA"
        values = ", ".join(f"{section} {self.values[section]:.5g}" for section in SECTIONS)
        return (f"{self.quantity} at {self.temp_c:g} C{where}: {values}; the card orders "
                f"{' < '.join(self.expected)}")


def factor(section, names):
    factors = kit.corner_factors(section)
    value = 1.0
    for name in names:
        if name.startswith("/"):
            value /= factors[name[1:]]
        else:
            value *= factors[name]
    return value


def expected_order(names):
    """The sections from the smallest factor to the largest."""
    return tuple(sorted(SECTIONS, key=lambda section: factor(section, names)))


def inversions(readings, orders):
    """Every reading whose values contradict its order; readings maps (quantity, temp, bias) to
    {section: value}, orders maps a quantity to its sections from smallest to largest.

    Equal values contradict nothing. A missing section, or one that is not a finite number, fails.
    """
    found = []
    for (quantity, temp_c, bias), values in sorted(readings.items(), key=lambda item: str(item[0])):
        order = orders[quantity]
        missing = [section for section in SECTIONS if section not in values or not math.isfinite(values[section])]
        if missing:
            raise CornerError(f"{quantity} at {temp_c:g} C {bias or ''}: no value for {', '.join(missing)}")
        if any(values[low] > values[high] for number, low in enumerate(order) for high in order[number + 1:]):
            found.append(Inversion(quantity, temp_c, bias, dict(values), order))
    return found


# readings of the built models

def load_models(device, build=run.BUILD):
    models = {}
    for section in SECTIONS:
        for temp_c in TEMPERATURES:
            try:
                models[(section, temp_c)] = run.load(device, section, temp_c, build)
            except (FileNotFoundError, model.ModelError) as error:
                raise CornerError(f"missing model: {error}") from error
    return models


def served(table, metadata):
    """Bias points at a corner of a cell that the written model serves (models/left_out.csv as
    committed); elsewhere no model is written, and nothing is compared."""
    left_out = run.read_left_out(metadata["section"], metadata["temp_c"])
    cells = run.covered_cells(table, dict(metadata, left_out=left_out))
    return {(vce, ic) for (vces, ics) in cells for vce in vces for ic in ics}


def common_rows(models, temp_c):
    """Each bias point that all three sections serve at a temperature, with the three rows."""
    rows, points = {}, None
    for section in SECTIONS:
        table, metadata = models[(section, temp_c)]
        rows[section] = {(float(row["vce"]), float(row["ic_target"])): row for _, row in table.iterrows()}
        here = served(table, metadata)
        points = here if points is None else points & here
    return {bias: [rows[section][bias] for section in SECTIONS] for bias in sorted(points)}


def card_readings(models):
    """The card-ordered quantities: extrinsic resistances and cold junctions per temperature, and
    the gain (where the base current is positive) and Cbe/gmo at every bias point that all three
    sections serve."""
    readings = {}
    for (section, temp_c), (table, metadata) in models.items():
        extrinsic, cold = metadata["extrinsic"], metadata["cold"]
        single = {"re": extrinsic["re"], "rc": extrinsic["rc"], "rb": extrinsic["rb"],
                  "cje": cold["base_emitter"]["junction"], "cjc": cold["base_collector"]["junction"],
                  "cjcp": cold["junction"]["junction"]}
        for quantity, value in single.items():
            readings.setdefault((quantity, temp_c, ()), {})[section] = float(value)
    for temp_c in TEMPERATURES:
        for bias, here in common_rows(models, temp_c).items():
            for quantity in BIAS_ORDERED:
                values = {section: bias_reading(quantity, row) for section, row in zip(SECTIONS, here)}
                if all(value is not None for value in values.values()):
                    readings[(quantity, temp_c, bias)] = values
    return readings


# the card-ordered quantities read at a bias point
BIAS_ORDERED = ("gain", "transit")


def bias_reading(quantity, row):
    """The forced gain (None where the base current is not positive, which the card does not order)
    or Cbe/gmo of an element-table row."""
    if quantity == "gain":
        return float(row["ic"]) / float(row["ib"]) if float(row["ib"]) > 0 else None
    if quantity == "transit":
        return float(row["cbe"]) / float(row["gmo"])
    raise CornerError(f"{quantity} is not read at a bias point")


def intrinsic_readings(models):
    readings = {}
    for temp_c in TEMPERATURES:
        for bias, here in common_rows(models, temp_c).items():
            for name, names in INTRINSIC.items():
                if names is not None:
                    readings[(name, temp_c, bias)] = {section: float(row[name]) for section, row in zip(SECTIONS, here)}
    return readings


def region(found):
    """Vce and Ic ranges of a set of inversions at bias points."""
    biases = [item.bias for item in found if item.bias]
    if not biases:
        return ""
    vces, ics = [bias[0] for bias in biases], [bias[1] for bias in biases]
    return f"Vce {min(vces):g} to {max(vces):g} V, Ic {min(ics) * 1e6:.4g} to {max(ics) * 1e6:.4g} uA"


def deviation(item, names):
    """The best or worst case, whichever lies farther in log from the typical value scaled by the
    card's factors, with that distance; the typical section is the card's reference, and a value of
    the other sign counts as infinitely far."""
    typical = item.values["hbt_typ"]
    distance = {}
    for section in ("hbt_bcs", "hbt_wcs"):
        expected = typical * factor(section, names) / factor("hbt_typ", names)
        value = item.values[section]
        distance[section] = abs(math.log(value / expected)) if value * expected > 0 else math.inf
    section = max(distance, key=distance.get)
    return section, distance[section]


def deviating(item):
    return deviation(item, CARD_ORDERED[item.quantity])[0]


def left_out_rows(card, models):
    """Rows for models/left_out.csv: each served cell at a corner of an inverted bias point, in the
    model of the section that deviates. An inversion of a single value per temperature (the
    extrinsic resistances, the junctions) leaves nothing out and keeps failing."""
    rows = []
    for item in card:
        if not item.bias:
            continue
        section = deviating(item)
        table, metadata = models[(section, item.temp_c)]
        left_out = run.read_left_out(section, item.temp_c)
        vce, ic = item.bias
        for (vces, ics) in run.covered_cells(table, dict(metadata, left_out=left_out)):
            if vces[0] <= vce <= vces[1] and ics[0] <= ic <= ics[1]:
                reason = (f"{REASON}{item.quantity} at vce={vce:g} ic={ic:g} inverted "
                          f"({', '.join(f'{name} {item.values[name]:.5g}' for name in SECTIONS)}); {section} deviates")
                rows.append([section, f"{item.temp_c:g}", f"{vces[0]:g}", f"{vces[1]:g}", f"{ics[0]:.6g}",
                             f"{ics[1]:.6g}", reason])
    return rows


def write_left_out(rows, path=run.LEFT_OUT, still=None):
    """Add the rows to the committed left-out list, in place of its earlier card-order rows.

    An earlier row stays while still(reason, section, temp_c) holds: its cells are left out of the
    models that were read, so the comparison at served points cannot find its inversion again.
    """
    still = still or still_inverted
    path = Path(path)
    kept, earlier = [], []
    for line in path.read_text().splitlines():
        if REASON not in line:
            kept.append(line)
            continue
        fields = next(csv.reader([line]))
        if still(fields[6], fields[0], float(fields[1])):
            earlier.append(fields)
    cells = {tuple(row[:6]) for row in rows}
    lines = []
    for row in [row for row in earlier if tuple(row[:6]) not in cells] + list(rows):
        buffer = io.StringIO()
        csv.writer(buffer, lineterminator="").writerow(row)
        lines.append(buffer.getvalue())
    path.write_text("\n".join(kept + lines) + "\n")
    return len(lines)


def still_inverted(reason, section, temp_c, device="npn13g2_1", build=run.BUILD):
    """Whether a card-order row of models/left_out.csv still holds: the three models' readings at
    its bias point, served or not, still invert the card's order."""
    match = re.search(r"card order: (\w+) at vce=([-+.\deE]+) ic=([-+.\deE]+) ", reason)
    if not match:
        raise CornerError(f"unreadable card-order reason: {reason}")
    quantity, vce, ic = match.group(1), float(match.group(2)), float(match.group(3))
    values = {}
    for other in SECTIONS:
        table, _ = run.load(device, other, temp_c, build)
        rows = table[(abs(table["vce"] - vce) < 1e-9) & (abs(table["ic_target"] / ic - 1) < 1e-6)]
        if len(rows) != 1:
            raise CornerError(f"the {other} model at {temp_c:g} C has {len(rows)} rows at vce={vce:g} ic={ic:g}")
        # a point without a complete model is compared nowhere, so nothing there inverts
        if not model.complete(rows.iloc[0]):
            return False
        values[other] = bias_reading(quantity, rows.iloc[0])
        if values[other] is None:
            return False
    return bool(inversions({(quantity, temp_c, (vce, ic)): values}, {quantity: expected_order(CARD_ORDERED[quantity])}))


def report(card, intrinsic, stream=sys.stdout):
    for item in card:
        print(f"card inversion: {item.text()}", file=stream)
    groups = {}
    for item in intrinsic:
        groups.setdefault((item.quantity, item.temp_c), []).append(item)
    for (name, temp_c), items in sorted(groups.items()):
        print(f"finding: {name} at {temp_c:g} C inverts at {len(items)} bias points, {region(items)}; "
              f"for example {items[0].text()}", file=stream)
    print(f"card_inversions = {len(card)}", file=stream)
    print(f"intrinsic_inversions = {len(intrinsic)}", file=stream)


def read_case(path):
    """Readings from a CSV case: quantity, temp_c, vce, ic, section, value (vce and ic empty for a
    single value per temperature)."""
    path = Path(path)
    readings = {}
    with path.open(newline="") as handle:
        for number, row in enumerate(csv.DictReader(line for line in handle if not line.startswith("#")), start=2):
            try:
                bias = () if not row["vce"] else (float(row["vce"]), float(row["ic"]))
                readings.setdefault((row["quantity"], float(row["temp_c"]), bias), {})[row["section"]] = \
                    float(row["value"])
            except (KeyError, TypeError, ValueError) as error:
                raise CornerError(f"{path}:{number}: unreadable row ({error})") from error
    return readings


def check_netlist(device):
    """Under signoff, the cell's netlist must define the device whose models are compared."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        return
    if not re.search(rf"^\s*\.subckt\s+{re.escape(device)}\s", netlist_text(Path(netlist)),
                     re.IGNORECASE | re.MULTILINE):
        raise CornerError(f"the netlist {netlist} defines no subcircuit {device}")


def netlist_text(path, depth=0):
    """A netlist with its .include files, to a few levels."""
    if not path.is_file() or depth > 4:
        return ""
    text = path.read_text(errors="replace")
    for name in re.findall(r"^\s*\.include\s+\"?([^\"\s]+)\"?", text, re.IGNORECASE | re.MULTILINE):
        included = Path(name) if Path(name).is_absolute() else path.parent / name
        text += "\n" + netlist_text(included, depth + 1)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m thex.corners", description=__doc__)
    parser.add_argument("device", nargs="?", default="npn13g2_1")
    parser.add_argument("--build", type=Path, default=run.BUILD)
    parser.add_argument("--write-left-out", action="store_true",
                        help="leave the cells of each inverted bias point out of the deviating model")
    options = parser.parse_args(argv)
    try:
        check_netlist(options.device)
        models = load_models(options.device, options.build)
        card = inversions(card_readings(models), {name: expected_order(names) for name, names in CARD_ORDERED.items()})
        intrinsic = inversions(intrinsic_readings(models),
                               {name: expected_order(names) for name, names in INTRINSIC.items() if names})
    except (CornerError, kit.KitError, KeyError) as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1
    if options.write_left_out:
        count = write_left_out(left_out_rows(card, models))
        print(f"{count} cells written to {run.LEFT_OUT} for card-order inversions")
    report(card, intrinsic)
    return 0


if __name__ == "__main__":
    sys.exit(main())
