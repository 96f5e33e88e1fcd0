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

OPERATING_POINTS = """* {device} at {section}, {temp} C, Vce fixed: operating points or an AC run
.lib cornerHBT.lib {section}
.include {wrapper}
.temp {temp}
* The thermal node sits near 100 V, so the default reltol stops Newton up to 0.1 K short, which is as
* much as the step moves it; we tighten the tolerances for the finite difference.
.options reltol=1e-7 vntol=1e-12 abstol=1e-18
vc c 0 dc {vce}
vb b 0 dc {vbe}
ve e 0 dc 0
vs s 0 dc 0
xdut c b e s {device} {parameters}
* the thermal node starts each operating point cold, as in the session
.nodeset v({thermal})=0
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
{steps}
quit
.endc
.end
"""

STEP = """alter vb dc = {vbe:.12g}
op
let ic = -vc#branch
wrdata {name} ic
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
    sweep = f"dec {settings['points_per_decade']} {settings['iso_start']} {settings['iso_stop']}"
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

def collector_currents(folder, point, vbes, parameters=""):
    """Ic of the kit's device at each Vbe and the point's Vce, from DC operating points."""
    info = session.DEVICES[DEVICE]
    kit.prepare_run_folder(folder, extra_files=[session.CELLS / info["wrapper"]])
    steps = "".join(STEP.format(vbe=vbe, name=f"ic_{number}") for number, vbe in enumerate(vbes))
    (folder / "gm.sp").write_text(OPERATING_POINTS.format(
        device=DEVICE, section="hbt_typ", temp="27", wrapper=info["wrapper"], vce=f"{point.vce:g}",
        vbe=f"{point.vbe:.12g}", parameters=parameters, thermal=info["thermal"], steps=steps))
    spice.run(folder, "gm.sp")
    return np.array([spice.read_table(folder / f"ic_{number}", columns=2)[1][0, 1] for number in range(len(vbes))])


@pytest.mark.spice
def test_dc_gm_offset_matches_finite_difference(tmp_path):
    point, = session.run_session(DEVICE, "hbt_typ", 27.0, [2.2], [4.21697e-3], tmp_path / "session")
    assert point.reachable and point.dc_gm
    step = 1e-4
    vbes = (point.vbe - step, point.vbe, point.vbe + step)

    heated = collector_currents(tmp_path / "heated", point, vbes)
    # The session hands the rise to its isothermal circuit as ngspice prints it, to six digits, so we
    # round it the same way; the rounding alone moves Ic by up to 2e-6 here, past the check below.
    isothermal = collector_currents(tmp_path / "isothermal", point, vbes, f"selft=0 dtemp={point.rise:.6g}")
    # the session's own operating point stopped within its reltol of 1e-3
    assert heated[1] == pytest.approx(point.ic, rel=1e-3)
    assert isothermal[1] == pytest.approx(point.iso_op["ic"], rel=1e-6)

    offset = (heated[2] - heated[0]) / (isothermal[2] - isothermal[0]) - 1
    finder_offset = heating.gm_offset(point)
    assert abs(finder_offset) > heating.LIMIT
    # the session steps 1 mV at ngspice's default tolerances; 1% of the offset covers both
    assert offset == pytest.approx(finder_offset, rel=0.01)


AC_STEP = """alter vb ac = 1
ac lin 1 1k 1k
let y21 = -i(vc)
wrdata {name} y21
"""


@pytest.mark.spice
@pytest.mark.xfail(strict=True, reason=(
    "ngspice 45's AC of the self-heated card below its thermal pole does not agree with its own DC: at "
    "hbt_typ 27 C, 2.2 V, 4.22 mA Re Y21 at 1 kHz is about 17 mS where operating points give about 46 mS "
    "(signoff/pending, thex:ngspice:self_heated_ac)"))
def test_self_heated_ac_at_1_khz_gives_the_dc_gm(tmp_path):
    point, = session.run_session(DEVICE, "hbt_typ", 27.0, [2.2], [4.21697e-3], tmp_path / "session")
    info = session.DEVICES[DEVICE]
    folder = tmp_path / "ac"
    kit.prepare_run_folder(folder, extra_files=[session.CELLS / info["wrapper"]])
    (folder / "ac.sp").write_text(OPERATING_POINTS.format(
        device=DEVICE, section="hbt_typ", temp="27", wrapper=info["wrapper"], vce=f"{point.vce:g}",
        vbe=f"{point.vbe:.12g}", parameters="", thermal=info["thermal"], steps=AC_STEP.format(name="y21")))
    spice.run(folder, "ac.sp")
    _, (y21,) = spice.read_complex(folder / "y21", 1)

    assert y21[0].real == pytest.approx(point.dc_gm["self_heated"], rel=0.01)
