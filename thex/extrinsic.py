"""Extrinsic elements: flybacks for RE and Rc, hot Z for Rb, then the cold bench for the overlaps and the
substrate branch."""

import math
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cold, kit, session, spice

FLYBACK_BASE_CURRENTS = ("0.1m", "1m", "0.05m")
HOT_BASE_CURRENTS = (1e-3, 2e-3, 5e-3)
HOT_FREQUENCY = "1meg"
# bench rises, past the grid's largest (105 K)
RISES = (0.0, 25.0, 50.0, 75.0, 100.0, 125.0)


class ExtrinsicError(ValueError):
    pass


@dataclass
class Extrinsic:
    """The access resistances at the ambient (rise 0), which the card comparison reads, and at every
    rise of the benches, from which each bias point takes its own."""
    rb: float
    rc: float
    re: float
    card: dict
    substrate_share: float
    cold: object = None
    rises: tuple = ()
    by_rise: dict = field(default_factory=dict)

    def at(self, rise):
        """Rb, Rc and RE at a junction rise, linear between the benches' rises; no extrapolation."""
        return at_rise(self.rises, self.by_rise, rise)


def at_rise(rises, by_rise, rise):
    rises = np.asarray(rises, dtype=float)
    if not (rises.size >= 2 and np.all(np.diff(rises) > 0)):
        raise ExtrinsicError(f"the benches' rises {list(rises)} are not at least two rising values")
    if not (math.isfinite(rise) and rises[0] <= rise <= rises[-1]):
        raise ExtrinsicError(f"a junction rise of {rise:g} K lies outside the benches' {rises[0]:g} K to "
                             f"{rises[-1]:g} K")
    values = {}
    for name in ("rb", "rc", "re"):
        column = np.asarray(by_rise[name], dtype=float)
        if column.shape != rises.shape or not np.all(np.isfinite(column)):
            raise ExtrinsicError(f"{name} has no finite value at every rise of the benches")
        values[name] = float(np.interp(rise, rises, column))
    return values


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
    fields.update({"ib_start": start, "ib_stop": stop, "ib_step": step, "rises": session.number_list(RISES),
                   "ib_values": session.number_list(HOT_BASE_CURRENTS), "frequency": HOT_FREQUENCY,
                   **{name: session.SETTINGS[name] for name in ("reltol", "vntol", "abstol")}})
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


def read(folder, temp_c, rises=RISES):
    folder = Path(folder)
    by_rise = {"rb": [], "rc": [], "re": [], "substrate_share": []}
    for number, rise in enumerate(rises):
        junction = temp_c + rise
        _, flyback = spice.read_table(folder / f"flyback_re_{number}", columns=4)
        base_current, vce, emitter_current, substrate_current = flyback.T
        by_rise["re"].append(fit_flyback(vce, emitter_current, junction))
        by_rise["substrate_share"].append(float(substrate_current[-1] / base_current[-1]))

        _, flyback = spice.read_table(folder / f"flyback_rc_{number}", columns=4)
        _, vec, collector_current, _ = flyback.T
        by_rise["rc"].append(fit_flyback(vec, collector_current, junction))

        differences = []
        for current in range(len(HOT_BASE_CURRENTS)):
            index = number * len(HOT_BASE_CURRENTS) + current
            _, (z11, _) = spice.read_complex(folder / f"hotz_b_{index}", 2)
            _, (z12, _) = spice.read_complex(folder / f"hotz_c_{index}", 2)
            differences.append(float((z11[0] - z12[0]).real))
        by_rise["rb"].append(hot_rb(HOT_BASE_CURRENTS, differences))
    if float(rises[0]) != 0.0:
        raise ExtrinsicError(f"the benches' first rise is {rises[0]:g} K, not the ambient")
    return Extrinsic(rb=by_rise["rb"][0], rc=by_rise["rc"][0], re=by_rise["re"][0], card={},
                     substrate_share=by_rise["substrate_share"][0], rises=tuple(float(rise) for rise in rises),
                     by_rise=by_rise)


def read_cold(folder, rc, temp_c, section, vces):
    """The cold bench of a finished extrinsic run, read again from its folder."""
    return cold.read(Path(folder) / "cold", vces, rc, kit.card_parasitics(section, temp_c))
