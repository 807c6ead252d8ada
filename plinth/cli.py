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
    summary, failed = sheet(arguments.set, arguments.corner or None, arguments.jobs)
    return 1 if failed else 0


def command_refine(arguments):
    from .characterise.refine import refine, report
    library = config.load()
    run, corners, shipped, grids, history, not_built = refine(arguments.set, arguments.corner or None,
                                                              arguments.rounds, arguments.jobs)
    report(config.ROOT / "reports" / "refine.md", run, corners, shipped, grids, history, not_built,
           library.refine["bound_pct"], library.refine["bound_ps"])
    print(f"plinth refine: grids written to sheets/sg13g2.toml, report to reports/refine.md")
    return 0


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
    refine.add_argument("--jobs", type=int, default=None, help="worker count (default: one per core)")
    refine.set_defaults(handler=command_refine)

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
