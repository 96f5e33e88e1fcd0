"""Tests of thex.touchstone: round trips, the two-port order and broken files."""

import math

import numpy as np
import pytest

from thex import touchstone
from thex.touchstone import TouchstoneError

# Each printed magnitude and angle is off by at most half a unit in its last digit, so S moves
# by at most that share of |S| plus the same share of 180 degrees taken in radians.
HALF = 0.5 * 10 ** -touchstone.DIGITS
BOUND = HALF * (1 + math.radians(180))


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.deg2rad(degrees))


def written(tmp_path, text):
    path = tmp_path / "device.s2p"
    path.write_text(text)
    return path


# round trip

def test_written_and_read_back(tmp_path):
    rng = np.random.default_rng(13)
    frequency = np.sort(rng.uniform(1e9, 60e9, 40))
    s = rng.normal(size=(40, 2, 2)) + 1j * rng.normal(size=(40, 2, 2))
    path = tmp_path / "npn13g2.s2p"
    touchstone.write(path, frequency, s, z0=50.0, comments=["npn13g2 at vce=1.5 V", ""])
    back = touchstone.read(path)

    assert np.all(np.abs(back.frequency / frequency - 1) < HALF)
    assert np.all(np.abs(back.s - s) < BOUND * np.abs(s))
    assert back.z0 == 50.0
    assert back.comments == ["npn13g2 at vce=1.5 V", ""]
    assert not [name for name in path.parent.iterdir() if name.suffix == ".tmp"]


def test_data_line_order_and_units(tmp_path):
    s = np.array([[[polar(0.5, -45), polar(0.05, 80)], [polar(2.5, 30), polar(0.8, -120)]]])
    path = tmp_path / "line.s2p"
    touchstone.write(path, [7e9], s, comments=["one point"])
    lines = path.read_text().splitlines()

    assert lines[:2] == ["! one point", "# GHz S MA R 50"]
    assert lines[2].split() == [
        "7.000000000e+00",
        "5.000000000e-01", "-4.500000000e+01",
        "2.500000000e+00", "3.000000000e+01",
        "5.000000000e-02", "8.000000000e+01",
        "8.000000000e-01", "-1.200000000e+02",
    ]
    assert len(lines) == 3


def test_negative_real_angle_is_plus_180(tmp_path):
    s = np.full((1, 2, 2), complex(-1.0, -0.0))
    path = tmp_path / "angle.s2p"
    touchstone.write(path, [1e9], s)

    assert path.read_text().splitlines()[1].split()[2::2] == ["1.800000000e+02"] * 4


# formats and units

def test_db_in_megahertz(tmp_path):
    path = written(tmp_path, "# MHz S DB R 50\n250 -20 90 20 180 -40 -90 0 0\n")
    sweep = touchstone.read(path)

    assert sweep.frequency.tolist() == [2.5e8]
    expected = [[0.1j, -0.01j], [-10, 1]]
    assert np.all(np.abs(sweep.s[0] - expected) < 1e-12)


def test_real_imaginary_wrapped_any_order(tmp_path):
    text = "! probe\n# ri r 75 s khz\n1 0.1 -0.2 3 4 ! S11 S21\n  0.01 0.02 -0.5 0.5\n"
    sweep = touchstone.read(written(tmp_path, text))

    assert sweep.frequency.tolist() == [1e3]
    assert sweep.z0 == 75.0
    assert sweep.comments == ["probe"]
    expected = [[0.1 - 0.2j, 0.01 + 0.02j], [3 + 4j, -0.5 + 0.5j]]
    assert np.all(np.abs(sweep.s[0] - expected) < 1e-15)


def test_empty_option_line_takes_defaults(tmp_path):
    sweep = touchstone.read(written(tmp_path, "#\n2 0.5 90 1 0 1 0 0.5 -90\n"))

    assert sweep.frequency.tolist() == [2e9]
    assert sweep.z0 == 50.0
    assert abs(sweep.s[0, 0, 0] - 0.5j) < 1e-15


# broken files

OPTION = "# GHz S MA R 50\n"
ROW = "0.5 0 0.1 0 0.2 0 0.5 0\n"


@pytest.mark.parametrize("text, line", [
    (OPTION + "1 " + ROW + "2 0.5 0 0.1 zero 0.2 0 0.5 0\n", 3),
    (OPTION + "1 " + ROW + "2 0.5 0 0.1 0 0.2 0 0.5\n", 3),
    (OPTION + "1 0.5 0 0.1 0 0.2 0 0.5\n2 " + ROW, 2),
    (OPTION + "1 " + ROW + OPTION, 3),
    ("! header\n" + OPTION + "2 " + ROW + "2 " + ROW, 4),
    (OPTION + "1 " + ROW + "2 0.5 nan 0.1 0 0.2 0 0.5 0\n", 3),
    ("# GHz Y MA R 50\n1 " + ROW, 1),
    ("1 " + ROW, 1),
])
def test_broken_file_names_its_line(tmp_path, text, line):
    path = written(tmp_path, text)
    with pytest.raises(TouchstoneError) as error:
        touchstone.read(path)

    assert f"{path}:{line}: " in str(error.value)


def test_missing_and_empty_files_name_the_path(tmp_path):
    with pytest.raises(TouchstoneError, match="no such file") as error:
        touchstone.read(tmp_path / "absent.s2p")
    assert str(tmp_path / "absent.s2p") in str(error.value)

    with pytest.raises(TouchstoneError, match="empty file") as error:
        touchstone.read(written(tmp_path, ""))
    assert str(tmp_path / "device.s2p") in str(error.value)


def test_writer_refuses_bad_input(tmp_path):
    path = tmp_path / "bad.s2p"
    s = np.zeros((2, 2, 2))
    with pytest.raises(TouchstoneError, match="strictly increasing"):
        touchstone.write(path, [2e9, 1e9], s)
    with pytest.raises(TouchstoneError, match="shape"):
        touchstone.write(path, [1e9, 2e9], np.zeros((2, 4)))
    with pytest.raises(TouchstoneError, match="non-finite"):
        touchstone.write(path, [1e9, 2e9], np.full((2, 2, 2), np.nan))
    assert not path.exists()
