# =============================================================================
# decks.py
# Deck templates, cell instances and corner settings
# =============================================================================

import re
from dataclasses import dataclass
from functools import cache

import jinja2

from stasync import kit
from stasync.project import ProjectError, cell_roles, corner, library_of, netlist_path, root

SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


# -----------------------------------------------------------------------------
# Templates
# -----------------------------------------------------------------------------

@cache
def environment():
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(root() / "decks")),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        autoescape=False,
    )
    env.filters["spice"] = spice
    return env


def render(template, **values):
    try:
        return environment().get_template(template).render(**values)
    except jinja2.TemplateError as error:
        raise ProjectError(f"deck {template}: {error}") from error


def spice(value):
    """A number as SPICE reads it, with full precision."""
    return f"{value:.12g}"


# -----------------------------------------------------------------------------
# Cell under test
# -----------------------------------------------------------------------------

def ports(text, cell):
    """Port order of a subcircuit in a netlist."""
    match = re.search(r"^\.subckt\s+%s\s+(.*)$" % re.escape(cell), text, re.M | re.I)
    if not match:
        raise ProjectError(f"the netlist has no subcircuit {cell}")
    return match.group(1).split()


@dataclass(frozen=True)
class Cell:
    name:     str
    library:  str
    netlist:  str          # relative to the project root
    ports:    tuple
    roles:    dict
    kit:      kit.KitCell

    @property
    def clock(self):
        return self.roles["clock"]

    @property
    def output(self):
        return self.roles["output"]

    @property
    def master(self):
        return self.roles["master"]

    def instance(self, nodes):
        """Instance line x1 with every port tied: nodes maps pin names to deck nodes."""
        tied = []
        for port in self.ports:
            if port in SUPPLIES:
                tied.append(SUPPLIES[port])
            elif port in nodes:
                tied.append(nodes[port])
            elif port in self.roles["static"]:
                tied.append("vpwr" if self.roles["static"][port] else "vgnd")
            else:
                raise ProjectError(f"{self.name} port {port} has no role in this deck")
        return f"x1 {' '.join(tied)} {self.name}"


def load_cell(name, corner_name="tt_025C_1v80"):
    library = library_of(name)
    roles = cell_roles(name)
    path = netlist_path(name)
    if not path.is_file():
        raise ProjectError(f"netlist {path.relative_to(root())} is missing: run signoff extract first")
    port_list = ports(path.read_text(), name)
    known = set(SUPPLIES) | {roles["clock"], roles["output"]} | set(roles["data"]) | set(roles["static"])
    unknown = [port for port in port_list if port not in known]
    if unknown:
        raise ProjectError(f"{name} netlist has ports with no role: {', '.join(unknown)}")
    missing = [pin for pin in known - set(SUPPLIES) if pin not in port_list]
    if missing:
        raise ProjectError(f"{name} netlist lacks pins {', '.join(sorted(missing))}")
    return Cell(name=name, library=library, netlist=str(path.relative_to(root())),
                ports=tuple(port_list), roles=roles,
                kit=kit.kit_cell(library, corner_name, name))


# -----------------------------------------------------------------------------
# Corner settings
# -----------------------------------------------------------------------------

def corner_values(name):
    values = corner(name)
    return {"corner": name, "process": values["process"], "vdd": values["vdd"], "temp": values["temp"]}
