"""Extrinsic elements: flybacks for RE and Rc, hot Z for Rb, then the cold bench for the overlaps and the
substrate branch."""

import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cold, kit, session, spice

FLYBACK_BASE_CURRENTS = ("0.1m", "1m", "0.05m")
HOT_BASE_CURRENTS = (1e-3, 2e-3, 5e-3)
HOT_FREQUENCY = "1meg"


@dataclass
class Extrinsic:
    rb: float
    rc: float
    re: float
    card: dict
    substrate_share: float
    cold: object = None


def fit_flyback(voltage, current, temp_c):
    """Slope of V against I with the intrinsic saturation voltage's logarithmic drift fitted beside it.

    In the open-collector flyback the intrinsic Vce moves by about 14 mV per e-fold of current
    (the substrate transistor's share changes), which a plain straight line reads as 1.1 ohm of RE.
    """
    thermal = kit.thermal_voltage(temp_c)
    design = np.column_stack([np.ones_like(current), current, thermal * np.log(current)])
    coefficients, *_ = np.linalg.lstsq(design, voltage, rcond=None)
    return float(coefficients[1])


def hot_rb(base_currents, differences):
    """Rb as the intercept of Re(Z11 - Z12) against 1/Ib."""
    slope, intercept = np.polyfit(1 / np.asarray(base_currents), np.asarray(differences), 1)
    return float(intercept)


def measure(device, section, temp_c, folder, top=None):
    """The extrinsic benches of one corner; top is the highest Vce that the cold bench must reach."""
    fields = session.fields_for(device, section, temp_c)
    start, stop, step = FLYBACK_BASE_CURRENTS
    fields.update({"ib_start": start, "ib_stop": stop, "ib_step": step,
                   "ib_values": session.number_list(HOT_BASE_CURRENTS), "frequency": HOT_FREQUENCY})
    work = session.fresh_folder(folder)
    try:
        shutil.copy(session.CELLS / fields["wrapper"], work / fields["wrapper"])
        for deck in ("flyback_re.sp", "flyback_rc.sp", "hotz_rb.sp"):
            (work / deck).write_text(session.render(deck, **fields))
            spice.run(work, deck)
        result = read(work, temp_c)
        result.card = kit.card_resistances(section, temp_c)
        result.cold = cold.measure(device, section, temp_c, work / "cold", result.rc, top)
    except BaseException:
        shutil.rmtree(work, ignore_errors=True)
        raise
    session.finish(work, folder)
    return result


def read(folder, temp_c):
    folder = Path(folder)
    _, flyback = spice.read_table(folder / "flyback_re", columns=4)
    base_current, vce, emitter_current, substrate_current = flyback.T
    re = fit_flyback(vce, emitter_current, temp_c)
    share = float(substrate_current[-1] / base_current[-1])

    _, flyback = spice.read_table(folder / "flyback_rc", columns=4)
    _, vec, collector_current, _ = flyback.T
    rc = fit_flyback(vec, collector_current, temp_c)

    differences = []
    for index in range(len(HOT_BASE_CURRENTS)):
        _, (z11, _) = spice.read_complex(folder / f"hotz_b_{index}", 2)
        _, (z12, _) = spice.read_complex(folder / f"hotz_c_{index}", 2)
        differences.append(float((z11[0] - z12[0]).real))
    rb = hot_rb(HOT_BASE_CURRENTS, differences)
    return Extrinsic(rb=rb, rc=rc, re=re, card={}, substrate_share=share)


def read_cold(folder, rc, temp_c, section, vces):
    """The cold bench of a finished extrinsic run, read again from its folder."""
    return cold.read(Path(folder) / "cold", vces, rc, kit.card_parasitics(section, temp_c))
