"""Tests of thex.playback: the error figure, the held-out checks and the hybrid-pi deck."""

from pathlib import Path

import numpy as np
import pytest

from thex import grid, hybrid, playback, run, spice

ELEMENTS = dict(rb=20.0, rc=50.0, re=28.0, rbb=60.0, cbc=3e-15, cc=1.5e-15, cbe=40e-15, rbe=7000.0,
                gmo=0.038, tau_d=0.3e-12, go=5e-6, cce=1.5e-15,
                gbc=2e-7, gav=1e-6, cbep=0.2e-15, cbcp=0.6e-15, sub_cj=1.2e-15, sub_rs=36.0, sub_rp=400.0, sub_cp=21.5e-15)


def two_port(*entries):
    """Y at one frequency per entry, each entry (y11, y12, y21, y22)."""
    return np.array([[[y11, y12], [y21, y22]] for y11, y12, y21, y22 in entries], dtype=complex)


def metadata(**changes):
    data = {
        "holdout_points": [[0.9, 1.33352e-05], [1.1, 2.37137e-05]],
        "extraction_bias": [[0.8, 1e-05], [1.0, 1.77828e-05]],
        "holdout_frequencies": [4.87e9, 5.16e9],
        "extraction_frequencies": [1e9, 5.01187e9, 5.30884e9],
    }
    data.update(changes)
    return data


# error formula

def test_error_against_vbic_and_against_floor():
    vbic = two_port((1e-3, 1j * 2e-4, 0.04, 1e-9))
    model = two_port((1.02e-3, 1j * 1.9e-4, -0.041, 3e-9))
    errors = playback.worst_errors(model, vbic)

    assert abs(errors["y11"] - 0.02) < 1e-12
    assert abs(errors["y12"] - 0.05) < 1e-12
    assert abs(errors["y21"] - 0.025) < 1e-12
    # |Yv| = 1 nS is below A/0.05 = 20 nS, so the floor divides
    assert abs(errors["y22"] - 2e-9 / 2e-8) < 1e-12


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_frequency_is_picked(order):
    vbic = [(1e-3, 1e-4, 0.04, 1e-4), (1e-3, 1e-4, 0.04, 1e-4)]
    model = [(1.01e-3, 1e-4, 0.04, 1e-4), (0.97e-3, 1e-4, 0.04, 1e-4)]
    errors = playback.worst_errors(two_port(*[model[k] for k in order]), two_port(*[vbic[k] for k in order]))

    assert abs(errors["y11"] - 0.03) < 1e-12
    assert errors["y12"] == errors["y21"] == errors["y22"] == 0


# held-out checks

def test_disjoint_metadata_passes():
    playback.check_disjoint(metadata())


def test_held_out_point_among_extraction_points_fails():
    data = metadata(holdout_points=[[0.9, 1.33352e-05], [1.0, 1.77828e-05 * (1 + 1e-12)]])
    with pytest.raises(playback.PlaybackError, match="1.77828e-05 A.*extraction point"):
        playback.check_disjoint(data)


def test_held_out_frequency_among_extraction_frequencies_fails():
    data = metadata(holdout_frequencies=[4.87e9, 5.01187e9])
    with pytest.raises(playback.PlaybackError, match="5.01187e.09 Hz is an extraction frequency"):
        playback.check_disjoint(data)


# a corner without named points
RULED = {"section": "hbt_bcs", "temp_c": 27.0, "grid": {"vce": [0.8, 0.9, 1.0], "ic": [1e-4, 1.77828e-4, 3.16228e-4]}}


def ruled(named=(), **changes):
    final = grid.Grid(tuple(RULED["grid"]["vce"]), tuple(RULED["grid"]["ic"]))
    data = dict(RULED, holdout_points=[list(point) for point in grid.holdout_points(final, named)])
    data.update(changes)
    return data


def test_held_out_list_of_the_rule_passes():
    playback.check_holdout(ruled())


@pytest.mark.parametrize("point, message", [
    ([0.9, 1.77828e-4], "lies on a grid line"),
    ([0.9, 1.5e-4], "lies on a grid line"),
    ([0.85, 1.77828e-4], "lies on a grid line"),
    ([1.05, 1.5e-4], "is not inside the grid"),
    ([0.85, 3.5e-4], "is not inside the grid"),
], ids=["grid_point", "vce_line", "ic_line", "past_vce", "past_ic"])
def test_held_out_point_off_the_cells_fails(point, message):
    data = ruled()
    data["holdout_points"].append(point)
    with pytest.raises(playback.PlaybackError, match=message):
        playback.check_holdout(data)


def test_held_out_list_of_another_rule_fails():
    # a stray named point
    with pytest.raises(playback.PlaybackError, match="0 of its 21 points missing, 1 others"):
        playback.check_holdout(ruled([(0.85, 1.2e-4)]))

    # named points missing
    hot = grid.Grid((1.9, 2.0, 2.1, 2.2), (1e-3, 1.77828e-3, 2.37137e-3, 3.16228e-3))
    data = {"section": "hbt_typ", "temp_c": 125.0, "grid": {"vce": list(hot.vce), "ic": list(hot.ic)},
            "holdout_points": [list(point) for point in grid.holdout_points(hot)]}
    with pytest.raises(playback.PlaybackError, match="2 of its 48 points missing, 0 others"):
        playback.check_holdout(data)


def test_held_out_point_named_twice_fails():
    data = ruled()
    data["holdout_points"].append(list(data["holdout_points"][0]))
    with pytest.raises(playback.PlaybackError, match="names a point twice"):
        playback.check_holdout(data)


@pytest.mark.parametrize("size", [3, 4, 7])
def test_vbic_decks_hold_whole_rows_where_they_fit(size):
    points = [playback.Point(index, vce, ic) for index, (vce, ic) in
              enumerate((vce, ic) for vce in (1.3, 0.9, 1.1) for ic in (3e-4, 1e-4, 2e-4))]
    chunks = playback.vbic_chunks(points, size)

    assert sorted(point.index for chunk in chunks for point in chunk) == list(range(9))
    assert all(len(chunk) <= size for chunk in chunks)
    ordered = [(point.vce, point.ic) for chunk in chunks for point in chunk]
    assert ordered == sorted(ordered)
    if size >= 3:
        # whole rows
        for chunk in chunks:
            for vce in {point.vce for point in chunk}:
                assert sum(point.vce == vce for point in chunk) == 3


def test_a_row_longer_than_a_deck_is_cut():
    points = [playback.Point(index, 1.0, 1e-4 * (index + 1)) for index in range(5)]
    assert [len(chunk) for chunk in playback.vbic_chunks(points, 2)] == [2, 2, 1]


def test_missing_model_exits_non_zero(tmp_path, capsys):
    code = playback.main(["npn13g2_1", "--corner", "hbt_typ", "--temp", "27", "--build", str(tmp_path)])

    assert code != 0
    assert "no model at" in capsys.readouterr().err


@pytest.mark.parametrize("recorded, message", [
    ({"setting": "x86-64-v2"}, "built with the x86-64-v2 arithmetic, not x86-64-v3"),
    (None, "built with the unrecorded arithmetic, not x86-64-v3"),
], ids=["study_setting", "unrecorded"])
def test_model_of_other_arithmetic_is_not_played(monkeypatch, recorded, message):
    metadata = {key: [] for key in playback.METADATA_KEYS}
    if recorded is not None:
        metadata["arithmetic"] = recorded
    monkeypatch.setattr(run, "load", lambda *arguments: (None, metadata))
    with pytest.raises(playback.PlaybackError, match=message):
        playback.load("npn13g2_1", "hbt_typ", 27.0)

    metadata["arithmetic"] = {"setting": "x86-64-v3"}
    assert playback.load("npn13g2_1", "hbt_typ", 27.0) == (None, metadata)


# hybrid-pi deck

@pytest.mark.spice
def test_hybrid_deck_matches_closed_form(tmp_path):
    frequencies = 5e9 * 10 ** (np.arange(37) / 40)
    point = playback.Point(7, 1.2, 1e-3, elements=dict(ELEMENTS))
    y = playback.run_hybrid("npn13g2_1", "test", tmp_path, [point], frequencies)[7]

    expected = hybrid.device_y(frequencies, **ELEMENTS)
    assert np.all(np.abs(np.abs(y) / np.abs(expected) - 1) < 1e-6)


@pytest.mark.spice
def test_hybrid_deck_of_many_points_matches_closed_form(tmp_path):
    """As many points as the largest playback serves and more, each with its own gmo and Cbe, so
    that any column of one point read as another's misses."""
    frequencies = 5e9 * 10 ** (np.arange(37) / 40)
    points = [playback.Point(index, 1.2, 1e-3, elements=dict(ELEMENTS, gmo=ELEMENTS["gmo"] * (1 + index / 100),
                                                            cbe=ELEMENTS["cbe"] * (1 + index / 300)))
              for index in range(0, 1800, 2)]
    ys = playback.run_hybrid("npn13g2_1", "test", tmp_path, points, frequencies)

    assert sorted(path.name for path in tmp_path.glob("hybrid_*")) == sorted(
        f"hybrid_{number}_{port}" for number in range(18) for port in "bc")
    assert list(ys) == [point.index for point in points]
    for point in points:
        expected = hybrid.device_y(frequencies, **point.elements)
        assert np.all(np.abs(np.abs(ys[point.index]) / np.abs(expected) - 1) < 1e-6), point.label


# hybrid-pi tables

HELD = [playback.Point(index, 1.2, 1e-3) for index in (4, 7, 9)]
SWEEP = 5e9 * 10 ** (np.arange(3) / 40)


def current(port, column, number, frequency):
    """A made-up current of one column: point number, excited port, column and frequency all show."""
    return (100 * number + 10 * column + ("bc".index(port) + 1)) * (1 + frequency / 1e10)


def write_hybrid(folder, points=HELD, names=None, frequencies=SWEEP, ports="bc"):
    """Tables as the hybrid deck writes them, for the points in deck order, with the header given."""
    for port in ports:
        header = names or playback.hybrid_columns(points)
        rows = [[frequency] + [current(port, column, number, frequency) for number in range(len(points))
                               for column in range(4)] for frequency in frequencies]
        text = " " + " ".join(header) + "\n" + "".join(" " + " ".join(repr(float(value)) for value in row) + "\n"
                                                      for row in rows)
        (Path(folder) / f"hybrid_{port}").write_text(text)


def test_hybrid_tables_are_read_by_point(tmp_path):
    write_hybrid(tmp_path)
    ys = playback.read_hybrid(tmp_path, HELD, SWEEP)

    assert list(ys) == [4, 7, 9]
    for number, point in enumerate(HELD):
        y = ys[point.index]
        for (port, column), (row, col) in {("b", 0): (0, 0), ("b", 2): (1, 0),
                                           ("c", 0): (0, 1), ("c", 2): (1, 1)}.items():
            expected = -(current(port, column, number, SWEEP) + 1j * current(port, column + 1, number, SWEEP))
            assert np.array_equal(y[:, row, col], expected)


def test_hybrid_deck_writes_one_table_per_port():
    deck = playback.hybrid_deck("npn13g2_1", "test", [playback.Point(point.index, 1.2, 1e-3, elements=ELEMENTS)
                                                      for point in HELD], SWEEP)

    assert [line for line in deck.splitlines() if "wrdata" in line and not line.startswith("*")] == [
        f"wrdata hybrid_{port} i(vb_4) i(vc_4) i(vb_7) i(vc_7) i(vb_9) i(vc_9)" for port in "bc"]


@pytest.mark.parametrize("names, message", [
    (lambda names: names[:5] + names[9:], r"column 6 is i\(vb_9\) where i\(vb_7\) was expected"),
    (lambda names: names[:11], r"no column i\(vc_9\), the header ends after 11 of 13 columns"),
    (lambda names: names[:7] + ["i(vc_7"] + names[8:], r"column 8 is i\(vc_7 where i\(vc_7\) was expected"),
    (lambda names: names[:1] + names[5:9] + names[1:5] + names[9:],
     r"column 2 is i\(vb_7\) where i\(vb_4\) was expected"),
    (lambda names: names + ["i(vb_10)"], r"column 14 \(i\(vb_10\)\) is none of the deck's"),
    (lambda names: ["time"] + names[1:], "column 1 is time where frequency was expected"),
], ids=["missing_point", "missing_last", "garbled_name", "swapped", "extra", "scale"])
def test_hybrid_table_with_wrong_columns_fails(tmp_path, names, message):
    header = names(playback.hybrid_columns(HELD))
    write_hybrid(tmp_path)
    text = (tmp_path / "hybrid_c").read_text().splitlines()
    rows = [" ".join(line.split()[:len(header)] + ["1.0"] * (len(header) - len(line.split()))) for line in text[1:]]
    (tmp_path / "hybrid_c").write_text(" " + " ".join(header) + "\n" + "\n".join(rows) + "\n")

    with pytest.raises(playback.PlaybackError, match=rf"hybrid_c: {message}"):
        playback.read_hybrid(tmp_path, HELD, SWEEP)


def test_hybrid_table_with_garbled_value_fails(tmp_path):
    write_hybrid(tmp_path)
    lines = (tmp_path / "hybrid_b").read_text().splitlines()
    lines[2] = lines[2].replace(" ", " x", 5)[1:]
    (tmp_path / "hybrid_b").write_text("\n".join(lines) + "\n")

    with pytest.raises(spice.SpiceError, match=r"hybrid_b:3: unparsed line"):
        playback.read_hybrid(tmp_path, HELD, SWEEP)


def test_missing_hybrid_table_fails(tmp_path):
    write_hybrid(tmp_path, ports="b")

    with pytest.raises(spice.SpiceError, match=r"missing simulator output .*hybrid_c$"):
        playback.read_hybrid(tmp_path, HELD, SWEEP)


def test_hybrid_tables_of_other_sweeps_fail(tmp_path):
    write_hybrid(tmp_path)
    write_hybrid(tmp_path, frequencies=SWEEP * 1.001, ports="c")
    with pytest.raises(playback.PlaybackError, match="hybrid-pi sweeps differ in frequency"):
        playback.read_hybrid(tmp_path, HELD, SWEEP)

    write_hybrid(tmp_path, frequencies=SWEEP[:2])
    with pytest.raises(playback.PlaybackError, match="ngspice ran 2 frequencies .* where the held-out list has 3"):
        playback.read_hybrid(tmp_path, HELD, SWEEP)
