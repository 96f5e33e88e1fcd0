"""Elements the windows cannot give: unstable when widened, no flat window, or a reading that no
Fig. 1 circuit closes; and the points whose solve gave nothing."""

import math

from .. import extraction
from .base import Finding, value


def cause_of(miss):
    if miss["kind"] == "unstable":
        return "unstable window"
    if miss["element"] not in extraction.INTRINSIC:
        return "no solve"
    if miss["reason"].startswith("no flat window"):
        return "no flat window"
    if "not matched by the Fig. 1 circuit" in miss["reason"]:
        return "not closed"
    return "no solve"


def check(model):
    found = []
    for miss in model.metadata["misses"]:
        if miss["element"] in ("gummel", "bias"):
            continue
        vce, ic = float(miss["vce"]), float(miss["ic_target"])
        row = model.row(vce, ic)
        if row is None:
            raise ValueError(f"the miss list names {vce:g} V, {ic:g} A, which is not a grid point")
        cause = cause_of(miss)
        element = miss["element"]
        reading = extraction.READING_OF.get(element)
        if cause == "unstable window":
            size = abs(float(miss["movement"])) if math.isfinite(float(miss["movement"])) else math.inf
        elif cause == "no flat window":
            size = value(row, f"{reading}_spread")
        elif cause == "not closed":
            size = abs(value(row, f"{reading}_closure"))
        else:
            size = math.inf
        found.append(Finding("window", element, size, f"{element} {miss['reason']}", vce, ic,
                             severity=size if not math.isnan(size) else math.inf, cause=cause))
    return found

