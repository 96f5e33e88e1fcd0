"""One bias point's readings as plain numbers, and its extraction as float.hex, for the arithmetic case."""

import json
from types import SimpleNamespace

import numpy as np

from thex import cold, extraction, extrinsic, session

POINT_NUMBERS = ("vce", "ic_target", "vbe", "ic", "ib", "ie", "isub", "rise")


def _complex(values):
    values = np.asarray(values)
    return {"real": values.real.tolist(), "imag": values.imag.tolist()}


def _uncomplex(data):
    return np.asarray(data["real"]) + 1j * np.asarray(data["imag"])


def pack(point, measured):
    """What extract_point reads of a bias point and of its corner's extrinsic result: the substrate
    branch is kept at the two collector voltages around the point's own."""
    substrate = measured.cold.substrate
    vcs = point.vce - point.frozen_op["ic"] * measured.at(point.rise)["rc"]
    index, _ = substrate.share(vcs)
    rows = slice(index, index + 2)
    return {
        "point": dict({name: float(getattr(point, name)) for name in POINT_NUMBERS}, steps=point.steps,
                      frozen_op={name: float(value) for name, value in point.frozen_op.items()},
                      frozen_frequency=point.frozen_frequency.tolist(), frozen_y=_complex(point.frozen_y),
                      gummel={name: values.tolist() for name, values in point.gummel.items()}),
        "extrinsic": {"rb": measured.rb, "rc": measured.rc, "re": measured.re, "cbep": measured.cold.cbep,
                      "cbcp": measured.cold.cbcp, "rises": list(measured.rises), "by_rise": measured.by_rise},
        "substrate": {"frequency": substrate.frequency.tolist(), "vcs": substrate.vcs[rows].tolist(),
                      "admittance": _complex(substrate.admittance[rows]),
                      "networks": substrate.networks[rows].tolist()},
    }


def unpack(case):
    """The bias point and the extrinsic result of a packed case."""
    data = case["point"]
    point = session.BiasPoint(0, data["vce"], data["ic_target"], True, data["steps"], data["vbe"], data["ic"],
                              data["ib"], data["ie"], data["isub"], data["rise"])
    point.frozen_op = dict(data["frozen_op"])
    point.frozen_frequency = np.asarray(data["frozen_frequency"])
    point.frozen_y = _uncomplex(data["frozen_y"])
    point.gummel = {name: np.asarray(values) for name, values in data["gummel"].items()}

    branch = case["substrate"]
    substrate = cold.Substrate(np.asarray(branch["frequency"]), np.asarray(branch["vcs"]),
                               _uncomplex(branch["admittance"]), np.asarray(branch["networks"]))
    numbers = case["extrinsic"]
    bench = SimpleNamespace(cbep=numbers["cbep"], cbcp=numbers["cbcp"], substrate=substrate)
    measured = extrinsic.Extrinsic(rb=numbers["rb"], rc=numbers["rc"], re=numbers["re"], card={},
                                   substrate_share=0.0, cold=bench, rises=tuple(numbers["rises"]),
                                   by_rise=numbers["by_rise"])
    return point, measured


def extracted(case):
    """Every number of the point's table row, as float.hex."""
    point, measured = unpack(case)
    row = extraction.extract_point(point, measured, case["temp_c"]).row
    return {name: float(value).hex() for name, value in sorted(row.items())
            if isinstance(value, (float, np.floating))}


def load(path):
    return json.loads(path.read_text())
