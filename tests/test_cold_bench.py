"""The cold bench in ngspice: on the kit's device, on a known circuit, and the de-embedding it feeds."""

import re
import shutil

import numpy as np
import pytest

import known_circuit
from thex import cold, extraction, kit, session, spice, twoport

pytestmark = pytest.mark.spice

DEVICE = "npn13g2_1"

KNOWN_COLD = """* known device for the cold bench: linear overlaps, junction diodes and a substrate branch
.model jbe d (is=1e-30 cjo=2.18f vj=0.92 m=0.12 fc=0.8)
.model jbc d (is=1e-30 cjo=1.27f vj=0.558 m=0.12 fc=0.8)
.model jsub d (is=1e-30 cjo=1.5f vj=0.46 m=0.23 fc=0.8)
.subckt known_cold c b e s
Cbep b e 0.207f
Cbcp b c 0.59f
Rb b b1 23.2
Rbb b1 bi 45
Rc c ci 52.8
RE e ei 28.7
Dbe bi ei jbe
Dbc bi ci jbc
Dsub s1 ci jsub
Rss s1 s2 36
Rsp s2 s 400
Csp s2 s 21.5f
.ends known_cold
"""
KNOWN_CARD = {
    "be": {"overlap": 0.207e-15, "junction": 2.18e-15, "potential": 0.92, "grading": 0.12, "limit": 0.8 * 0.92},
    "bc": {"overlap": 0.59e-15, "junction": 1.27e-15, "potential": 0.558, "grading": 0.12, "limit": 0.8 * 0.558},
    "sub": {"overlap": 0.0, "junction": 1.5e-15, "potential": 0.46, "grading": 0.23, "limit": 0.8 * 0.46},
    "network": {"series": 36.0, "rsub": 400.0, "csub": 21.5e-15},
}
# the intrinsic elements of the known hot circuit, as in the closed-form tests at about 1 mA
INTRINSIC = dict(rbb=45.0, cbc=1.4e-15, cc=0.4e-15, cbe=9.0e-15, rbe=18000.0, gmo=0.038, tau_d=0.3e-12, go=3e-6,
                 cce=1.1e-15, gbc=0.0, gav=0.0)

# the kit's device

def test_overlaps_and_junction_against_the_card(typical_extrinsic):
    measured, _ = typical_extrinsic
    bench = measured.cold
    card = kit.card_parasitics("hbt_typ", 27.0)
    assert abs(bench.cbcp / card["bc"]["overlap"] - 1) < 0.01
    assert abs(bench.junction.junction / card["sub"]["junction"] - 1) < 0.01
    assert abs(bench.cbep / card["be"]["overlap"] - 1) < 0.01
    # Cbep is resolved only because the readings carry far less than 1e-4 of noise
    assert bench.base_emitter.sensitivity["overlap"] > bench.cbep > bench.base_emitter.bound["overlap"]
    assert bench.vanish < cold.VANISH_LIMIT
    assert bench.base_collector.voltages.max() <= card["bc"]["limit"] - cold.MARGIN


@pytest.mark.parametrize("name, fit, card_name", [
    ("cbcp", "base_collector", "bc"),
    pytest.param("cbep", "base_emitter", "be", marks=pytest.mark.xfail(
        strict=True, reason="listed miss thex:cold:cbep_bound: the bound from the largest residual is smaller "
                            "than Cbep's distance from cbeo")),
])
def test_overlap_lies_within_its_bound_of_the_card(typical_extrinsic, name, fit, card_name):
    measured, _ = typical_extrinsic
    bench = measured.cold
    card = kit.card_parasitics("hbt_typ", 27.0)
    distance = abs(getattr(bench, name) - card[card_name]["overlap"])
    assert distance <= getattr(bench, fit).bound["overlap"]


def test_branch_resistance_by_hand(typical_extrinsic):
    """The card's rbp also feeds the extrinsic base-collector junction cjep, so the branch seen from the
    collector carries rbp cjep/cjcp beside rbp and rs."""
    measured, _ = typical_extrinsic
    network = measured.cold.network
    card = kit.model_card("hbt_typ", temp_c=27.0)
    vcs = network["vcs"]
    cjep = card["cjep"] * (1 + vcs / card["pc"]) ** -card["mc"]
    cjcp = card["cjcp"] * (1 + vcs / card["ps"]) ** -card["ms"]
    series = card["rbp"] + card["rs"] + card["rbp"] * cjep / cjcp
    assert abs(network["series"] / series - 1) < 0.05
    assert abs(network["junction"] / cjcp - 1) < 0.01
    assert abs(network["parallel"] / 400.0 - 1) < 0.01
    assert abs(network["shunt"] / 21.5e-15 - 1) < 0.01
    assert network["worst_error"] < 0.01


@pytest.mark.parametrize("name, change, match", [
    ("collector_c_3", "garble", r"collector_c_3:5: unparsed line"),
    ("base_b_2", "remove", r"missing simulator output .*base_b_2"),
    ("tied_collector_c_0", "remove", r"missing simulator output .*tied_collector_c_0"),
])
def test_garbled_or_missing_output_fails(typical_extrinsic, tmp_path, name, change, match):
    measured, folder = typical_extrinsic
    copy = tmp_path / "cold"
    shutil.copytree(folder / "cold", copy)
    path = copy / name
    if change == "remove":
        path.unlink()
    else:
        lines = path.read_text().splitlines()
        lines[4] = lines[4].replace("e", "x", 2)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.SpiceError, match=match):
        cold.read(copy, cold.collector_sweep(), measured.rc, kit.card_parasitics("hbt_typ", 27.0))


@pytest.mark.parametrize("section", ["hbt_typ", "hbt_bcs", "hbt_wcs"])
def test_overlaps_hold_over_temperature(tmp_path, section):
    """Design review, second round, case 14: the card gives the overlaps no temperature factor."""
    values = {}
    for temp_c in (27.0, -40.0, 125.0):
        bench = cold.measure(DEVICE, section, temp_c, tmp_path / f"cold_{temp_c:g}", rc=52.8)
        values[temp_c] = (bench.cbep, bench.cbcp)
        assert all(abs(change) < 0.01 for change in bench.drift.values())
    for temp_c in (-40.0, 125.0):
        for measured, reference in zip(values[temp_c], values[27.0]):
            assert abs(measured / reference - 1) < 0.01, temp_c

    # the same readings fitted past fc p(T) at 125 C break the C(V) law
    card = kit.card_parasitics(section, 125.0)
    assert card["bc"]["limit"] < 0.4
    with pytest.raises(cold.ColdError, match="rms"):
        cold.read(tmp_path / "cold_125", cold.collector_sweep(), 52.8, card, limits={"be": 0.4, "bc": 0.4, "sub": 0.4})


# the known circuit

@pytest.fixture(scope="module")
def known_cold(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known_cold")
    (folder / "known.sp").write_text(KNOWN_COLD)
    return cold.run_bench(folder / "run", ".include known.sp", "xdut c b e s known_cold", "known circuit", 52.8,
                          KNOWN_CARD, files=[folder / "known.sp"])


def test_collector_emitter_capacitance_outside_the_substrate_fails(tmp_path):
    """A capacitance from collector to emitter stays when the substrate is tied to the collector."""
    (tmp_path / "known.sp").write_text(KNOWN_COLD.replace("Csp s2 s 21.5f", "Csp s2 s 21.5f\nCextra c e 0.2f"))
    with pytest.raises(cold.ColdError, match="not the substrate junction"):
        cold.run_bench(tmp_path / "run", ".include known.sp", "xdut c b e s known_cold", "known circuit", 52.8,
                       KNOWN_CARD, files=[tmp_path / "known.sp"])


def test_cold_bench_on_the_known_circuit(known_cold):
    assert abs(known_cold.cbep / 0.207e-15 - 1) < 0.01
    assert abs(known_cold.cbcp / 0.59e-15 - 1) < 0.01
    assert abs(known_cold.base_emitter.junction / 2.18e-15 - 1) < 0.01
    assert abs(known_cold.base_collector.junction / 1.27e-15 - 1) < 0.01
    assert abs(known_cold.junction.junction / 1.5e-15 - 1) < 0.01


def test_whole_chain_on_the_known_circuit(known_cold, tmp_path):
    """Second simulation: the hybrid-pi with overlaps and a substrate branch, de-embedded with what the
    cold bench measured on the same outer elements, gives every element back within 1%."""
    vcs = 1.0 - 1e-3 * 52.8
    junction = 1.5e-15 * (1 + vcs / 0.46) ** -0.23
    row = dict(INTRINSIC, rb=23.2, rc=52.8, re=28.7, cbep=0.207e-15, cbcp=0.59e-15, sub_cj=junction, sub_rs=36.0,
               sub_rp=400.0, sub_cp=21.5e-15, vce=1.0, ic_target=1e-3)
    frequency, y = known_circuit.two_port(tmp_path, row)

    substrate = known_cold.substrate.at(vcs, frequency)
    z = twoport.deembed_parasitics(y, frequency, known_cold.cbep, known_cold.cbcp, 23.2, 52.8, substrate, 28.7)
    extracted = extraction.PointExtraction(frequency, z, INTRINSIC["gmo"], INTRINSIC["rbe"]).run()
    assert extracted is not None
    for element in extraction.INTRINSIC:
        assert abs(extracted[element] / INTRINSIC[element] - 1) <= 0.01, element

    network = cold.fit_network(frequency, substrate)
    assert abs(network["junction"] / junction - 1) < 0.01 and abs(network["series"] / 36.0 - 1) < 0.01


# de-embedding on the kit

def card_without(folder, names):
    """A copy of the kit's HBT card with the named parameters set to 0, written into folder (never
    into the kit)."""
    models = kit.models_dir()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(models / kit.HBT_LIBRARY, folder / kit.HBT_LIBRARY)
    text = (models / kit.HBT_MODELS).read_text(encoding="latin-1")
    for name in names:
        text, count = re.subn(rf"(\+\s*{name}\s*=\s*)\S+", r"\g<1>0", text)
        assert count > 0, name
    (folder / kit.HBT_MODELS).write_text(text, encoding="latin-1")
    return [folder / kit.HBT_LIBRARY, folder / kit.HBT_MODELS]


def test_overlaps_off_the_kit_equal_a_card_without_them(one_milliamp, tmp_path):
    """At (1.2 V, 1 mA) the kit's Y less the measured Cbep and Cbcp is the Y of the same device on a card
    without overlaps, to 1e-9 S (the playback's bound for numerical noise) at every frequency."""
    point, measured, _ = one_milliamp
    files = card_without(tmp_path / "card", ("cbeo", "cbco"))
    reference, = session.run_session(DEVICE, "hbt_typ", 27.0, (point.vce,), (point.ic_target,), tmp_path / "session",
                                     card_files=files)
    assert reference.vbe == point.vbe
    outer = twoport.outer_y(point.frozen_frequency, measured.cold.cbep, measured.cold.cbcp)
    difference = np.abs(point.frozen_y - outer - reference.frozen_y)
    assert difference.max() <= 1e-9
    # the overlaps themselves are far above that: leaving them in misses by more than 1e-6 S
    assert np.abs(point.frozen_y - reference.frozen_y).max() > 1e-6


def test_rbb_is_flat_at_low_current(typical_extrinsic, tmp_path):
    """Design review, second round, case 15: with the branch taken off as measured, Rbb at 31.6 uA
    is read from a flat window from 0.6 V to 0.8 V."""
    measured, _ = typical_extrinsic
    points = session.run_session(DEVICE, "hbt_typ", 27.0, (0.6, 0.7, 0.8), (3.16228e-5,), tmp_path / "session")
    for point in points:
        row = extraction.extract_point(point, measured, 27.0).row
        assert row["rbb_flat"] and row["rbb_spread"] <= 0.02, point.vce
        assert 55 < row["rbb"] < 80


def test_substrate_branch_against_a_card_without_it(one_milliamp, tmp_path):
    """At (1.2 V, 1 mA), the measured branch against the difference it makes on the card.

    The card's branch starts at rbp's node, which it shares with the extrinsic base-collector
    junction, so it also couples the collector to the base: the shunt takes Y22's part off, and a
    part in Y12 and Y21 of up to a few % of the branch admittance stays (a finding).
    """
    point, measured, _ = one_milliamp
    files = card_without(tmp_path / "card", ("cjcp",))
    reference, = session.run_session(DEVICE, "hbt_typ", 27.0, (point.vce,), (point.ic_target,), tmp_path / "session",
                                     card_files=files)
    frequency = point.frozen_frequency
    bench = measured.cold
    substrate = bench.substrate.at(point.vce - point.frozen_op["ic"] * measured.rc, frequency)

    def inner(y):
        z = twoport.z_from_y(y - twoport.outer_y(frequency, bench.cbep, bench.cbcp))
        return twoport.y_from_z(z - twoport.extrinsic_z(measured.rb, measured.rc, 0.0))

    difference = (inner(point.frozen_y) - inner(reference.frozen_y)) / substrate[:, None, None]
    band = (frequency >= 1e9) & (frequency <= 200e9)
    assert np.abs(difference[band, 1, 1] - 1).max() < 0.03
    coupling = np.abs(difference[band][:, [0, 1], [1, 0]])
    assert coupling.max() < 0.03
    assert coupling[-1].min() > 0.01
