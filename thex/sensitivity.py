"""The paper's sensitivity study (its Tables 4 and 5) on the kit: optimum windows against far-off ones."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import closed_forms as forms
from . import extraction, extrinsic, kit, playback, run, session

STUDY_POINT = (1.0, 1e-3)
BAND = (5e9, 40e9)
SAME = 1e-9


class StudyError(RuntimeError):
    pass


@dataclass
class WindowSet:
    name: str
    spans: dict
    first_spans: dict
    first: dict
    elements: dict
    closure: dict
    errors: dict = None


def session_points(device, metadata, build=run.BUILD):
    """The bias points of a corner's last extraction, read again from its run folders."""
    section, temp_c = metadata["section"], metadata["temp_c"]
    if "base_grid" not in metadata or "cold" not in metadata:
        raise StudyError(f"the model of {section} at {temp_c:g} C is older than its run folders; extract it again")
    folders = run.session_folders(device, section, temp_c, build)
    try:
        sessions = run.session_runs(device, metadata, build)
    except FileNotFoundError as error:
        raise StudyError(str(error)) from error
    points = []
    for folder, vces, ics in sessions:
        if not (folder / "parts.json").is_file():
            raise StudyError(f"no session in {folder}; run 'thex extract' for {section} at {temp_c:g} C")
        points += session.read_session(folder, vces, ics)
    extrinsics = metadata["extrinsic"]
    if "by_rise" not in extrinsics:
        raise StudyError(f"the model of {section} at {temp_c:g} C has no resistances by junction rise; extract it again")
    measured = extrinsic.Extrinsic(rb=extrinsics["rb"], rc=extrinsics["rc"], re=extrinsics["re"],
                                   card=extrinsics["card"], substrate_share=extrinsics["substrate_share"],
                                   rises=tuple(extrinsics["rises"]), by_rise=extrinsics["by_rise"])
    measured.cold = extrinsic.read_cold(folders["extrinsic"], measured.rc, temp_c, section, metadata["cold"]["vces"])
    return points, measured


def find_point(points, vce, ic):
    for point in points:
        if abs(point.vce - vce) <= SAME * abs(vce) and abs(point.ic_target / ic - 1) <= 1e-6:
            return point
    raise StudyError(f"({vce:g} V, {ic:g} A) is not a grid point of the extraction")


def extract_again(point, measured, temp_c, table):
    """The point's extraction, which must give the element table's row again."""
    result = extraction.extract_point(point, measured, temp_c)
    row = table[(table["vce"] == point.vce) & (table["ic_target"] == point.ic_target)]
    if len(row) != 1:
        raise StudyError(f"the element table has {len(row)} rows at ({point.vce:g} V, {point.ic_target:g} A)")
    for name in extraction.INTRINSIC:
        stored, again = float(row[name].iloc[0]), result.row[name]
        if not (math.isnan(stored) and math.isnan(again)) and not abs(again - stored) <= SAME * abs(stored):
            raise StudyError(f"{name} at ({point.vce:g} V, {point.ic_target:g} A) is {again:.6g} from the run folder "
                             f"but {stored:.6g} in the element table; extract the corner again")
    if result.extraction is None or not result.extraction.readings:
        raise StudyError(f"the extraction at ({point.vce:g} V, {point.ic_target:g} A) gave no elements: "
                         f"{result.misses}")
    return result


def first_readings(extraction_run, spans):
    """P1 to P4 and the printed elements of the first pass, on the given windows."""
    values = {name: extraction.window_value(extraction_run.frequency, extraction_run.first_series[name],
                                            window.form, *spans[name])
              for name, window in extraction_run.first.items()}
    printed = forms.paper_elements(values["p1"], values["p2"], values["p3"], values["p4"], values["rbb"],
                                   extraction_run.gmo, extraction_run.rbe)
    return {**{name: values[name] for name in ("p1", "p2", "p3", "p4")},
            **{f"{name}_printed": value for name, value in printed.items()}}


def window_sets(result):
    """The optimum set, as extracted, and the far-off set: every reading over its whole search range."""
    run_ = result.extraction
    optimum_spans = {name: (reading.window.start, reading.window.stop) for name, reading in run_.readings.items()}
    first_spans = {name: (window.start, window.stop) for name, window in run_.first.items()}
    optimum = WindowSet("optimum", optimum_spans, first_spans, first_readings(run_, first_spans),
                        dict(run_.solved), dict(run_.closure))

    far_spans = run_.search_spans()
    try:
        far_elements, far_closure = run_.solve_on(far_spans, run_.solved)
    except (extraction.ExtractionError, np.linalg.LinAlgError) as error:
        raise StudyError(f"the far-off windows give no solution: {error}") from error
    far = WindowSet("far off", far_spans, far_spans, first_readings(run_, far_spans), far_elements, far_closure)
    return optimum, far


def play(point, result, sets, folder, device="npn13g2_1"):
    """Each set's hybrid-pi in ngspice against the self-heated reference at the point, over the band."""
    frequency = point.frozen_frequency
    inside = np.flatnonzero((frequency >= BAND[0] * (1 - SAME)) & (frequency <= BAND[1] * (1 + SAME)))
    frequencies = frequency[inside]
    device_y = point.reference_y[inside]
    played = []
    for index, window_set in enumerate(sets):
        elements = dict(window_set.elements, **{name: result.row[name] for name in extraction.GIVEN})
        played.append(playback.Point(index, point.vce, point.ic_target, elements=elements))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit.prepare_run_folder(folder)
    y_model = playback.run_hybrid(device, "sensitivity", folder, played, frequencies)
    for index, window_set in enumerate(sets):
        window_set.errors = playback.worst_errors(y_model[index], device_y)
    return frequencies


def study(device, table, points, measured, temp_c, folder, at=STUDY_POINT):
    """Optimum and far-off window sets at one grid point, each with its played-back error."""
    point = find_point(points, *at)
    result = extract_again(point, measured, temp_c, table)
    sets = window_sets(result)
    frequencies = play(point, result, sets, folder, device)
    return point, result, sets, frequencies
