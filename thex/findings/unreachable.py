"""Bias points the session could not serve: the search stopped short, the point lies beyond the
saturation boundary, or the frozen Gummel sweep did not reach the point's Vbe."""

from .base import Finding


def check(model):
    found = []
    for vce, ic, reached, steps, reason in model.metadata["unreachable"]:
        found.append(Finding("unreachable", "Ic", float(reached),
                             f"the search stopped at Ic {float(reached) * 1e6:.4g} uA after {int(steps)} steps "
                             f"({reason})", float(vce), float(ic), severity=1 - float(reached) / float(ic),
                             cause="bias search"))
    rule = model.metadata["saturation"].get("rule", "the saturation rule")
    for vce, ic, gain in model.metadata["saturation"]["points"]:
        found.append(Finding("unreachable", "Ic/Ib", float(gain),
                             f"forced gain {float(gain):.3g}, beyond the saturation boundary ({rule})",
                             float(vce), float(ic), severity=1 / max(float(gain), 1e-12), cause="saturation"))
    for miss in model.metadata["misses"]:
        if miss["element"] == "gummel":
            found.append(Finding("unreachable", "Vbe", 0.0, miss["reason"], float(miss["vce"]),
                                 float(miss["ic_target"]), cause="Gummel sweep"))
    return found
