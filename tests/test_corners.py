"""The corner-order check on tabulated cases."""

from pathlib import Path

import pytest

from thex import corners

CASE = Path(__file__).parent / "cases" / "corner_order.csv"
ORDERS = {"re": ("hbt_bcs", "hbt_typ", "hbt_wcs"), "gain": ("hbt_wcs", "hbt_typ", "hbt_bcs")}


def test_orders_come_from_the_card():
    assert corners.expected_order(corners.CARD_ORDERED["re"]) == ORDERS["re"]
    assert corners.expected_order(corners.CARD_ORDERED["gain"]) == ORDERS["gain"]


def test_the_flipped_corner_is_flagged_alone():
    found = corners.inversions(corners.read_case(CASE), ORDERS)
    assert [(item.quantity, item.temp_c) for item in found] == [("re", 125.0)]
    assert "hbt_wcs 18.5" in found[0].text()


@pytest.mark.parametrize("values, flagged", [
    ({"hbt_bcs": 20.0, "hbt_typ": 28.0, "hbt_wcs": 36.0}, False),
    ({"hbt_bcs": 36.0, "hbt_typ": 28.0, "hbt_wcs": 20.0}, True),
    ({"hbt_bcs": 20.0, "hbt_typ": 36.0, "hbt_wcs": 28.0}, True),
    ({"hbt_bcs": 28.0, "hbt_typ": 20.0, "hbt_wcs": 36.0}, True),
    ({"hbt_bcs": 28.0, "hbt_typ": 28.0, "hbt_wcs": 36.0}, False),
])
def test_unequal_values_in_both_orders_and_a_tie(values, flagged):
    found = corners.inversions({("re", 27.0, ()): values}, ORDERS)
    assert bool(found) is flagged


@pytest.mark.parametrize("values", [
    {"hbt_bcs": 20.0, "hbt_typ": 28.0},
    {"hbt_bcs": 20.0, "hbt_typ": 28.0, "hbt_wcs": float("nan")},
])
def test_a_missing_corner_fails(values):
    with pytest.raises(corners.CornerError, match="no value for hbt_wcs"):
        corners.inversions({("re", 27.0, ()): values}, ORDERS)


def test_a_garbled_case_fails(tmp_path):
    path = tmp_path / "garbled.csv"
    path.write_text("quantity,temp_c,vce,ic,section,value\nre,27,,,hbt_bcs,twenty\n")
    with pytest.raises(corners.CornerError, match="garbled.csv:2"):
        corners.read_case(path)


def test_missing_model_fails(tmp_path, capsys):
    assert corners.main(["npn13g2_1", "--build", str(tmp_path)]) == 1
    assert "missing model" in capsys.readouterr().err


@pytest.mark.parametrize("values, section", [
    ({"hbt_bcs": 5.97, "hbt_typ": 7.21, "hbt_wcs": 6.43}, "hbt_wcs"),
    ({"hbt_bcs": 8.10, "hbt_typ": 7.21, "hbt_wcs": 8.00}, "hbt_bcs"),
])
def test_the_deviating_section_in_either_direction(values, section):
    item = corners.Inversion("transit", 27.0, (2.2, 1e-5), values, ("hbt_bcs", "hbt_typ", "hbt_wcs"))
    assert corners.deviating(item) == section


def test_card_order_rows_replace_their_earlier_rows(tmp_path):
    path = tmp_path / "left_out.csv"
    path.write_text("# header\nhbt_typ,27,0.4,0.5,0.001,0.00177828,playback at 0.45 V\n"
                    'hbt_wcs,27,2.1,2.2,1e-05,1.77828e-05,"card order: transit at vce=2.2 ic=1e-05 inverted"\n')
    row = ["hbt_wcs", "-40", "2.1", "2.2", "3.16228e-06", "5.62341e-06", "card order: transit at vce=2.2 ic=5.6e-06 x"]
    assert corners.write_left_out([row], path, still=lambda *arguments: False) == 1
    lines = path.read_text().splitlines()
    assert lines[:2] == ["# header", "hbt_typ,27,0.4,0.5,0.001,0.00177828,playback at 0.45 V"]
    assert len(lines) == 3 and lines[2].startswith("hbt_wcs,-40,")


def test_earlier_card_order_row_stays_while_it_still_inverts(tmp_path):
    """The models read leave that row's cells out, so the comparison cannot find it again."""
    path = tmp_path / "left_out.csv"
    reason = "card order: transit at vce=2.2 ic=1e-05 inverted (hbt_bcs 5.97e-12, hbt_typ 7.21e-12); hbt_wcs deviates"
    earlier = f'hbt_wcs,27,2.1,2.2,1e-05,1.77828e-05,"{reason}"'
    path.write_text(f"# header\n{earlier}\n")
    asked = []
    assert corners.write_left_out([], path, still=lambda *arguments: asked.append(arguments) or True) == 1
    assert path.read_text().splitlines() == ["# header", earlier]
    assert asked == [(reason, "hbt_wcs", 27.0)]

    # found again, it is written once
    row = ["hbt_wcs", "27", "2.1", "2.2", "1e-05", "1.77828e-05", "card order: transit at vce=2.2 ic=1e-05 again"]
    assert corners.write_left_out([row], path, still=lambda *arguments: True) == 1
    assert path.read_text().splitlines()[1].endswith("again")


def test_an_unreadable_card_order_reason_fails():
    with pytest.raises(corners.CornerError, match="unreadable"):
        corners.still_inverted("card order: something else", "hbt_wcs", 27.0)


def test_a_netlist_without_the_device_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text("* another cell\n.subckt nokit_device a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(corners.CornerError, match="defines no subcircuit npn13g2_1"):
        corners.check_netlist("npn13g2_1")


def test_a_netlist_that_includes_the_device_passes(tmp_path, monkeypatch):
    (tmp_path / "device.sp").write_text("* device\n.subckt npn13g2_1 c b e s\n.ends npn13g2_1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'* cells\n.include "{tmp_path / "device.sp"}"\n')
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    corners.check_netlist("npn13g2_1")


def _tables(monkeypatch, transit, ib=1e-5, missing=None):
    """Stand-in element tables with one complete row at (2.2 V, 10 uA), Cbe/gmo = transit[section]."""
    import pandas as pd
    from thex import model, run

    def load(device, section, temp_c, build=None):
        row = {name: 1.0 for name in model.MODEL_ELEMENTS}
        row.update(vce=2.2, ic_target=1e-5, ic=1e-5, ib=ib, reachable=True, gmo=1e-3, cbe=transit[section] * 1e-3)
        return pd.DataFrame([] if section == missing else [row], columns=list(row)), {}
    monkeypatch.setattr(run, "load", load)


REASON = "card order: transit at vce=2.2 ic=1e-05 inverted (x); hbt_wcs deviates"


@pytest.mark.parametrize("transit, inverted", [
    ({"hbt_bcs": 5.97e-12, "hbt_typ": 7.21e-12, "hbt_wcs": 6.43e-12}, True),
    ({"hbt_bcs": 5.97e-12, "hbt_typ": 6.43e-12, "hbt_wcs": 7.21e-12}, False),
])
def test_a_card_order_row_still_inverts_or_not(monkeypatch, transit, inverted):
    _tables(monkeypatch, transit)
    assert corners.still_inverted(REASON, "hbt_wcs", 27.0) is inverted


def test_a_card_order_row_at_a_missing_bias_point_fails(monkeypatch):
    _tables(monkeypatch, {"hbt_bcs": 5.97e-12, "hbt_typ": 7.21e-12, "hbt_wcs": 6.43e-12}, missing="hbt_typ")
    with pytest.raises(corners.CornerError, match="hbt_typ model at 27 C has 0 rows"):
        corners.still_inverted(REASON, "hbt_wcs", 27.0)


def test_a_gain_row_where_the_base_current_reverses_no_longer_inverts(monkeypatch):
    _tables(monkeypatch, {"hbt_bcs": 1.0, "hbt_typ": 1.0, "hbt_wcs": 1.0}, ib=-1e-7)
    reason = "card order: gain at vce=2.2 ic=1e-05 inverted (x); hbt_wcs deviates"
    assert corners.still_inverted(reason, "hbt_wcs", 27.0) is False
