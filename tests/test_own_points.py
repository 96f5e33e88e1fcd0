"""Tests of the playback of every written subcircuit at its own bias point."""

import numpy as np
import pandas as pd
import pytest

import test_model
from thex import grid, hybrid, model, playback, run

PREFIX = "hpi_test"


@pytest.fixture
def library(tmp_path):
    table = test_model.grid_table()
    path = tmp_path / "test.lib"
    model.write_library(table, path, PREFIX)
    return table, path


def views_folder(folder, table, leave=()):
    folder.mkdir()
    for row in table.to_dict("records"):
        if (row["vce"], row["ic_target"]) not in leave:
            (folder / f"{model.subckt_name('hpi', row['vce'], row['ic_target'])}.s2p").write_text("! view\n")
    return folder


# library text

def test_library_is_read_by_subcircuit(library):
    table, path = library
    blocks = playback.library_blocks(path)
    assert list(blocks) == [model.subckt_name(PREFIX, vce, ic) for vce, ic in zip(table.vce, table.ic_target)]
    for name, text in blocks.items():
        assert text.startswith(f".subckt {name} c b e\n") and text.endswith(f".ends {name}\n")


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace(".ends hpi_test_v1200mv_i0p001a", ".ends hpi_other", 1), "ends as hpi_other"),
    (lambda text: text + text[text.index(".subckt"):], "written twice"),
    (lambda text: text[:text.rindex(".ends")], "of which"),
    (lambda text: text.replace(" c b e\n", " c b\n", 1), "of which"),
])
def test_garbled_library_fails(library, garble, message):
    _, path = library
    path.write_text(garble(path.read_text()))
    with pytest.raises(playback.PlaybackError, match=message):
        playback.library_blocks(path)


def test_missing_library_fails(tmp_path):
    with pytest.raises(playback.PlaybackError, match="no library at"):
        playback.library_blocks(tmp_path / "none.lib")


def test_subcircuit_of_no_bias_point_fails(library):
    table, path = library
    with pytest.raises(playback.PlaybackError, match="names no bias point"):
        playback.written_points(table.iloc[1:], PREFIX, path, path.parent, 0)


# Touchstone views

def test_points_play_the_library_text(library, tmp_path):
    table, path = library
    path.write_text(path.read_text().replace("Rb b b1", "Rb  b b1"))
    points = playback.written_points(table, PREFIX, path, views_folder(tmp_path / "s2p", table), 10)
    assert [point.index for point in points] == list(range(10, 10 + len(table)))
    assert all("Rb  b b1" in point.subcircuit[1] for point in points)
    assert [(point.vce, point.ic) for point in points] == list(zip(table.vce, table.ic_target))


@pytest.mark.parametrize("change, message", [
    ("missing", r"0 views without a subcircuit \(none\), 1 subcircuits without a view \(hpi_v1200mv_i0p001a\)"),
    ("extra", r"1 views without a subcircuit \(hpi_v900mv_i0p0001a\), 0 subcircuits"),
])
def test_views_of_other_points_fail(library, tmp_path, change, message):
    table, path = library
    folder = views_folder(tmp_path / "s2p", table, leave={(1.2, 1e-3)} if change == "missing" else ())
    if change == "extra":
        (folder / "hpi_v900mv_i0p0001a.s2p").write_text("! view\n")
    with pytest.raises(playback.PlaybackError, match=message):
        playback.written_points(table, PREFIX, path, folder, 0)


# the bound

ZERO = dict(y11=0.0, y12=0.0, y21=0.0, y22=0.0)


@pytest.mark.parametrize("errors, missed", [
    (dict(ZERO, y11=0.05), False),
    (dict(ZERO, y11=0.0500001), True),
    (dict(ZERO, y22=0.0500001), True),
    (dict(ZERO, y11=0.0500001, y22=0.01), True),
    (dict(ZERO, y11=0.01, y22=0.0500001), True),
    ({}, True),
])
def test_a_subcircuit_misses_just_past_the_bound(errors, missed):
    point = playback.Point(0, 1.0, 1e-4, errors=errors)
    assert playback.misses(point) is missed


def test_misses_are_counted():
    points = [playback.Point(index, 1.0, 1e-4, errors=errors, subcircuit=(f"x{index}", ""))
              for index, errors in enumerate((dict(ZERO, y21=0.06), dict(ZERO), {}, dict(ZERO, y12=0.04)))]
    assert playback.own_figures(points) == {"own_point_subcircuits": 4, "own_point_misses": 2}


# the library text in ngspice

@pytest.mark.spice
def test_library_text_plays_as_closed_form(library, tmp_path):
    """Every row's elements differ, so a subcircuit played at another row's point misses."""
    table, path = library
    frequencies = 5e9 * 10 ** (np.arange(5) / 40)
    points = playback.written_points(table, PREFIX, path, views_folder(tmp_path / "s2p", table), 0)
    ys = playback.run_hybrid("npn13g2_1", "test", tmp_path, points, frequencies)
    for point, row in zip(points, table.to_dict("records")):
        expected = hybrid.device_y(frequencies, **{name: row[name] for name in model.MODEL_ELEMENTS})
        assert np.all(np.abs(np.abs(ys[point.index]) / np.abs(expected) - 1) < 1e-6), point.label


@pytest.mark.spice
def test_playback_counts_the_written_subcircuits_that_miss(tmp_path, capsys):
    """A made-up table is far from the device at every grid point, so every subcircuit misses."""
    vces, ics = (1.0, 1.4), (1e-4, 1e-3)
    table = test_model.grid_table(vce=vces, ic=ics)
    frequencies = 5e9 * 10 ** (np.arange(3) / 40)
    metadata = {"section": "hbt_bcs", "temp_c": 27.0,
                "holdout_points": [list(point) for point in grid.holdout_points(grid.Grid(vce=vces, ic=ics))],
                "extraction_bias": [[1.0, 1e-4]], "holdout_frequencies": list(frequencies),
                "extraction_frequencies": [1e9], "left_out": [], "grid": {"vce": list(vces), "ic": list(ics)},
                "planned_region": {"vce": list(vces), "ic": list(ics)}}
    library = tmp_path / "test.lib"
    model.write_library(table, library, PREFIX)
    views = (PREFIX, library, views_folder(tmp_path / "s2p", table))
    corner = playback.local_corner("hbt_bcs", 27.0, tmp_path)
    playback.playback("npn13g2_1", corner, table, metadata, views=views)

    printed = capsys.readouterr().out.splitlines()
    assert "own_point_subcircuits = 4" in printed and "own_point_misses = 4" in printed
    assert sum(line.startswith(f"written subcircuit {PREFIX}_v") for line in printed) == 4
    rows = (corner.folder / "own_points.csv").read_text().splitlines()
    assert rows[0] == "subcircuit,vce,ic,y11_error_pct,y12_error_pct,y21_error_pct,y22_error_pct,misses,reason"
    assert len(rows) == 5 and all(row.split(",")[7] == "true" for row in rows[1:])


# the writer's decision

@pytest.mark.spice
def test_writer_leaves_out_a_subcircuit_that_misses_at_its_own_point(one_milliamp, tmp_path):
    point, _, result = one_milliamp
    band = grid.holdout_frequencies(sorted(point.sh_frequency))
    as_extracted = pd.DataFrame([result.row])
    doubled = as_extracted.assign(cbe=2 * as_extracted.cbe)

    kept = run.own_points("npn13g2_1", "hbt_typ", 27.0, as_extracted, PREFIX, band, tmp_path / "a")
    left = run.own_points("npn13g2_1", "hbt_typ", 27.0, doubled, PREFIX, band, tmp_path / "b")

    assert kept == {"bound": 0.05, "played": 1, "misses": []}
    miss, = left["misses"]
    assert miss["name"] == "hpi_test_v1200mv_i0p001a" and (miss["vce"], miss["ic_target"]) == (1.2, 1e-3)
    assert miss["errors_pct"]["y11"] > 20
    library = tmp_path / "doubled.lib"
    model.write_library(doubled, library, PREFIX, left["misses"])
    assert playback.library_blocks(library) == {}
