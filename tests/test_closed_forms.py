"""The closed forms against the paper's tables and against a known circuit run in ngspice."""

import csv
from pathlib import Path

import numpy as np
import pytest

import known_circuit
from thex import closed_forms, extraction, grid, hybrid, twoport

HERE = Path(__file__).parent
TABLES = HERE / "fixtures" / "dousset_tables.csv"
PENDING = HERE.parent / "signoff" / "pending"

INPUTS = ("p1_1e6", "p2_fF", "p3_ohm", "p4_ohm", "rbb_ohm", "gmo_mS", "rbe_ohm")
SCALE = {"p1_1e6": 1e-6, "p2_fF": 1e-15, "p3_ohm": 1.0, "p4_ohm": 1.0, "rbb_ohm": 1.0, "gmo_mS": 1e-3,
         "rbe_ohm": 1.0}
OUTPUTS = {"go": ("go_mS", 1e3), "cbe": ("cbe_pF", 1e12), "cbc": ("cbc_fF", 1e15), "cc": ("cc_fF", 1e15)}

# Columns whose printed elements lie outside the rounding of their printed inputs: listed
# misses, each with a row in signoff/pending (measured deviation over the rounding bound).
LISTED_MISSES = {("1", "4"): "cbc", ("1", "5"): "cc", ("2", "3.0"): "cc", ("3", "3"): "go"}


def half_unit(text):
    decimals = len(text.split(".")[1]) if "." in text else 0
    return 0.5 * 10 ** -decimals


def table_rows():
    lines = [line for line in TABLES.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def paper(values):
    return closed_forms.paper_elements(*[float(values[name]) * SCALE[name] for name in INPUTS])


def deviations(row):
    """Each printed element's deviation from (10) to (13), over the rounding of inputs and output."""
    base = paper(row)
    result = {}
    for element, (column, unit) in OUTPUTS.items():
        bound = half_unit(row[column])
        for name in INPUTS:
            nudged = dict(row, **{name: float(row[name]) + half_unit(row[name])})
            bound += abs(paper(nudged)[element] - base[element]) * unit
        result[element] = (base[element] * unit - float(row[column])) / bound
    return result


def test_printed_tables_within_rounding():
    misses = {}
    for row in table_rows():
        worst = max(deviations(row).items(), key=lambda item: abs(item[1]))
        if abs(worst[1]) > 1:
            misses[(row["table"], row["vce_v"])] = worst[0]
    assert misses == LISTED_MISSES
    pending = PENDING.read_text()
    for table, vce in LISTED_MISSES:
        assert f"thex:paper:table{table}_{vce.replace('.', 'p')}v" in pending


def test_rounding_bound_catches_a_factor_of_two():
    row = table_rows()[8]
    assert max(abs(value) for value in deviations(row).values()) <= 1
    doubled = dict(row, cbe_pF=str(2 * float(row["cbe_pF"])))
    assert abs(deviations(doubled)["cbe"]) > 1


def test_forward_and_printed_forms_agree():
    elements = {"go": 5e-6, "cbe": 40e-15, "cbc": 3e-15, "cc": 1.5e-15, "rbb": 60.0}
    implied = extraction.paper_forward(elements, 0.038, 7000.0)
    back = closed_forms.paper_elements(implied["p1"], implied["p2"], implied["p3"], implied["p4"], 60.0, 0.038, 7000.0)
    for name in ("go", "cbe", "cbc", "cc"):
        assert abs(back[name] - elements[name]) <= 1e-12 * abs(elements[name])


SETS = {
    # Table 3, 26.8 mA, with the paper's access resistances
    "table3": dict(rb=1.6, rc=1.44, re=1.22, rbb=1.63, cbc=76.04e-15, cc=7.41e-15, cbe=3.005e-12, rbe=92.102,
                   gmo=0.96968, tau_d=1.384e-12, go=0.5e-3, cce=3.32e-15, gbc=0.0, gav=0.0, cbep=20e-15, cbcp=15e-15,
                   sub_cj=30e-15, sub_rs=10.0, sub_rp=200.0, sub_cp=100e-15),
    # npn13G2 at about 1 mA, with the card's overlaps and a substrate branch like the one the kit's has
    "sg13g2": dict(rb=23.2, rc=52.8, re=28.7, rbb=45.0, cbc=1.4e-15, cc=0.4e-15, cbe=9.0e-15, rbe=18000.0,
                   gmo=0.038, tau_d=0.3e-12, go=3e-6, cce=1.1e-15, gbc=0.0, gav=0.0, cbep=0.207e-15, cbcp=0.59e-15,
                   sub_cj=1.2e-15, sub_rs=36.0, sub_rp=400.0, sub_cp=21.5e-15),
}

# the extended circuit: npn13G2-sized at about 3 mA with avalanche, and at about 10 uA where the
# base current has reversed (1/Rbe and gbe' negative)
AVALANCHE = {
    "avalanche": dict(SETS["sg13g2"], rbb=45.0, cbc=1.2e-15, cc=0.4e-15, cbe=25e-15, rbe=2200.0, gmo=0.08,
                      tau_d=0.3e-12, go=2e-5, cce=1.0e-15, gbc=4e-6, gav=2.5e-4),
    "reversed": dict(SETS["sg13g2"], rbb=72.3, cbc=0.725e-15, cc=0.365e-15, cbe=2.71e-15, rbe=-2.07e5, gmo=3.76e-4,
                     tau_d=21e-15, go=4e-8, cce=0.05e-15, gbc=4.41e-7, gav=2.17e-7),
}


def extract_known(folder, elements):
    frequency, y = known_circuit.two_port(folder, dict(elements, vce=1.0, ic_target=1e-3))
    assert np.all(np.abs(frequency / grid.sweep(1e3, 200e9, 40) - 1) <= 1e-9)
    substrate = hybrid.substrate_y(frequency, *(elements[name] for name in ("sub_cj", "sub_rs", "sub_rp", "sub_cp")))
    z = twoport.deembed_parasitics(y, frequency, elements["cbep"], elements["cbcp"], elements["rb"], elements["rc"],
                                   substrate, elements["re"])
    run = extraction.PointExtraction(frequency, z, elements["gmo"], elements["rbe"])
    return run, run.run()


@pytest.mark.spice
@pytest.mark.parametrize("name", SETS)
def test_known_circuit_comes_back(tmp_path, name):
    elements = SETS[name]
    run, extracted = extract_known(tmp_path, elements)
    assert extracted is not None
    for element in extraction.INTRINSIC:
        assert abs(extracted[element] - elements[element]) <= 0.01 * abs(elements[element]), element
    # no avalanche elements in the circuit, none read
    assert abs(run.gbc) <= 1e-9 and abs(run.gav) <= 1e-9


@pytest.mark.spice
@pytest.mark.parametrize("name", AVALANCHE)
def test_known_circuit_with_avalanche_comes_back(tmp_path, name):
    elements = AVALANCHE[name]
    run, extracted = extract_known(tmp_path, elements)
    assert extracted is not None
    for element in extraction.INTRINSIC:
        assert abs(extracted[element] - elements[element]) <= 0.01 * abs(elements[element]), element
    assert abs(run.gbc / elements["gbc"] - 1) <= 0.01 and abs(run.gav / elements["gav"] - 1) <= 0.01
    assert abs(run.low["gm_check"]) <= 0.01


def test_printed_forms_miss_on_the_known_circuits():
    """The printed (13) drops (Cce + go tau_d)/(gmo Csum) from (4); on these sets that is most of the miss."""
    frequency = grid.sweep(1e3, 200e9, 40)
    errors = {}
    for name, elements in SETS.items():
        intrinsic = {key: elements[key] for key in hybrid.ELEMENTS}
        z = hybrid.intrinsic_z(frequency, **intrinsic)
        extraction_run = extraction.PointExtraction(frequency, z, elements["gmo"], elements["rbe"])
        assert extraction_run.run() is not None
        errors[name] = extraction_run.printed["cc"] / elements["cc"] - 1
    assert errors["table3"] > 0.1 and errors["sg13g2"] > 0.1


@pytest.mark.parametrize("name", AVALANCHE)
def test_extended_expressions_hold_on_the_extended_circuit(name):
    """(8) and (9) with gbc and gav are exact at every frequency, and (1) tends to the extended (10)."""
    elements = AVALANCHE[name]
    frequency = grid.sweep(1e3, 200e9, 40)
    z = hybrid.intrinsic_z(frequency, **{key: elements[key] for key in hybrid.ELEMENTS})
    cce = closed_forms.expression_8(frequency, z, elements["rbb"], elements["cc"], elements["gbc"])
    assert np.max(np.abs(cce / elements["cce"] - 1)) < 1e-6
    tau_d = closed_forms.expression_9(frequency, z, elements["rbe"], elements["cbe"], elements["gav"])
    assert np.max(np.abs(tau_d / elements["tau_d"] - 1)) < 1e-6
    arguments = (elements["gmo"], elements["rbe"], elements["gbc"], elements["gav"])
    p1 = closed_forms.p1_of_go(elements["go"], *arguments)
    assert abs(closed_forms.expression_1(frequency[:1], z[:1])[0] / p1 - 1) < 1e-6
    assert abs(closed_forms.go_of_p1(p1, *arguments) / elements["go"] - 1) < 1e-12
    # without the extension, (10) as printed misses go on these circuits
    assert abs(elements["gmo"] * elements["rbe"] * p1 / elements["go"] - 1) > 0.1
