"""The thex command."""

import argparse
import os
import shutil
import statistics
import sys
import tempfile
import time
from pathlib import Path

from . import arithmetic, kit, model, pending, run, session, spice


def _corner_arguments(parser):
    parser.add_argument("--device", default="npn13g2_1")
    parser.add_argument("--corner", default="hbt_typ", help="section of cornerHBT.lib")
    parser.add_argument("--temp", type=float, default=27.0, help="ambient temperature, C")


def print_misses(metadata, stream=None):
    stream = stream or sys.stdout
    misses = metadata["misses"]
    kinds = {kind: [miss for miss in misses if miss.get("kind", "no value") == kind] for kind in ("no value", "unstable")}
    print(f"miss list, {metadata['section']} at {metadata['temp_c']:g} C: {len(kinds['no value'])} elements with "
          f"no value, {len(kinds['unstable'])} unstable", file=stream)
    for kind, rows in kinds.items():
        for miss in rows:
            print(f"  Vce {miss['vce']:.2f} V  Ic {miss['ic_target'] * 1e6:9.2f} uA  {miss['element']:8s} "
                  f"{kind:9s} {miss['reason']}", file=stream)


def command_extract(arguments):
    print(arithmetic.describe())
    if arguments.all:
        built, seconds = run.extract_all(arguments.device, jobs=arguments.jobs, build=arguments.build)
    else:
        built = [run.extract(arguments.device, arguments.corner, arguments.temp, jobs=arguments.jobs,
                             build=arguments.build)]
    for table, metadata, paths in built:
        usable = int(table["reachable"].sum())
        print(f"{arguments.device} {metadata['section']} {metadata['temp_c']:g} C: {len(table)} bias points, "
              f"{usable} reachable")
        print_misses(metadata)
        print(f"coverage of the planned region: {run.coverage_pct(table, metadata):.1f}%")
        for kind, path in paths.items():
            print(f"{kind}: {path}")
    if arguments.all:
        print(f"{len(built)} models in {seconds:.1f} s")
    return 0


def command_misses(arguments):
    _, metadata = run.load(arguments.device, arguments.corner, arguments.temp)
    if arguments.pending:
        for key, (reason, _) in pending.unstable_rows(metadata).items():
            print(f"{key}  {reason}")
        return 0
    print_misses(metadata)
    return 0


def command_model(arguments):
    table, metadata = run.load(arguments.device, arguments.corner, arguments.temp)
    vce, ic = arguments.at
    for region in metadata["left_out"]:
        if run.in_region(region, vce, ic):
            raise model.ModelError(f"({vce:g} V, {ic:g} A) lies in a region left out of the model: {region['reason']}")
    elements = model.interpolate(table, vce, ic)
    row = dict(elements, vce=vce, ic_target=ic)
    name = model.subckt_name(f"hpi_{run.corner_name(arguments.corner, arguments.temp)}", vce, ic)
    print(model.subckt_text(name, row))
    return 0


def command_playback(arguments):
    from . import playback
    extra = ["--corner", arguments.corner, "--temp", f"{arguments.temp:g}"] + (["--survey"] if arguments.survey else [])
    extra += ["--no-store"] if arguments.no_store else []
    return playback.main([arguments.device] + extra)


def command_report(arguments):
    from . import report, sensitivity
    name = run.corner_name(arguments.corner, arguments.temp)
    plots = run.BUILD / "plots" / arguments.device / name
    try:
        written = report.write(arguments.device, arguments.corner, arguments.temp, arguments.out, plots,
                               at=arguments.at or ())
    except (report.ReportError, sensitivity.StudyError) as error:
        print(f"thex: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


def command_findings(arguments):
    from . import findings
    from .findings import listed, page
    started = time.perf_counter()
    chosen = [(section, float(temp)) for section, temp in (item.split(":") for item in arguments.model or ())]
    compare = [(arguments.corner, arguments.temp)] if arguments.optimiser else []
    if arguments.optimiser_all:
        compare = [(section, temp) for section in findings.corners.SECTIONS for temp in findings.corners.TEMPERATURES]
    try:
        reports = findings.find(arguments.device, arguments.build, compare=compare)
    except findings.FindingsError as error:
        print(f"thex findings: {error}", file=sys.stderr)
        return 1
    if arguments.pending:
        for key, reason in listed.rows(reports).items():
            print(f"{key}  {reason}")
        return 0
    every = chosen if chosen else list(reports) if not arguments.counts else []
    for key in every:
        print("\n".join(findings.lines(reports[key])))
    for key in compare:
        from .findings import optimiser
        summary = optimiser.summary(reports[key].comparison)
        table = optimiser.write_csv(reports[key].comparison, arguments.maps / f"optimiser_{reports[key].model.corner}.csv")
        print(f"optimiser against the closed form, {reports[key].model.label}: "
              + ", ".join(f"{name} {count}" for name, count in summary.items()) + f"; both sets of elements in {table}")
    print(findings.counts_table(reports))
    command = "thex findings" + (" --optimiser-all" if arguments.optimiser_all else "")
    command += (f" --optimiser --corner {arguments.corner} --temp {arguments.temp:g}" if arguments.optimiser else "")
    command += f" --out {arguments.out}"
    for report in reports.values():
        page.write_page(report, arguments.out, command)
        page.draw_map(report, arguments.maps)
    print(f"pages in {arguments.out}, maps in {arguments.maps}; {time.perf_counter() - started:.1f} s")
    if arguments.check_pending:
        problems = listed.check(reports, arguments.check_pending)
        for problem in problems:
            print(f"thex findings: {problem}", file=sys.stderr)
        return 1 if problems else 0
    return 0


def bare_ngspice_seconds(device, section, temp_c):
    """Wall time of ngspice alone on the decks that the last extraction wrote."""
    folders = run.session_folders(device, section, temp_c)
    _, metadata = run.load(device, section, temp_c)
    decks = [(folders["extrinsic"], deck) for deck in ("flyback_re.sp", "flyback_rc.sp", "hotz_rb.sp")]
    decks += [(folders["extrinsic"] / "cold", deck) for deck in ("cold.sp", "cold_tied.sp")]
    decks += [(folder, "session.sp") for folder, _, _ in run.session_runs(device, metadata)]
    # each deck runs in a copy of its folder, so that the extraction's outputs stay as they are
    seconds = 0.0
    for folder, deck in decks:
        with tempfile.TemporaryDirectory(prefix="thex_bare_") as scratch:
            copy = Path(scratch) / "run"
            shutil.copytree(folder, copy, ignore=shutil.ignore_patterns(session.ARCHIVE, "*.out"))
            started = time.perf_counter()
            spice.run(copy, deck)
            seconds += time.perf_counter() - started
    return seconds


def command_benchmark(arguments):
    """Extractions of one corner on one core against bare ngspice on the same decks, several times;
    the figure is the median of the ratios of the wall times."""
    # one core means one core: the extraction and its ngspice runs stay on the lowest core this
    # process may use, so that neither moves between cores during a run
    core = min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {core})
    ratios = []
    for number in range(1, arguments.runs + 1):
        before = os.times()
        started = time.perf_counter()
        table, _, _ = run.extract(arguments.device, arguments.corner, arguments.temp, jobs=1)
        total = time.perf_counter() - started
        after = os.times()
        bare = bare_ngspice_seconds(arguments.device, arguments.corner, arguments.temp)
        own = (after.user - before.user) + (after.system - before.system)
        children = (after.children_user - before.children_user) + (after.children_system - before.children_system)
        ratios.append(total / bare)
        print(f"run {number}: {arguments.corner} at {arguments.temp:g} C, {len(table)} bias points, core {core}")
        print(f"  thex extract wall time   {total:8.2f} s   ({own:.2f} s of its own CPU, {children:.2f} s in ngspice)")
        print(f"  bare ngspice, same decks {bare:8.2f} s")
        print(f"  ratio                    {total / bare:8.2f}")
    print(f"median ratio of {len(ratios)} runs: {statistics.median(ratios):.2f} (target at most 2)")
    return 0


def command_transient(arguments):
    from . import transient
    started = time.perf_counter()
    checks = transient.check_all(arguments.frequency, arguments.build, arguments.device)
    print("\n".join(transient.table_lines(checks)))
    print(transient.verdict(checks))
    print(f"{len(checks)} points in {time.perf_counter() - started:.1f} s")
    return 0 if all(check.passed for check in checks) else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thex", description="hybrid-pi extraction of npn13G2 from the kit's VBIC model")
    commands = parser.add_subparsers(dest="command", required=True)

    extract = commands.add_parser("extract", help="run the benches and write the element table and model views")
    _corner_arguments(extract)
    extract.add_argument("--jobs", type=int, default=None, help="sessions at once (default: cores)")
    extract.add_argument("--all", action="store_true", help="all nine corners and temperatures")
    extract.add_argument("--build", type=Path, default=run.BUILD,
                         help="folder of the runs and models (default: build)")
    extract.set_defaults(handler=command_extract)

    misses = commands.add_parser("misses", help="print the miss list of the last extraction")
    _corner_arguments(misses)
    misses.add_argument("--pending", action="store_true", help="print the signoff/pending rows of the unstable elements")
    misses.set_defaults(handler=command_misses)

    at = commands.add_parser("model", help="print the interpolated hybrid-pi subcircuit at a bias point")
    _corner_arguments(at)
    at.add_argument("--at", nargs=2, type=float, required=True, metavar=("VCE", "IC"))
    at.set_defaults(handler=command_model)

    play = commands.add_parser("playback", help="play the model back against the VBIC device at held-out points")
    _corner_arguments(play)
    play.add_argument("--survey", action="store_true", help="also play points in left-out regions")
    play.add_argument("--no-store", action="store_true", help="simulate the VBIC side and store nothing")
    play.set_defaults(handler=command_playback)

    report = commands.add_parser("report", help="write the windows report and the plots of the study point")
    _corner_arguments(report)
    report.add_argument("--out", type=Path, default=run.BUILD / "reports", help="folder of the report")
    report.add_argument("--at", nargs=2, type=float, action="append", metavar=("VCE", "IC"),
                        help="also plot this grid point (repeatable)")
    report.set_defaults(handler=command_report)

    found = commands.add_parser("findings", help="print every finding of the nine built models, with pages and maps")
    _corner_arguments(found)
    found.add_argument("--build", type=Path, default=run.BUILD, help="folder of the runs and models (default: build)")
    found.add_argument("--model", action="append", metavar="SECTION:TEMP",
                       help="print every finding of this model only (repeatable); the counts cover all nine")
    found.add_argument("--counts", action="store_true", help="print the counts only, besides any --model")
    found.add_argument("--optimiser", action="store_true",
                       help="fit every bias point of --corner at --temp with lmfit beside the closed form")
    found.add_argument("--optimiser-all", action="store_true", help="the same at every point of all nine models")
    found.add_argument("--out", type=Path, default=run.BUILD / "reports", help="folder of the pages")
    found.add_argument("--maps", type=Path, default=run.BUILD / "findings", help="folder of the maps")
    found.add_argument("--pending", action="store_true", help="print the signoff/pending rows that the findings keep")
    found.add_argument("--check-pending", type=Path, metavar="FILE",
                       help="fail unless FILE holds exactly the rows that --pending prints")
    found.set_defaults(handler=command_findings)

    bench = commands.add_parser("benchmark", help="time extractions against bare ngspice on the same decks")
    _corner_arguments(bench)
    bench.add_argument("--runs", type=int, default=3, help="extractions to take the median over")
    bench.set_defaults(handler=command_benchmark)

    check = commands.add_parser("transient", help="check the self-heated reference against a transient of the device")
    check.add_argument("--device", default="npn13g2_1")
    check.add_argument("--frequency", type=float, default=5e9,
                       help="drive frequency, Hz; the nearest frequency of the frozen sweep is used (default: 5e9)")
    check.add_argument("--build", type=Path, default=run.BUILD, help="folder of the runs (default: build)")
    check.set_defaults(handler=command_transient)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (kit.KitError, spice.SpiceError, model.ModelError, FileNotFoundError, ValueError) as error:
        print(f"thex: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
