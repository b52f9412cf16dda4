# =============================================================================
# cli.py
# The stasync command and its subcommands
# =============================================================================

import argparse
import os
import sys

from stasync import kit
from stasync.project import (ProjectError, build, liberty_path, library_of, load_result, result_path, root,
                             table, window_table_path)

# -----------------------------------------------------------------------------
# Sample
# -----------------------------------------------------------------------------
# The fixed sample that CI characterises afresh on every landing.

SAMPLE_CELLS   = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hdll__dfrtp_1"]
SAMPLE_CORNERS = ["tt_025C_1v80"]


def selection(arguments):
    if arguments.all and arguments.cell:
        raise ProjectError("--all and --cell cannot be given together")
    cells = list(table()["cell"]) if arguments.all else arguments.cell or SAMPLE_CELLS
    corners = arguments.corner or SAMPLE_CORNERS
    for kind, names, known in (("cell", cells, table()["cell"]), ("corner", corners, table()["corner"])):
        for name in names:
            if name not in known:
                raise ProjectError(f"{kind} {name} is not in cells.toml")
            if names.count(name) > 1:
                raise ProjectError(f"{kind} {name} is named more than once")
    return cells, corners


def jobs(text):
    """--jobs: a whole number of at least 1."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is fewer than one ngspice run at once")
    return value


# -----------------------------------------------------------------------------
# Subcommands
# -----------------------------------------------------------------------------

def command_characterise(arguments):
    from stasync.characterise import runner

    cells, corners = selection(arguments)
    failures = runner.characterise(cells, corners, arguments.jobs)
    for label, message in sorted(failures.items()):
        print(f"FAILED {label}: {message}")
    return 1 if failures else 0


def command_liberty(arguments):
    from stasync.models import liberty, window_table

    cells, corners = selection(arguments)
    status = 0
    for corner in corners:
        libraries = {}
        for cell in cells:
            path = result_path(library_of(cell), corner, cell)
            if not path.is_file():
                print(f"MISSING {cell} {corner}: no result file {path.relative_to(build().parent)}")
                status = 1
                continue
            libraries.setdefault(library_of(cell), []).append(load_result(path))
        for library, results in sorted(libraries.items()):
            for cell, reason in liberty.left_out(results):
                print(f"LEFT OUT metastability attributes of {cell} {corner}: {reason}")
            header = kit.header(library, corner)
            for target, write in ((liberty_path(library, corner), liberty.write_library),
                                  (window_table_path(library, corner), window_table.write_window_table)):
                if arguments.output is not None:
                    target = root() / arguments.output / target.name
                write(results, header, target)
                shown = target.relative_to(root()) if target.is_relative_to(root()) else target
                print(f"wrote {shown}")
    return status


def command_report(arguments):
    from stasync.models import report

    cells, corners = selection(arguments)
    path = report.write(cells, corners, arguments.output)
    print(f"wrote {path}")
    return 0


def command_pairs(arguments):
    from stasync.models import pairs

    print(f"wrote {pairs.write(arguments.output)}")
    return 0


# -----------------------------------------------------------------------------
# Entry
# -----------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="stasync", description="Metastability characterisation of sky130 flip-flops")
    commands = top.add_subparsers(dest="command", required=True)

    def add(name, function, text):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("--cell", action="append", help="cell name (default: the CI sample)")
        sub.add_argument("--all", action="store_true", help="every cell of cells.toml")
        sub.add_argument("--corner", action="append", help="corner name (default: tt_025C_1v80)")
        sub.set_defaults(function=function)
        return sub

    sub = add("characterise", command_characterise, "run ngspice and fit every figure")
    sub.add_argument("--jobs", type=jobs, default=len(os.sched_getaffinity(0)),
                     help="ngspice runs at once (default: the cores this process may use)")
    sub = add("liberty", command_liberty, "write Liberty from the result files")
    sub.add_argument("--output", help="folder for the Liberty and window table (default: build/lib)")
    sub = add("report", command_report, "write the metastability report")
    sub.add_argument("--output", default="build/reports/metastability.md")
    sub = commands.add_parser("pairs", help="write the report of cells present in both kits")
    sub.add_argument("--output", default="reports/pairs.md")
    sub.set_defaults(function=command_pairs)
    return top


def main(argv=None):
    from stasync.characterise.ngspice import Interrupted

    arguments = parser().parse_args(argv)
    try:
        return arguments.function(arguments)
    except Interrupted as error:
        print(f"stasync: {error}", file=sys.stderr)
        return 130
    except (ProjectError, ValueError) as error:
        print(f"stasync: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"stasync: {error.filename or 'a file'}: {error.strerror or error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
