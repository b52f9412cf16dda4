# =============================================================================
# project.py
# Project root, build folders and the cell table
# =============================================================================

import json
import os
import tomllib
from functools import cache
from pathlib import Path


class ProjectError(RuntimeError):
    """A missing input, tool or setting that stops the run."""


# -----------------------------------------------------------------------------
# Paths
# -----------------------------------------------------------------------------

def root():
    """The project root: the working folder, which must hold stasync/ and signoff/."""
    here = Path.cwd().resolve()
    if not (here / "stasync").is_dir() or not (here / "pyproject.toml").is_file():
        raise ProjectError(f"run stasync from the project root, not {here}")
    return here


def build():
    return root() / "build"


def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise ProjectError("PDK_ROOT is not set")
    path = Path(value)
    if not path.is_dir():
        raise ProjectError(f"PDK_ROOT {path} is not a folder")
    return path


def result_path(library, corner, cell, variant="baseline"):
    return build() / "results" / library / corner / variant / f"{cell}.json"


def liberty_path(library, corner):
    return build() / "lib" / f"{library}__{corner}_stasync.lib"


def window_table_path(library, corner):
    return build() / "lib" / f"{library}__{corner}_stasync_window.toml"


def netlist_path(cell):
    return build() / "extracted" / f"{cell}.spice"


# -----------------------------------------------------------------------------
# Result files
# -----------------------------------------------------------------------------
# The keys that every reader of a result relies on, by level.

RESULT_KEYS = {
    "":               ("cell", "library", "corner", "area", "pins", "arcs", "metastability"),
    "corner":         ("name", "process", "vdd", "temp"),
    "metastability":  ("tau", "t0", "tau_kick", "deepest_delta", "excursion", "curves",
                       "convergence", "checks", "settings", "passed", "keys", "window"),
}

# A cell whose metastability part failed keeps its tables and records only the miss
FAILED_KEYS = ("passed", "failed")


def failed_problem(group):
    """Why a metastability group holding failed is garbled, or None."""
    if not isinstance(group["failed"], str) or not group["failed"]:
        return f"metastability failed {group['failed']!r}, which is not a message"
    if group.get("passed") is not False:
        return f"metastability failed with passed {group.get('passed')!r}, not false"
    extra = sorted(set(group) - set(FAILED_KEYS))
    if extra:
        return f"metastability failed with the other keys {', '.join(extra)}"
    return None


def load_result(path):
    """A result file, read and checked for its keys; a garbled one names the file."""
    name = path.relative_to(root()) if path.is_relative_to(root()) else path
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ProjectError(f"result {name} does not parse at line {error.lineno}: {error.msg}") from None
    for level, keys in RESULT_KEYS.items():
        group = result.get(level) if level else result
        if level == "metastability" and result.get("tables_only") is True and group is None:
            continue
        if level == "metastability" and isinstance(group, dict) and "failed" in group:
            problem = failed_problem(group)
            if problem is not None:
                raise ProjectError(f"result {name} has {problem}")
            continue
        if not isinstance(group, dict):
            raise ProjectError(f"result {name} has no {level or 'result'} group")
        missing = [key for key in keys if key not in group]
        if missing:
            where = f"{level} " if level else ""
            raise ProjectError(f"result {name} lacks {where}{', '.join(missing)}")
    return result


# -----------------------------------------------------------------------------
# Cell and corner table
# -----------------------------------------------------------------------------

@cache
def table():
    with open(Path(__file__).with_name("cells.toml"), "rb") as handle:
        return tomllib.load(handle)


def library_of(cell):
    """sky130_fd_sc_hd__dfxtp_1 -> sky130_fd_sc_hd."""
    if "__" not in cell:
        raise ProjectError(f"cell name {cell!r} has no library prefix")
    return cell.split("__", 1)[0]


def cell_roles(cell):
    cells = table()["cell"]
    if cell not in cells:
        raise ProjectError(f"cell {cell} is not in cells.toml")
    return cells[cell]


def corner(name):
    corners = table()["corner"]
    if name not in corners:
        raise ProjectError(f"corner {name} is not in cells.toml")
    return dict(corners[name], name=name)
