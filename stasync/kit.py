# =============================================================================
# kit.py
# Kit Liberty headers, table indices, pins and cell areas
# =============================================================================

import gzip
import math
import re
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from liberty.parser import parse_liberty

from stasync.project import ProjectError, pdk_root


class KitError(ProjectError):
    """A kit, corner, cell or header entry that cannot be found or read."""


# -----------------------------------------------------------------------------
# Kit files
# -----------------------------------------------------------------------------

KITS = {
    "sky130_fd_sc_hd": {
        "signoff": "sky130hd",
        "liberty": "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib",
        "lef":     "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
    },
    "sky130_fd_sc_hdll": {
        "signoff": "sky130hdll",
        "liberty": "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{corner}.lib.gz",
        "lef":     "sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef",
    },
}

UNIT_SCALE = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0,
              "ff": 1e-15, "pf": 1e-12, "nf": 1e-9, "uf": 1e-6}

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)

NOMINAL = ("process", "temperature", "voltage")     # nom_ attributes and operating conditions


def kit(library):
    if library not in KITS:
        raise KitError(f"unknown kit {library!r}: stasync knows {', '.join(KITS)}")
    return KITS[library]


def liberty_path(library, corner):
    path = pdk_root() / kit(library)["liberty"].format(corner=corner)
    if not path.is_file():
        raise KitError(f"{library} ships no Liberty for corner {corner} ({path} is missing)")
    return path


@cache
def liberty_text(path):
    path = Path(path)
    opener = gzip.open if path.suffix == ".gz" else open
    with opener(path, "rt") as handle:
        return handle.read()


# -----------------------------------------------------------------------------
# Header
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Header:
    library:    str
    time_unit:  str
    time_scale: float
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitance_unit: tuple
    capacitance_scale: float
    thresholds: dict
    slew_derate: float
    nominal:    dict
    operating_conditions: dict
    voltage_map: dict

    # straight ramps -------------------------------------------------------

    def ramp(self, index, edge):
        """Full 0-100% ramp time in seconds for a slew index value in library time units.

        The time between the slew thresholds equals the index times the derate.
        """
        lower = self.thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = self.thresholds[f"slew_upper_threshold_pct_{edge}"]
        return index * self.time_scale * self.slew_derate * 100.0 / (upper - lower)

    # record in each result ------------------------------------------------

    def record(self):
        """Every header value that the Liberty writer copies, under its Liberty name.

        The operating conditions and the voltage map are groups of their own,
        by attribute and by supply name.
        """
        number, unit = self.capacitance_unit
        return {
            "library":                  self.library,
            "time_unit":                self.time_unit,
            "voltage_unit":             self.voltage_unit,
            "current_unit":             self.current_unit,
            "leakage_power_unit":       self.leakage_power_unit,
            "pulling_resistance_unit":  self.pulling_resistance_unit,
            "capacitive_load_unit":     [number, unit],
            **{name: self.thresholds[name] for name in THRESHOLDS},
            "slew_derate_from_library": self.slew_derate,
            **{f"nom_{name}": self.nominal[name] for name in NOMINAL},
            "operating_conditions":     dict(self.operating_conditions),
            "voltage_map":              dict(self.voltage_map),
        }


def _number(value, what, source):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise KitError(f"{source}: {what} '{value}' is not a number") from None
    if not math.isfinite(number):
        raise KitError(f"{source}: {what} '{value}' is not finite")
    return number


def _unit(text, what, source):
    match = re.fullmatch(r"\s*([0-9]+\.?[0-9]*|\.[0-9]+)\s*([a-zA-Z]+)\s*", str(text).strip('"'))
    if not match:
        raise KitError(f"{source}: cannot read {what} '{_string(text)}'")
    return float(match.group(1)), match.group(2).lower()


def _scale(number, unit, what, source):
    if unit not in UNIT_SCALE:
        raise KitError(f"{source}: unknown {what} unit {unit!r}")
    return number * UNIT_SCALE[unit]


def _string(value):
    return str(value).strip('"')


def read_header(text, path=None):
    """Header of a Liberty library: the text before its first cell group.

    path names the file in every error; without it the text is called the
    Liberty header.
    """
    source = str(path) if path is not None else "the Liberty header"
    start = re.search(r"^\s*cell\s*\(", text, re.M)
    head = text[:start.start()] + "\n}\n" if start else text
    try:
        library = parse_liberty(head)
    except Exception as error:  # liberty-parser raises bare exceptions on bad text
        raise KitError(f"cannot parse {source}: {error}") from error

    def attribute(name, group=library, what=""):
        if name not in group:
            raise KitError(f"{source}: {what}{name} is missing")
        return group[name]

    def number(name, group=library, what=""):
        return _number(attribute(name, group, what), what + name, source)

    # units
    time_number, time_unit = _unit(attribute("time_unit"), "time_unit", source)
    capacitance = library.get_attributes("capacitive_load_unit")
    if not capacitance or len(capacitance[0]) != 2:
        raise KitError(f"{source}: no capacitive_load_unit of a number and a unit")
    cap_number = _number(capacitance[0][0], "capacitive_load_unit", source)
    cap_unit = _string(capacitance[0][1]).lower()

    # thresholds and derate
    thresholds = {name: number(name) for name in THRESHOLDS}
    for edge in ("rise", "fall"):
        if thresholds[f"slew_upper_threshold_pct_{edge}"] <= thresholds[f"slew_lower_threshold_pct_{edge}"]:
            raise KitError(f"{source}: slew thresholds for {edge} are not in order")
    slew_derate = number("slew_derate_from_library")
    if slew_derate <= 0:
        raise KitError(f"{source}: slew_derate_from_library {slew_derate} is not positive")

    # operating conditions
    conditions = library.get_groups("operating_conditions")
    default = _string(attribute("default_operating_conditions"))
    chosen = [group for group in conditions if _string(group.args[0]) == default]
    if not chosen:
        raise KitError(f"{source}: operating_conditions {default} is missing")
    chosen = chosen[0]
    voltage_map = {}
    for entry in library.get_attributes("voltage_map"):
        if len(entry) != 2:
            shown = ", ".join(_string(value) for value in entry)
            raise KitError(f"{source}: voltage_map ({shown}) is not one supply name and one voltage")
        name = _string(entry[0])
        if name in voltage_map:
            raise KitError(f"{source}: voltage_map {name} is given twice")
        voltage_map[name] = _number(entry[1], f"voltage_map {name}", source)

    return Header(
        library=_string(library.args[0]),
        time_unit=_string(attribute("time_unit")),
        time_scale=_scale(time_number, time_unit, "time", source),
        voltage_unit=_string(attribute("voltage_unit")),
        current_unit=_string(attribute("current_unit")),
        leakage_power_unit=_string(attribute("leakage_power_unit")),
        pulling_resistance_unit=_string(attribute("pulling_resistance_unit")),
        capacitance_unit=(cap_number, cap_unit),
        capacitance_scale=_scale(cap_number, cap_unit, "capacitance", source),
        thresholds=thresholds,
        slew_derate=slew_derate,
        nominal={name: number(f"nom_{name}") for name in NOMINAL},
        operating_conditions={
            "name": default,
            **{name: number(name, chosen, f"operating_conditions {default} ")
               for name in NOMINAL},
            "tree_type": _string(attribute("tree_type", chosen, f"operating_conditions {default} ")),
        },
        voltage_map=voltage_map,
    )


def header(library, corner):
    path = liberty_path(library, corner)
    return read_header(liberty_text(path), path)


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

def cell_text(text, cell):
    """Text of one cell group, found by brace matching."""
    match = re.search(r'^\s*cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text, re.M)
    if not match:
        raise KitError(f"the kit Liberty has no cell {cell}")
    depth = 0
    for position in range(match.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():position + 1]
    raise KitError(f"cell {cell} is not closed in the kit Liberty")


def _indices(group):
    found = {}
    for name in ("index_1", "index_2"):
        values = group.get_attributes(name)
        if values:
            found[name] = [float(v) for v in _string(values[0][0]).split(",")]
    return found


@dataclass(frozen=True)
class KitCell:
    name:    str
    pins:    dict       # name -> {direction, clock, function}
    pg_pins: dict       # name -> pg_type
    state:   dict       # ff or latch group: {"group": "ff", "names": [...], attributes}
    timing:  list       # [{pin, related_pin, timing_type, tables: {table: indices}}]

    def indices(self, pin, related_pin, timing_type):
        """Index lists of the kit's table for one arc, from its first table."""
        for arc in self.timing:
            if (arc["pin"], arc["related_pin"], arc["timing_type"]) == (pin, related_pin, timing_type):
                tables = list(arc["tables"].values())
                if not tables or "index_1" not in tables[0]:
                    raise KitError(f"{self.name} {timing_type} {related_pin}->{pin} has no index")
                return tables[0]
        raise KitError(f"{self.name} has no {timing_type} arc {related_pin}->{pin} in the kit")


def read_cell(text, cell):
    body = cell_text(text, cell)
    try:
        library = parse_liberty('library ("kit") {\n' + body + "\n}\n")
    except Exception as error:  # liberty-parser raises bare exceptions on bad text
        raise KitError(f"cannot parse kit cell {cell}: {error}") from error
    group = library.get_groups("cell")[0]

    pins, timing = {}, []
    for pin in group.get_groups("pin"):
        name = _string(pin.args[0])
        pins[name] = {
            "direction": _string(pin["direction"]),
            "clock": _string(pin["clock"]) == "true" if "clock" in pin else False,
            "function": _string(pin["function"]) if "function" in pin else None,
        }
        for arc in pin.get_groups("timing"):
            timing.append({
                "pin": name,
                "related_pin": _string(arc["related_pin"]),
                "timing_type": _string(arc["timing_type"]) if "timing_type" in arc else "combinational",
                "tables": {table.group_name: _indices(table) for table in arc.groups},
            })

    pg_pins = {_string(pin.args[0]): _string(pin["pg_type"]) for pin in group.get_groups("pg_pin")}

    state = {}
    for kind in ("ff", "latch"):
        for storage in group.get_groups(kind):
            state = {"group": kind, "names": [_string(a) for a in storage.args]}
            for key in storage.attributes:
                state[key.name] = _string(key.value)
    if not state:
        raise KitError(f"kit cell {cell} has no ff or latch group")

    return KitCell(name=cell, pins=pins, pg_pins=pg_pins, state=state, timing=timing)


def kit_cell(library, corner, cell):
    return read_cell(liberty_text(liberty_path(library, corner)), cell)


# -----------------------------------------------------------------------------
# Layout area
# -----------------------------------------------------------------------------

@cache
def lef_text(library):
    path = pdk_root() / kit(library)["lef"]
    if not path.is_file():
        raise KitError(f"{library} LEF {path} is missing")
    return path.read_text()


def read_area(text, cell):
    """Cell area in square microns from the LEF SIZE of its macro."""
    macro = re.search(r"^\s*MACRO\s+%s\s*$(.*?)^\s*END\s+%s\s*$" % (re.escape(cell), re.escape(cell)),
                      text, re.M | re.S)
    if not macro:
        raise KitError(f"the LEF has no macro {cell}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise KitError(f"LEF macro {cell} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


def area(library, cell):
    return read_area(lef_text(library), cell)
