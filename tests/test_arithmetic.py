"""The pinned arithmetic: a committed bias point extracted bit for bit, here and with AVX-512 disabled,
and the pin's own checks."""

import json
import math
import os
import subprocess
import sys
import warnings
from pathlib import Path

import pandas as pd
import pytest

import arithmetic_case
import thex
from thex import arithmetic, undetermined

TESTS = Path(__file__).resolve().parent
CASE = TESTS / "cases" / "arithmetic_case.json"
ARITHMETIC = TESTS.parent / "thex" / "arithmetic.py"
EXTRACT = f"""
import json, sys
sys.path.insert(0, {str(TESTS)!r})
import thex
import arithmetic_case
from pathlib import Path
print(json.dumps(arithmetic_case.extracted(arithmetic_case.load(Path({str(CASE)!r})))))
"""
# numpy 2.4's names of its dispatch targets that use AVX-512
AVX512_TARGETS = "X86_V4 AVX512_ICL AVX512_SPR"


def clean_environment(**extra):
    """The test's environment without what the pin sets, plus extra."""
    environment = {name: value for name, value in os.environ.items()
                   if name not in arithmetic.environment(arithmetic.PINNED) and name not in arithmetic.REMOVED}
    environment.update(extra)
    return environment


def extract_elsewhere(environment):
    result = subprocess.run([sys.executable, "-c", EXTRACT], env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def differing(expected, found):
    return sorted(name for name in expected.keys() | found.keys() if expected.get(name) != found.get(name))


# the committed case

@pytest.fixture(scope="module")
def case():
    return arithmetic_case.load(CASE)


def test_case_is_the_pinned_setting(case):
    assert case["arithmetic"] == thex.ARITHMETIC == arithmetic.PINNED
    assert len(case["expected"]) > 100
    assert all(name in case["expected"] for name in ("go", "cbe", "cce", "cbe_move", "cce_move", "go_move"))


def test_committed_point_extracts_bit_for_bit(case):
    assert differing(case["expected"], arithmetic_case.extracted(case)) == []


def test_with_avx512_disabled_the_same_bits(case):
    found = extract_elsewhere(clean_environment(NPY_DISABLE_CPU_FEATURES=AVX512_TARGETS, OPENBLAS_CORETYPE="Haswell",
                                                OPENBLAS_NUM_THREADS="1"))
    assert differing(case["expected"], found) == []
    if not arithmetic.state()["avx512"]:
        warnings.warn("this host has no AVX-512, so the run with AVX-512 disabled cannot differ from the pinned one")


def test_another_setting_moves_the_case(case):
    """The case is one that the arithmetic decides, so a kernel change cannot pass unseen."""
    found = extract_elsewhere(clean_environment(THEX_ARITHMETIC="x86-64-v2"))
    moved = differing(case["expected"], found)
    assert {"cbe", "cce", "cbe_move", "cce_move"} <= set(moved)


# the pin

def test_this_process_is_pinned():
    found = arithmetic.check()
    assert found["dispatch"] == ("X86_V3",)
    assert found["blas"] and all(core == "Haswell" and threads == 1 for _, core, threads in found["blas"])
    assert os.environ["NUMBA_CPU_NAME"] == "generic"


def test_description_names_the_setting():
    line = arithmetic.describe()
    assert line.startswith("arithmetic x86-64-v3: numpy X86_V3, OpenBLAS Haswell on 1 thread; Python 3.11.")
    assert line.endswith(("host AVX-512 yes", "host AVX-512 no"))


def test_unknown_setting_fails(monkeypatch):
    monkeypatch.setenv(arithmetic.CHOICE, "nokit")
    with pytest.raises(arithmetic.PinError, match="'nokit' is not an arithmetic setting"):
        arithmetic.setting()


@pytest.mark.parametrize("found, message", [
    ({"dispatch": ("X86_V3", "X86_V4"), "blas": [("libopenblas.so", "Haswell", 1)]},
     "numpy dispatches X86_V3 X86_V4, not X86_V3"),
    ({"dispatch": (), "blas": [("libopenblas.so", "Haswell", 1)]}, "numpy dispatches its baseline only, not X86_V3"),
    ({"dispatch": ("X86_V3",), "blas": [("libopenblas.so", "SkylakeX", 1)]}, "runs core SkylakeX on 1 threads"),
    ({"dispatch": ("X86_V3",), "blas": [("libopenblas.so", "Haswell", 8)]}, "runs core Haswell on 8 threads"),
    ({"dispatch": ("X86_V3",), "blas": []}, "no OpenBLAS is loaded"),
], ids=["avx512", "baseline", "core", "threads", "no_blas"])
def test_other_arithmetic_fails(monkeypatch, found, message):
    monkeypatch.setattr(arithmetic, "state", lambda: found)
    with pytest.raises(arithmetic.PinError, match=message):
        arithmetic.check(arithmetic.PINNED)


def run_alone(script, **extra):
    """The pin module loaded on its own, without the package, in a fresh process."""
    prelude = ("import importlib.util\n"
               f"spec = importlib.util.spec_from_file_location('arithmetic', {str(ARITHMETIC)!r})\n"
               "arithmetic = importlib.util.module_from_spec(spec)\nspec.loader.exec_module(arithmetic)\n")
    return subprocess.run([sys.executable, "-W", "ignore", "-c", prelude + script], env=clean_environment(**extra),
                          capture_output=True, text=True)


def test_numpy_loaded_first_fails():
    result = run_alone("import numpy\narithmetic.load()\n")
    assert result.returncode != 0
    assert "the arithmetic is not the x86-64-v3 setting" in result.stderr
    assert "Import thex before numpy" in result.stderr
    assert "runs core " in result.stderr or "numpy dispatches " in result.stderr


def test_setting_that_numpy_lacks_fails():
    setting = "{'numpy': 'NOKIT', 'dispatch': ('NOKIT',), 'blas': 'Haswell'}"
    result = run_alone(f"arithmetic.SETTINGS['nokit'] = {setting}\narithmetic.load()\n", THEX_ARITHMETIC="nokit")
    assert result.returncode != 0
    assert "numpy dispatches its baseline only, not NOKIT" in result.stderr


def test_pin_overrides_the_caller(monkeypatch):
    result = run_alone("arithmetic.load()\nimport os\nprint(os.environ.get('NPY_DISABLE_CPU_FEATURES'), "
                       "os.environ['NPY_ENABLE_CPU_FEATURES'], os.environ['OPENBLAS_CORETYPE'])\n",
                       NPY_DISABLE_CPU_FEATURES=AVX512_TARGETS, OPENBLAS_CORETYPE="Nehalem", NUMBA_CPU_FEATURES="+avx2")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["None", "X86_V3", "Haswell"]


# the study of undetermined points

def table(rows):
    return pd.DataFrame([dict(vce=vce, ic_target=ic, **values) for vce, ic, values in rows])


def test_change_is_relative_and_symmetric():
    assert undetermined.change(1.0, 1.0) == 0.0
    assert undetermined.change(2.0, 1.0) == undetermined.change(1.0, 2.0) == 0.5
    assert undetermined.change(math.nan, math.nan) == 0.0
    assert undetermined.change(math.nan, 1.0) == undetermined.change(1.0, math.nan) == math.inf
    assert undetermined.change(-1.0, 1.0) == 2.0


@pytest.mark.parametrize("first, second, listed", [
    (1.0, 1.0 + 1.01e-6, True), (1.0 + 1.01e-6, 1.0, True), (1.0, 1.0 + 0.99e-6, False), (1.0 + 0.99e-6, 1.0, False),
    (1.0, math.nan, True), (math.nan, 1.0, True),
], ids=["past_up", "past_down", "inside_up", "inside_down", "lost", "gained"])
def test_compare_lists_an_element_just_past_the_limit(first, second, listed):
    one = table([(1.9, 1e-6, {"go": first, "cbe": 1e-15}), (2.0, 1e-6, {"go": 1.0, "cbe": 1e-15})])
    other = table([(1.9, 1e-6, {"go": second, "cbe": 1e-15}), (2.0, 1e-6, {"go": 1.0, "cbe": 1e-15})])
    found, differ, total = undetermined.compare(one, other, elements=("go", "cbe"))
    assert [(vce, ic, name) for vce, ic, name, *_ in found] == ([(1.9, 1e-6, "go")] if listed else [])
    assert (differ, total) == (1, 8)


def test_compare_refuses_other_points():
    one = table([(1.9, 1e-6, {"go": 1.0})])
    other = table([(1.9, 1.778e-6, {"go": 1.0})])
    with pytest.raises(ValueError, match="different bias points"):
        undetermined.compare(one, other, elements=("go",))
