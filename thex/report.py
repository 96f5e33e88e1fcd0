"""The reports of a corner: the parasitics, the widening study, the sensitivity study and their plots."""

import math
from pathlib import Path

import numpy as np

from . import extraction, hybrid, model, run, sensitivity, twoport, windows

UNITS = {"go": ("uS", 1e-6), "cbe": ("fF", 1e-15), "cbc": ("fF", 1e-15), "cc": ("fF", 1e-15), "rbb": ("ohm", 1),
         "cce": ("fF", 1e-15), "tau_d": ("fs", 1e-15), "p1": ("nS", 1e-9), "p2": ("fF", 1e-15),
         "p3": ("ohm", 1), "p4": ("ohm", 1)}
NAMES = {"go": "go", "cbe": "Cbe", "cbc": "Cbc", "cc": "Cc", "rbb": "Rbb", "cce": "Cce", "tau_d": "tau_d",
         "p1": "P1", "p2": "P2", "p3": "P3", "p4": "P4"}


class ReportError(RuntimeError):
    pass


def worst(values, keys):
    """The entry of largest magnitude, a non-finite one first; None when there is none."""
    best = None
    for value, key in zip(values, keys):
        if best is None or not math.isfinite(value) or (math.isfinite(best[0]) and abs(value) > abs(best[0])):
            best = (value, key)
            if not math.isfinite(value):
                break
    return best


def widening_summary(table, limit=extraction.UNSTABLE_LIMIT, suffix="_move", names=extraction.INTRINSIC):
    """Per element: points read, points past the limit, the worst movement and where, the median size."""
    missing = [f"{name}{suffix}" for name in names if f"{name}{suffix}" not in table.columns]
    if missing:
        raise ReportError(f"the element table has no {', '.join(missing)}; extract the corner again")
    reached = table[table["reachable"].astype(bool)]
    rows = []
    for name in names:
        column = reached[f"{name}{suffix}"].astype(float)
        window = f"{extraction.READING_OF[name]}_f_lo" if suffix == "_move" else f"{name}_first_f_lo"
        read = reached[window].notna()
        values = column[read].to_numpy()
        keys = list(zip(reached["vce"][read], reached["ic_target"][read]))
        past = int(np.count_nonzero(~(np.abs(values) <= limit)))
        finite = values[np.isfinite(values)]
        rows.append({"element": name, "points": int(read.sum()), "unstable": past,
                     "worst": worst(values, keys), "median": float(np.median(np.abs(finite))) if finite.size else math.nan})
    return rows


def bias_text(key):
    vce, ic = key
    return f"{vce:g} V, {ic * 1e6:.4g} uA"


def percent(value):
    return "none" if value is None else f"{100 * value:+.2f}%"


def widening_table(rows, heading):
    lines = [f"| {heading} | points | past 5% | worst movement | at | median size |",
             "| --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        value, key = row["worst"] if row["worst"] else (None, None)
        lines.append(f"| {NAMES[row['element']]} | {row['points']} | {row['unstable']} | {percent(value)} | "
                     f"{bias_text(key) if key else ''} | {100 * row['median']:.3g}% |")
    return lines


def movement_map(table, element, limit):
    """Movement of one element over the grid, Vce down and Ic across, in %; past the limit in bold."""
    reached = table[table["reachable"].astype(bool)]
    currents = sorted(set(table["ic_target"]))
    lines = [f"| {NAMES[element]} | " + " | ".join(f"{ic * 1e6:.4g} uA" for ic in currents) + " |",
             "| --- |" + " --- |" * len(currents)]
    for vce in sorted(set(table["vce"])):
        cells = []
        for ic in currents:
            row = reached[(reached["vce"] == vce) & (reached["ic_target"] == ic)]
            value = float(row[f"{element}_move"].iloc[0]) if len(row) else math.nan
            if not len(row):
                text = ""
            elif not math.isfinite(value):
                text = "n/a"
            else:
                text = f"{100 * value:+.1f}" if abs(value) >= 5e-4 else "0.0"
            cells.append(f"**{text}**" if not abs(value) <= limit and len(row) else text)
        lines.append(f"| {vce:g} V | " + " | ".join(cells) + " |")
    return lines


def scaled(name, value):
    unit, scale = UNITS[name.replace("_printed", "")]
    return f"{value / scale:.4g} {unit}"


def span_text(frequency, span):
    start, stop = span
    return f"{extraction.frequency_text(frequency[start])} to {extraction.frequency_text(frequency[stop - 1])}"


def sensitivity_table(extraction_run, sets):
    frequency = extraction_run.frequency
    optimum, far = sets
    references = extraction_run.references(optimum.elements)
    lines = ["| quantity | optimum window | value | far-off window | value | change |",
             "| --- | --- | --- | --- | --- | --- |"]
    for name in ("p1", "p2", "p3", "p4"):
        before, after = optimum.first[name], far.first[name]
        lines.append(f"| {NAMES[name]}, first pass | {span_text(frequency, optimum.first_spans[name])} | "
                     f"{scaled(name, before)} | {span_text(frequency, far.first_spans[name])} | {scaled(name, after)} | "
                     f"{percent(windows.movement(before, after))} |")
    for reading in extraction.READINGS:
        name = extraction.ELEMENT_OF[reading]
        before, after = optimum.elements[name], far.elements[name]
        lines.append(f"| {NAMES[name]} | {span_text(frequency, optimum.spans[reading])} | {scaled(name, before)} | "
                     f"{span_text(frequency, far.spans[reading])} | {scaled(name, after)} | "
                     f"{percent(windows.movement(before, after, references[reading]))} |")
    for label in CLASSES:
        lines.append(f"| worst {label.upper()} error | | {100 * optimum.errors[label]:.2f}% | | "
                     f"{100 * far.errors[label]:.2f}% | |")
    return lines


CLASSES = ("y11", "y12", "y21", "y22")


def markdown(device, section, temp_c, table, metadata, study):
    point, result, sets, frequencies = study
    limit = metadata["widening"]["unstable_limit"]
    elements = widening_summary(table, limit)
    first = widening_summary(table, limit, "_first_move", extraction.READINGS)
    unstable = [miss for miss in metadata["misses"] if miss["kind"] == "unstable"]
    valued = [miss for miss in unstable if math.isfinite(float(table.loc[
        (table["vce"] == miss["vce"]) & (table["ic_target"] == miss["ic_target"]), miss["element"]].iloc[0]))]
    flat = [miss for miss in unstable if bool(table.loc[
        (table["vce"] == miss["vce"]) & (table["ic_target"] == miss["ic_target"]),
        f"{extraction.READING_OF[miss['element']]}_flat"].iloc[0])]
    corner = run.corner_name(section, temp_c)
    grid = metadata["grid"]
    lines = [
        f"# Window widening and sensitivity, {device}, {section} at {temp_c:g} C",
        "",
        f"Generated by `thex report --corner {section} --temp {temp_c:g}` from the extraction that "
        f"`thex extract --corner {section} --temp {temp_c:g}` wrote (build/models/{device}/{corner}.csv), over "
        f"{len(grid['vce'])} x {len(grid['ic'])} bias points from {min(grid['vce']):g} V to {max(grid['vce']):g} V "
        f"and {min(grid['ic']) * 1e6:.4g} uA to {max(grid['ic']) * 1e3:.4g} mA.",
        "",
        "## Widening",
        "",
        f"Every window that the chooser picked was widened by {metadata['widening']['share']:.0%} of its width on "
        f"each side in log frequency, clipped to the sweep, and the seven elements were solved again from the "
        f"widened readings. The movement is the signed change over the element's value (tau_d over the transit "
        f"time Re Cbe, as its window's spread is). An element that moves by more than {100 * limit:g}% is "
        f"unstable. {len(unstable)} elements are unstable, {len(valued)} of them in elements that have a value "
        f"in the table, and {len(flat)} of them on windows that met the 2% flat rule. Each stands on the miss "
        f"list (`thex misses`) and in signoff/pending.",
        "",
        *widening_table(elements, "element"),
        "",
        "The movement of every element at every bias point, in %, is below; the element table holds the same "
        "figures with the windows' edges and spreads.",
        "",
        *[line for element in extraction.INTRINSIC for line in movement_map(table, element, limit) + [""]],
        "The first pass reads each expression as the paper prints it, and its readings only start the solve. "
        "The same widening moves them as follows.",
        "",
        *widening_table(first, "first-pass reading"),
        "",
        "## Sensitivity study",
        "",
        f"At {point.vce:g} V, {point.ic_target * 1e3:g} mA the elements were read from the chosen (optimum) windows "
        f"and again with every reading over its whole search range, as the paper's Table 4 widens its regions. "
        f"Each set was played back in ngspice against the self-heated VBIC run at the same point, at the "
        f"{len(frequencies)} frequencies of the session's sweep from {frequencies[0] / 1e9:.2f} GHz to "
        f"{frequencies[-1] / 1e9:.2f} GHz. These frequencies and this bias point were read by the extraction, so "
        f"the errors compare the two window sets and are not figures of the playback gate.",
        "",
        *sensitivity_table(result.extraction, sets),
        "",
    ]
    return "\n".join(lines)


def femto(value):
    return f"{value * 1e15:.5g} fF"


def parasitics_markdown(device, section, temp_c, table, metadata):
    """The cold bench's overlaps, junctions and substrate branch against the card."""
    if "cold" not in metadata:
        raise ReportError(f"the model of {section} at {temp_c:g} C has no cold bench; extract it again")
    measured = metadata["cold"]
    card, ratios, network = measured["card"], measured["ratios"], measured["network"]
    corner = run.corner_name(section, temp_c)
    lines = [
        f"# Parasitics, {device}, {section} at {temp_c:g} C",
        "",
        f"Generated by `thex report --corner {section} --temp {temp_c:g}` from the cold bench that "
        f"`thex extract --corner {section} --temp {temp_c:g}` ran (build/models/{device}/{corner}.json). The card's "
        f"values are read from the kit at the same corner and temperature and are never written into a model.",
        "",
        "## Overlaps and junctions",
        "",
        "Each capacitance is the zero-frequency intercept of Im(Y)/omega against omega squared over 0.1 to 1 GHz, "
        "and each C(V) fit runs only below fc p(T) less the margin, and at most to the forward limit. The "
        "sensitivity is how far a change of 1e-4 of the readings can move the value, and the bound is how far "
        "the fit's own largest residual can.",
        "",
        "| element | measured | card | ratio | fit over | rms error | sensitivity | bound |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    fits = (("Cbep (base-emitter overlap)", "base_emitter", "overlap", card["be"]["overlap"], "cbeo"),
            ("Cbcp (base-collector overlap)", "base_collector", "overlap", card["bc"]["overlap"], "cbco"),
            ("base-emitter junction at 0 V", "base_emitter", "junction", card["be"]["junction"], "cje"),
            ("base-collector junction at 0 V", "base_collector", "junction", card["bc"]["junction"], "cjc + cjep"),
            ("substrate junction at 0 V", "junction", "junction", card["sub"]["junction"], "cjcp"))
    for label, fit_name, value_name, reference, card_name in fits:
        fit = measured[fit_name]
        span = f"{fit['v_lo']:g} V to {fit['v_hi']:g} V ({fit['points']})"
        lines.append(f"| {label} | {femto(fit[value_name])} | {card_name} {femto(reference)} | "
                     f"{fit[value_name] / reference:.7f} | {span} | {fit['rms']:.2g} | "
                     f"{femto(fit['sensitivity'][value_name])} | {femto(fit['bound'][value_name])} |")
    sub_range = table["sub_cj"].dropna()
    junction = card["sub"]
    card_junction = junction["junction"] * (1 + network["vcs"] / junction["potential"]) ** -junction["grading"]
    lines += [
        "",
        f"With the substrate tied to the collector, the collector-emitter reading keeps at most "
        f"{measured['tied_over_untied']:.2g} of its value, so that reading is the substrate junction.",
        "",
        "## Substrate branch",
        "",
        f"The branch is taken off as its measured admittance at each bias point's collector-substrate voltage "
        f"(Vce less Ic Rc). The model carries a junction, a series resistance and a parallel R and C fitted to "
        f"that admittance over 1 to 200 GHz. At Vcs = {network['vcs']:g} V the fit gives:",
        "",
        "| element | fitted | card | ratio |",
        "| --- | --- | --- | --- |",
        f"| junction | {femto(network['junction'])} | cjcp at {network['vcs']:g} V {femto(card_junction)} | "
        f"{network['junction'] / card_junction:.4f} |",
        f"| series resistance | {network['series']:.4g} ohm | rbp + rs {card['network']['series']:.4g} ohm | "
        f"{ratios['series_over_card']:.4f} |",
        f"| parallel resistance | {network['parallel']:.4g} ohm | Rsub {card['network']['rsub']:.4g} ohm | "
        f"{ratios['parallel_over_rsub']:.4f} |",
        f"| parallel capacitance | {femto(network['shunt'])} | Csub {femto(card['network']['csub'])} | "
        f"{ratios['shunt_over_csub']:.4f} |",
        "",
        "The series resistance is larger than rbp + rs because the card's rbp also feeds the extrinsic "
        "base-collector junction (cjep), whose share rbp cjep/cjcp adds to the branch seen from the collector. "
        f"The fit's worst error over its band is {100 * network['worst_error']:.3g}% at this voltage and "
        f"{100 * measured['network_worst_error']:.3g}% over the {len(sub_range)} bias points of the table, where "
        f"the junction runs from {femto(sub_range.min())} to {femto(sub_range.max())}.",
        "",
    ]
    return "\n".join(lines)


# plots

PANELS = {
    "p1": ("(1) Re[1/(Z12 - Z21)]", "S"),
    "p2": ("(2) Im[1/(Z12 - Z21)] / omega", "F"),
    "p3": ("(3) omega^2 Re[Z22 - Z12], over omega^2", "ohm"),
    "p4": ("(4) Re[Z11 - Z12]", "ohm"),
    "rbb": ("(7) Rbb", "ohm"),
    "cce": ("(8) Cce", "F"),
    "tau_d": ("(9) tau_d", "s"),
}


def expression_panels(extraction_run):
    """Each expression as read off the device and less its defect, with its windows."""
    frequency = extraction_run.frequency
    elements = extraction_run.solved
    measured = extraction_run.expressions(extraction_run.z, elements)
    measured["p3"] = measured["p3"] / extraction_run.omega2
    corrected = extraction_run.corrected(elements)
    implied = extraction_run.implied(elements)
    panels = []
    for name in extraction.READINGS:
        window = extraction_run.readings[name].window
        start, stop = extraction_run.widened[name]
        label, unit = PANELS[name]
        panels.append({"label": label, "unit": unit, "measured": measured[name], "corrected": corrected[name],
                       "value": implied[name], "chosen": (window.f_lo, window.f_hi),
                       "widened": (frequency[start], frequency[stop - 1])})
    return panels


def plot_point(point, result, folder, title):
    """The expressions and the Smith chart of one grid point, as PNG files in folder."""
    extraction_run = result.extraction
    if extraction_run is None or not extraction_run.readings:
        raise ReportError(f"{title}: the extraction gave no readings to plot")
    from . import plots

    name = model.subckt_name("point", point.vce, point.ic_target)
    folder = Path(folder)
    paths = [plots.expressions(folder / f"{name}_expressions.png", extraction_run.frequency,
                               expression_panels(extraction_run), f"{title}: expressions and windows")]
    elements = dict(extraction_run.solved, **{name: result.row[name] for name in extraction.GIVEN})
    # reference from 1 GHz to 60 GHz
    inside = (point.frozen_frequency >= 1e9) & (point.frozen_frequency <= 60e9)
    frequency = point.frozen_frequency[inside]
    s_device = twoport.s_from_z(twoport.z_from_y(point.reference_y[inside]))
    s_model = twoport.s_from_z(hybrid.device_z(frequency, **elements))
    paths.append(plots.smith(folder / f"{name}_smith.png", frequency, s_device, s_model,
                             f"{title}: S at 50 ohm, {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz"))
    return paths


def write(device, section, temp_c, out, plots_folder, at=(), build=run.BUILD):
    """The report as markdown in out, and the plots of the study point and of each point in at."""
    table, metadata = run.load(device, section, temp_c, build)
    points, measured = sensitivity.session_points(device, metadata, build)
    corner = run.corner_name(section, temp_c)
    study = sensitivity.study(device, table, points, measured, temp_c,
                              Path(build) / "runs" / f"{device}_{corner}_sensitivity")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"windows_{corner}.md"
    model.write_atomic(path, markdown(device, section, temp_c, table, metadata, study))
    parasitics = out / f"parasitics_{corner}.md"
    model.write_atomic(parasitics, parasitics_markdown(device, section, temp_c, table, metadata))

    point, result, _, _ = study
    title = f"{device} {section} {temp_c:g} C"
    written = [path, parasitics]
    written += plot_point(point, result, plots_folder, f"{title}, {point.vce:g} V, {point.ic_target * 1e3:g} mA")
    for vce, ic in at:
        other = sensitivity.find_point(points, vce, ic)
        other_result = sensitivity.extract_again(other, measured, temp_c, table)
        written += plot_point(other, other_result, plots_folder, f"{title}, {vce:g} V, {ic * 1e3:g} mA")
    return written
