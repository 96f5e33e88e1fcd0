"""The designer's answer: every finding of the built models, by rule, with the regions to avoid."""

from dataclasses import dataclass

from .. import corners, run, sensitivity
from . import approximation, avalanche, corner_order, extrinsic, heating, left_out, monotonic, negative
from . import unreachable, window
from .base import RULES, TITLES, Finding, FindingsError, Model, load, regions

POINT_RULES = (negative, monotonic, approximation, avalanche, window, unreachable)
# rules whose findings are not bias regions to avoid
NO_REGION = ("extrinsic", "unexplained")


@dataclass
class Report:
    model: Model
    findings: list
    explanations: list
    ratios: dict
    comparison: list = None

    def resolved(self, rule=None):
        return [finding for finding in self.findings if finding.resolved and rule in (None, finding.rule)]

    def unresolved(self):
        return [finding for finding in self.findings if not finding.resolved and finding.cause != "undecided"]

    def undecided(self):
        return [finding for finding in self.findings if finding.cause == "undecided"]

    def groups(self):
        """Resolved findings by (rule, quantity, cause), in the order of RULES."""
        grouped = {}
        for finding in self.resolved():
            grouped.setdefault((finding.rule, finding.quantity, finding.cause), []).append(finding)
        return dict(sorted(grouped.items(), key=lambda item: (RULES.index(item[0][0]),) + item[0][1:]))

    def regions(self, key):
        rule = key[0]
        if rule in NO_REGION:
            return []
        return regions(self.groups()[key], self.model.vces, self.model.ics)


def load_all(device="npn13g2_1", build=run.BUILD):
    """The nine models, each read and checked; any one that cannot be read fails the finder."""
    models = {}
    for section in corners.SECTIONS:
        for temp_c in corners.TEMPERATURES:
            models[(section, temp_c)] = load(device, section, temp_c, build)
    return models


def attach_session(model, build=run.BUILD):
    try:
        model.points, model.measured = sensitivity.session_points(model.device, model.metadata, build)
    except (sensitivity.StudyError, OSError, ValueError, RuntimeError) as error:
        raise FindingsError(f"cannot read the session of {model.label}: {error}") from None


def judge(model, ordered=(), comparison=None):
    """Every rule on one model; ordered holds its corner-order findings, comparison the optimiser's
    rows where it ran."""
    findings = []
    for rule in POINT_RULES:
        try:
            findings += rule.check(model)
        except (KeyError, TypeError, ValueError) as error:
            raise FindingsError(f"{model.label}: the {rule.__name__.rsplit('.', 1)[-1]} rule cannot read the "
                                f"model: {error}") from None
    findings += list(ordered)
    if model.points is None:
        raise FindingsError(f"{model.label}: the self-heating rule needs the session")
    try:
        findings += heating.check(model, model.points)
        findings += extrinsic.check(model)
    except (KeyError, TypeError, ValueError) as error:
        raise FindingsError(f"{model.label}: {error}") from None
    if comparison is not None:
        from . import optimiser
        findings += optimiser.findings(comparison)
    explanations, unexplained = left_out.explain(model, findings)
    findings += unexplained
    return Report(model, findings, explanations, extrinsic.ratios(model), comparison)


def find(device="npn13g2_1", build=run.BUILD, compare=()):
    """Reports of all nine models; compare names the (section, temp_c) where the optimiser runs."""
    models = load_all(device, build)
    try:
        ordered = corner_order.check(models)
    except corners.CornerError as error:
        raise FindingsError(str(error)) from None
    reports = {}
    for key, model in models.items():
        attach_session(model, build)
        comparison = None
        if key in compare:
            from . import optimiser
            comparison = optimiser.compare(model.table, model.points, model.measured)
        reports[key] = judge(model, ordered[key], comparison)
    return reports


# printing

def count_line(report):
    counts = {rule: 0 for rule in RULES}
    for finding in report.resolved():
        counts[finding.rule] += 1
    return counts


def counts_table(reports):
    lines = ["model           " + " ".join(f"{rule[:11]:>11}" for rule in RULES) + "  unresolved"]
    for report in reports.values():
        counts = count_line(report)
        lines.append(f"{report.model.label:<16}" + " ".join(f"{counts[rule]:>11}" for rule in RULES)
                     + f"  {len(report.unresolved()):>10}")
    return "\n".join(lines)


def finding_line(report, finding):
    state = "" if finding.resolved else "unresolved "
    cause = f" ({finding.cause})" if finding.cause and finding.cause != "undecided" else ""
    return (f"{report.model.label}  {state}{TITLES[finding.rule]}{cause}  {finding.quantity}  at {finding.where()}: "
            f"{finding.text}")


def lines(report):
    """Every finding of one report, the regions of each group, the unresolved points and the left-out
    cells' explanations."""
    out = [f"== {report.model.device} {report.model.label}"]
    for key, group in report.groups().items():
        rule, quantity, cause = key
        worst = max(group, key=lambda finding: finding.severity)
        title = TITLES[rule] + (f", {cause}" if cause else "")
        out.append(f"-- {title}: {quantity} at {len(group)} points; worst {worst.text} at {worst.where()}")
        for region in report.regions(key):
            out.append(f"   avoid {region.text()} ({region.points} points; worst {region.worst.text} at "
                       f"{region.worst.where()})")
        out += ["   " + finding_line(report, finding) for finding in group]
    unresolved = report.unresolved()
    if unresolved:
        out.append(f"-- unresolved: {len(unresolved)} points within their uncertainty, kept out of the regions")
        out += ["   " + finding_line(report, finding) for finding in unresolved]
    undecided = report.undecided()
    if undecided:
        out.append(f"-- undecided: {len(undecided)} rule and point pairs where an element has no value")
    out.append(f"-- extrinsic ratios: " + ", ".join(f"{name} {ratio:.3f}" for name, ratio in report.ratios.items()))
    for explanation in report.explanations:
        out.append(f"   left out {explanation.cell()}: {TITLES.get(explanation.rule, explanation.rule)}"
                   + (f" ({explanation.finding.text} at {explanation.finding.where()})" if explanation.finding else ""))
    return out

