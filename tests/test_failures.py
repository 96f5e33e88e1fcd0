"""Failures are clear and overwrite no earlier result."""

from pathlib import Path

import pytest

from thex import extrinsic, kit, session, spice

CASES = Path(__file__).parent / "cases"
DEVICE = "npn13g2_1"


def contents(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(Path(folder).rglob("*")) if path.is_file()}


# kit

def test_unknown_kit_is_named():
    with pytest.raises(kit.KitError) as raised:
        kit.kit_root("nokit")

    assert "nokit" in str(raised.value)


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    with pytest.raises(kit.KitError) as raised:
        kit.kit_root()

    assert str(tmp_path) in str(raised.value)


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    with pytest.raises(kit.KitError) as raised:
        kit.kit_root()

    assert "PDK_ROOT" in str(raised.value)


def test_unknown_section_lists_real_sections():
    with pytest.raises(kit.KitError) as raised:
        kit.check_section("nokit")

    message = str(raised.value)
    assert "nokit" in message
    for section in ("hbt_typ", "hbt_bcs", "hbt_wcs"):
        assert section in message


def test_session_with_unknown_section_runs_nothing(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(spice, "run", lambda *arguments, **options: runs.append(arguments))

    with pytest.raises(kit.KitError) as raised:
        session.run_session(DEVICE, "nokit", 27.0, (1.0,), (1e-4,), tmp_path / "run")

    assert "nokit" in str(raised.value)
    assert runs == []
    assert list(tmp_path.iterdir()) == []


# garbled simulator output

GARBLED = [
    ("garbled_non_number", 2),
    ("garbled_missing_field", 3),
    ("garbled_nan", 3),
    ("garbled_blank_line", 4),
]


@pytest.mark.parametrize("name, line", GARBLED)
def test_garbled_row_names_file_and_line(name, line):
    path = CASES / name

    with pytest.raises(spice.SpiceError) as raised:
        spice.read_table(path)

    assert f"{path}:{line}" in str(raised.value)


@pytest.mark.parametrize("name, line", GARBLED)
def test_garbled_row_in_memory_names_its_label_and_line(name, line):
    with pytest.raises(spice.SpiceError) as raised:
        spice.read_table(spice.Text((CASES / name).read_text(), f"store.tar/{name}"))

    assert str(raised.value).startswith(f"store.tar/{name}:{line}: ")
    with pytest.raises(spice.SpiceError) as from_file:
        spice.read_table(CASES / name)
    assert str(from_file.value) == str(raised.value).replace("store.tar/", f"{CASES}/")


def test_table_in_memory_reads_as_its_file(tmp_path):
    text = " frequency i(vb) i(vb) i(vc) i(vc)\n 1e9 1 2 3 4\n 2e9 5 6 7 8\n"
    (tmp_path / "sweep").write_text(text)

    names, data = spice.read_table(spice.Text(text, "sweep"))
    file_names, file_data = spice.read_table(tmp_path / "sweep")
    assert names == file_names and data.tolist() == file_data.tolist() == [[1e9, 1, 2, 3, 4], [2e9, 5, 6, 7, 8]]
    with pytest.raises(spice.SpiceError, match=r"^sweep: 5 columns where 3 were expected$"):
        spice.read_complex(spice.Text(text, "sweep"), 1)
    with pytest.raises(spice.SpiceError, match=r"^sweep: no data rows$"):
        spice.read_table(spice.Text(text.splitlines()[0], "sweep"))


def test_empty_output_names_file():
    path = CASES / "garbled_empty"

    with pytest.raises(spice.SpiceError) as raised:
        spice.read_table(path)

    assert str(path) in str(raised.value)


def test_missing_output_names_file(tmp_path):
    path = tmp_path / "op_0"

    with pytest.raises(spice.SpiceError) as raised:
        spice.read_table(path)

    assert str(path) in str(raised.value)


def test_complex_output_with_wrong_column_count():
    path = CASES / "garbled_columns"
    frequency, vectors = spice.read_complex(path, 2)
    assert len(vectors) == 2 and frequency[0] == 1e3

    with pytest.raises(spice.SpiceError) as raised:
        spice.read_complex(path, 1)

    assert str(path) in str(raised.value)


# ngspice errors

@pytest.mark.spice
@pytest.mark.parametrize("deck", ["bench_bad_element.sp", "bench_unknown_model.sp"])
def test_ngspice_error_fails_the_run(tmp_path, deck):
    kit.prepare_run_folder(tmp_path, extra_files=[CASES / deck])

    with pytest.raises(spice.SpiceError) as raised:
        spice.run(tmp_path, deck)

    assert deck in str(raised.value)
    assert (tmp_path / deck).with_suffix(".out").is_file()


@pytest.mark.parametrize("line", [
    "Error: no such vector ic", "  error in line 3", "ERROR: fatal error in ngspice, exit(1)",
    "Warning from checkvalid: vector vt#branch is not available", "Timestep too small", "singular matrix",
    "Iteration limit reached", "Warning: No convergence", "simulation ABORTED", "Interrupted",
])
def test_every_error_word_is_found_in_a_long_log(line):
    clean = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 41\n" * 5000
    assert spice.problem_lines(clean) == []
    assert spice.problem_lines(clean + line + "\n" + clean) == [line.strip()]


@pytest.mark.spice
def test_clean_deck_returns_log(tmp_path):
    kit.prepare_run_folder(tmp_path, extra_files=[CASES / "bench_clean.sp"])

    log = spice.run(tmp_path, "bench_clean.sp")

    assert "v(a) = 1.000000e+00" in log
    assert (tmp_path / "bench_clean.out").read_text().split("\n---- stderr\n")[0] == log


# no overwrite

def failing_render(render):
    def rendered(template, **fields):
        text = render(template, **fields)
        if template == "session.sp":
            text = text.replace("vs s 0 dc 0", "vs s 0 dc 0\nq1 a b", 1)
        return text
    return rendered


def failing_run(run):
    def ran(folder, deck, *arguments, **options):
        run(folder, deck, *arguments, **options)
        raise spice.SpiceError(f"ngspice failed on {Path(folder) / deck}")
    return ran


@pytest.fixture
def first_run(tmp_path):
    folder = tmp_path / "run"
    session.run_session(DEVICE, "hbt_typ", 27.0, (1.0,), (1e-4,), folder)
    return folder, contents(folder)


@pytest.mark.spice
@pytest.mark.parametrize("failure", ["deck error", "error after writing"])
def test_failed_session_keeps_earlier_result(monkeypatch, tmp_path, first_run, failure):
    folder, before = first_run
    assert session.ARCHIVE in {path.name for path in before}
    if failure == "deck error":
        monkeypatch.setattr(session, "render", failing_render(session.render))
    else:
        monkeypatch.setattr(spice, "run", failing_run(spice.run))

    with pytest.raises(spice.SpiceError):
        session.run_session(DEVICE, "hbt_typ", 27.0, (1.2,), (1e-3,), folder)

    assert contents(folder) == before
    assert [path.name for path in tmp_path.iterdir()] == ["run"]


@pytest.mark.spice
def test_failed_extrinsic_keeps_earlier_result(monkeypatch, tmp_path):
    folder = tmp_path / "extrinsic"
    extrinsic.measure(DEVICE, "hbt_typ", 27.0, folder)
    before = contents(folder)
    monkeypatch.setattr(spice, "run", failing_run(spice.run))

    with pytest.raises(spice.SpiceError):
        extrinsic.measure(DEVICE, "hbt_typ", 27.0, folder)

    assert contents(folder) == before
    assert [path.name for path in tmp_path.iterdir()] == ["extrinsic"]
