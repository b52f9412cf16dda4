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

SUPPLIES      = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
KINDS         = (("flip-flop", "rising"), ("latch", "falling"))     # cell kind and capture edge
KIT_FUNCTIONS = "tt_025C_1v80"     # kit Liberty read for a cell's functions, the same at every corner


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
    def tables_only(self):
        """True where only the timing tables are characterised, not the metastability."""
        return self.roles.get("tables_only", False)

    @property
    def metastability_pin(self):
        """The data pin of the probe, clock-to-Q and metastability decks."""
        return metastability_pin(self.roles)

    def held_sets(self, pin):
        """Every table of levels held static while pin is driven."""
        return held_sets(self.roles["data"][pin])

    def held(self, pin):
        """The one table of levels held static while pin is driven."""
        found = self.held_sets(pin)
        if len(found) != 1:
            raise ProjectError(f"{self.name} data pin {pin} has {len(found)} tables of held levels; "
                               f"this deck takes one")
        return found[0]

    def sense(self, pin, held):
        """1 where Q captures the level of pin under the held levels, -1 where it captures the opposite."""
        return sense(self.name, self.kit.state.get("next_state"), pin, held, self.roles["static"])

    def instance(self, nodes, pin=None, held=None):
        """Instance line x1 with every port tied: nodes maps pin names to deck nodes.

        pin is the data pin being driven; the pins it holds static, held or
        else its only table, are tied too, unless nodes drives them.
        """
        static = dict(self.roles["static"])
        if pin is not None:
            static.update(self.held(pin) if held is None else held)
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

    def driven(self, pin, held=None):
        """Instance with the clock, data pin pin and output on clk, d and q."""
        return self.instance({self.clock: "clk", pin: "d", self.output: "q"}, pin, held)


# -----------------------------------------------------------------------------
# Kit functions
# -----------------------------------------------------------------------------
# A kit function is read with ! before & before |, and parentheses, the only
# operators the kits use. Any other text fails, and so does a pin without a
# level.

def evaluate(function, levels, what):
    """Value, 0 or 1, of a kit function with each pin at its level in levels."""
    tokens = re.findall(r"[A-Za-z_]\w*|\S", function)
    position = 0

    def take():
        nonlocal position
        if position == len(tokens):
            raise ProjectError(f"{what}: {function!r} ends early")
        position += 1
        return tokens[position - 1]

    def following():
        return tokens[position] if position < len(tokens) else None

    def either():
        value = both()
        while following() == "|":
            take()
            value |= both()
        return value

    def both():
        value = single()
        while following() == "&":
            take()
            value &= single()
        return value

    def single():
        token = take()
        if token == "!":
            return 1 - single()
        if token == "(":
            value = either()
            if following() != ")":
                raise ProjectError(f"{what}: {function!r} has an unclosed parenthesis")
            take()
            return value
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            if token not in levels:
                raise ProjectError(f"{what}: {function!r} names {token}, which has no level here")
            return levels[token]
        raise ProjectError(f"{what}: cannot read {token!r} in {function!r}")

    value = either()
    if position != len(tokens):
        raise ProjectError(f"{what}: cannot read {function!r} past {tokens[position]!r}")
    return value


def sense(name, function, pin, held, static):
    """1 where Q captures the level of pin, -1 where it captures the opposite.

    function is the kit's next_state, None for a latch, whose Q follows its
    data_in pin.
    """
    if function is None:
        return 1
    base = dict(static, **held)
    captured = [evaluate(function, dict(base, **{pin: level}), f"{name} next_state") for level in (0, 1)]
    if captured[0] == captured[1]:
        levels = ", ".join(f"{other} = {level}" for other, level in held.items()) or "no pin"
        raise ProjectError(f"{name} data pin {pin}: with {levels} held, the kit's next_state "
                           f"{function} stores {captured[0]} whatever {pin} is")
    return 1 if captured[1] else -1


# -----------------------------------------------------------------------------
# Cell table entries
# -----------------------------------------------------------------------------

def metastability_pin(roles):
    """The named metastability pin, or the one data pin where it is not named."""
    return roles.get("metastability", next(iter(roles["data"])))


def held_sets(entry):
    """A data pin's entry, one table of held levels or a list of them, as a list."""
    return entry if isinstance(entry, list) else [entry]


@cache
def next_state(name):
    """The kit's next_state of a cell, None for a latch."""
    return kit.kit_cell(library_of(name), KIT_FUNCTIONS, name).state.get("next_state")


def check_roles(name, roles, port_list):
    """The cell table entry against the netlist's ports and the kit's function."""
    if (roles.get("kind"), roles.get("edge")) not in KINDS:
        raise ProjectError(f"{name}: a {roles.get('kind')} capturing on edge {roles.get('edge')!r} is not built; "
                           f"only {' and '.join(f'a {kind} on {edge}' for kind, edge in KINDS)} are")
    if not isinstance(roles.get("tables_only", False), bool):
        raise ProjectError(f"{name}: tables_only must be true or false, not {roles['tables_only']!r}")
    data = roles.get("data")
    if not isinstance(data, dict) or not data:
        raise ProjectError(f"{name}: data must map each data pin to its static pins")
    if (len(data) > 1 or "metastability" in roles) and roles.get("metastability") not in data:
        raise ProjectError(f"{name}: metastability must name one of the data pins {', '.join(data)}")
    sets = {pin: held_sets(entry) for pin, entry in data.items()}
    empty = [pin for pin, found in sets.items() if not found]
    if empty:
        raise ProjectError(f"{name} data pin {empty[0]}: the list of held levels is empty")
    tables = [("static", roles.get("static"))]
    tables += [(f"data pin {pin}", held) for pin, found in sets.items() for held in found]
    for what, levels in tables:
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
    for pin, found in sets.items():
        for static in found:
            wrong = [held for held in static if held not in data or held == pin]
            if wrong:
                raise ProjectError(f"{name} data pin {pin}: {', '.join(wrong)} cannot be held static with it")
            others = [other for other in data if other != pin and other not in static]
            if others:
                raise ProjectError(f"{name} data pin {pin}: {', '.join(others)} has no level while {pin} is driven")

    # one table for the probe and metastability decks, and for a latch's D-to-Q decks
    single = list(data) if roles["kind"] == "latch" else [metastability_pin(roles)]
    several = [pin for pin in single if len(sets[pin]) > 1]
    if several:
        raise ProjectError(f"{name} data pin {several[0]}: its decks take one table of held levels, "
                           f"not {len(sets[several[0]])}")

    # every held set must let the pin decide the level stored
    function = next_state(name)
    for pin, found in sets.items():
        for held in found:
            sense(name, function, pin, held, roles["static"])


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
