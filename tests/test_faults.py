"""Targets of the planted faults, and the patches themselves."""

import subprocess
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from thex import extraction, extrinsic, faults, grid, model, session

HERE = Path(__file__).parent
ROOT = HERE.parent
FAULTS = sorted((HERE / "faults").glob("*.patch"))
NAMED_POINT = (0.95, 1.53993e-3)


def corner_table(tmp_path, vces, ics):
    measured = extrinsic.measure("npn13g2_1", "hbt_typ", 27.0, tmp_path / "extrinsic")
    points = session.run_session("npn13g2_1", "hbt_typ", 27.0, vces, ics, tmp_path / "session")
    return pd.DataFrame([extraction.extract_point(point, measured, 27.0).row for point in points])


def change_at(table, vce, ic):
    frequency = grid.holdout_frequencies(grid.sweep(1e9, 60e9, 40))
    elements = model.interpolate(table, vce, ic)
    ne, nf = faults.coefficients_at(table, vce, ic)
    return faults.ne_for_nf_change(elements, ne, nf, frequency)


def test_named_point_stays_off_every_refined_line():
    # every line refinement may add
    every = grid.refined(grid.FULL_GRID, grid.REFINE_VCE, grid.REFINE_IC)
    assert not grid.on_grid_line(every, *NAMED_POINT)

    # the earlier point
    assert grid.on_grid_line(every, 0.95, 1.33352e-3)


@pytest.mark.spice
def test_named_point_is_a_target(tmp_path):
    table = corner_table(tmp_path, (0.9, 1.0), (1.33352e-3, 1.77828e-3))
    assert change_at(table, *NAMED_POINT) >= 0.10


@pytest.mark.spice
def test_low_current_point_is_no_target(tmp_path):
    # NE and NF differ by about 5% at 1.33 uA, which moves |Y21| by less than twice the bound
    table = corner_table(tmp_path, (0.9, 1.0), (1e-6, 1.77828e-6))
    change = change_at(table, 0.95, 1.33352e-6)
    assert 0 < change < 0.10


def test_change_follows_the_coefficients():
    elements = dict(rb=23.2, rc=52.8, re=28.7, rbb=45.0, cbc=1.4e-15, cc=0.4e-15, cbe=9.0e-15, rbe=18000.0,
                    gmo=0.038, tau_d=0.3e-12, go=3e-6, cce=1.1e-15, gbc=2e-7, gav=1e-6, cbep=0.2e-15, cbcp=0.6e-15, sub_cj=1.2e-15,
                    sub_rs=36.0, sub_rp=400.0, sub_cp=21.5e-15)
    frequency = np.array([5e9, 40e9])
    assert faults.ne_for_nf_change(elements, 1.05, 1.05, frequency) == 0
    small = faults.ne_for_nf_change(elements, 1.0, 1.05, frequency)
    large = faults.ne_for_nf_change(elements, 1.0, 1.30, frequency)
    assert 0 < small < large


@pytest.mark.parametrize("patch", FAULTS, ids=[path.stem for path in FAULTS])
def test_fault_patch_applies_and_says_so(patch, tmp_path):
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    subprocess.run(["cp", "-r", str(ROOT / "thex"), str(tmp_path / "thex")], check=True)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
