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
KINDS    = (("flip-flop", "rising"), ("latch", "falling"))     # cell kind and capture edge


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
    def edge(self):
        return self.roles["edge"]

    @property
    def kind(self):
        return self.roles["kind"]

    @property
    def output(self):
        return self.roles["output"]

    @property
    def master(self):
        return self.roles["master"]

    @property
    def data_pins(self):
        return list(self.roles["data"])

    @property
    def metastability_pin(self):
        """The data pin of the probe, clock-to-Q and metastability decks."""
        return self.roles.get("metastability", self.data_pins[0])

    def instance(self, nodes, pin=None):
        """Instance line x1 with every port tied: nodes maps pin names to deck nodes.

        pin is the data pin being driven; the pins it holds static are tied
        too, unless nodes drives them.
        """
        static = dict(self.roles["static"])
        if pin is not None:
            static.update(self.roles["data"][pin])
        tied = []
        for port in self.ports:
            if port in SUPPLIES:
                tied.append(SUPPLIES[port])
            elif port in nodes:
                tied.append(nodes[port])
            elif port in static:
                tied.append("vpwr" if static[port] else "vgnd")
            else:
                raise ProjectError(f"{self.name} port {port} has no role in this deck")
        return f"x1 {' '.join(tied)} {self.name}"

    def driven(self, pin):
        """Instance with the clock, data pin pin and output on clk, d and q."""
        return self.instance({self.clock: "clk", pin: "d", self.output: "q"}, pin)


def check_roles(name, roles, port_list):
    """The cell table entry against the netlist's ports."""
    if (roles.get("kind"), roles.get("edge")) not in KINDS:
        raise ProjectError(f"{name}: a {roles.get('kind')} capturing on edge {roles.get('edge')!r} is not built; "
                           f"only {' and '.join(f'a {kind} on {edge}' for kind, edge in KINDS)} are")
    data = roles.get("data")
    if not isinstance(data, dict) or not data:
        raise ProjectError(f"{name}: data must map each data pin to its static pins")
    if (len(data) > 1 or "metastability" in roles) and roles.get("metastability") not in data:
        raise ProjectError(f"{name}: metastability must name one of the data pins {', '.join(data)}")
    for what, levels in [("static", roles.get("static"))] + [(f"data pin {pin}", held) for pin, held in data.items()]:
        if not isinstance(levels, dict):
            raise ProjectError(f"{name} {what}: the pins held static must be a table of levels")
        wrong = [pin for pin, level in levels.items() if type(level) is not int or level not in (0, 1)]
        if wrong:
            raise ProjectError(f"{name} {what}: {', '.join(wrong)} must be held at 0 or 1")
    both = [pin for pin in data if pin in roles["static"]]
    if both:
        raise ProjectError(f"{name}: {', '.join(both)} is a data pin and static for the whole cell")
    known = set(SUPPLIES) | {roles["clock"], roles["output"]} | set(data) | set(roles["static"])
    unknown = [port for port in port_list if port not in known]
    if unknown:
        raise ProjectError(f"{name} netlist has ports with no role: {', '.join(unknown)}")
    missing = [pin for pin in known - set(SUPPLIES) if pin not in port_list]
    if missing:
        raise ProjectError(f"{name} netlist lacks pins {', '.join(sorted(missing))}")
    for pin, static in data.items():
        wrong = [held for held in static if held not in data or held == pin]
        if wrong:
            raise ProjectError(f"{name} data pin {pin}: {', '.join(wrong)} cannot be held static with it")
        others = [other for other in data if other != pin and other not in static]
        if others:
            raise ProjectError(f"{name} data pin {pin}: {', '.join(others)} has no level while {pin} is driven")


def load_cell(name, corner_name="tt_025C_1v80"):
    library = library_of(name)
    roles = cell_roles(name)
    path = netlist_path(name)
    if not path.is_file():
        raise ProjectError(f"netlist {path.relative_to(root())} is missing: run signoff extract first")
    port_list = ports(path.read_text(), name)
    check_roles(name, roles, port_list)
    return Cell(name=name, library=library, netlist=str(path.relative_to(root())),
                ports=tuple(port_list), roles=roles,
                kit=kit.kit_cell(library, corner_name, name))


# -----------------------------------------------------------------------------
# Corner settings
# -----------------------------------------------------------------------------

def corner_values(name):
    values = corner(name)
    return {"corner": name, "process": values["process"], "vdd": values["vdd"], "temp": values["temp"]}
