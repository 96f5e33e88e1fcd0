"""The rows of signoff/pending that the findings keep: unresolved points and unexplained cells."""

from .. import pending
from .base import TITLES

PREFIXES = ("thex:unresolved:", "thex:unexplained:")


def point_key(corner, finding):
    return f"thex:unresolved:{corner}:{pending.point_label(finding.vce, finding.ic)}:{finding.quantity}:{finding.rule}"


def rows(reports):
    """{key: reason} over every report."""
    found = {}
    for report in reports.values():
        corner, label = report.model.corner, report.model.label
        command = f"thex findings --model {report.model.section}:{report.model.temp_c:g}"
        for finding in report.unresolved():
            found[point_key(corner, finding)] = (f"{TITLES[finding.rule]} of {finding.quantity} at {finding.where()} "
                                                 f"in the {label} model: {finding.text}; {command}")
        for finding in report.findings:
            if finding.rule == "unexplained":
                (vce_hi, ic_hi), = finding.others
                cell = pending.cell_key(corner, finding.vce, vce_hi, finding.ic, ic_hi).replace(
                    "thex:left_out:", "thex:unexplained:")
                found[cell] = f"left-out cell of the {label} model that no rule explains: {finding.text}; {command}"
    return found


def check(reports, path):
    """Problems with the list at path: a row the findings do not give, a finding with no row, or a row
    whose reason is not the one the findings give now."""
    measured = rows(reports)
    listed = {key: (reason, number) for key, reason, number in pending.read(path) if key.startswith(PREFIXES)}
    problems = [f"{key} has no row in {path}" for key in measured if key not in listed]
    for key, (reason, number) in listed.items():
        if key not in measured:
            problems.append(f"{path}:{number}: {key} is not a finding of the built models now; take it off the list")
        elif reason != measured[key]:
            problems.append(f"{path}:{number}: {key} gives other figures than the findings now: {measured[key]}")
    return problems
