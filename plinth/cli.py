# ----------------------------------------------------------------------
# cli.py
# The plinth command
# ----------------------------------------------------------------------

import argparse
import json
import sys

from . import config, kit


def command_sheet(arguments):
    from .sheet import sheet
    if arguments.set == "full" and not arguments.corner:
        return command_full(arguments)
    summary, failed = sheet(arguments.set, arguments.corner or None, arguments.jobs)
    return 1 if failed else 0


def command_full(arguments):
    from .full import FullError, full, write_report
    try:
        result = full(arguments.jobs)
        write_report(result)
    except FullError as error:
        print(f"plinth sheet: {error}", file=sys.stderr)
        return 1
    for (cell, corner), why in sorted(result["leave"].items()):
        print(f"plinth sheet: left out {cell} at {corner}: {why}")
    print(f"plinth sheet: {result['verdict']}")
    pincap = result["pincap"]
    print(f"plinth sheet: capacitance check run {pincap['run']}, {len(pincap['listed'])} pins past "
          f"{pincap['limit_pct']:g} %, {len(pincap['failures'])} failed")
    print("plinth sheet: generated-corner check " + ("FAILED" if result["generation_failed"] else "passed") +
          " at every generated corner; report to reports/generated.md")
    print("plinth sheet: report to reports/full.md")
    passed = result["verdict"].startswith(("SIGNOFF PASS", "SIGNOFF OPEN"))
    for (cell, corner), items in sorted(result["grid_kept"].items()):
        print(f"plinth sheet: {cell} at {corner} fails signoff/sg13g2-full-grid.toml with no pending row")
    grid = result["grid_verdict"].startswith(("SIGNOFF PASS", "SIGNOFF OPEN"))
    return 0 if (passed and grid and not result["kept"] and not result["grid_kept"]
                 and all(e["ok"] for e in result["rechecked"] + result["grid_rechecked"])
                 and result["pincap"]["passed"] and not result["generation_failed"]) else 1


# the signoff reports of the CI run's three configurations
REPORTS = ["build/signoff/sg13g2/report.json", "build/signoff/sg13g2-grid/report.json",
           "build/signoff/sg13g2-generated/report.json"]


def command_recheck(arguments):
    from .folders import RUNS, run_name
    from .studies.recheck import RecheckError, lines, recheck
    run = run_name("recheck")
    found = []
    for number, report in enumerate(arguments.report or REPORTS):
        try:
            found += recheck(config.ROOT / report, run, RUNS / run / f"report-{number}", arguments.jobs)
        except RecheckError as error:
            print(f"plinth recheck: {error}", file=sys.stderr)
            return 1
    for line in lines(found):
        print(line)
    missed = [entry for entry in found if not entry["ok"]]
    print(f"plinth recheck: run {run}, {len(found)} items, {len(missed)} missed")
    return 1 if missed else 0


def command_pincap(arguments):
    from .studies.pincheck import PinError, lines, pincheck

    def progress(result):
        print(f"  {result.name:52s} {'ok' if result.ok else 'FAILED':6s} {result.transients:4d} transients "
              f"{result.wall:7.1f} s", flush=True)

    try:
        found = pincheck(arguments.set, arguments.jobs, write=arguments.write_pending, progress=progress)
    except PinError as error:
        print(f"plinth pincap: {error}", file=sys.stderr)
        return 1
    for line in lines(found):
        print(line)
    print(f"plinth pincap: run {found['run']}, {len(found['pins'])} pins, {len(found['listed'])} past "
          f"{found['limit_pct']:g} %, {len(found['failures'])} failed, {len(found['pending'])} pending rows "
          f"disagree; {found['wall_s']:.0f} s wall; report to build/sheets/pincap.md")
    return 0 if found["passed"] else 1


def command_playback(arguments):
    from .datasheet.playback import PlaybackError, lines, playback, worst
    from .folders import RUNS, SHEETS, corner_template, run_name
    library = config.load()
    corner = library.corner(arguments.corner)
    cells = library.set("ci")["cells"]
    run = run_name("playback")
    try:
        found = playback(SHEETS / corner.name, corner, corner_template(library, corner, {}), cells, run,
                         RUNS / run, library.release, arguments.jobs)
    except PlaybackError as error:
        print(f"plinth playback: {error}", file=sys.stderr)
        return 1
    for line in lines(found):
        print(line)
    played = [r for r in found if r.ok is not None]
    missed = [r for r in played if not r.ok]
    print(f"plinth playback: run {run}, {len(played)} delays played, {len(missed)} missed or failed, "
          f"{len(found) - len(played)} not played")
    largest = worst(found)
    if largest:
        print(f"plinth playback: worst {largest.cell} {largest.path} {largest.transition}: model "
              f"{largest.model * 1e3:.2f} ps, SPICE {largest.spice * 1e3:.2f} ps, error {largest.error * 1e3:+.2f} ps "
              f"of {largest.bound * 1e3:.2f} ps allowed")
    record = {"run": run, "corner": corner.name, "played": len(played), "missed": len(missed),
              "not_played": len(found) - len(played),
              "worst": None if largest is None else {
                  "cell": largest.cell, "path": largest.path, "transition": largest.transition,
                  "model_ps": largest.model * 1e3, "spice_ps": largest.spice * 1e3,
                  "error_ps": largest.error * 1e3, "bound_ps": largest.bound * 1e3}}
    (SHEETS / "playback.json").write_text(json.dumps(record, indent=1) + "\n")
    return 1 if missed or not played else 0


def command_refine(arguments):
    from .characterise.refine import RefineError, figure, refine, refine_again, report
    try:
        if arguments.again:
            result = refine_again(arguments.again, arguments.set, arguments.corner or None, arguments.rounds,
                                  arguments.cell or None, arguments.arc or None)
        else:
            result = refine(arguments.set, arguments.corner or None, arguments.rounds, arguments.jobs,
                            arguments.cell or None, arguments.arc or None)
    except RefineError as error:
        print(f"plinth refine: {error}", file=sys.stderr)
        return 1
    # a run of some arcs has a report of its own beside the whole plan's
    name = "-".join(["refine"] + (arguments.cell or []) + arguments.arc) if arguments.arc else "refine"
    report(config.ROOT / "reports" / f"{name}.md", result)
    for grid, sample in result["found"].pending:
        print(f"plinth refine: pending {grid.cell} {grid.arc}: {figure(sample)} at {sample.describe()}")
    for grid, arc, corner, sample in result["found"].left_out:
        print(f"plinth refine: left out {grid.cell} {arc} at {corner}: {figure(sample)}")
    print(f"plinth refine: grids written to sheets/sg13g2.toml, report to reports/{name}.md")
    return 0


def command_capstudy(arguments):
    from .folders import RUNS, run_name
    from .studies.capstudy import CORNER, StudyError, misses, report, study
    library = config.load()
    cells = arguments.cell or library.set("ci")["cells"]
    run = run_name("capstudy")
    print(f"plinth capstudy: run {run}, {len(cells)} cells at {CORNER}", flush=True)
    try:
        found = study(cells, arguments.jobs, run, RUNS / run)
    except StudyError as error:
        print(f"plinth capstudy: {error}", file=sys.stderr)
        return 1
    report(found, config.ROOT / "reports" / "pincap.md")
    missed = misses(found["pins"])
    print(f"plinth capstudy: chosen window {found['chosen']}, deck window {found['deck']}, "
          f"{len(missed)} pins beyond the limit; report to reports/pincap.md")
    return 0 if found["deck"] == found["chosen"] else 1


def command_driver(arguments):
    from .folders import RUNS, run_name
    from .studies.driver import CORNER, DRIVER, DriverError, report, study, toml_lines
    run = run_name("driver")
    print(f"plinth driver: run {run}, {DRIVER} at {CORNER}", flush=True)
    try:
        found = study(run, RUNS / run)
    except DriverError as error:
        print(f"plinth driver: {error}", file=sys.stderr)
        return 1
    report(found, config.ROOT / "reports" / "driver.md")
    for line in toml_lines(found):
        print(f"  {line}")
    print(f"plinth driver: largest change between the two largest loads {found['change']:.4f} units; "
          f"report to reports/driver.md")
    return 0


def command_sweep(arguments):
    from .folders import RUNS, run_name
    from .characterise.refine import Bound
    from .studies.sweep import SweepError, load_steps, report, report_name, sweep
    run = run_name("sweep")
    tables = tuple(arguments.table.split(","))
    try:
        slews = tuple(float(x) for x in arguments.slews.split(","))
        grid, loads, rows, finer = sweep(arguments.cell, arguments.related, arguments.corner, slews,
                                         load_steps(arguments.loads), tables, run, RUNS / run, arguments.jobs,
                                         kind=arguments.type, split=arguments.step_split)
        out = config.ROOT / "reports" / report_name(arguments.cell, arguments.related, arguments.corner,
                                                    arguments.type)
        settings = config.load().refine
        report(out, arguments.cell, arguments.related, arguments.corner, tables, run, grid, slews,
               loads, rows, Bound(settings["bound_pct"], settings["bound_ps"]),
               Bound(settings["whole_pct"], settings["whole_ps"]), kind=arguments.type, finer=finer,
               split=arguments.step_split)
    except (SweepError, ValueError) as error:
        print(f"plinth sweep: {error}", file=sys.stderr)
        return 1
    print(f"plinth sweep: run {run}, report {out.relative_to(config.ROOT)}")
    return 0


def command_release(arguments):
    from .folders import RUNS, run_name
    from .studies.release import StudyError, report, study
    run = run_name("release")
    try:
        found = study(arguments.cell, arguments.jobs, run, RUNS / run)
    except StudyError as error:
        print(f"plinth release: {error}", file=sys.stderr)
        return 1
    out = config.ROOT / "reports" / "release.md"
    report(found, out)
    print(f"plinth release: run {run}, least RMS error at a share of {found['chosen']:g}, "
          f"report {out.relative_to(config.ROOT)}")
    return 0


def command_charlib(arguments):
    from .studies.charlib import REPORT, CharlibError, report, study
    try:
        found = study(arguments.jobs, again=arguments.again)
    except CharlibError as error:
        print(f"plinth charlib: {error}", file=sys.stderr)
        return 1
    report(found)
    result = found["result"]
    failed = [run.cell for run in found["runs"] if run.error]
    print(f"plinth charlib: run {found['run']}, {len(result.points)} entries, {len(result.disagreements)} past "
          f"5 % or 2 ps; report {REPORT.relative_to(config.ROOT)}")
    if failed:
        print(f"plinth charlib: CharLib FAILED on {', '.join(failed)}")
    return 1 if failed else 0


def command_voltage_law(arguments):
    from .studies.voltage_law import REPORT, StudyError, report, study
    try:
        found = study(arguments.set)
    except StudyError as error:
        print(f"plinth voltage-law: {error}", file=sys.stderr)
        return 1
    best = report(found)
    for law in found["laws"]:
        print(f"plinth voltage-law: {law['law']}: {law['misses']} of {law['entries']} entries past the bound")
    print(f"plinth voltage-law: fewest past the bound with the {best['law']}; report "
          f"{REPORT.relative_to(config.ROOT)}")
    return 0


def command_gate(arguments):
    from .pending import PendingError, gate
    path = config.ROOT / "signoff" / "pending"
    print(f"---- {path.relative_to(config.ROOT)}")
    try:
        print(path.read_text().rstrip())
        problems = gate(path, config.ROOT)
    except (OSError, PendingError) as error:
        print(f"plinth gate: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"plinth gate: {problem}", file=sys.stderr)
    if not problems:
        print("plinth gate: no row excuses an accuracy check, and the stand-in of every 'tool:' row passed")
    return 1 if problems else 0


def command_report(arguments):
    from .report import ReportError, ci_report
    try:
        text = ci_report(config.ROOT / "build" / "sheets" / "run.json",
                         config.ROOT / "build" / "signoff" / "sg13g2" / "report.json",
                         arguments.wall_seconds, arguments.cores, library=config.load(),
                         before=config.ROOT / arguments.before if arguments.before else None,
                         pictures=(config.ROOT / arguments.out).parent,
                         datasheet=config.ROOT / "build" / "sheets",
                         pincap=config.ROOT / "build" / "sheets" / "pincap.json",
                         compared=config.ROOT / "build" / "compare" / "compare.json",
                         generated=config.ROOT / "build" / "generated" / "generated.json")
    except ReportError as error:
        print(f"plinth report: {error}", file=sys.stderr)
        return 1
    out = config.ROOT / arguments.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"plinth report: {arguments.out}")
    return 0


def command_sdf(arguments):
    from pathlib import Path
    from .datasheet.sdf import SDC, SdfError, SdfMismatch, sdf_corner
    folder = Path(arguments.out) if arguments.out else Path(arguments.netlist).parent
    try:
        result = sdf_corner(arguments.liberty, arguments.netlist, folder, Path(arguments.sdc) if arguments.sdc else SDC)
    except SdfMismatch as error:
        for line in error.result.lines():
            print(f"plinth sdf: {line}")
        print(f"plinth sdf: {error}", file=sys.stderr)
        return 1
    except SdfError as error:
        print(f"plinth sdf: {error}", file=sys.stderr)
        return 1
    for line in result.lines():
        print(f"plinth sdf: {line}")
    print(f"plinth sdf: {result.sdf} matched")
    return 0


def command_compare(arguments):
    from pathlib import Path
    from .folders import BUILD, SHEETS
    from .products.compare import (CompareError, compare, compare_set, pair_name, read_library, trend,
                                   write_comparison, write_trend)
    out = Path(arguments.out) if arguments.out else BUILD / "compare"
    try:
        if arguments.set:
            if arguments.libraries:
                raise CompareError("give libraries or --set, not both")
            found = compare_set(config.load(), arguments.set, SHEETS, out)
            out.mkdir(parents=True, exist_ok=True)
            (out / "compare.json").write_text(json.dumps(found, indent=1) + "\n")
            pairs = [(entry["a"], entry["b"], entry["folder"]) for entry in found["pairs"]]
            series = found["trend"]
        else:
            if len(arguments.libraries) < 2:
                raise CompareError("give two libraries to compare, or three or more for a trend")
            libraries = [read_library(path) for path in arguments.libraries]
            first, pairs, series = libraries[0], [], None
            for other in libraries[1:]:
                folder = out if len(libraries) == 2 else out / pair_name(first.corner, other.corner)
                write_comparison(compare(first, other), folder)
                pairs.append((first.corner, other.corner, str(folder)))
            if len(libraries) > 2:
                series = dict(write_trend(trend(libraries), out / "trend"), folder=str(out / "trend"))
    except CompareError as error:
        print(f"plinth compare: {error}", file=sys.stderr)
        return 1
    for first, second, folder in pairs:
        print(f"plinth compare: {first} to {second} in {folder}")
    if series:
        print(f"plinth compare: trend over {series['range']} in {series['folder']}")
    return 0


def command_average(arguments):
    from pathlib import Path
    from .folders import BUILD, SHEETS, shown
    from .products.average import AverageError, average_set, rows, write_rows
    try:
        if arguments.set:
            if arguments.libraries or arguments.table:
                raise AverageError("give libraries and --table, or --set, not both")
            written = average_set(config.load(), arguments.set, SHEETS, BUILD / "average")
            for table, path in written.items():
                print(f"plinth average: {table} of set {arguments.set} in {shown(path)}")
            return 0
        if not arguments.libraries or not arguments.table:
            raise AverageError("give libraries and --table, or --set")
        found = rows(arguments.libraries, arguments.table, index_1=arguments.index_1, index_2=arguments.index_2,
                     slew=arguments.slew, load=arguments.load, cells=arguments.cell)
    except AverageError as error:
        print(f"plinth average: {error}", file=sys.stderr)
        return 1
    out = write_rows(found, Path(arguments.out) if arguments.out else BUILD / "average" / f"{arguments.table}.csv")
    print(f"plinth average: {len(found)} rows of {arguments.table} from {len(arguments.libraries)} libraries "
          f"in {out}")
    return 0


def command_plots(arguments):
    from pathlib import Path
    from .datasheet.plots import PlotError, plot_corner
    liberty = Path(arguments.lib)
    out = Path(arguments.out) if arguments.out else liberty.parent / "plots"
    try:
        written = plot_corner(liberty, out)
    except PlotError as error:
        print(f"plinth plots: {error}", file=sys.stderr)
        return 1
    print(f"plinth plots: {len(written)} plots in {out}")
    return 0


def command_paths(arguments):
    from pathlib import Path
    from .datasheet.paths import CORNERS, PathError, lines, paths, summary
    from .folders import RUNS, SHEETS, liberty_path, run_name
    corners = arguments.corner or list(CORNERS)
    given = [arguments.liberty, arguments.sides, arguments.netlist]
    if any(given) and len(corners) != 1:
        print("plinth paths: --liberty, --sides and --netlist need exactly one --corner", file=sys.stderr)
        return 2
    library = config.load()
    run = run_name("paths")
    failed, record = [], {"run": run, "corners": {}}
    for name in corners:
        corner = library.corner(name)
        folder = RUNS / run / name
        liberty = Path(arguments.liberty) if arguments.liberty else liberty_path(corner)
        sides = Path(arguments.sides) if arguments.sides else liberty.with_suffix(".sides.json")
        netlist = Path(arguments.netlist) if arguments.netlist else SHEETS / name / "map" / "sample.v"
        print(f"plinth paths: {name}, run {run}, the {arguments.count} longest paths, one an endpoint", flush=True)
        try:
            result = paths(liberty, sides, netlist, corner, folder, arguments.count, arguments.jobs, run)
        except PathError as error:
            print(f"plinth paths: {name}: {error}", file=sys.stderr)
            record["corners"][name] = {"error": str(error)}
            failed.append(name)
            continue
        for line in lines(result):
            print(line)
        print(f"plinth paths: {name}: {len(result.missed)} of {len(result.paths)} paths miss the limit; "
              f"{result.wall:.1f} s wall, {result.cpu:.1f} s ngspice CPU; report {result.report}", flush=True)
        record["corners"][name] = summary(result)
        if result.missed:
            failed.append(name)
    if not any(given):
        (SHEETS / "paths.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"plinth paths: {'failed at ' + ', '.join(failed) if failed else 'every path within the limit'}")
    return 1 if failed else 0


def command_generate(arguments):
    from .generated import generate
    command = f"plinth generate --set {arguments.set}" + (f" --report {arguments.report}" if arguments.report else "")
    records, failed = generate(arguments.set, arguments.corner, command=command)
    if arguments.report:
        from .full import write_generated
        from .products.generate import run_summary
        from .products.inversion import InversionError, load, sections
        library = config.load()
        try:
            swept = {models: load(models) for models in sections(library, arguments.set)}
        except InversionError as error:
            print(f"plinth generate: no report, {error}", file=sys.stderr)
            return 1
        summary = run_summary(config.ROOT / "build" / "sheets")
        if summary is None:
            print("plinth generate: no report, build/sheets/run.json names no sheet run", file=sys.stderr)
            return 1
        write_generated(records, swept, summary, config.ROOT / arguments.report, command)
        print(f"plinth generate: report {arguments.report}")
    bad = [name for name, record in records.items() if record.get("error") or not record["check"].get("passed")]
    if failed:
        print(f"plinth generate: FAILED at {', '.join(bad) or 'a corner whose models, plots or sweep failed'}")
        return 1
    print(f"plinth generate: {len(records)} corners written, and each passed its check against its direct run")
    return 0


def command_inversion(arguments):
    from .products.inversion import InversionError, check_sentence, lines, sweep

    def progress(result):
        print(f"  {result.name:52s} {'ok' if result.ok else 'FAILED':6s} {result.transients:4d} transients "
              f"{result.wall:7.1f} s", flush=True)

    try:
        records = sweep(arguments.set, arguments.jobs, progress=progress)
    except InversionError as error:
        print(f"plinth inversion: {error}", file=sys.stderr)
        return 1
    failed = False
    for models, record in records.items():
        print(f"plinth inversion: {models}, run {record['run']}, {len(record['arcs'])} arc curves")
        for line in lines(record):
            print(line)
        for entry in record["left_out"]:
            print(f"  left out {entry['cell']} {entry['arc'] or ''}: {entry['reason']}")
        for name, failures in record["failed"].items():
            print(f"  FAILED {name}: {failures[0] if failures else 'no reason given'}")
        print(f"plinth inversion: {models}: {check_sentence(record['check'])}")
        print(f"plinth inversion: {models}: {record['transients']} transients, {record['cpu_s']:.1f} s ngspice CPU; "
              f"files {record['files']['sweep']}, {record['files']['csv']}, {record['files']['png']}")
        # a comparison that could not run is no pass
        failed = failed or bool(record["failed"]) or not record["check"]["passed"]
    wall = next(iter(records.values()))["run_wall_s"]
    print(f"plinth inversion: {wall:.1f} s wall for {', '.join(records)}; " + ("FAILED" if failed else "done"))
    return 1 if failed else 0


def command_plan(arguments):
    from .characterise.plan import plan_cell
    from .liberty.reader import read_template
    library = config.load()
    template = read_template(kit.shipped_liberty(library.template))
    plan = plan_cell(template.cell(arguments.cell), library.grids)
    json.dump(plan.as_dict(), sys.stdout, indent=1)
    print()
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plinth", description="SG13G2 cell characterisation and datasheets")
    commands = parser.add_subparsers(dest="command", required=True)

    sheet = commands.add_parser("sheet", help="characterise a set of cells and write its datasheets")
    sheet.add_argument("--set", default="ci", help="cell and corner set of sheets/sg13g2.toml (default ci)")
    sheet.add_argument("--corner", action="append", help="only this corner (repeatable)")
    sheet.add_argument("--jobs", type=int, default=None, help="worker count (default: one per core)")
    sheet.set_defaults(handler=command_sheet)

    refine = commands.add_parser("refine", help="refine the grids at the refinement corners")
    refine.add_argument("--set", default="full", help="cell set (default full)")
    refine.add_argument("--corner", action="append", help="only this corner (repeatable)")
    refine.add_argument("--rounds", type=int, default=None, help="at most this many rounds")
    refine.add_argument("--cell", action="append", help="only this cell (repeatable)")
    refine.add_argument("--arc", action="append", help="only this arc, such as TE_B-Z-disable (repeatable)")
    refine.add_argument("--jobs", type=int, default=None, help="worker count (default: one per core)")
    refine.add_argument("--again", metavar="RUN", default=None,
                        help="verdict, grids and report again from a finished run, with no simulation")
    refine.set_defaults(handler=command_refine)

    capstudy = commands.add_parser("capstudy", help="judge pin capacitance windows by effective capacitance")
    capstudy.add_argument("--cell", action="append", help="only this cell (repeatable; default the CI set)")
    capstudy.add_argument("--jobs", type=int, default=None, help="worker count (default: one per core)")
    capstudy.set_defaults(handler=command_capstudy)

    driver = commands.add_parser("driver", help="draw the table decks' input edge from a kit cell's output")
    driver.set_defaults(handler=command_driver)

    sweep = commands.add_parser("sweep", help="sweep one arc's rows finely in load")
    sweep.add_argument("cell")
    sweep.add_argument("related", help="related pin")
    sweep.add_argument("corner")
    sweep.add_argument("--slews", required=True, help="slews in ns, comma separated")
    sweep.add_argument("--loads", required=True, help="START:STOP:STEP in pF")
    sweep.add_argument("--table", default="cell_fall", help="table names, comma separated (default cell_fall)")
    sweep.add_argument("--type", default=None, help="timing type, where the related pin has several arcs")
    sweep.add_argument("--step-split", type=int, default=None,
                       help="simulate the rows again with every largest step divided by this")
    sweep.add_argument("--jobs", type=int, default=None, help="worker count (default: one per core)")
    sweep.set_defaults(handler=command_sweep)

    pincap = commands.add_parser("pincap", help="judge every pin's capacitance against its effective capacitance")
    pincap.add_argument("--set", default="ci", help="cell and corner set of sheets/sg13g2.toml (default ci)")
    pincap.add_argument("--jobs", type=int, default=None, help="worker count (default: one per core)")
    pincap.add_argument("--write-pending", action="store_true",
                        help="rewrite the plinth:pincap: rows of signoff/pending instead of comparing them")
    pincap.set_defaults(handler=command_pincap)

    release = commands.add_parser("release", help="study the disable delay's current share against the kit")
    release.add_argument("--cell", default="sg13g2_ebufn_2", help="three-state cell")
    release.add_argument("--jobs", type=int, default=None, help="worker count (default: one per core)")
    release.set_defaults(handler=command_release)

    recheck = commands.add_parser("recheck", help="judge again the signoff items that signoff cannot serve")
    recheck.add_argument("--report", action="append", help="signoff's report.json (repeatable; default: those of "
                         "signoff/sg13g2.toml, sg13g2-grid.toml and sg13g2-generated.toml)")
    recheck.add_argument("--jobs", type=int, default=None, help="worker count (default: one per core)")
    recheck.set_defaults(handler=command_recheck)

    playback = commands.add_parser("playback", help="play the Verilog models back beside the cell netlists")
    playback.add_argument("--corner", default="typ_1p20V_25C", help="corner folder of build/sheets "
                                                                     "(default typ_1p20V_25C)")
    playback.add_argument("--jobs", type=int, default=None, help="worker count (default: one per core)")
    playback.set_defaults(handler=command_playback)

    gate = commands.add_parser("gate", help="print signoff/pending and fail on accuracy rows")
    gate.set_defaults(handler=command_gate)

    report = commands.add_parser("report", help="write the CI run report")
    report.add_argument("--wall-seconds", type=float, required=True)
    report.add_argument("--cores", type=int, required=True)
    report.add_argument("--out", default="build/reports/ci.md")
    report.add_argument("--before", default=None, help="committed CI report to compare with")
    report.set_defaults(handler=command_report)

    sdf = commands.add_parser("sdf", help="write the SDF of a mapped netlist with OpenSTA, rewrite the IOPATHs that "
                                "read_sdf cannot return, read it back and match it")
    sdf.add_argument("liberty", metavar="LIB", help="written Liberty file")
    sdf.add_argument("netlist", metavar="NETLIST", help="netlist mapped to that library, one module")
    sdf.add_argument("--out", metavar="DIR", default=None, help="folder of the SDF and logs (default: the netlist's)")
    sdf.add_argument("--sdc", default=None, help="input transitions and loads (default sta/sample.sdc)")
    sdf.set_defaults(handler=command_sdf)

    comparison = commands.add_parser("compare", help="change of every table between corners, and its voltage trend")
    comparison.add_argument("libraries", nargs="*", help="written Liberty files, A first; three or more add a trend")
    comparison.add_argument("--set", default=None, help="the comparisons a set of sheets/sg13g2.toml names, on "
                            "build/sheets")
    comparison.add_argument("--out", default=None, help="output folder (default build/compare)")
    comparison.set_defaults(handler=command_compare)

    average = commands.add_parser("average", help="mean of a table over an index range, a row per arc and when")
    average.add_argument("libraries", nargs="*", help="written Liberty files")
    average.add_argument("--table", default=None, help="table name, such as cell_rise")
    average.add_argument("--set", default=None, help="the tables and ranges of [average] in sheets/sg13g2.toml for "
                         "every corner of a set, on build/sheets")
    average.add_argument("--index-1", default=None, help="positions I:J of index_1, counted from 1, inclusive")
    average.add_argument("--index-2", default=None, help="positions K:L of index_2, counted from 1, inclusive")
    average.add_argument("--slew", default=None, help="index_1 range by value, LOW:HIGH in library units")
    average.add_argument("--load", default=None, help="index_2 range by value, LOW:HIGH of external load")
    average.add_argument("--cell", action="append", help="only this cell, which must hold the table (repeatable)")
    average.add_argument("--out", default=None, help="CSV file (default build/average/TABLE.csv)")
    average.set_defaults(handler=command_average)

    plots = commands.add_parser("plots", help="plot every table arc of a written Liberty file")
    plots.add_argument("lib", help="written Liberty file")
    plots.add_argument("--out", default=None, help="plot folder (default: plots beside the Liberty file)")
    plots.set_defaults(handler=command_plots)

    timed = commands.add_parser("paths", help="simulate the longest timed paths whole and compare with OpenSTA")
    timed.add_argument("--corner", action="append", help="only this corner (repeatable; default typ_1p20V_25C "
                       "and slow_1p08V_125C)")
    timed.add_argument("--liberty", default=None, help="written Liberty (default build/sheets/CORNER)")
    timed.add_argument("--sides", default=None, help="sides record (default beside the Liberty)")
    timed.add_argument("--netlist", default=None, help="mapped netlist (default: the sheet run's, in "
                       "build/sheets/CORNER/map)")
    timed.add_argument("--count", type=int, default=5, help="longest paths, one an endpoint (default 5)")
    timed.add_argument("--jobs", type=int, default=None, help="worker count (default: one per core)")
    timed.set_defaults(handler=command_paths)

    generate = commands.add_parser("generate", help="generate corners from characterised neighbours, and check "
                                   "each against its direct characterisation")
    generate.add_argument("--set", default="ci", help="cells, neighbours and corners of sheets/sg13g2.toml "
                          "(default ci)")
    generate.add_argument("--corner", action="append", help="only this corner (repeatable; default: the set's "
                          "generate list)")
    generate.add_argument("--report", default=None, help="also write the short report of the set's generated "
                          "corners to this file, such as reports/generated.md")
    generate.set_defaults(handler=command_generate)

    inversion = commands.add_parser("inversion", help="sweep delay across the supply at three temperatures and "
                                    "find where its temperature slope flips")
    inversion.add_argument("--set", default="ci", help="cells, and the models of the generated corners, of this set "
                           "(default ci)")
    inversion.add_argument("--jobs", type=int, default=None, help="worker count (default: one per core)")
    inversion.set_defaults(handler=command_inversion)

    charlib = commands.add_parser("charlib", help="run CharLib 1.0.0 on the full set's cells at typ_1p20V_25C and "
                                  "set it beside this project's tables")
    charlib.add_argument("--jobs", type=int, default=None, help="worker count (default: one per core)")
    charlib.add_argument("--again", metavar="RUN", default=None,
                         help="compare and report again from a finished run's folder in build/charlib, without "
                         "simulating")
    charlib.set_defaults(handler=command_charlib)

    law = commands.add_parser("voltage-law", help="set laws of the voltage extrapolation beside the direct run")
    law.add_argument("--set", default="full", help="cells of this set, characterised in build/sheets (default full)")
    law.set_defaults(handler=command_voltage_law)

    plan = commands.add_parser("plan", help="print the arc plan of one cell")
    plan.add_argument("cell")
    plan.set_defaults(handler=command_plan)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (config.ConfigError, kit.KitError) as error:
        print(f"plinth: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
