# =============================================================================
# liberty.py
# Liberty writer for characterised cells
# =============================================================================

import math
import numbers
import re
from pathlib import Path

from stasync.characterise import constraints, model
from stasync.kit import THRESHOLDS, UNIT_SCALE

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

GENERATOR = "stasync liberty"
SUFFIX    = "_stasync"
DIGITS    = 10               # significant digits of every number
INDENT    = "    "

UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
         "pulling_resistance_unit")

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
KEY  = re.compile(r"[0-9a-f]{12}")     # first twelve digits of a deck's cache key

# -----------------------------------------------------------------------------
# Window model
# -----------------------------------------------------------------------------
# Liberty holds T0 from 0 s and from one flip time, so a cell with a flip of
# each data edge inside the hold has its metastability attributes left out.
# A result's window carries the bands at two times; the entry keeps the one
# at the hold.

WINDOW_KEYS     = ("t_min", "t_deep", "hold", "segments", "table", "flip_span", "bands")
ENTRY_KEYS      = ("t_min", "t_deep", "hold", "segments", "table", "flip_span", "band_at_hold")
WINDOW_SEGMENTS = 2          # most segments the attributes hold
T0_MATCH        = 1e-9       # segment 0's T0 against t0, relative

# -----------------------------------------------------------------------------
# Timing types and tables
# -----------------------------------------------------------------------------

DELAY_TYPES      = ("combinational", "rising_edge", "falling_edge", "clear", "preset")
CONSTRAINT_TYPES = tuple(f"{check}_{edge}"
                         for check in ("setup", "hold", "recovery", "removal")
                         for edge in ("rising", "falling"))
TIMING_SENSES    = ("positive_unate", "negative_unate", "non_unate")

KINDS = {
    "delay": {
        "tables":    ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
        "variables": ("input_net_transition", "total_output_net_capacitance"),
        "pin":       "output",
    },
    "constraint": {
        "tables":    ("rise_constraint", "fall_constraint"),
        "variables": ("related_pin_transition", "constrained_pin_transition"),
        "pin":       "input",
    },
}

# -----------------------------------------------------------------------------
# Checks between grid points
# -----------------------------------------------------------------------------
# A constraint arc carries a check of its lookup at every point that
# characterise judges between grid points, on both data edges. The writer
# works each check's lookup, bracket, error and bound out again from the
# arc's own tables and index, so a check garbled or copied from another arc
# fails.

MATCH_RELATIVE = 1e-9        # a check's value against the writer's, relative
MATCH_FLOOR    = 1e-21       # ... and at least (s)
POINT_DIGITS   = 9           # a check's index values, rounded, against the judged points

# -----------------------------------------------------------------------------
# Cell groups
# -----------------------------------------------------------------------------

STATE_ATTRIBUTES = {
    "ff":    ("clocked_on", "next_state", "clear", "preset",
              "clear_preset_var1", "clear_preset_var2"),
    "latch": ("enable", "data_in", "clear", "preset",
              "clear_preset_var1", "clear_preset_var2"),
}

STATE_GROUPS = {"flip-flop": "ff", "latch": "latch"}     # cell kind and its state group
OPENING      = {"rising": "falling", "falling": "rising"}  # a latch's capture edge and opening edge

PG_TYPES = ("primary_power", "primary_ground", "backup_power", "backup_ground",
            "internal_power", "internal_ground", "nwell", "pwell", "deepnwell", "deeppwell")
BIAS     = {"primary_ground": "pwell", "primary_power": "nwell"}
POWER    = ("primary_power", "backup_power", "internal_power", "nwell", "deepnwell")  # at vdd, others at 0 V


# -----------------------------------------------------------------------------
# Values
# -----------------------------------------------------------------------------

def _number(value, what):
    """Ten significant digits, trailing zeros kept."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{what} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite: {value}")
    return format(value + 0.0, f"#.{DIGITS}g")    # add 0.0: -0.0 would print its sign


def _name(value, what):
    if not isinstance(value, str) or not NAME.fullmatch(value):
        raise ValueError(f"{what} is not a Liberty name: {value!r}")
    return value


def _comment(text):
    """Text made safe inside one line of a Liberty comment.

    Joins the lines, breaks every */ and escapes what is not ASCII: a
    message from ngspice may hold any of them, and each would end the
    comment, break its line or stop the ASCII write.
    """
    text = " ".join(line.strip() for line in text.splitlines() if line.strip())
    return text.replace("*/", "* /").encode("ascii", "backslashreplace").decode("ascii")


def _quoted(value, what):
    if not isinstance(value, str) or not value or re.search(r'["\\\n]', value):
        raise ValueError(f"{what} cannot be written as a Liberty string: {value!r}")
    return f'"{value}"'


def _positive(value, what):
    _number(value, what)
    if value <= 0:
        raise ValueError(f"{what} is not positive: {value}")
    return float(value)


def _field(mapping, key, what):
    if not isinstance(mapping, dict):
        raise ValueError(f"{what} is not a mapping")
    if key not in mapping or mapping[key] is None:
        raise ValueError(f"{what} has no {key}")
    return mapping[key]


def unit_scale(text, what):
    """Seconds or farads of a unit text such as 1ns."""
    match = re.fullmatch(r"([0-9.eE+-]+)\s*([a-zA-Z]+)", text.strip())
    if not match or match.group(2).lower() not in UNIT_SCALE:
        raise ValueError(f"cannot read the header {what} {text!r}")
    return float(match.group(1)) * UNIT_SCALE[match.group(2).lower()]


# -----------------------------------------------------------------------------
# Lines
# -----------------------------------------------------------------------------

def _attribute(name, value):
    return [f"{name} : {value};"]


def _group(kind, argument, body):
    return [f"{kind} ({argument}) {{", *(INDENT + line for line in body), "}"]


def _index(name, values, what):
    return [f'{name} ("{", ".join(_number(value, what) for value in values)}");']


def _values(rows, what):
    """One row a line, joined by the Liberty line continuation."""
    quoted = ['"' + ", ".join(_number(value, what) for value in row) + '"' for row in rows]
    lead = "values ("
    lines = [lead + quoted[0]]
    lines += [" " * len(lead) + row for row in quoted[1:]]
    return [line + ", \\" for line in lines[:-1]] + [lines[-1] + ");"]


# -----------------------------------------------------------------------------
# Selection
# -----------------------------------------------------------------------------

def window_entry(window):
    """The entry of a result's window that check_window takes, in seconds.

    flip_span is None or [start, end], and band_at_hold is the band of
    bands at the hold, [low, high].
    """
    if not isinstance(window, dict):
        raise ValueError("not a mapping")
    missing = [key for key in WINDOW_KEYS if key not in window]
    if missing:
        raise ValueError(f"no {' or '.join(missing)}")

    # band at the hold
    bands = window["bands"]
    if not isinstance(bands, dict):
        raise ValueError("bands is not a mapping")
    at_hold = f"{_positive(window['hold'], 'hold'):.6g}"
    if at_hold not in bands:
        raise ValueError(f"no band at the hold, {at_hold} s")
    entry = {key: window[key] for key in WINDOW_KEYS if key != "bands"}
    entry["band_at_hold"] = bands[at_hold]
    return entry


def reference_entry(meta):
    """Reference delays of rising and falling data, the share of the supply at which Q is
    timed for each, and the input slew and output load of the decks, in seconds and farads."""
    nominal, reference = meta.get("nominal"), meta.get("reference")
    if not isinstance(nominal, dict) or not isinstance(reference, dict):
        raise ValueError("no reference delays or conditions")
    levels = reference.get("level")
    if not isinstance(levels, dict):
        raise ValueError("no reference levels")
    entry = {"delay": {}, "level": {}}
    for edge in ("rise", "fall"):
        entry["delay"][edge] = _positive(nominal.get(edge), f"reference delay of {edge} data")
        level = levels.get(edge)
        _number(level, f"reference level of {edge} data")
        if not 0 < level < 1:
            raise ValueError(f"reference level {level!r} of {edge} data is not a share of the supply")
        entry["level"][edge] = float(level)
    for what in ("slew", "load"):
        entry[what] = _positive(reference.get(what), f"reference {what}")
    return entry


def _pair(value, what):
    if not isinstance(value, (list, tuple)) or len(value) != 2:
        raise ValueError(f"{what} is not a pair")
    for part in value:
        _number(part, what)
    return [float(part) for part in value]


def check_window(tau, t0, entry):
    """Raise ValueError on a window entry, in seconds, that cannot be written.

    tau and t0 are the cell's fitted figures. The table must end at t_min,
    segment 0 must start at 0 s with T0 equal to t0, and the one later
    segment the attributes hold must start at a flip past t_deep and within
    the hold. flip_span is None without a flip, and with one an interval past
    t_deep and within the hold, which holds the flip segment where there is
    one and otherwise runs to the hold. band_at_hold must be
    positive with low <= 1 <= high.
    """
    if not isinstance(entry, dict):
        raise ValueError("not a mapping")
    missing = [key for key in ENTRY_KEYS
               if key not in entry or (entry[key] is None and key != "flip_span")]
    if missing:
        raise ValueError(f"no {' or '.join(missing)}")
    t_min, t_deep, hold = (_positive(entry[key], key) for key in ("t_min", "t_deep", "hold"))
    if t_deep < t_min:
        raise ValueError(f"t_deep {t_deep!r} s lies before t_min {t_min!r} s")
    if hold < t_deep:
        raise ValueError(f"hold {hold!r} s lies before t_deep {t_deep!r} s")

    # segments and table through the model
    segments, table = entry["segments"], entry["table"]
    for name, rows in (("segments", segments), ("table", table)):
        if not isinstance(rows, (list, tuple)):
            raise ValueError(f"{name} is not a list")
    model.window(segments, tau, t_min)
    model.interpolate(table, t_min)

    # ends and flips
    if table[-1][0] != t_min:
        raise ValueError(f"table ends at {table[-1][0] * 1e12:.3f} ps, not at t_min")
    if not math.isclose(segments[0][1], t0, rel_tol=T0_MATCH, abs_tol=0):
        raise ValueError(f"segment 0 T0 {segments[0][1]:.12g} s is not t0 {t0:.12g} s")
    if len(segments) > WINDOW_SEGMENTS:
        raise ValueError(f"{len(segments)} segments, more than the "
                         f"{WINDOW_SEGMENTS} the Liberty attributes hold")
    for start, _ in segments[1:]:
        if not t_deep < start <= hold:
            raise ValueError(f"segment at {start * 1e12:.3f} ps lies outside t_deep to hold")

    # flip span
    span = entry["flip_span"]
    if span is None and len(segments) > 1:
        raise ValueError(f"flip at {segments[1][0] * 1e12:.3f} ps has no flip_span")
    if span is not None:
        start, end = _pair(span, "flip_span")
        if len(segments) == 1 and end != hold:
            raise ValueError("flip_span without a flip segment ends before the hold")
        if not t_deep < start < end <= hold:
            raise ValueError(f"flip_span {start * 1e12:.3f} ps to {end * 1e12:.3f} ps "
                             f"is not an interval after t_deep and within the hold")
        if len(segments) > 1 and not start <= segments[1][0] <= end:
            raise ValueError(f"flip at {segments[1][0] * 1e12:.3f} ps lies outside its flip_span")

    # band at the hold
    low, high = _pair(entry["band_at_hold"], "band_at_hold")
    if not 0 < low <= 1 <= high:
        raise ValueError(f"band_at_hold [{low!r}, {high!r}] is not positive around 1")


TABLES_ONLY = "metastability not characterised, tables only"


def tables_only(result):
    """True for a result of a cell characterised for its tables alone."""
    return result.get("tables_only") is True and result.get("metastability") is None


def metastability_failed(result):
    """The stage and message of a result whose metastability part failed, or None."""
    meta = result.get("metastability")
    return meta.get("failed") if isinstance(meta, dict) else None


def _reason(result):
    """Why a cell's metastability attributes cannot be written, or None.

    A garbled tau or t0 of a passing result raises ValueError.
    """
    meta = result.get("metastability")
    if tables_only(result):
        return TABLES_ONLY
    if not isinstance(meta, dict):
        return "no metastability result"
    if "failed" in meta:
        if not isinstance(meta["failed"], str) or not meta["failed"].strip():
            return "metastability failed without a message"
        return f"metastability failed: {_comment(meta['failed'])}"
    if "passed" not in meta:
        return "metastability result has no verdict"
    if meta["passed"] is not True:
        failed = [check["name"] for check in meta.get("checks", []) if not check.get("passed")]
        return "metastability checks failed" + (f": {', '.join(failed)}" if failed else "")
    problem = _keys_problem(meta)
    if problem is not None:
        return problem
    missing = [key for key in ("tau", "t0") if meta.get(key) is None]
    if missing:
        return f"metastability result has no {' or '.join(missing)}"

    # figures
    cell = result.get("cell")
    tau, t0 = (_number(meta[key], f"{cell} {key}") for key in ("tau", "t0"))
    if float(tau) <= 0 or float(t0) <= 0:
        raise ValueError(f"{cell}: tau and t0 must be positive")

    # window
    if meta.get("window") is None:
        return "metastability result has no window"
    try:
        check_window(meta["tau"], meta["t0"], window_entry(meta["window"]))
    except ValueError as error:
        return f"metastability window: {error}"
    try:
        reference_entry(meta)
    except ValueError as error:
        return f"metastability reference: {error}"
    return None


def _keys_problem(meta):
    """Why a metastability result's deck keys cannot name its run, or None."""
    keys = meta.get("keys") if isinstance(meta, dict) else None
    if not isinstance(keys, dict) or not keys:
        return "metastability result has no deck keys"
    for name, key in keys.items():
        # Keep a garbled name out of the reason: it is written inside a comment.
        if not isinstance(name, str) or not NAME.fullmatch(name):
            return "metastability result has a deck key name that is not a Liberty name"
        if not isinstance(key, str) or not KEY.fullmatch(key):
            return f"metastability deck key {name} is not twelve hex digits"
    return None


def _run(result):
    """Comment naming the run by its sorted deck keys; none where they are unsound."""
    meta = result.get("metastability")
    if _keys_problem(meta) is not None:
        return []
    keys = meta["keys"]
    return [f"/* deck keys: {', '.join(f'{name} {keys[name]}' for name in sorted(keys))} */"]


def _check_results(results):
    """Common library and corner of the results."""
    if not isinstance(results, (list, tuple)) or not results:
        raise ValueError("no results to write")
    cells, libraries, corners = set(), set(), set()
    for result in results:
        cell = _name(_field(result, "cell", "a result"), "cell name")
        if cell in cells:
            raise ValueError(f"cell {cell} appears twice in the results")
        cells.add(cell)
        libraries.add(_field(result, "library", cell))
        corners.add(_field(_field(result, "corner", cell), "name", f"{cell} corner"))
    if len(libraries) > 1:
        raise ValueError(f"results from two or more libraries: {', '.join(sorted(libraries))}")
    if len(corners) > 1:
        raise ValueError(f"results from two or more corners: {', '.join(sorted(corners))}")
    return libraries.pop(), corners.pop()


def left_out(results):
    """(cell, reason) for every cell whose metastability attributes write_library leaves out."""
    _check_results(results)
    return [(result["cell"], reason) for result in results
            if (reason := _reason(result)) is not None]


def sync_results(results, header):
    """The results whose metastability attributes write_library writes, by cell name."""
    library, corner = _check_results(results)
    _check_header(header, library, corner)
    chosen = []
    for result in sorted(results, key=lambda result: result["cell"]):
        _check_recorded(result, header, result["cell"])
        if _reason(result) is None:
            _sync(result, header)
            chosen.append(result)
    return chosen


# -----------------------------------------------------------------------------
# Header
# -----------------------------------------------------------------------------

def _check_header(header, library, corner):
    for name in UNITS:
        if not isinstance(getattr(header, name, None), str) or not getattr(header, name):
            raise ValueError(f"the kit header has no {name}")
    capacitance = getattr(header, "capacitance_unit", None)
    if not capacitance or len(capacitance) != 2 or not capacitance[1]:
        raise ValueError("the kit header has no capacitive_load_unit")

    # scales against the unit text
    for what, text, scale in (
            ("time_unit", header.time_unit, header.time_scale),
            ("capacitive_load_unit", f"{capacitance[0]}{capacitance[1]}", header.capacitance_scale)):
        if not isinstance(scale, numbers.Real) or not math.isclose(scale, unit_scale(text, what)):
            raise ValueError(f"the kit header {what} {text} does not match its scale {scale}")

    if header.library != f"{library}__{corner}":
        raise ValueError(f"results for {library} at {corner} do not match the kit header {header.library}")


def _header(header, templates):
    thresholds = header.thresholds or {}
    conditions = header.operating_conditions or {}
    lines = [
        "define (sync_tau, cell, float);",
        "define (sync_t0, cell, float);",
        "define (sync_t_min, cell, float);",
        "define (sync_t_flip, cell, float);",
        "define (sync_t0_flip, cell, float);",
        'technology ("cmos");',
        *_attribute("delay_model", '"table_lookup"'),
    ]

    # units
    for name in UNITS:
        lines += _attribute(name, _quoted(getattr(header, name), name))
    number, unit = header.capacitance_unit
    lines.append(f'capacitive_load_unit ({_number(number, "capacitive_load_unit")}, '
                 f'{_quoted(unit, "capacitive_load_unit")});')

    # thresholds and derate
    for name in THRESHOLDS:
        lines += _attribute(name, _number(_field(thresholds, name, "the kit header"), name))
    lines += _attribute("slew_derate_from_library",
                        _number(header.slew_derate, "slew_derate_from_library"))

    # operating conditions
    for name in ("process", "temperature", "voltage"):
        lines += _attribute(f"nom_{name}",
                            _number(_field(header.nominal, name, "the kit header nominal"), name))
    name = _field(conditions, "name", "the kit operating conditions")
    lines += _attribute("default_operating_conditions", _quoted(name, "operating conditions"))
    lines += _group("operating_conditions", _quoted(name, "operating conditions"), [
        *_attribute("process", _number(_field(conditions, "process", name), "process")),
        *_attribute("temperature", _number(_field(conditions, "temperature", name), "temperature")),
        *_attribute("voltage", _number(_field(conditions, "voltage", name), "voltage")),
        *_attribute("tree_type", _quoted(_field(conditions, "tree_type", name), "tree_type")),
    ])
    for supply, voltage in (header.voltage_map or {}).items():
        lines.append(f'voltage_map ({_quoted(_name(supply, "voltage_map name"), supply)}, '
                     f'{_number(voltage, f"voltage_map {supply}")});')

    # templates
    for kind, rows, columns in sorted(templates):
        variable_1, variable_2 = KINDS[kind]["variables"]
        lines += _group("lu_table_template", f'"{_template(kind, rows, columns)}"', [
            *_attribute("variable_1", f'"{variable_1}"'),
            *_attribute("variable_2", f'"{variable_2}"'),
            f'index_1 ("{", ".join(str(n) for n in range(1, rows + 1))}");',
            f'index_2 ("{", ".join(str(n) for n in range(1, columns + 1))}");',
        ])
    return lines


def _template(kind, rows, columns):
    return f"{kind}_{rows}x{columns}"


# -----------------------------------------------------------------------------
# Timing
# -----------------------------------------------------------------------------

def _kind(timing_type, what):
    if timing_type in DELAY_TYPES:
        return "delay"
    if timing_type in CONSTRAINT_TYPES:
        return "constraint"
    raise ValueError(f"{what}: unknown timing_type {timing_type!r}")


def _indices(arc, what):
    found = []
    for name in ("index_1", "index_2"):
        values = _field(arc, name, what)
        if not isinstance(values, (list, tuple)) or len(values) < 2:
            raise ValueError(f"{what} {name} needs two or more values")
        parsed = [float(_number(value, f"{what} {name}")) for value in values]
        if any(value < 0 for value in parsed):
            raise ValueError(f"{what} {name} has a negative value")
        if any(later <= earlier for earlier, later in zip(parsed, parsed[1:])):
            raise ValueError(f"{what} {name} is not strictly increasing")
        found.append(values)
    return found


def _tables(arc, what):
    tables = _field(arc, "tables", what)
    if not isinstance(tables, dict) or not tables:
        raise ValueError(f"{what} has no tables")
    return tables


def _rows(tables, name, index_1, index_2, what):
    """Rows of one table, shaped as index_1 and index_2 are, every value a number."""
    label = f"{what} {name}"
    rows = _field(tables, name, what)
    try:
        fits = len(rows) == len(index_1) and all(len(row) == len(index_2) for row in rows)
    except TypeError:
        fits = False
    if not fits:
        raise ValueError(f"{label} is not {len(index_1)} rows of {len(index_2)} "
                         f"as its index_1 and index_2 are")
    for row in rows:
        for value in row:
            _number(value, label)
    return rows


def _timing(arc, pins, header, templates, what):
    timing_type = _field(arc, "timing_type", what)
    kind = _kind(timing_type, what)
    related = _field(arc, "related_pin", what)
    if pins.get(related, {}).get("direction") != "input":
        raise ValueError(f"{what}: related_pin {related!r} is not an input pin of the cell")
    index_1, index_2 = _indices(arc, what)
    template = _template(kind, len(index_1), len(index_2))
    templates.add((kind, len(index_1), len(index_2)))

    body = _attribute("related_pin", _quoted(related, "related_pin"))
    body += _attribute("timing_type", _quoted(timing_type, "timing_type"))
    if kind == "delay" and arc.get("timing_sense") is not None:
        if arc["timing_sense"] not in TIMING_SENSES:
            raise ValueError(f"{what}: unknown timing_sense {arc['timing_sense']!r}")
        body += _attribute("timing_sense", f'"{arc["timing_sense"]}"')

    # tables
    tables = _tables(arc, what)
    unknown = sorted(set(tables) - set(KINDS[kind]["tables"]))
    if unknown:
        raise ValueError(f"{what}: {', '.join(unknown)} do not belong to a {timing_type} arc")
    for name in KINDS[kind]["tables"]:
        label = f"{what} {name}"
        rows = _rows(tables, name, index_1, index_2, what)
        library_rows = [[_seconds(value, header, label) for value in row] for row in rows]
        body += _group(name, f'"{template}"', [
            *_index("index_1", index_1, f"{what} index_1"),
            *_index("index_2", index_2, f"{what} index_2"),
            *_values(library_rows, label),
        ])
    return kind, _group("timing", "", body)


def _matches(value, expected):
    return math.isclose(value, expected, rel_tol=MATCH_RELATIVE, abs_tol=MATCH_FLOOR)


def _between_miss(arc, header, what):
    """The worst miss of a constraint arc's lookup between grid points, as text, or None.

    A check with a direct value carries its error and bound, and the worst
    is the check with the largest share of its bound. A check judged by the
    ends of its bracket carries the bracket, low to high, which holds the
    lookup and passed. Checks that are missing, empty or garbled raise
    ValueError, as do checks that do not follow from the arc's own tables
    and index.
    """
    checks = _field(arc, "between", what)
    if not isinstance(checks, list) or not checks:
        raise ValueError(f"{what} has no checks between grid points; characterise it again")
    worst = None
    for check in checks:
        label = f"{what} between check"
        for name in ("index_1", "index_2", "looked_up"):
            _number(_field(check, name, label), f"{label} {name}")
        if _field(check, "edge", label) not in ("rise", "fall") or not isinstance(check.get("passed"), bool):
            raise ValueError(f"{label} has no edge or no verdict")
        at = f"{label} of {check['edge']} at {check['index_1']:g}, {check['index_2']:g}"

        # judged by its bracket
        if "direct" not in check:
            for name in ("low", "high"):
                _number(_field(check, name, label), f"{label} {name}")
            if not check["passed"] or not check["low"] <= check["looked_up"] <= check["high"]:
                raise ValueError(f"{label} judged by its bracket has no direct value of its miss")
            low, high = constraints.accepted(check["looked_up"])
            if not (_matches(check["low"], low) and _matches(check["high"], high)):
                raise ValueError(f"{at} has the bracket {check['low']:.10g} to {check['high']:.10g} s, "
                                 f"not the {low:.10g} to {high:.10g} s that its lookup accepts")
            continue

        # with a direct value
        for name in ("direct", "error", "bound"):
            _number(_field(check, name, label), f"{label} {name}")
        if check["bound"] <= 0:
            raise ValueError(f"{label} bound {check['bound']!r} is not positive")
        if check["passed"] != (abs(check["error"]) <= check["bound"]):
            raise ValueError(f"{label} verdict does not follow from its error and bound")
        error, bound = check["looked_up"] - check["direct"], constraints.bound(check["direct"])
        if not _matches(check["error"], error):
            raise ValueError(f"{at} has the error {check['error']:.10g} s, not its lookup less its "
                             f"direct value, {error:.10g} s")
        if not _matches(check["bound"], bound):
            raise ValueError(f"{at} has the bound {check['bound']:.10g} s, not its direct value's, "
                             f"{bound:.10g} s")
        if not check["passed"] and (worst is None
                                    or abs(check["error"]) / check["bound"] > abs(worst["error"]) / worst["bound"]):
            worst = check
    _check_points(arc, checks, what)
    if worst is None:
        return None
    return (f"{worst['edge']}_constraint at related_pin_transition {worst['index_1']:.6g} and "
            f"constrained_pin_transition {worst['index_2']:.6g} ({header.time_unit}) misses its direct "
            f"value by {worst['error'] * 1e12:+.2f} ps against {worst['bound'] * 1e12:.2f} ps")


def _check_points(arc, checks, what):
    """Fail unless the checks name each judged point of the arc's index once on each edge, with its lookup.

    The judged points are the centre and the four edge midpoints of every
    interval. The lookup is STA's bilinear one in the arc's own table.
    """
    index_1, index_2 = ([float(value) for value in axis] for axis in _indices(arc, what))
    tables = _tables(arc, what)
    rows = {edge: _rows(tables, f"{edge}_constraint", index_1, index_2, what) for edge in constraints.EDGES}

    # each check at a judged point, once
    judged = {(edge, round(x, POINT_DIGITS), round(y, POINT_DIGITS))
              for _, _, x, y in constraints.judged_points(index_1, index_2) for edge in constraints.EDGES}
    seen = set()
    for check in checks:
        edge, x, y = check["edge"], check["index_1"], check["index_2"]
        at = f"{what} between check of {edge} at {x:g}, {y:g}"
        point = (edge, round(x, POINT_DIGITS), round(y, POINT_DIGITS))
        if point not in judged:
            raise ValueError(f"{at} is not a point judged between grid points of its index")
        if point in seen:
            raise ValueError(f"{at} appears twice")
        seen.add(point)

        # its lookup in the arc's own table
        looked_up = constraints.bilinear(index_1, index_2, rows[edge], x, y)
        if not _matches(check["looked_up"], looked_up):
            raise ValueError(f"{at} has the lookup {check['looked_up']:.10g} s, not its "
                             f"{edge}_constraint table's {looked_up:.10g} s")

    # every judged point checked
    missing = sorted(judged - seen)
    if missing:
        edge, x, y = missing[0]
        raise ValueError(f"{what} has no between check at {len(missing)} of its {len(judged)} points judged "
                         f"on both edges, the first {edge} at {x:g}, {y:g}")


def _seconds(value, header, what):
    """A time in seconds, in the library time unit."""
    _number(value, what)
    return value / header.time_scale


# -----------------------------------------------------------------------------
# Recorded header and roles
# -----------------------------------------------------------------------------
# Each result records every header value that the writer copies, as it was
# when the cell was characterised; the header must still hold each one.

def _flat(record):
    """Label to value; a group's values are labelled as in 'voltage_map VPWR'."""
    values = {}
    for name, value in record.items():
        if isinstance(value, dict):
            values.update({f"{name} {key}": item for key, item in value.items()})
        else:
            values[name] = value
    return values


def _check_recorded(result, header, cell):
    """Refuse a result characterised under another kit header, or a header not of its corner."""
    recorded = result.get("header")
    if not isinstance(recorded, dict):
        raise ValueError(f"{cell} records no kit header; characterise it again")
    expected = header.record()

    # missing values, a whole group by its name
    missing = [name for name in expected if name not in recorded]
    recorded, expected = _flat(recorded), _flat(expected)
    missing = missing or [label for label in expected if label not in recorded]
    if missing:
        raise ValueError(f"{cell} records no {', '.join(missing)} of its kit header; characterise it again")

    # each value against the header
    for label in [*expected, *sorted(set(recorded) - set(expected))]:
        if label not in expected:
            raise ValueError(f"{cell} was characterised with {label} {recorded[label]!r}, "
                             f"but the kit header {header.library} has no {label}")
        if recorded[label] != expected[label]:
            raise ValueError(f"{cell} was characterised with {label} {recorded[label]!r}, "
                             f"but the kit header {header.library} has {expected[label]!r}")
    _check_corner(result, header, cell)


def _check_corner(result, header, cell):
    """The header's supply, temperature and conditions name against the result's corner.

    The decks run at the corner's vdd and temp, so a header of other figures
    would label the tables wrongly. Both sides are read from decimal text of
    the same value, so they compare exactly. Every voltage_map supply must be
    0 V or vdd; _pg_pins puts each pg_pin of the cell on the rail of its type.
    """
    corner = _field(result, "corner", cell)
    name = _field(corner, "name", f"{cell} corner")
    vdd, temp = (_field(corner, key, f"{cell} corner") for key in ("vdd", "temp"))
    for key, value in (("vdd", vdd), ("temp", temp)):
        _number(value, f"{cell} corner {key}")
    conditions = header.operating_conditions or {}
    at_vdd, at_temp = f"{name} with vdd {vdd!r}", f"{name} with temp {temp!r}"
    figures = [
        ("nom_voltage",                      header.nominal.get("voltage"),     vdd,  at_vdd),
        ("operating_conditions voltage",     conditions.get("voltage"),         vdd,  at_vdd),
        ("nom_temperature",                  header.nominal.get("temperature"), temp, at_temp),
        ("operating_conditions temperature", conditions.get("temperature"),     temp, at_temp),
        ("operating_conditions name",        conditions.get("name"),            name, name),
    ]
    for label, value, wanted, where in figures:
        if value != wanted:
            raise ValueError(f"{cell} was characterised at {where}, "
                             f"but the kit header {header.library} has {label} {value!r}")
    for supply, voltage in (header.voltage_map or {}).items():
        if voltage not in (0.0, vdd):
            raise ValueError(f"{cell} was characterised at {at_vdd}, but the kit header {header.library} "
                             f"has voltage_map {supply} {voltage!r}, neither 0 V nor vdd")


def _check_roles(result, pins, arcs, cell):
    """Arcs of the cell's kind: setup and hold on every data pin at the capture edge.

    A flip-flop needs Q from the clock at the capture edge. A latch needs Q
    from the clock at its opening edge and from every data pin, and its
    state must be a latch group. A result that records no kind is a
    flip-flop, as every result was before latches.
    """
    roles = result.get("roles")
    if not isinstance(roles, dict):
        raise ValueError(f"{cell} records no pin roles; characterise it again")
    what = f"{cell} roles"
    kind = roles.get("kind", "flip-flop")
    if not isinstance(kind, str) or kind not in STATE_GROUPS:
        raise ValueError(f"{cell} kind {kind!r} is neither {' nor '.join(STATE_GROUPS)}")
    edge = _field(roles, "edge", what)
    if edge not in ("rising", "falling"):
        raise ValueError(f"{cell} capture edge {edge!r} is neither rising nor falling")
    clock = _field(roles, "clock", what)
    output = _field(roles, "output", what)
    data = _field(roles, "data", what)
    if not isinstance(data, list) or not data:
        raise ValueError(f"{cell} roles name no data pin")

    # pins of the roles
    for pin, direction in [(clock, "input"), (output, "output"), *((pin, "input") for pin in data)]:
        _name(pin, f"{cell} role pin")
        if pins.get(pin, {}).get("direction") != direction:
            raise ValueError(f"{cell} role pin {pin} is not an {direction} pin of the cell")
    if clock in data:
        raise ValueError(f"{cell} clock {clock} is also a data pin")

    # state group of the kind
    if "kind" in roles:
        group = _field(_field(result, "state", cell), "group", f"{cell} state")
        if group != STATE_GROUPS[kind]:
            raise ValueError(f"{cell} is a {kind}, but its state group is {group!r}")

    # required arcs
    if kind == "latch":
        required = [(output, clock, f"{OPENING[edge]}_edge")]
        required += [(output, pin, "combinational") for pin in data]
    else:
        required = [(output, clock, f"{edge}_edge")]
    required += [(pin, clock, f"{check}_{edge}") for pin in data for check in ("setup", "hold")]
    for pin, related, timing_type in required:
        if (pin, related, timing_type) not in arcs:
            raise ValueError(f"{cell} has no {timing_type} arc {related}->{pin}")


# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------

def _sync(result, header):
    """(attribute, value) of a cell whose _reason is None, in the library time unit."""
    cell = result["cell"]
    meta = result["metastability"]
    window = meta["window"]
    segments = window["segments"]
    times = [("sync_tau", meta["tau"]), ("sync_t0", meta["t0"]), ("sync_t_min", window["t_min"])]
    flips = [entry["flip"] for entry in window["flips"].values() if entry["flip"] is not None]
    if len(segments) == WINDOW_SEGMENTS:
        times += [("sync_t_flip", segments[1][0]), ("sync_t0_flip", segments[1][1])]
    elif flips:
        # Q flips but has not settled within the hold: no T0 from the flip
        times += [("sync_t_flip", min(flips))]
    return [(name, _number(value / header.time_scale, f"{cell} {name}")) for name, value in times]


def _reference_note(result, header):
    """Comment naming what resolution time counts from, and at which slew and load."""
    roles = _field(result, "roles", result["cell"])
    reference = reference_entry(result["metastability"])
    number, unit = header.capacitance_unit
    delays = " and ".join(f"{reference['delay'][edge] / header.time_scale:.6g} at "
                          f"{100 * reference['level'][edge]:g}%" for edge in ("rise", "fall"))
    if roles.get("kind") == "latch":
        # a latch's window is referred to its D-to-Q delay while open
        level = "high" if roles["edge"] == "falling" else "low"
        start = f"D-to-Q delay with {roles['clock']} {level}"
    else:
        start = f"clock-to-Q delay from {roles['clock']}"
    return [f"/* resolution time counted from the {start}: rising and falling data {delays} "
            f"of the supply, */",
            f"/* input slew {reference['slew'] / header.time_scale:.6g} and load "
            f"{reference['load'] / header.capacitance_scale:.6g} ({header.time_unit}, {number:g}{unit}) */"]


def _pg_pins(pg_pins, header, vdd, cell):
    """pg_pin groups, each on the rail of its type at vdd or 0 V, and the primary pins."""
    if not isinstance(pg_pins, dict) or not pg_pins:
        raise ValueError(f"{cell} has no pg_pins")
    by_type = {}
    for pin, pg_type in pg_pins.items():
        _name(pin, f"{cell} pg_pin")
        if pg_type not in PG_TYPES:
            raise ValueError(f"{cell} pg_pin {pin}: unknown pg_type {pg_type!r}")
        if pin not in (header.voltage_map or {}):
            raise ValueError(f"{cell} pg_pin {pin} has no voltage_map entry in the kit header")
        rail = vdd if pg_type in POWER else 0.0
        if header.voltage_map[pin] != rail:
            raise ValueError(f"{cell} pg_pin {pin} is {pg_type} at {rail!r} V, but the kit header "
                             f"{header.library} has voltage_map {pin} {header.voltage_map[pin]!r}")
        by_type.setdefault(pg_type, []).append(pin)
    for pg_type in ("primary_power", "primary_ground"):
        if len(by_type.get(pg_type, [])) != 1:
            raise ValueError(f"{cell} needs one {pg_type} pg_pin")

    lines = []
    for pin in sorted(pg_pins):
        body = _attribute("pg_type", f'"{pg_pins[pin]}"')
        body += _attribute("voltage_name", f'"{pin}"')
        bias = by_type.get(BIAS.get(pg_pins[pin]), [])
        if len(bias) == 1:
            body += _attribute("related_bias_pin", f'"{bias[0]}"')
        lines += _group("pg_pin", f'"{pin}"', body)
    return lines, by_type["primary_power"][0], by_type["primary_ground"][0]


def _state(state, cell):
    group = _field(state, "group", f"{cell} state")
    if group not in STATE_ATTRIBUTES:
        raise ValueError(f"{cell} state group {group!r} is neither ff nor latch")
    names = _field(state, "names", f"{cell} state")
    if not isinstance(names, (list, tuple)) or len(names) != 2:
        raise ValueError(f"{cell} {group} needs two state names")
    unknown = sorted(set(state) - {"group", "names"} - set(STATE_ATTRIBUTES[group]))
    if unknown:
        raise ValueError(f"{cell} {group}: unknown attributes {', '.join(unknown)}")
    body = []
    for key in STATE_ATTRIBUTES[group]:
        if state.get(key) is not None:
            body += _attribute(key, _quoted(state[key], f"{cell} {group} {key}"))
    argument = ", ".join(_quoted(_name(name, f"{cell} state name"), cell) for name in names)
    return _group(group, argument, body)


def _pin(pin, spec, power, ground, timing, header, cell):
    what = f"{cell} pin {pin}"
    direction = _field(spec, "direction", what)
    body = _attribute("direction", _quoted(direction, what))
    if direction == "input":
        rise = _field(spec, "rise_capacitance", what)
        fall = _field(spec, "fall_capacitance", what)
        _number(rise, f"{what} rise_capacitance")
        _number(fall, f"{what} fall_capacitance")
        if not isinstance(spec.get("clock"), bool):
            raise ValueError(f"{what} clock is not true or false")
        scale = header.capacitance_scale
        body += _attribute("clock", '"true"' if spec["clock"] else '"false"')
        body += _attribute("capacitance", _number((rise + fall) / 2 / scale, what))
        body += _attribute("rise_capacitance", _number(rise / scale, what))
        body += _attribute("fall_capacitance", _number(fall / scale, what))
    elif direction == "output":
        body += _attribute("function", _quoted(_field(spec, "function", what), what))
    else:
        raise ValueError(f"{what}: direction {direction!r} is neither input nor output")
    body += _attribute("related_power_pin", f'"{power}"')
    body += _attribute("related_ground_pin", f'"{ground}"')
    for lines in timing:
        body += lines
    return _group("pin", f'"{pin}"', body)


def _cell(result, header, templates):
    cell = result["cell"]
    pins = _field(result, "pins", cell)
    if not isinstance(pins, dict) or not pins:
        raise ValueError(f"{cell} has no pins")
    for pin, spec in pins.items():
        _name(pin, f"{cell} pin")
        _field(spec, "direction", f"{cell} pin {pin}")
    _check_recorded(result, header, cell)

    # timing groups by pin; a constraint arc that misses between grid points is left out
    timing, seen, left_out = {}, set(), []
    arcs = _field(result, "arcs", cell)
    if not isinstance(arcs, (list, tuple)):
        raise ValueError(f"{cell} arcs is not a list")
    for arc in arcs:
        pin = _field(arc, "pin", f"{cell} arc")
        key = (pin, arc.get("related_pin"), arc.get("timing_type"))
        what = f"{cell} {key[2]} arc {key[1]}->{pin}"
        if key in seen:
            raise ValueError(f"{what} appears twice")
        seen.add(key)
        if pin not in pins:
            raise ValueError(f"{what}: {pin!r} is not a pin of the cell")
        if _kind(key[2], what) == "constraint":
            miss = _between_miss(arc, header, what)
            if miss is not None:
                left_out.append(f"/* {key[2]} arc {key[1]}->{pin} left out: {miss} */")
                continue
        kind, lines = _timing(arc, pins, header, templates, what)
        if pins[pin]["direction"] != KINDS[kind]["pin"]:
            raise ValueError(f"{what}: a {kind} arc belongs on an {KINDS[kind]['pin']} pin")
        timing.setdefault(pin, []).append(lines)
    _check_roles(result, pins, seen, cell)

    # body
    pg_lines, power, ground = _pg_pins(result.get("pg_pins"), header, result["corner"]["vdd"], cell)
    body = _attribute("area", _number(_field(result, "area", cell), f"{cell} area"))
    body += _run(result)
    reason = _reason(result)
    if reason is None:
        sync = _sync(result, header)
        names = [name for name, _ in sync]
        body.append(f"/* {', '.join(names[:-1])} and {names[-1]} in {header.time_unit} */")
        body += _reference_note(result, header)
        for name, value in sync:
            body += _attribute(name, value)
    else:
        body.append(f"/* metastability attributes left out: {reason} */")
    body += left_out
    body += pg_lines
    body += _state(_field(result, "state", cell), cell)
    for pin in sorted(pins):
        body += _pin(pin, pins[pin], power, ground, timing.get(pin, []), header, cell)
    return _group("cell", f'"{cell}"', body)


# -----------------------------------------------------------------------------
# Library
# -----------------------------------------------------------------------------

def library_text(results, header):
    """Liberty text of the written cells; see write_library."""
    library, corner = _check_results(results)
    _check_header(header, library, corner)
    written = sorted(results, key=lambda result: result["cell"])

    templates, cells = set(), []
    for result in written:
        cells += _cell(result, header, templates)

    name = header.library + SUFFIX
    comment = [
        "/*",
        f" * {name}",
        f" * Generated by {GENERATOR}. Do not edit by hand.",
        f" * Units, thresholds and operating conditions from the kit header {header.library}.",
        " */",
    ]
    lines = comment + _group("library", f'"{name}"', _header(header, templates) + cells)
    return "\n".join(lines) + "\n"


def write_library(results, header, path):
    """Write one library at one corner and return its text.

    Each cell group names the run that made it by its metastability deck
    keys. The metastability attributes of cells whose metastability part
    failed, that failed their checks, or that lack deck keys, tau, t0 or a
    sound window, are left out; left_out lists them. Transition tables
    arrive already divided by the slew derate, so every time is only
    rescaled to the header's time unit.
    Every result must record the same header values as header, which must
    be those of its corner (see _check_recorded), and the arcs of its kind
    (see _check_roles) with every table.
    """
    text = library_text(results, header)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text, encoding="ascii", newline="\n")
    return text
