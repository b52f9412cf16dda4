# =============================================================================
# cli.py
# The stasync command and its subcommands
# =============================================================================

import argparse
import os
import signal
import sys

from stasync import kit
from stasync.project import (ProjectError, build, liberty_path, library_of, load_result, result_path, root,
                             table, window_table_path)

# -----------------------------------------------------------------------------
# Sample
# -----------------------------------------------------------------------------
# The fixed sample that CI characterises afresh on every landing.

SAMPLE_CELLS   = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hdll__dfrtp_1"]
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
# Output folder
# -----------------------------------------------------------------------------

FILE_SUFFIXES = (".lib", ".toml")     # names of the files liberty writes, never of its folder


def output_folder(given):
    """--output of liberty: a folder, made if missing. A file, or a file's name, is refused."""
    folder = root() / given
    existing = next(path for path in (folder, *folder.parents) if path.exists())
    if not existing.is_dir():
        if existing == folder:
            raise ProjectError(f"--output {given} is a file; a folder is expected")
        shown = existing.relative_to(root()) if existing.is_relative_to(root()) else existing
        raise ProjectError(f"--output {given} lies under the file {shown}; a folder is expected")
    if existing != folder and folder.suffix in FILE_SUFFIXES:
        raise ProjectError(f"--output {given} is a file name; a folder is expected")
    return folder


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
    folder = output_folder(arguments.output) if arguments.output is not None else None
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
                if folder is not None:
                    target = folder / target.name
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


def first_interrupt(number, frame):
    """Take the first SIGINT as Python does, and ignore every later one."""
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    raise KeyboardInterrupt


def run(arguments):
    """Exit status of one command; each known failure prints one line."""
    from stasync.characterise.ngspice import Interrupted

    try:
        return arguments.function(arguments)
    except Interrupted as error:
        print(f"stasync: {error}", file=sys.stderr)
        return 130
    except KeyboardInterrupt:
        print("stasync: interrupted", file=sys.stderr)
        return 130
    except (ProjectError, ValueError) as error:
        print(f"stasync: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"stasync: {error.filename or 'a file'}: {error.strerror or error}", file=sys.stderr)
        return 2


def main(argv=None):
    arguments = parser().parse_args(argv)

    # Ignore SIGINT from the first one on, so that a second Ctrl-C while the
    # first stops the ngspice runs prints no second traceback; once taken it
    # stays ignored until the command exits with status 130. A command that
    # a shell started with SIGINT ignored keeps it ignored.
    if signal.getsignal(signal.SIGINT) is signal.default_int_handler:
        signal.signal(signal.SIGINT, first_interrupt)
    status = run(arguments)

    # Python's own handler again where no SIGINT came
    if signal.getsignal(signal.SIGINT) is first_interrupt:
        signal.signal(signal.SIGINT, signal.default_int_handler)
    return status


if __name__ == "__main__":
    sys.exit(main())
