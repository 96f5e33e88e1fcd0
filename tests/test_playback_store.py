"""Tests of the stored VBIC and hybrid-pi results of the playback: the key, the entries and their checks."""

import io
import json
import os
import re
import shutil
import tarfile
from pathlib import Path

import numpy as np
import pytest

import test_playback
from test_model import grid_table
from thex import grid, kit, playback, session, spice, store

CASES = Path(__file__).parent / "cases"
FREQUENCIES = 5e9 * 10 ** (np.arange(3) / 40)
POINTS = ((1.2, 3.16228e-4), (1.2, 5.62341e-4), (1.3, 5.62341e-4))
VERSION = "ngspice-45 : Circuit level simulation program"


def held_out(points=POINTS):
    return [playback.Point(index, vce, ic) for index, (vce, ic) in enumerate(points)]


def fake_ngspice(calls, unreached=(1,)):
    """Writes what the VBIC deck writes, from the deck's own point lists; the points in unreached
    get no sweeps, as a failed bias search. The frozen device's three-port closes with a loop gain
    of 0.5: a thermal conductance of 1e-4 S (power over rise), 1 pF, and dP/dT of 0.5e-4 W/K."""
    def run(folder, deck, log_name=None, kit_name=None):
        folder = Path(folder)
        calls.append(deck)
        text = (folder / deck).read_text()
        lists = [re.search(rf"^set {name} = \( (.*) \)$", text, re.MULTILINE).group(1).split()
                 for name in ("indices", "vces", "targets")]
        lines = []
        for index, vce, target in zip(*lists):
            ok = 0 if int(index) in unreached else 1
            header, values = " c vce_now tgt vbe_now ic rise power", f" 0 {vce} {target} 0.8 {target} 10.0 1e-3"
            if ok:
                header += " ic_frozen it_frozen"
                values += f" {target} 1e-15"
                names, rows = ["frequency"], []
                for plot, (device, port, currents) in enumerate(playback.SWEEPS):
                    names += [f"ac{plot + 1}.{current}" for current in currents for _ in range(2)]
                for frequency in map(float, FREQUENCIES):
                    row = [repr(frequency)]
                    for device, port, currents in playback.SWEEPS:
                        scale = {"b": 1.0, "c": -2.0, "t": 0.5}[port]
                        row += [f"{scale * 1e-3}", f"{frequency * 1e-14}", f"{scale * int(index) * 1e-4}", "1e-05"]
                        if device == "frozen":
                            own = -1.5e-4 if port == "t" else 0.0
                            thermal = -2 * np.pi * frequency * 1e-12 if port == "t" else 0.0
                            row += [f"{scale * 1e-6 + own}", f"{thermal}"]
                    rows.append(" " + " ".join(row))
                (folder / f"ac_{index}").write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")
            (folder / f"op_{index}").write_text(header + "\n" + values + "\n")
            lines.append(f"THEX point {index} ok {ok} steps 2")
        stdout = "\n".join(lines + [f"THEX playback done {len(lists[0])}"]) + "\n"
        (folder / f"{Path(deck).stem}.out").write_text(stdout + spice.STDERR_MARK)
        return stdout
    return run


@pytest.fixture
def calls(monkeypatch):
    made = []
    monkeypatch.setattr(spice, "run", fake_ngspice(made))
    monkeypatch.setattr(spice, "version", lambda: VERSION)
    return made


def corner_at(folder, header=None):
    """A run folder laid out as the playback lays it, with the header text given or its own."""
    corner = playback.local_corner("hbt_typ", 27.0, folder)
    if header is not None:
        corner.header.write_text(header)
    kit.prepare_run_folder(corner.folder)
    return corner


def play(corner, root, points=POINTS):
    return playback.run_vbic("npn13g2_1", corner, held_out(points), FREQUENCIES, root)


def assert_two_keys(root, capsys):
    """A fresh run because the key changed, not because the stored entry of the old key failed."""
    assert len(list((root / store.FOLDER).iterdir())) == 2
    assert "discarded" not in capsys.readouterr().err


def members(entry):
    with tarfile.open(entry) as archive:
        return {member.name: archive.extractfile(member).read() for member in archive.getmembers()}


def write_members(entry, contents):
    """The archive written again, with the members in the order given."""
    with tarfile.open(entry, "w") as archive:
        for name, data in contents:
            member = tarfile.TarInfo(name)
            member.size = len(data)
            archive.addfile(member, io.BytesIO(data))


def change_members(entry, change, checksums=False):
    """Apply change to the entry's {name: bytes}, then with checksums write the manifest's checksums
    of every member again, as a store written from the changed files would have them."""
    contents = members(entry)
    change(contents)
    if checksums:
        manifest = json.loads(contents[store.MANIFEST])
        manifest["files"] = {name: store._checksum(data) for name, data in contents.items() if name != store.MANIFEST}
        contents[store.MANIFEST] = json.dumps(manifest).encode()
    write_members(entry, contents.items())


def same_results(first, second):
    return first.keys() == second.keys() and all(
        (first[index] is None and second[index] is None)
        or (np.array_equal(first[index].y, second[index].y) and np.array_equal(first[index].ngspice, second[index].ngspice))
        for index in first)


# key and entries, with a fake ngspice

def test_matching_key_reads_the_stored_files(tmp_path, calls, capsys):
    root = tmp_path / "build"
    first = play(corner_at(tmp_path / "a"), root)
    printed = capsys.readouterr().out
    points = held_out()
    corner = corner_at(tmp_path / "b")
    second = playback.run_vbic("npn13g2_1", corner, points, FREQUENCIES, root)

    assert calls == ["playback_vbic_0.sp"]
    assert same_results(first, second) and second[1] is None
    assert points[1].reason.startswith("the VBIC bias search did not reach it")
    name = re.search(r"VBIC reference, deck 0: simulated, stored under key ([0-9a-f]{12})", printed).group(1)
    assert f"VBIC reference, deck 0: read from the store, key {name}" in capsys.readouterr().out
    entry, = (root / store.FOLDER).iterdir()
    assert entry.name.startswith(name) and entry.name.endswith(".tar") and entry.is_file()
    assert sorted(members(entry)) == sorted(["manifest.json", "playback_vbic_0.out", "op_0", "op_1", "op_2", "ac_0", "ac_2"])
    assert sorted(path.name for path in corner.folder.iterdir()) == [
        ".spiceinit", "header.sp", "netlist.sp", "playback_frozen.cir", "playback_vbic_0.out", "playback_vbic_0.sp"]
    assert (corner.folder / "playback_vbic_0.out").read_bytes() == members(entry)["playback_vbic_0.out"]


def test_changed_deck_runs_afresh(tmp_path, calls, monkeypatch, capsys):
    root = tmp_path / "build"
    play(corner_at(tmp_path / "a"), root)
    monkeypatch.setitem(session.SETTINGS, "max_steps", session.SETTINGS["max_steps"] + 1)
    play(corner_at(tmp_path / "b"), root)

    assert calls == ["playback_vbic_0.sp"] * 2
    assert_two_keys(root, capsys)


def test_changed_point_list_runs_afresh(tmp_path, calls, capsys):
    root = tmp_path / "build"
    play(corner_at(tmp_path / "a"), root)
    play(corner_at(tmp_path / "b"), root, POINTS[:2] + ((1.3, 1e-3),))

    assert calls == ["playback_vbic_0.sp"] * 2
    assert_two_keys(root, capsys)


def test_changed_kit_file_runs_afresh(tmp_path, calls, capsys):
    models = tmp_path / "models"
    models.mkdir()
    for name in (kit.HBT_LIBRARY, kit.HBT_MODELS):
        shutil.copy(kit.models_dir() / name, models / name)
    header = (f"* copy of the HBT library\n.lib {kit.models_dir() / 'cornerMOSlv.lib'} mos_tt\n"
              f".lib {models / kit.HBT_LIBRARY} hbt_typ\n.temp 27\n")
    root = tmp_path / "build"
    play(corner_at(tmp_path / "a", header), root)
    play(corner_at(tmp_path / "b", header), root)
    assert calls == ["playback_vbic_0.sp"]

    # the card file is reached only through the .include inside the library's hbt_typ section
    card = models / kit.HBT_MODELS
    card.write_bytes(card.read_bytes() + b"* edited copy\n")
    play(corner_at(tmp_path / "c", header), root)
    assert calls == ["playback_vbic_0.sp"] * 2
    assert_two_keys(root, capsys)


def spiceinit_loading(corner, osdi):
    """The run folder's .spiceinit, loading the given OSDI files and nothing else."""
    lines = [f"osdi '{path}'" for path in osdi]
    (corner.folder / ".spiceinit").write_text("* OSDI copies\n" + "\n".join(lines) + "\n")
    return corner


def test_changed_osdi_file_runs_afresh(tmp_path, calls, capsys):
    copies = tmp_path / "osdi"
    copies.mkdir()
    kit_spiceinit = kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    osdi = [shutil.copy(path, copies) for path in store.osdi_files(kit_spiceinit, kit.spice_env())]
    root = tmp_path / "build"
    play(spiceinit_loading(corner_at(tmp_path / "a"), osdi), root)
    play(spiceinit_loading(corner_at(tmp_path / "b"), osdi), root)
    assert calls == ["playback_vbic_0.sp"]

    changed = Path(osdi[0])
    changed.write_bytes(changed.read_bytes() + b"\0")
    play(spiceinit_loading(corner_at(tmp_path / "c"), osdi), root)
    assert calls == ["playback_vbic_0.sp"] * 2
    assert_two_keys(root, capsys)


def test_changed_ngspice_binary_runs_afresh(tmp_path, calls, monkeypatch, capsys):
    real = Path(spice.ngspice()).resolve()
    root = tmp_path / "build"
    play(corner_at(tmp_path / "a"), root)

    # the same bytes under another path are the same binary
    same = tmp_path / "same"
    same.mkdir()
    shutil.copy(real, same / "ngspice")
    monkeypatch.setenv("PATH", f"{same}:{os.environ['PATH']}")
    assert spice.ngspice() == str(same / "ngspice")
    play(corner_at(tmp_path / "b"), root)
    assert calls == ["playback_vbic_0.sp"]

    other = tmp_path / "other"
    other.mkdir()
    (other / "ngspice").write_text(f'#!/bin/sh\nexec {real} "$@"\n')
    (other / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{other}:{os.environ['PATH']}")
    play(corner_at(tmp_path / "c"), root)
    assert calls == ["playback_vbic_0.sp"] * 2
    assert_two_keys(root, capsys)


def test_osdi_files_of_the_kit():
    files = store.osdi_files(kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", kit.spice_env())
    assert [path.name for path in files] == ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    assert all(path.is_file() for path in files)


def test_unset_variable_in_osdi_line_fails(tmp_path, calls):
    corner = corner_at(tmp_path / "a")
    (corner.folder / ".spiceinit").write_text("osdi '$THEX_NO_SUCH_FOLDER/psp103.osdi'\n")
    with pytest.raises(store.StoreError, match=r"names \$THEX_NO_SUCH_FOLDER, which is not set"):
        play(corner, tmp_path / "build")
    assert calls == []


def test_missing_osdi_file_fails(tmp_path, calls):
    corner = spiceinit_loading(corner_at(tmp_path / "a"), [tmp_path / "missing.osdi"])
    with pytest.raises(store.StoreError, match=r"cannot read .*missing\.osdi for the VBIC store key"):
        play(corner, tmp_path / "build")
    assert calls == []


def test_key_follows_contents_not_paths(tmp_path, calls):
    keys = {}
    for label, header in (("a", None), ("b", None), ("hot", "* THEX playback header\n.temp 125\n"),
                          ("bcs", f"* THEX playback header\n.lib {kit.models_dir() / kit.HBT_LIBRARY} hbt_bcs\n")):
        corner = corner_at(tmp_path / label, header)
        deck = corner.folder / "playback_vbic_0.sp"
        deck.write_text(playback.vbic_deck("npn13g2_1", corner, held_out(), FREQUENCIES))
        frozen = corner.folder / playback.FROZEN_CIRCUIT
        frozen.write_text(playback.frozen_deck("npn13g2_1", corner))
        keys[label] = store.key(deck, corner.section, corner.temp_c, sourced=[frozen])

    assert keys["a"] == keys["b"]
    assert len({keys["a"], keys["hot"], keys["bcs"]}) == 3


def test_deck_and_header_carry_corner_temperature_points_and_frequencies(tmp_path):
    corner = corner_at(tmp_path / "a")
    deck = playback.vbic_deck("npn13g2_1", corner, held_out(), FREQUENCIES)
    header = corner.header.read_text()

    assert "set vces = ( 1.2 1.2 1.3 )" in deck
    assert "set targets = ( 0.000316228 0.000562341 0.000562341 )" in deck
    assert re.search(rf"^ +ac dec 40 {re.escape(repr(float(FREQUENCIES[0])))} ", deck, re.MULTILINE)
    assert f"{kit.HBT_LIBRARY} hbt_typ\n" in header and ".temp 27\n" in header


def test_unreadable_included_file_fails(tmp_path, calls):
    corner = corner_at(tmp_path / "a")
    corner.header = CASES / "store_missing_include.sp"

    with pytest.raises(store.StoreError, match=r"cannot read .*missing_model\.lib for the VBIC store key"):
        play(corner, tmp_path / "build")
    assert calls == []


def test_missing_section_fails(tmp_path, calls):
    header = f"* THEX playback header\n.lib {kit.models_dir() / kit.HBT_LIBRARY} hbt_nokit\n"

    with pytest.raises(store.StoreError, match=r"has no section hbt_nokit"):
        play(corner_at(tmp_path / "a", header), tmp_path / "build")
    assert calls == []


def _garble_number(contents):
    contents["ac_2"] = contents["ac_2"].replace(b" 1e-05", b" 1.0x0e-05", 1)


def _set_manifest(field, value):
    def change(contents):
        manifest = json.loads(contents[store.MANIFEST])
        manifest[field] = value
        contents[store.MANIFEST] = json.dumps(manifest).encode()
    return change


def _list_unreached_sweep(contents):
    contents["ac_1"] = contents["ac_0"]


def _not_text(contents):
    contents["ac_2"] = b"\xff frequency\n"


def _truncate(entry):
    """Cut inside the last member's data, as a copy stopped short would leave it."""
    with tarfile.open(entry) as archive:
        last = archive.getmembers()[-1]
    entry.write_bytes(entry.read_bytes()[:last.offset_data + last.size // 2])


@pytest.mark.parametrize("change, message", [
    (lambda entry: change_members(entry, _garble_number), "ac_2 does not match its checksum"),
    (lambda entry: change_members(entry, _garble_number, checksums=True), r"\.tar/ac_2:2: unparsed line"),
    (lambda entry: change_members(entry, lambda contents: contents.pop("ac_2")),
     r"\.tar/ac_2 is missing from the archive"),
    (lambda entry: change_members(entry, lambda contents: contents.update(ac_1=contents["ac_0"])),
     "holds ac_1, which its manifest does not list"),
    (lambda entry: change_members(entry, _list_unreached_sweep, checksums=True), "not those that the deck writes"),
    (lambda entry: write_members(entry, list(members(entry).items()) + [("op_0", b"0\n")]),
     "holds op_0 twice or not as a plain file"),
    (lambda entry: change_members(entry, _not_text, checksums=True), "is not text"),
    (lambda entry: change_members(entry, lambda contents: contents.update({store.MANIFEST: b"{"})),
     "unreadable manifest"),
    (lambda entry: change_members(entry, lambda contents: contents.pop(store.MANIFEST)), "unreadable manifest"),
    (lambda entry: change_members(entry, _set_manifest("key", "0" * 64)), "for another key or format"),
    (lambda entry: change_members(entry, _set_manifest("format", store.FORMAT - 1)), "for another key or format"),
    (lambda entry: change_members(entry, _set_manifest("files", {})), "has no proper list of files"),
    (lambda entry: entry.write_bytes(b"not an archive\n"), "unreadable archive .*: truncated header"),
    (_truncate, "unreadable archive .*: unexpected end of data"),
], ids=["checksum", "parse", "missing", "unlisted", "extra_file", "twice", "not_text", "manifest", "no_manifest",
        "key", "format", "no_files", "not_archive", "truncated"])
def test_bad_stored_entry_runs_afresh(tmp_path, calls, capsys, change, message):
    root = tmp_path / "build"
    first = play(corner_at(tmp_path / "a"), root)
    entry, = (root / store.FOLDER).iterdir()
    change(entry)
    second = play(corner_at(tmp_path / "b"), root)

    assert calls == ["playback_vbic_0.sp"] * 2
    assert same_results(first, second)
    assert re.search(rf"stored result {entry.name[:12]} discarded, simulating: .*{message}", capsys.readouterr().err)
    stored = store.fetch(root, entry.name.removesuffix(".tar"))
    assert sorted(stored) == sorted(members(entry).keys() - {store.MANIFEST})


def test_stored_log_with_an_error_line_runs_afresh(tmp_path, calls, capsys):
    root = tmp_path / "build"
    play(corner_at(tmp_path / "a"), root)
    entry, = (root / store.FOLDER).iterdir()
    log = "playback_vbic_0.out"
    change_members(entry, lambda contents: contents.update({log: contents[log] + b"Error: no such vector ic\n"}),
                   checksums=True)
    play(corner_at(tmp_path / "b"), root)

    assert calls == ["playback_vbic_0.sp"] * 2
    assert "has error lines: Error: no such vector ic" in capsys.readouterr().err


# the real run

@pytest.mark.spice
def test_version_line_of_ngspice():
    assert re.match(r"ngspice-\S+ ", spice.version())


@pytest.mark.spice
def test_stored_playback_figures_match_a_fresh_run(tmp_path, capsys, monkeypatch):
    table = grid_table(vce=(1.0, 1.4), ic=(1e-4, 1e-3))
    rule = grid.holdout_points(grid.Grid(vce=(1.0, 1.4), ic=(1e-4, 1e-3)))
    # a corner without named points, which would lie outside this grid
    metadata = {"section": "hbt_bcs", "temp_c": 27.0,
                "holdout_points": [list(point) for point in rule], "extraction_bias": [[1.0, 1e-4]],
                "holdout_frequencies": list(FREQUENCIES), "extraction_frequencies": [1e9], "left_out": [],
                "grid": {"vce": [1.0, 1.4], "ic": [1e-4, 1e-3]},
                "planned_region": {"vce": [1.0, 1.4], "ic": [1e-4, 1e-3]}}
    decks = []
    real_run = spice.run
    monkeypatch.setattr(spice, "run", lambda folder, deck, *rest: decks.append(deck) or real_run(folder, deck, *rest))
    root = tmp_path / "build"
    outputs, errors = [], []
    for label, store_root in (("fresh", None), ("first", root), ("stored", root)):
        points = playback.playback("npn13g2_1", playback.local_corner("hbt_bcs", 27.0, tmp_path / label), table,
                                   metadata, store_root=store_root)
        outputs.append(capsys.readouterr().out.splitlines())
        errors.append([point.errors for point in points])

    # third run from the store
    assert decks == ["playback_vbic_0.sp", "playback_hybrid_0.sp"] * 2
    assert outputs[1][0].startswith("VBIC reference, deck 0: simulated, stored under key ")
    assert outputs[2][0].startswith("VBIC reference, deck 0: read from the store, key ")
    assert outputs[0][0] == "VBIC reference, deck 0: simulated"
    assert outputs[1][1] == "hybrid-pi: 1 decks simulated, 0 read from the store"
    assert outputs[2][1] == "hybrid-pi: 0 decks simulated, 1 read from the store"
    assert outputs[0][1:] == outputs[1][2:] == outputs[2][2:]
    assert any(line.startswith("y21_error_pct = ") for line in outputs[2])
    assert errors[0] == errors[1] == errors[2]


@pytest.mark.spice
def test_hybrid_decks_of_another_model_run_afresh(tmp_path, capsys):
    """A changed element changes the deck and its key; an entry that fails a check is discarded."""
    frequencies = 5e9 * 10 ** (np.arange(3) / 40)

    def held(cbe_scale=1.0):
        return [playback.Point(index, 1.2, 1e-3, elements=dict(test_playback.ELEMENTS, gmo=0.03 + index * 1e-3,
                                                               cbe=test_playback.ELEMENTS["cbe"] * cbe_scale))
                for index in range(3)]

    points = held()
    root = tmp_path / "build"
    corner = corner_at(tmp_path / "a")
    first = playback.run_hybrid("npn13g2_1", "test", corner.folder, points, frequencies, root, corner)
    again = playback.run_hybrid("npn13g2_1", "test", corner_at(tmp_path / "b").folder, points, frequencies, root, corner)
    assert capsys.readouterr().out.splitlines() == ["hybrid-pi: 1 decks simulated, 0 read from the store",
                                                    "hybrid-pi: 0 decks simulated, 1 read from the store"]
    assert all(np.array_equal(first[index], again[index]) for index in first)

    playback.run_hybrid("npn13g2_1", "test", corner_at(tmp_path / "c").folder, held(1.001), frequencies, root, corner)
    assert capsys.readouterr().out.splitlines() == ["hybrid-pi: 1 decks simulated, 0 read from the store"]
    assert len(list((root / store.FOLDER).iterdir())) == 2

    entry = sorted((root / store.FOLDER).iterdir(), key=lambda path: path.stat().st_mtime)[0]
    change_members(entry, lambda contents: contents.update(
        hybrid_0_c=contents["hybrid_0_c"].replace(b"frequency", b"freq", 1)), checksums=True)
    again = playback.run_hybrid("npn13g2_1", "test", corner_at(tmp_path / "d").folder, held(), frequencies, root, corner)
    assert re.search(r"stored result \w{12} discarded, simulating: .*hybrid_0_c: column 1 is freq where frequency",
                     capsys.readouterr().err)
    assert all(np.array_equal(first[index], again[index]) for index in first)
