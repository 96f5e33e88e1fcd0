"""Intrinsic elements whose order across hbt_bcs, hbt_typ and hbt_wcs differs from the card's,
from the corner-order check, each given to the model of the section that deviates."""

from .. import corners
from .base import Finding


def deviating(item):
    return corners.deviation(item, corners.INTRINSIC[item.quantity])


def check(models):
    """models maps (section, temp_c) to Model for all nine; returns {(section, temp_c): [Finding]}."""
    missing = [(section, temp_c) for section in corners.SECTIONS for temp_c in corners.TEMPERATURES
               if (section, temp_c) not in models]
    if missing:
        raise corners.CornerError(f"the corner-order check needs all nine models; {missing[0][0]} at "
                                  f"{missing[0][1]:g} C is not built")
    pairs = {key: (model.table, model.metadata) for key, model in models.items()}
    orders = {name: corners.expected_order(names) for name, names in corners.INTRINSIC.items() if names}
    found = {key: [] for key in models}
    for item in corners.inversions(corners.intrinsic_readings(pairs), orders):
        section, distance = deviating(item)
        vce, ic = item.bias
        found[(section, item.temp_c)].append(
            Finding("corner_order", item.quantity, item.values[section], item.text() + f"; {section} deviates",
                    vce, ic, severity=distance))
    return found
