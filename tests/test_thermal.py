"""The frozen device and the self-heated reference closed from it, against ngspice's own DC and AC."""

import re
import shutil
import subprocess

import numpy as np
import pytest

from thex import kit, session, spice, thermal

DEVICE = "npn13g2_1"
HOT_POINT = ("hbt_typ", 27.0, 2.2, 4.21697e-3)

OPERATING_POINTS = """* {device} at {section}, {temp} C: operating points at a fixed Vce
.lib cornerHBT.lib {section}
.include {wrapper}
.temp {temp}
.options reltol=1e-9 vntol=1e-12 abstol=1e-15
vc c 0 dc {vce}
vb b 0 dc {vbe}
ve e 0 dc 0
vs s 0 dc 0
{instance}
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

STEP = """alter vb dc = {vbe!r}
op
let ic = -vc#branch
wrdata {name} ic
"""


def collector_currents(folder, section, temp_c, vce, vbes, instance):
    info = session.DEVICES[DEVICE]
    kit.prepare_run_folder(folder, extra_files=[session.CELLS / info["wrapper"]])
    steps = "".join(STEP.format(vbe=float(vbe), name=f"ic_{number}") for number, vbe in enumerate(vbes))
    (folder / "points.sp").write_text(OPERATING_POINTS.format(
        device=DEVICE, section=section, temp=f"{temp_c:g}", wrapper=info["wrapper"], vce=repr(float(vce)),
        vbe=repr(float(vbes[0])), instance=instance, steps=steps))
    spice.run(folder, "points.sp")
    return np.array([spice.read_table(folder / f"ic_{number}", columns=2)[1][0, 1] for number in range(len(vbes))])


def frozen_instance(rise):
    return f"vt t 0 dc {rise}\nxdut c b e s t {session.DEVICES[DEVICE]['frozen']}"


@pytest.fixture(scope="module")
def hot(tmp_path_factory):
    """The session at 2.2 V, 4.22 mA with ngspice's self-heated AC on the frozen sweep's frequencies."""
    section, temp_c, vce, ic = HOT_POINT
    settings = {"sh_start": session.SETTINGS["frozen_start"], "sh_stop": session.SETTINGS["frozen_stop"]}
    point, = session.run_session(DEVICE, section, temp_c, [vce], [ic], tmp_path_factory.mktemp("hot") / "session",
                                 settings=settings)
    assert point.reachable
    return point


# closure, made-up three-port

def three_port(loop_gain, conductance=1e-4, capacitance=1e-12, frequency=(1e3, 1e9)):
    """A frozen Y as ngspice's AC gives it, with dP/dT set for the loop gain given: the device's part
    of the thermal row (dP/dVbe = 4e-3 W/V, dP/dVce = 2e-2 W/V, dP/dT) with the opposite sign."""
    frequency = np.asarray(frequency)
    own = thermal.own_admittance(frequency, conductance, capacitance)
    y3 = np.zeros((frequency.size, 3, 3), dtype=complex)
    y3[:, :2, :2] = [[1e-3, -1e-5], [3e-2, 2e-5]]
    y3[:, 0, 2], y3[:, 1, 2] = 2e-6, 3e-4
    y3[:, 2, 0], y3[:, 2, 1] = 4e-3, 2e-2
    y3[:, 2, 2] = own + loop_gain * conductance
    return frequency, y3


@pytest.mark.parametrize("loop_gain", [0.999, 0.5, -0.3])
def test_a_loop_gain_below_one_closes(loop_gain):
    # a first frequency of 1 mHz, where omega cth is 6e-11 of the conductance
    frequency, y3 = three_port(loop_gain, frequency=(1e-3, 1e9))
    closure = thermal.close(y3, frequency, 1e-4, 1e-12)
    assert closure.loop_gain == pytest.approx(loop_gain, rel=1e-12)

    # at the first frequency: gm + (dIc/dT) rth (dP/dVbe) / (1 - L)
    expected = 3e-2 + 3e-4 * (1 / 1e-4) * 4e-3 / (1 - loop_gain)
    assert closure.y[0, 1, 0].real == pytest.approx(expected, rel=1e-6)


def test_a_loop_gain_past_one_fails_the_point():
    frequency, y3 = three_port(1.001)
    with pytest.raises(thermal.ThermalError, match=r"thermal loop gain 1\.001 .* runs away"):
        thermal.close(y3, frequency, 1e-4, 1e-12)


def test_ngspice_sign_is_the_plain_schur_complement():
    frequency, y3 = three_port(0.4)
    closure = thermal.close(y3, frequency, 1e-4, 1e-12, sign=thermal.NGSPICE)
    plain = y3[:, :2, :2] - np.einsum("ki,kj->kij", y3[:, :2, 2], y3[:, 2, :2]) / y3[:, 2, 2, None, None]
    assert np.allclose(closure.y, plain, rtol=1e-13, atol=0)


@pytest.mark.parametrize("change, message", [
    (lambda y3: y3[:, :2, :], "shape"),
    (lambda y3: np.where(np.arange(3)[None, :, None] == 2, np.nan, y3), "not finite"),
], ids=["two_port", "nan"])
def test_a_garbled_three_port_fails(change, message):
    frequency, y3 = three_port(0.4)
    with pytest.raises(thermal.ThermalError, match=message):
        thermal.close(change(y3), frequency, 1e-4, 1e-12)


@pytest.mark.parametrize("rise, power", [(0.0, 1e-3), (10.0, 0.0), (-1.0, 1e-3)])
def test_a_reference_needs_a_rise_and_a_power(rise, power):
    frequency, y3 = three_port(0.4)
    with pytest.raises(thermal.ThermalError, match="do not give a thermal conductance"):
        thermal.reference(y3, frequency, rise, power)


def test_reference_takes_power_over_rise():
    frequency, y3 = three_port(0.4, conductance=1e-4, frequency=np.geomspace(1e3, 2e11, 50))
    closure = thermal.reference(y3, frequency, 10.0, 1e-3)
    assert closure.conductance == 1e-4 and closure.capacitance == pytest.approx(1e-12, rel=1e-12)
    assert closure.loop_gain == pytest.approx(0.4, rel=1e-12)


def test_capacitance_from_the_holding_source():
    frequency, y3 = three_port(0.4, capacitance=0.7e-12, frequency=np.geomspace(1e3, 2e11, 50))
    assert thermal.capacitance_of(frequency, y3[:, 2, 2]) == pytest.approx(0.7e-12, rel=1e-12)


# closure, kit device

@pytest.mark.spice
def test_closure_with_ngspice_sign_reproduces_its_self_heated_ac(hot):
    assert np.array_equal(hot.sh_frequency, hot.frozen_frequency)
    closure = thermal.close(hot.frozen_y3, hot.frozen_frequency, hot.thermal["conductance"],
                            hot.thermal["capacitance"], sign=thermal.NGSPICE)
    assert np.max(np.abs(closure.y - hot.sh_y) / np.abs(hot.sh_y)) < 1e-9


@pytest.mark.spice
def test_right_sign_gives_the_dc_gm(hot, tmp_path):
    """Re Y21 of the reference at 1 kHz, far below the thermal pole, against dIc/dVbe of the
    self-heated device from operating points 0.1 mV either side."""
    section, temp_c, vce, _ = HOT_POINT
    step = 1e-4
    ic = collector_currents(tmp_path, section, temp_c, vce, (hot.vbe - step, hot.vbe + step),
                            f"xdut c b e s {DEVICE}\n.nodeset v({session.DEVICES[DEVICE]['thermal']})=0")
    gm = (ic[1] - ic[0]) / (2 * step)
    assert hot.reference_y[0, 1, 0].real == pytest.approx(gm, rel=1e-4)
    assert hot.thermal["loop_gain"] == pytest.approx(0.4605, abs=1e-3)
    # frozen gm and ngspice's AC
    assert hot.frozen_y[0, 1, 0].real == pytest.approx(25.01e-3, rel=1e-3)
    assert hot.sh_y[0, 1, 0].real == pytest.approx(17.13e-3, rel=1e-3)


@pytest.mark.spice
@pytest.mark.xfail(strict=True, reason=(
    "ngspice 45's AC of the self-heated npn13G2 stamps the device's power terms in the thermal row with the "
    "opposite sign: at hbt_typ 27 C, 2.2 V, 4.22 mA Re Y21 at 1 kHz is 17.13 mS where operating points give "
    "46.34 mS (signoff/pending, thex:ngspice:self_heated_ac)"))
def test_ngspice_self_heated_ac_gives_the_dc_gm(hot):
    assert hot.sh_y[0, 1, 0].real == pytest.approx(hot.reference_y[0, 1, 0].real, rel=0.01)


@pytest.mark.spice
@pytest.mark.xfail(strict=True, reason=(
    "with self-heating off and dtemp set to the rise, ngspice 45's npn13G2 is another device away from 27 C: at "
    "hbt_bcs 125 C, 2.2 V, 4.22 mA it carries about 4.37 mA where the self-heated device carries 4.22 mA "
    "(signoff/pending, thex:ngspice:dtemp_device)"))
def test_dtemp_device_carries_the_self_heated_ic(tmp_path):
    point, = session.run_session(DEVICE, "hbt_bcs", 125.0, [2.2], [4.21697e-3], tmp_path / "session")
    assert point.reachable
    dtemp, = collector_currents(tmp_path / "dtemp", "hbt_bcs", 125.0, 2.2, (point.vbe,),
                                f"xdut c b e s {DEVICE} selft=0 dtemp={float(point.rise)!r}")
    frozen, = collector_currents(tmp_path / "frozen", "hbt_bcs", 125.0, 2.2, (point.vbe,), frozen_instance(repr(float(point.rise))))
    assert frozen == pytest.approx(point.ic, rel=session.FROZEN_MATCH)
    assert dtemp == pytest.approx(point.ic, rel=1e-6)


# frozen match

TRIAL_POINTS = [
    ("hbt_typ", 27.0, 1.2, 1e-3), ("hbt_typ", 27.0, 2.2, 4.21697e-3), ("hbt_typ", -40.0, 0.6, 3.16228e-3),
    ("hbt_typ", 125.0, 2.2, 4.21697e-3), ("hbt_bcs", -40.0, 0.6, 4.21697e-3), ("hbt_bcs", 125.0, 2.2, 4.21697e-3),
    ("hbt_wcs", 27.0, 0.5, 4.21697e-3), ("hbt_wcs", 125.0, 1.2, 1e-3), ("hbt_bcs", -40.0, 0.4, 1e-6),
    ("hbt_typ", 27.0, 2.2, 1e-6),
]


@pytest.mark.spice
def test_ten_trial_points_match_the_bias_search(tmp_path):
    for number, (section, temp_c, vce, ic) in enumerate(TRIAL_POINTS):
        point, = session.run_session(DEVICE, section, temp_c, [vce], [ic], tmp_path / f"trial_{number}")
        assert point.reachable, (section, temp_c, vce, ic, point.reason)
        assert abs(point.frozen_op["ic"] / point.ic - 1) <= session.FROZEN_MATCH


@pytest.mark.spice
def test_a_rise_rounded_to_six_digits_fails_the_point(tmp_path):
    section, temp_c, vce, ic = "hbt_typ", 27.0, 2.2, 4.21697e-3
    point, = session.run_session(DEVICE, section, temp_c, [vce], [ic], tmp_path / "session")
    rounded, = collector_currents(tmp_path / "rounded", section, temp_c, vce, (point.vbe,),
                                  frozen_instance(f"{point.rise:.6g}"))
    problem = session.frozen_mismatch(point.ic, rounded)
    assert problem is not None and "its rise is not the self-heated device's" in problem
    assert session.frozen_mismatch(point.ic, point.frozen_op["ic"]) is None


@pytest.mark.parametrize("share, fails", [(0.99e-9, False), (1.01e-9, True), (-1.01e-9, True), (-0.99e-9, False)])
def test_frozen_match_just_inside_and_just_past(share, fails):
    assert (session.frozen_mismatch(4.2e-3, 4.2e-3 * (1 + share)) is not None) == fails


@pytest.fixture(scope="module")
def unpacked(tmp_path_factory):
    """A one-point session whose outputs lie unpacked in a folder of their own."""
    folder = tmp_path_factory.mktemp("frozen") / "session"
    point, = session.run_session(DEVICE, "hbt_typ", 27.0, [1.2], [1e-3], folder)
    outputs = folder.parent / "outputs"
    outputs.mkdir()
    subprocess.run(["tar", "-xf", str(folder / session.ARCHIVE), "-C", str(outputs)], check=True)
    return point, outputs


def _drop_holding_source(text):
    lines = text.splitlines()
    return "\n".join(" ".join(line.split()[:5]) for line in lines) + "\n"


def _garble(text):
    lines = text.splitlines()
    fields = lines[3].split()
    fields[5] = "1.2.3e-4"
    lines[3] = " ".join(fields)
    return "\n".join(lines) + "\n"


@pytest.mark.spice
@pytest.mark.parametrize("name, change, message", [
    ("frozen_t_0", _drop_holding_source, "5 columns where 7 were expected"),
    ("frozen_b_0", _garble, r"frozen_b_0:4: unparsed line"),
    ("frozen_op_0", lambda text: text.replace("it_frozen", "ib_twice"), "columns .* where .* it_frozen"),
    ("frozen_c_0", None, "missing simulator output"),
], ids=["no_holding_current", "garbled", "renamed", "missing"])
def test_a_missing_or_garbled_frozen_output_fails_the_run(unpacked, tmp_path, name, change, message):
    point, outputs = unpacked
    copy = tmp_path / "outputs"
    shutil.copytree(outputs, copy)
    if change is None:
        (copy / name).unlink()
    else:
        (copy / name).write_text(change((copy / name).read_text()))
    again = session.BiasPoint(0, point.vce, point.ic_target, True, point.steps, point.vbe, point.ic, point.ib,
                              point.ie, point.isub, point.rise, point.power)
    with pytest.raises(spice.SpiceError, match=message):
        session.read_frozen(copy, 0, again)
    session.read_frozen(outputs, 0, again)
    assert again.reachable and np.array_equal(again.reference_y, point.reference_y)
    assert re.fullmatch(r"frozen_[bct]_0|frozen_op_0", name)


@pytest.mark.spice
def test_an_unmatched_frozen_ic_marks_the_point_unreached(unpacked, tmp_path):
    point, outputs = unpacked
    copy = tmp_path / "outputs"
    shutil.copytree(outputs, copy)
    names, row = (copy / "frozen_op_0").read_text().splitlines()
    fields = row.split()
    fields[1] = repr(float(fields[1]) * (1 + 2e-9))
    (copy / "frozen_op_0").write_text(f"{names}\n {' '.join(fields)}\n")
    again = session.BiasPoint(0, point.vce, point.ic_target, True, point.steps, point.vbe, point.ic, point.ib,
                              point.ie, point.isub, point.rise, point.power)
    session.read_frozen(copy, 0, again)
    assert not again.reachable and "frozen device carries" in again.reason


@pytest.mark.spice
def test_a_runaway_loop_marks_the_point_unreached(unpacked):
    """The same readings with the thermal conductance (power over rise) cut to a tenth: dP/dT is then
    more than the node's own conductance."""
    point, outputs = unpacked
    assert 0.1 < point.thermal["loop_gain"] < 1
    again = session.BiasPoint(0, point.vce, point.ic_target, True, point.steps, point.vbe, point.ic, point.ib,
                              point.ie, point.isub, point.rise, point.power / 10)
    session.read_frozen(outputs, 0, again)
    assert not again.reachable and "runs away" in again.reason
