# =============================================================================
# project.py
# Project root, build folders and the cell table
# =============================================================================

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


def netlist_path(cell):
    return build() / "extracted" / f"{cell}.spice"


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
