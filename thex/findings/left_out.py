"""Each left-out cell of the model under the rule that explains it, or unexplained with its
playback error."""

import math
import re
from dataclasses import dataclass

from .. import corners
from .base import Finding

# rules that can make the written model miss at a cell, in the order they are asked
EXPLAINERS = ("window", "unreachable", "negative", "monotonic", "avalanche", "heating")


@dataclass(frozen=True)
class Explanation:
    vce: tuple
    ic: tuple
    reason: str
    rule: str
    finding: Finding = None

    def cell(self):
        return (f"{self.vce[0]:g} to {self.vce[1]:g} V, {self.ic[0] * 1e6:.4g} to {self.ic[1] * 1e6:.4g} uA")


def named_corner(reason):
    match = re.search(r"corner \(vce=([-+0-9.e]+), ic_target=([-+0-9.e]+)\)", reason)
    return (float(match.group(1)), float(match.group(2))) if match else None


def playback_error(reason):
    """The largest Y error of a playback reason, in %; NaN where the reason gives none."""
    sizes = [float(number) for number in re.findall(r"y\d\d ([0-9.]+)%", reason)]
    return max(sizes) if sizes else math.nan


def explain(model, findings):
    """Explanations of every left-out cell, and a Finding for each that no rule explains."""
    at = {}
    for finding in findings:
        if finding.rule in EXPLAINERS and finding.resolved and finding.at_point:
            for point in ((finding.vce, finding.ic),) + tuple(finding.others):
                at.setdefault(point, []).append(finding)
    explained, unexplained = [], []
    for cell in model.metadata["left_out"]:
        vces, ics, reason = tuple(cell["vce"]), tuple(cell["ic"]), cell["reason"]
        if reason.startswith(corners.REASON):
            explained.append(Explanation(vces, ics, reason, "corner_order"))
            continue
        if "beyond the saturation" in reason:
            explained.append(Explanation(vces, ics, reason, "unreachable"))
            continue
        named = named_corner(reason)
        cell_corners = [named] if named else []
        cell_corners += [(vce, ic) for vce in vces for ic in ics if (vce, ic) != named]
        chosen = None
        for rule in EXPLAINERS:
            for point in cell_corners:
                matching = [finding for finding in at.get(point, ()) if finding.rule == rule]
                if matching:
                    chosen = max(matching, key=lambda finding: finding.severity)
                    break
            if chosen is not None:
                break
        if chosen is not None:
            explained.append(Explanation(vces, ics, reason, chosen.rule, chosen))
            continue
        error = playback_error(reason)
        explanation = Explanation(vces, ics, reason, "unexplained")
        explained.append(explanation)
        unexplained.append(Finding("unexplained", "cell", error, f"{explanation.cell()}: {reason}", vces[0], ics[0],
                                   severity=error if math.isfinite(error) else math.inf,
                                   others=((vces[1], ics[1]),)))
    return explained, unexplained
