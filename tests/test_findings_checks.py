"""The figures that the findings report, each worked out again by a second computation or simulation."""

import copy
import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from thex import closed_forms, hybrid, kit, model, session, spice, twoport
from thex.findings import approximation, avalanche, base, extrinsic, heating

from test_thermal import collector_currents, frozen_instance

DEVICE = "npn13g2_1"
CASE = Path(__file__).resolve().parent / "cases" / "findings_points_hbt_typ_27c.json"

TWO_PORT = """* {name}: the table row's subcircuit as a two-port, emitter grounded
{subckt}
vb b 0 dc 0 ac 1
vc c 0 dc 0 ac 0
xdut c b 0 {name}
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
ac {sweep}
wrdata {name}_b_0 i(vb) i(vc)
alter vb ac = 0
alter vc ac = 1
ac {sweep}
wrdata {name}_c_0 i(vb) i(vc)
quit
.endc
.end
"""


def typical_at(vce, ic):
    """The case's row at one bias point of hbt_typ at 27 C, as a model of that point alone."""
    case = json.loads(CASE.read_text())
    row, = [row for row in case["rows"] if (row["vce"], row["ic_target"]) == (vce, ic)]
    table = pd.DataFrame([{name: math.nan if number is None else number for name, number in row.items()}])

    # the rules here read only the frequencies; the other pieces are there for from_parts
    metadata = {"device": case["device"], "section": case["section"], "temp_c": case["temp_c"],
                "grid": {"vce": [vce], "ic": [ic]}, "unreachable": [], "saturation": {}, "misses": [],
                "left_out": [], "extrinsic": {}, "extraction_frequencies": case["extraction_frequencies"],
                "holdout_frequencies": case["holdout_frequencies"]}
    return base.from_parts(table, metadata)


def played_z(folder, name, row, sweep):
    """Intrinsic Z of the row's subcircuit run in ngspice, with its extrinsics and parasitics taken off."""
    kit.prepare_run_folder(folder)
    (folder / f"{name}.sp").write_text(TWO_PORT.format(name=name, subckt=model.subckt_text(name, row), sweep=sweep))
    spice.run(folder, f"{name}.sp")
    frequency, y = session.read_two_port(folder, name, 0)
    substrate = hybrid.substrate_y(frequency, *(float(row[key]) for key in model.BRANCH))
    z = twoport.deembed_parasitics(y, frequency, float(row["cbep"]), float(row["cbcp"]), float(row["rb"]),
                                   float(row["rc"]), substrate, float(row["re"]))
    return frequency, z


def elements_of(row):
    return {name: float(row[name]) for name in hybrid.ELEMENTS}


# approximation limit

@pytest.mark.spice
@pytest.mark.parametrize("vce, ic", [(1.0, 1e-3), (2.2, 4.21697e-3)])
def test_approximation_limit_matches_ngspice(tmp_path, vce, ic):
    typical = typical_at(vce, ic)
    row = typical.row(vce, ic)
    settings = session.SETTINGS
    sweep = f"dec {settings['points_per_decade']} {settings['frozen_start']} {settings['frozen_stop']}"
    frequency, z = played_z(tmp_path, "point", row, sweep)

    bottom = approximation.BOTTOM * (1 + 1e-9)
    finder_frequency = base.grid_sweep(typical.metadata)
    finder_frequency = finder_frequency[finder_frequency > bottom]
    above = frequency > bottom
    frequency, z = frequency[above], z[above]
    assert np.allclose(frequency, finder_frequency, rtol=1e-9, atol=0)

    exact = np.array([closed_forms.expression_1(frequency, z), closed_forms.expression_2(frequency, z),
                      closed_forms.expression_3(frequency, z), closed_forms.expression_4(frequency, z)])
    error = np.abs(approximation.approximated(frequency, elements_of(row)) / exact - 1)
    finder_error = approximation.errors(finder_frequency, elements_of(row))

    reported = {finding.quantity: finding for finding in approximation.check(typical)
                if (finding.vce, finding.ic) == (vce, ic)}
    # each point has expressions with a limit and without one, so both answers are compared
    assert 0 < len(reported) < len(approximation.EXPRESSIONS)
    for number, name in enumerate(approximation.EXPRESSIONS):
        past = np.flatnonzero(error[number] > approximation.LIMIT)
        if name not in reported:
            assert past.size == 0, f"{name}: ngspice passes 5% at {frequency[past[0]]:.4g} Hz, the finder never"
            continue
        assert past.size > 0, f"{name}: the finder reports {reported[name].frequency:.4g} Hz, ngspice never"
        first = past[0]
        assert reported[name].frequency == pytest.approx(frequency[first], rel=1e-9), name
        assert error[number][first] == pytest.approx(finder_error[number][first], rel=1e-7), name
        assert f"off by {error[number][first] * 100:.3g}%" in reported[name].text


# extrinsic mismatch

def card_law():
    """re, xre and tnom of npn13G2 read from the kit's card for hbt_typ at Nx = 1."""
    models = kit.models_dir()
    cell = (session.CELLS / "npn13g2_1.sp").read_text()
    corner = (models / kit.HBT_LIBRARY).read_text()
    card = (models / kit.HBT_MODELS).read_text(errors="replace")

    nx = float(re.search(r"\bNx=(\d+)", cell).group(1))
    section = re.search(r"^\.LIB hbt_typ\s*$(.*?)^\.ENDL hbt_typ", corner, re.M | re.S).group(1)
    factor = float(re.search(r"^\.param vbic_re\s*=\s*(\S+)", section, re.M).group(1))
    block = re.search(r"^\.subckt npn13G2 .*?^\.ends npn13G2\s*$", card, re.M | re.S).group(0)
    scale, power = re.search(r"^\+\s*re\s*=\s*'(\S+?)\*\(4/Nx\)\*\*(\S+?)\*vbic_re'", block, re.M).groups()
    xre = float(re.search(r"^\+\s*xre\s*=\s*(\S+)", block, re.M).group(1))
    tnom = re.search(r"^\+\s*tnom\s*=\s*(\S+)", block, re.M)
    return float(scale) * (4 / nx) ** float(power) * factor, xre, float(tnom.group(1)) if tnom else 27.0


# flyback Rb, Rc and RE of hbt_typ at 125 C from the last extraction, rounded
FLYBACK_125C = {"rb": 31.16, "rc": 56.72, "re": 25.69}


def test_card_re_at_125c_follows_the_temperature_law():
    re_nominal, xre, tnom = card_law()
    zero_celsius = 273.15
    card_re = re_nominal * ((125.0 + zero_celsius) / (tnom + zero_celsius)) ** xre
    # the card block that thex extract writes into the metadata
    card = kit.card_resistances("hbt_typ", 125.0)
    assert card["re"] == pytest.approx(card_re, rel=1e-9)

    hot = base.Model(None, {"extrinsic": dict(FLYBACK_125C, card=card)}, DEVICE, "hbt_typ", 125.0, [], [])

    offset = hot.metadata["extrinsic"]["re"] / card_re - 1
    assert extrinsic.ratios(hot)["re"] - 1 == pytest.approx(offset, abs=1e-9)
    assert abs(offset) <= extrinsic.LIMIT and extrinsic.check(hot) == []

    # the rule's own offset, read from a copy whose flyback RE is 20% higher so that it fires
    raised = copy.deepcopy(hot.metadata)
    raised["extrinsic"]["re"] *= 1.2
    finding, = extrinsic.check(dataclasses.replace(hot, metadata=raised))
    assert finding.value == pytest.approx(1.2 * (1 + offset) - 1, abs=1e-9)


# avalanche onset

@pytest.mark.spice
def test_output_conductance_share_of_gbc_matches_ngspice(tmp_path):
    typical = typical_at(2.2, 1e-3)
    row = typical.row(2.2, 1e-3)
    bottom = float(base.grid_sweep(typical.metadata)[0])
    sweep = f"lin 1 {bottom!r} {bottom!r}"
    _, z = played_z(tmp_path / "with", "with", row, sweep)
    _, z_open = played_z(tmp_path / "without", "without", dict(row, gbc=0.0), sweep)

    y22, y22_open = twoport.y_from_z(z)[0, 1, 1].real, twoport.y_from_z(z_open)[0, 1, 1].real
    share = abs((y22 - y22_open) / y22)
    band = np.asarray(typical.metadata["holdout_frequencies"], dtype=float)
    finder_share = avalanche.shares(elements_of(row), band, bottom)[("gbc", "output conductance")]
    assert share > avalanche.LIMIT
    assert share == pytest.approx(finder_share, rel=1e-8)


# self-heating

@pytest.mark.spice
def test_dc_gm_offset_matches_finite_difference(tmp_path):
    point, = session.run_session(DEVICE, "hbt_typ", 27.0, [2.2], [4.21697e-3], tmp_path / "session")
    assert point.reachable and point.dc_gm
    step = 1e-4
    vbes = (point.vbe - step, point.vbe, point.vbe + step)

    heated = collector_currents(tmp_path / "heated", "hbt_typ", 27.0, point.vce, vbes,
                                f"xdut c b e s {DEVICE}\n.nodeset v({session.DEVICES[DEVICE]['thermal']})=0")
    frozen = collector_currents(tmp_path / "frozen", "hbt_typ", 27.0, point.vce, vbes,
                                frozen_instance(repr(float(point.rise))))
    assert heated[1] == pytest.approx(point.ic, rel=1e-7)
    assert frozen[1] == pytest.approx(point.frozen_op["ic"], rel=1e-7)

    offset = (heated[2] - heated[0]) / (frozen[2] - frozen[0]) - 1
    finder_offset = heating.gm_offset(point)
    assert abs(finder_offset) > heating.LIMIT
    # the session steps 1 mV and hands its currents over to six digits; 1e-3 of the offset covers both
    assert offset == pytest.approx(finder_offset, rel=1e-3)
