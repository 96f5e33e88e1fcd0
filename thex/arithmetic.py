"""The arithmetic of every THEX run, pinned before numpy loads."""

import ctypes
import os
import re
import sys

# numpy picks its SIMD kernels and OpenBLAS its BLAS kernels by the host's CPU, and the extraction's
# ill-conditioned points follow the kernels. Both are held to x86-64-v3 (AVX2 and FMA), which the
# hosts that CI lands on have, so an AVX-512 host computes what a host without it computes. The
# second setting exists for the study of undetermined points only.
SETTINGS = {
    "x86-64-v3": {"numpy": "X86_V3", "dispatch": ("X86_V3",), "blas": "Haswell"},
    "x86-64-v2": {"numpy": "X86_V2", "dispatch": (), "blas": "Nehalem"},
}
PINNED = "x86-64-v3"
CHOICE = "THEX_ARITHMETIC"

# set afresh by pin(), whatever the caller's environment held
REMOVED = ("NPY_DISABLE_CPU_FEATURES", "NUMBA_CPU_FEATURES")


class PinError(RuntimeError):
    pass


def setting():
    name = os.environ.get(CHOICE, PINNED)
    if name not in SETTINGS:
        raise PinError(f"{CHOICE}={name!r} is not an arithmetic setting ({', '.join(SETTINGS)})")
    return name


def environment(name):
    values = SETTINGS[name]
    return {
        "NPY_ENABLE_CPU_FEATURES": values["numpy"],
        "OPENBLAS_CORETYPE": values["blas"],
        "OPENBLAS_NUM_THREADS": "1",
        "OMP_NUM_THREADS": "1",
        "NUMBA_CPU_NAME": "generic",
        "NUMBA_DISABLE_INTEL_SVML": "1",
        CHOICE: name,
    }


def pin():
    """Set the environment of the chosen setting; numpy, OpenBLAS and numba read it when they load."""
    name = setting()
    for variable in REMOVED:
        os.environ.pop(variable, None)
    os.environ.update(environment(name))
    return name


def loaded_blas():
    """(path, core name, threads) of every OpenBLAS that this process has loaded."""
    with open("/proc/self/maps") as maps:
        paths = sorted({line.split(None, 5)[5].strip() for line in maps
                        if len(line.split(None, 5)) == 6 and re.search(r"openblas[^/]*\.so", line)})
    found = []
    for path in paths:
        library = ctypes.CDLL(path, mode=os.RTLD_NOLOAD)
        corename = library.gotoblas_corename
        corename.restype = ctypes.c_char_p
        threads = ctypes.c_int.in_dll(library, "blas_num_threads").value
        found.append((path, corename().decode(), threads))
    return found


def state():
    """What the loaded numpy and OpenBLAS actually use, and whether the host has AVX-512."""
    from numpy._core import _multiarray_umath as core
    dispatch = tuple(target for target in core.__cpu_dispatch__ if core.__cpu_features__.get(target))
    return {"dispatch": dispatch, "blas": loaded_blas(), "avx512": bool(core.__cpu_features__.get("AVX512F"))}


def check(name=None):
    """Fail unless the loaded numpy and every loaded OpenBLAS run the pinned kernels."""
    name = name or setting()
    expected = SETTINGS[name]
    found = state()
    problems = []
    if found["dispatch"] != expected["dispatch"]:
        problems.append(f"numpy dispatches {' '.join(found['dispatch']) or 'its baseline only'}, "
                        f"not {' '.join(expected['dispatch']) or 'its baseline only'}")
    if not found["blas"]:
        problems.append("no OpenBLAS is loaded beside numpy")
    for path, core, threads in found["blas"]:
        if core != expected["blas"] or threads != 1:
            problems.append(f"{os.path.basename(path)} runs core {core} on {threads} threads, "
                            f"not {expected['blas']} on 1")
    if problems:
        raise PinError(f"the arithmetic is not the {name} setting: {'; '.join(problems)}. Import thex "
                       f"before numpy, and install the versions of constraints.txt")
    return found


def summary(name=None):
    """The setting in the form that model metadata records."""
    name = name or setting()
    found = check(name)
    return {"setting": name, "numpy_dispatch": list(found["dispatch"]),
            "blas": sorted({core for _, core, _ in found["blas"]}), "blas_threads": 1}


def load():
    """Pin, then load numpy and check it; a host without the setting's CPU features fails here."""
    name = pin()
    if "numpy" not in sys.modules:
        try:
            import numpy  # noqa: F401
        except (ImportError, RuntimeError) as error:
            raise PinError(f"numpy cannot load with the {name} arithmetic on this host: "
                           f"{str(error).strip().splitlines()[-1]}") from None
    check(name)
    return name


def describe(name=None):
    """One line on the arithmetic of this process and the host's AVX-512, for a run's log."""
    name = name or setting()
    found = check(name)
    cores = " ".join(sorted({core for _, core, _ in found["blas"]}))
    return (f"arithmetic {name}: numpy {' '.join(found['dispatch']) or 'baseline'}, OpenBLAS {cores} on 1 thread; "
            f"Python {sys.version.split()[0]}; host AVX-512 {'yes' if found['avx512'] else 'no'}")
