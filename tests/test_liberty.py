# =============================================================================
# test_liberty.py
# Liberty writer: units, tables, selection, errors, readers
# =============================================================================

import dataclasses
import json
import math
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from stasync import cli, kit
from stasync.characterise import constraints, runner
from stasync.models import liberty
from stasync.models.liberty import SUFFIX, left_out, write_library
from stasync.project import RESULT_KEYS, ProjectError, corner as corner_of, table as cell_table

CASES  = Path(__file__).parent / "cases" / "liberty"
CORNER = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}

# Deck keys in the order the runner records them, which is not sorted
KEYS = {
    "baseline_rise":    "0b0a450f20bc",
    "baseline_fall":    "24875cdf6dbe",
    "convergence_rise": "473d94452a6d",
    "convergence_fall": "b3f916b8fdc5",
    "repeats_rise":     "c7d4f5360326",
    "hold_rise":        "75d945f32747",
    "hold_fall":        "d8165e96ebb3",
    "searches_rise":    "85554e8c27bb",
    "repeats_fall":     "fd0ac742b7af",
    "searches_fall":    "04c4e1438c92",
}
RUN = ("/* deck keys: baseline_fall 24875cdf6dbe, baseline_rise 0b0a450f20bc, "
       "convergence_fall b3f916b8fdc5, convergence_rise 473d94452a6d, "
       "hold_fall d8165e96ebb3, hold_rise 75d945f32747, repeats_fall fd0ac742b7af, "
       "repeats_rise c7d4f5360326, searches_fall 04c4e1438c92, searches_rise 85554e8c27bb */")

DELAY_SLEWS = [0.01, 0.1, 0.5]       # ns
DELAY_LOADS = [0.001, 0.01]          # pF
CLOCK_SLEWS = [0.02, 0.4]            # ns
DATA_SLEWS  = [0.03, 0.2, 0.9]       # ns


# -----------------------------------------------------------------------------
# Made-up results
# -----------------------------------------------------------------------------

def table(base, rows, columns):
    """Seconds; base plus 10 ps a row and 1 ps a column, so no two entries match."""
    return [[base + 10e-12 * row + 1e-12 * column for column in range(columns)]
            for row in range(rows)]


# Between checks are built from the arc's own tables, as characterise
# builds them. A point with a direct value is one at which a run bisected
# in full, the rest are judged by their brackets. OTHER and POINT are the
# interval centres (0.21, 0.115) and (0.21, 0.55) as characterise works
# them out, one binary step off 0.21.

OTHER, POINT = ((x, y) for _, _, x, y in constraints.centres(CLOCK_SLEWS, DATA_SLEWS))


def lookup(arc, edge, point):
    """STA's lookup in the arc's own table at (x, y)."""
    return constraints.bilinear(arc["index_1"], arc["index_2"], arc["tables"][f"{edge}_constraint"], *point)


def off(arc, edge, point, error):
    """Direct value at a point whose lookup misses it by error, keyed as checks takes it."""
    return {(edge, *point): lookup(arc, edge, point) - error}


def checks(arc, directs=None):
    """Between checks of the arc's own tables, judged by their brackets but where directs gives a value.

    directs maps (edge, x, y) to the direct value.
    """
    index_1, index_2 = arc["index_1"], arc["index_2"]
    found = {("arc", edge, x, y): arc["tables"][f"{edge}_constraint"][row][column]
             for edge in constraints.EDGES
             for row, x in enumerate(index_1) for column, y in enumerate(index_2)}
    found.update({("arc", *key): value for key, value in (directs or {}).items()})
    points = [("arc", x, y) for _, _, x, y in constraints.judged_points(index_1, index_2)]
    around = constraints.lookups(found, {"arc": (index_1, index_2)}, points)
    verdicts = {key: (value, True) for key, value in around.items()}
    return constraints.between(found, verdicts, "arc", index_1, index_2)


def constraint(pin, timing_type, base):
    arc = {
        "pin": pin, "related_pin": "CLK", "timing_type": timing_type,
        "index_1": CLOCK_SLEWS, "index_2": DATA_SLEWS,
        "tables": {"rise_constraint": table(base, 2, 3),
                   "fall_constraint": table(base + 5e-12, 2, 3)},
    }
    arc["between"] = checks(arc, off(arc, "rise", POINT, 0.5e-12) | off(arc, "fall", POINT, -1.5e-12))
    return arc


def result(cell="sky130_fd_sc_hd__dfxtp_1", library="sky130_fd_sc_hd", reset=False, header=None):
    """A good result, recording header or else the library's kit header."""
    data = {"direction": "input", "clock": False,
            "rise_capacitance": 1.6e-15, "fall_capacitance": 1.7e-15}
    pins = {
        "CLK": {"direction": "input", "clock": True,
                "rise_capacitance": 1.8e-15, "fall_capacitance": 1.7e-15},
        "D":   dict(data),
        "Q":   {"direction": "output", "function": "IQ"},
    }
    state = {"group": "ff", "names": ["IQ", "IQ_N"], "clocked_on": "CLK", "next_state": "D"}
    if reset:
        pins["RESET_B"] = dict(data)
        state["clear"] = "!RESET_B"
    return {
        "cell": cell, "library": library, "corner": dict(CORNER),
        "header": (header or kit_header(library)).record(), "area": 20.0192,
        "pins": pins,
        "roles": {"clock": "CLK", "output": "Q", "data": ["D"], "edge": "rising"},
        "pg_pins": {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell",
                    "VPWR": "primary_power"},
        "state": state,
        "arcs": [
            {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
             "timing_sense": "non_unate", "index_1": DELAY_SLEWS, "index_2": DELAY_LOADS,
             "tables": {"cell_rise": table(300e-12, 3, 2), "cell_fall": table(350e-12, 3, 2),
                        "rise_transition": table(40e-12, 3, 2),
                        "fall_transition": table(30e-12, 3, 2)}},
            constraint("D", "setup_rising", 120e-12),
            constraint("D", "hold_rising", -60e-12),
        ],
        "metastability": {"tau": 7.17e-11, "t0": 5.36e-12, "passed": True, "checks": [],
                          "keys": dict(KEYS), "window": window(),
                          "nominal": {"rise": 3.12e-10, "fall": 2.87e-10},
                          "reference": {"slew": 5.31329e-11, "load": 3.42157e-15,
                                        "level": {"rise": 0.5, "fall": 0.5}}},
    }


def window():
    """Window entry with a flip inside the hold; ln W of the table is not linear in t.

    The flip span runs from the flip less 2 tau to the flip plus its return
    and 80 ps of settling. The bands differ at the two times.
    """
    return {
        "t_min":     2.31e-10,
        "t_deep":    1.43e-9,
        "hold":      1e-8,
        "segments":  [[0.0, 5.36e-12], [3.87e-9, 8.94e-12]],
        "table":     [[1.79e-11, 6.1e-12], [3.6e-11, 4.4e-12], [7.17e-11, 2.6e-12],
                      [1.43e-10, 6.9e-13], [2.31e-10, 2.1e-13]],
        "flips":     {"rise": {"flip": 3.87e-9, "q_held": 0.93, "return": 2.4e-10},
                      "fall": {"flip": None, "q_held": 0.08, "return": None}},
        "flip_span": [3.7266e-9, 4.19e-9],
        "bands":     {"5e-09": [7.24e-2, 13.82], "1e-08": [1.83e-3, 546.4]},
    }


# -----------------------------------------------------------------------------
# Headers and reading back
# -----------------------------------------------------------------------------

def kit_header(library):
    """The kit header; a missing PDK fails the test."""
    try:
        return kit.header(library, "tt_025C_1v80")
    except ProjectError as error:
        pytest.fail(f"cannot read the {library} kit header: {error}")


@pytest.fixture
def hd():
    return kit_header("sky130_fd_sc_hd")


@pytest.fixture
def picoseconds():
    return kit.read_header((CASES / "header_1ps.lib").read_text())


def written(results, header, tmp_path):
    text = write_library(results, header, tmp_path / "written.lib")
    return text, parse_liberty(text)


def cell_of(library, name="sky130_fd_sc_hd__dfxtp_1"):
    return library.get_group("cell", name)


def timing(cell, pin, timing_type):
    groups = [group for group in cell.get_group("pin", pin).get_groups("timing")
              if group["timing_type"] == timing_type]
    assert len(groups) == 1
    return groups[0]


def run(command):
    """Output of a reader on PATH; a missing reader fails the test."""
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH")
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


# -----------------------------------------------------------------------------
# Units
# -----------------------------------------------------------------------------

def test_tau_and_t0_in_nanoseconds(hd, tmp_path):
    text, library = written([result()], hd, tmp_path)
    cell = cell_of(library)
    assert float(cell["sync_tau"]) == pytest.approx(0.0717, rel=1e-12)
    assert float(cell["sync_t0"]) == pytest.approx(0.00536, rel=1e-12)
    assert "sync_tau : 0.07170000000;" in text
    assert "/* sync_tau, sync_t0, sync_t_min, sync_t_flip and sync_t0_flip in 1ns */" in text
    assert "define (sync_tau, cell, float);" in text


def test_window_attributes_in_nanoseconds(hd, tmp_path):
    text, library = written([result()], hd, tmp_path)
    cell = cell_of(library)
    assert float(cell["sync_t_min"]) == pytest.approx(0.231, rel=1e-12)
    assert float(cell["sync_t_flip"]) == pytest.approx(3.87, rel=1e-12)
    assert float(cell["sync_t0_flip"]) == pytest.approx(0.00894, rel=1e-12)
    for name in ("sync_t_min", "sync_t_flip", "sync_t0_flip"):
        assert f"define ({name}, cell, float);" in text
    assert text.index("sync_t0_flip :") > text.index("sync_t_flip :") > text.index("sync_t_min :")


def test_window_without_flip_writes_no_flip_attributes(hd, tmp_path):
    made = result()
    made["metastability"]["window"]["segments"].pop()
    made["metastability"]["window"]["flip_span"] = None
    made["metastability"]["window"]["flips"]["rise"].update({"flip": None, "return": None})
    text, library = written([made], hd, tmp_path)
    cell = cell_of(library)
    assert float(cell["sync_t_min"]) == pytest.approx(0.231, rel=1e-12)
    assert "sync_t_flip :" not in text and "sync_t0_flip :" not in text
    assert "/* sync_tau, sync_t0 and sync_t_min in 1ns */" in text


def test_flip_that_does_not_settle_writes_its_time_alone(hd, tmp_path):
    # Q flips at 3.87 ns but is not decided at the release, so the span runs
    # to the hold and no T0 from the flip is written
    made = result()
    made["metastability"]["window"]["segments"].pop()
    made["metastability"]["window"]["flip_span"] = [3.7266e-9, 1e-8]
    text, library = written([made], hd, tmp_path)
    cell = cell_of(library)
    assert float(cell["sync_t_flip"]) == pytest.approx(3.87, rel=1e-12)
    assert "sync_t0_flip :" not in text


def test_span_without_a_flip_segment_just_short_of_the_hold_is_left_out(hd):
    made = result()
    made["metastability"]["window"]["segments"].pop()
    made["metastability"]["window"]["flip_span"] = [3.7266e-9, 1e-8 * (1 - 1e-9)]
    assert left_out([made]) == [(made["cell"], "metastability window: flip_span without a flip "
                                                       "segment ends before the hold")]


def test_tau_capacitance_and_tables_in_picoseconds(picoseconds, tmp_path):
    _, library = written([result(header=picoseconds)], picoseconds, tmp_path)
    cell = cell_of(library)
    assert float(cell["sync_tau"]) == pytest.approx(71.7, rel=1e-12)
    assert float(cell["sync_t0"]) == pytest.approx(5.36, rel=1e-12)
    assert float(cell["sync_t_min"]) == pytest.approx(231.0, rel=1e-12)
    assert float(cell["sync_t_flip"]) == pytest.approx(3870.0, rel=1e-12)
    assert float(cell["sync_t0_flip"]) == pytest.approx(8.94, rel=1e-12)
    clock = cell.get_group("pin", "CLK")
    assert float(clock["rise_capacitance"]) == pytest.approx(1.8, rel=1e-12)
    assert float(clock["capacitance"]) == pytest.approx(1.75, rel=1e-12)
    rise = timing(cell, "Q", "rising_edge").get_group("cell_rise").get_array("values")
    assert rise[2][1] == pytest.approx(300 + 20 + 1, rel=1e-12)


def test_capacitance_in_picofarads(hd, tmp_path):
    _, library = written([result()], hd, tmp_path)
    data = cell_of(library).get_group("pin", "D")
    assert float(data["rise_capacitance"]) == pytest.approx(0.0016, rel=1e-12)
    assert float(data["fall_capacitance"]) == pytest.approx(0.0017, rel=1e-12)
    assert float(data["capacitance"]) == pytest.approx(0.00165, rel=1e-12)
    assert data["clock"] == "false"


def test_tables_from_seconds(hd, tmp_path):
    _, library = written([result()], hd, tmp_path)
    cell = cell_of(library)
    expected = {"cell_rise": 0.300, "cell_fall": 0.350,
                "rise_transition": 0.040, "fall_transition": 0.030}
    arc = timing(cell, "Q", "rising_edge")
    for name, base in expected.items():
        group = arc.get_group(name)
        assert list(group.get_array("index_1")[0]) == pytest.approx(DELAY_SLEWS)
        assert list(group.get_array("index_2")[0]) == pytest.approx(DELAY_LOADS)
        values = group.get_array("values")
        assert values.shape == (3, 2)
        for row in range(3):
            for column in range(2):
                assert values[row][column] == pytest.approx(base + 0.010 * row + 0.001 * column)

    hold = timing(cell, "D", "hold_rising")
    assert hold["related_pin"] == "CLK"
    values = hold.get_group("fall_constraint").get_array("values")
    assert values.shape == (2, 3)
    assert values[1][2] == pytest.approx(-0.055 + 0.010 + 0.002)


# -----------------------------------------------------------------------------
# Header and reproducibility
# -----------------------------------------------------------------------------

def test_hdll_header_copied(tmp_path):
    header = kit_header("sky130_fd_sc_hdll")
    results = [result("sky130_fd_sc_hdll__dfrtp_1", "sky130_fd_sc_hdll", reset=True)]
    text, library = written(results, header, tmp_path)
    assert library.args[0] == "sky130_fd_sc_hdll__tt_025C_1v80_stasync"
    assert float(library["slew_derate_from_library"]) == pytest.approx(0.75)
    assert float(library["slew_upper_threshold_pct_rise"]) == pytest.approx(80.0)
    assert library["time_unit"] == "1ns"
    assert "Generated by stasync liberty. Do not edit by hand." in text
    assert "kit header sky130_fd_sc_hdll__tt_025C_1v80" in text
    cell = cell_of(library, "sky130_fd_sc_hdll__dfrtp_1")
    assert cell.get_group("ff", "IQ")["clear"] == "!RESET_B"


def test_reproducible(hd, tmp_path):
    first = write_library([result(), result("sky130_fd_sc_hd__dfrtp_1", reset=True)],
                          hd, tmp_path / "first.lib")
    second = write_library([result("sky130_fd_sc_hd__dfrtp_1", reset=True), result()],
                           hd, tmp_path / "second.lib")
    assert first == second
    assert (tmp_path / "first.lib").read_bytes() == (tmp_path / "second.lib").read_bytes()


# -----------------------------------------------------------------------------
# Kit header against the record and the corner
# -----------------------------------------------------------------------------
# Each header value that the writer copies is recorded in the result and
# compared exactly, so one step of the last binary digit either way fails.
# The made-up picosecond header at tt_025C_1v80 gives the labels before any
# kit is read.

HEADER_TEXT = (CASES / "header_1ps.lib").read_text()
KIT         = "sky130_fd_sc_hd__tt_025C_1v80"

# a changed text value of each text label
CHANGED_TEXT = {
    "library":                        "nokit__tt_025C_1v80",
    "time_unit":                      "1ns",
    "voltage_unit":                   "1mV",
    "current_unit":                   "1mA",
    "leakage_power_unit":             "1nW",
    "pulling_resistance_unit":        "1kohm",
    "operating_conditions name":      "ss_n40C_1v44",
    "operating_conditions tree_type": "worst_case_tree",
}

# label, its line in the header text and the number on that line
HEADER_LINES = [
    ("nom_voltage",                      "nom_voltage : 1.8;",                 "1.8"),
    ("nom_temperature",                  "nom_temperature : 25.0;",            "25.0"),
    ("nom_process",                      "nom_process : 1.0;",                 "1.0"),
    ("operating_conditions voltage",     "        voltage : 1.8;",             "1.8"),
    ("operating_conditions temperature", "        temperature : 25.0;",        "25.0"),
    ("operating_conditions process",     "        process : 1.0;",             "1.0"),
    ("voltage_map VPWR",                 'voltage_map("VPWR", 1.8);',          "1.8"),
    ("voltage_map VGND",                 'voltage_map("VGND", 0.0);',          "0.0"),
    ("slew_derate_from_library",         "slew_derate_from_library : 0.8;",    "0.8"),
    ("output_threshold_pct_rise",        "output_threshold_pct_rise : 50.0;",  "50.0"),
]


# labels as the writer names them: 'voltage_map VPWR'
flat = liberty._flat


def stepped(value, direction):
    """One step of the last binary digit up (+1) or down (-1)."""
    return math.nextafter(value, direction * math.inf)


def header_with(old, new):
    """The picosecond header with one line of its text changed."""
    assert HEADER_TEXT.count(old) == 1, f"{old!r} is not once in the header"
    return kit.read_header(HEADER_TEXT.replace(old, new))


def record_changes():
    """(label, changed value) of every recorded value; numbers one step up and down."""
    changes = []
    for label, value in flat(kit.read_header(HEADER_TEXT).record()).items():
        if isinstance(value, str):
            changes.append((label, CHANGED_TEXT[label]))
        elif isinstance(value, list):
            changes += [(label, [stepped(value[0], direction), value[1]]) for direction in (1, -1)]
        else:
            changes += [(label, stepped(value, direction)) for direction in (1, -1)]
    return changes


def set_recorded(made, label, value):
    group, _, key = label.partition(" ")
    if key:
        made["header"][group][key] = value
    else:
        made["header"][group] = value


def refused(made, header, tmp_path, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        write_library([made], header, tmp_path / "written.lib")
    assert not (tmp_path / "written.lib").exists()


def written_value(value):
    """A number as read, a text without its quotes."""
    return value if isinstance(value, float) else str(value).strip('"')


def test_every_written_header_value_is_recorded(picoseconds, tmp_path):
    _, library = written([result(header=picoseconds)], picoseconds, tmp_path)
    found = {"library": written_value(library.args[0]).removesuffix(SUFFIX)}
    for attribute in library.attributes:
        name, value = attribute.name, attribute.value
        if name in ("technology", "delay_model"):
            continue  # the writer's own, not the kit's
        if name == "default_operating_conditions":
            found["operating_conditions name"] = written_value(value)
        elif name == "voltage_map":
            found[f"voltage_map {written_value(value[0])}"] = written_value(value[1])
        elif name == "capacitive_load_unit":
            found[name] = [written_value(part) for part in value]
        else:
            found[name] = written_value(value)
    conditions = library.get_groups("operating_conditions")
    assert len(conditions) == 1
    for attribute in conditions[0].attributes:
        found[f"operating_conditions {attribute.name}"] = written_value(attribute.value)
    assert found == flat(picoseconds.record())


@pytest.mark.parametrize("label, changed", record_changes())
def test_recorded_value_changed_fails(picoseconds, tmp_path, label, changed):
    made = result(header=picoseconds)
    original = flat(made["header"])[label]
    set_recorded(made, label, changed)
    refused(made, picoseconds, tmp_path, f"dfxtp_1 was characterised with {label} {changed!r}, "
                                         f"but the kit header {KIT} has {original!r}")


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("label, line, number", HEADER_LINES)
def test_header_changed_after_characterise_fails(picoseconds, tmp_path, label, line, number, direction):
    changed = stepped(float(number), direction)
    header = header_with(line, line.replace(number, repr(changed)))
    refused(result(header=picoseconds), header, tmp_path,
            f"dfxtp_1 was characterised with {label} {float(number)!r}, "
            f"but the kit header {KIT} has {changed!r}")


# header lines of the issue, the supply changed, dropped and added
@pytest.mark.parametrize("line, new, message", [
    ("nom_voltage : 1.8;", "nom_voltage : 1.6;",
     f"with nom_voltage 1.8, but the kit header {KIT} has 1.6"),
    ("nom_temperature : 25.0;", "nom_temperature : 85.0;",
     f"with nom_temperature 25.0, but the kit header {KIT} has 85.0"),
    ('voltage_map("VPWR", 1.8);', 'voltage_map("VPWR", 1.6);',
     f"with voltage_map VPWR 1.8, but the kit header {KIT} has 1.6"),
    ('voltage_map("VPB", 1.8);', "",
     f"with voltage_map VPB 1.8, but the kit header {KIT} has no voltage_map VPB"),
    ('voltage_map("VPWR", 1.8);', 'voltage_map("VPWR", 1.8);\n    voltage_map("VSS", 0.0);',
     "records no voltage_map VSS of its kit header; characterise it again"),
], ids=["issue_1v6", "issue_85C", "supply_1v6", "supply_dropped", "supply_added"])
def test_header_of_the_issue_fails(picoseconds, tmp_path, line, new, message):
    refused(result(header=picoseconds), header_with(line, new), tmp_path, message)


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("label, line, number, where", [
    ("nom_voltage",                      "nom_voltage : 1.8;",          "1.8",  "vdd 1.8"),
    ("operating_conditions voltage",     "        voltage : 1.8;",      "1.8",  "vdd 1.8"),
    ("nom_temperature",                  "nom_temperature : 25.0;",     "25.0", "temp 25"),
    ("operating_conditions temperature", "        temperature : 25.0;", "25.0", "temp 25"),
])
def test_header_off_the_corner_before_both_fails(tmp_path, label, line, number, where, direction):
    changed = stepped(float(number), direction)
    header = header_with(line, line.replace(number, repr(changed)))
    refused(result(header=header), header, tmp_path,
            f"dfxtp_1 was characterised at tt_025C_1v80 with {where}, "
            f"but the kit header {KIT} has {label} {changed!r}")


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("supply, number", [("VPB", "1.8"), ("VGND", "0.0")])
def test_supply_neither_ground_nor_vdd_fails(tmp_path, supply, number, direction):
    changed = stepped(float(number), direction)
    line = f'voltage_map("{supply}", {number});'
    header = header_with(line, line.replace(number, repr(changed)))
    refused(result(header=header), header, tmp_path,
            f"dfxtp_1 was characterised at tt_025C_1v80 with vdd 1.8, but the kit header {KIT} "
            f"has voltage_map {supply} {changed!r}, neither 0 V nor vdd")


@pytest.mark.parametrize("supply, pg_type, number, swapped, rail", [
    ("VPWR", "primary_power",  "1.8", "0.0", "1.8"),
    ("VPB",  "nwell",          "1.8", "0.0", "1.8"),
    ("VGND", "primary_ground", "0.0", "1.8", "0.0"),
    ("VNB",  "pwell",          "0.0", "1.8", "0.0"),
])
def test_pg_pin_on_the_other_rail_fails(tmp_path, supply, pg_type, number, swapped, rail):
    line = f'voltage_map("{supply}", {number});'
    header = header_with(line, line.replace(number, swapped))
    refused(result(header=header), header, tmp_path,
            f"dfxtp_1 pg_pin {supply} is {pg_type} at {rail} V, but the kit header {KIT} "
            f"has voltage_map {supply} {float(swapped)!r}")


def test_conditions_of_another_corner_fail(tmp_path):
    text = HEADER_TEXT.replace('conditions : "tt_025C_1v80"', 'conditions : "tt_025C_1v60"')
    text = text.replace('operating_conditions ("tt_025C_1v80")', 'operating_conditions ("tt_025C_1v60")')
    header = kit.read_header(text)
    refused(result(header=header), header, tmp_path,
            f"dfxtp_1 was characterised at tt_025C_1v80, but the kit header {KIT} "
            f"has operating_conditions name 'tt_025C_1v60'")


def test_result_of_the_old_record_fails(picoseconds, tmp_path):
    made = result(header=picoseconds)
    made["header"] = {name: made["header"][name]
                      for name in ("library", "time_unit", "capacitive_load_unit", *kit.THRESHOLDS,
                                   "slew_derate_from_library")}
    refused(made, picoseconds, tmp_path,
            "dfxtp_1 records no voltage_unit, current_unit, leakage_power_unit, pulling_resistance_unit, "
            "nom_process, nom_temperature, nom_voltage, operating_conditions, voltage_map of its kit header; "
            "characterise it again")


def test_liberty_command_on_a_result_of_the_old_record(project, capsys):
    path = project / "build" / "results" / "sky130_fd_sc_hd" / CORNER["name"] / "baseline" / \
        "sky130_fd_sc_hd__dfxtp_1.json"
    made = json.loads(path.read_text())
    del made["header"]["voltage_map"], made["header"]["nom_voltage"]
    path.write_text(json.dumps(made))
    assert cli.main(["liberty", "--cell", "sky130_fd_sc_hd__dfxtp_1"]) == 2
    error = capsys.readouterr().err
    assert error == ("stasync: sky130_fd_sc_hd__dfxtp_1 records no nom_voltage, voltage_map "
                     "of its kit header; characterise it again\n")
    assert not (project / "build" / "lib").exists()


@pytest.mark.parametrize("label", ["nom_voltage", "operating_conditions tree_type", "voltage_map VNB"])
def test_result_without_one_recorded_value_fails(picoseconds, tmp_path, label):
    made = result(header=picoseconds)
    group, _, key = label.partition(" ")
    del (made["header"][group] if key else made["header"])[key or group]
    refused(made, picoseconds, tmp_path,
            f"dfxtp_1 records no {label} of its kit header; characterise it again")


def test_window_table_refuses_a_changed_header(picoseconds, tmp_path):
    from stasync.models import window_table

    header = header_with("nom_voltage : 1.8;", "nom_voltage : 1.6;")
    message = f"with nom_voltage 1.8, but the kit header {KIT} has 1.6"
    with pytest.raises(ValueError, match=re.escape(message)):
        window_table.write_window_table([result(header=picoseconds)], header, tmp_path / "window.toml")
    assert not (tmp_path / "window.toml").exists()


@pytest.mark.parametrize("corner", list(cell_table()["corner"]))
@pytest.mark.parametrize("library, cell", [("sky130_fd_sc_hd", "sky130_fd_sc_hd__dfxtp_1"),
                                           ("sky130_fd_sc_hdll", "sky130_fd_sc_hdll__dfrtp_1")])
def test_kit_header_of_every_corner_is_of_its_corner(tmp_path, library, cell, corner):
    try:
        header = kit.header(library, corner)
    except ProjectError as error:
        pytest.fail(f"cannot read the {library} kit header at {corner}: {error}")
    made = result(cell, library, reset=library.endswith("hdll"), header=header)
    made["corner"] = {key: corner_of(corner)[key] for key in CORNER}
    text = write_library([made], header, tmp_path / "written.lib")
    assert f'nom_voltage : {made["corner"]["vdd"]:#.10g};' in text


# -----------------------------------------------------------------------------
# Result from the runner
# -----------------------------------------------------------------------------

def test_assembled_result_records_roles_and_header(hd, monkeypatch, tmp_path):
    made = result()
    monkeypatch.setattr(runner, "metastability_result", lambda work: made["metastability"])

    # work of one cell, its decks already run
    inputs = [pin for pin, spec in made["pins"].items() if spec["direction"] == "input"]
    kit_pins = {pin: {"direction": spec["direction"], "clock": spec.get("clock", False),
                      "function": spec.get("function")} for pin, spec in made["pins"].items()}
    cell = SimpleNamespace(
        name=made["cell"], library=made["library"], kind="flip-flop", clock="CLK", edge="rising", output="Q",
        tables_only=False, roles={"kind": "flip-flop", "clock": "CLK", "edge": "rising", "output": "Q", "data": {"D": {}}, "static": {}},
        kit=SimpleNamespace(pins=kit_pins, pg_pins=made["pg_pins"], state=made["state"]))
    parts = {
        ("capacitance",):             {pin: {name: made["pins"][pin][name]
                                             for name in ("rise_capacitance", "fall_capacitance")}
                                       for pin in inputs},
        ("nldm",):                    made["arcs"][0],
        ("constraint", "D", "setup"): made["arcs"][1],
        ("constraint", "D", "hold"):  made["arcs"][2],
    }
    work = SimpleNamespace(
        cell=cell, header=hd, parts=parts,
        corner={"corner": CORNER["name"], "process": "tt", "vdd": 1.8, "temp": 25},
        probe=SimpleNamespace(rise=1e-10, fall=1e-10, balance=(0.0, 0.0), balance_q=0.0))

    # through the result file's JSON
    assembled = json.loads(json.dumps(runner.assemble(work), default=float))
    assert assembled["roles"] == {"kind": "flip-flop", "clock": "CLK", "output": "Q", "data": ["D"],
                                  "edge": "rising"}
    assert assembled["header"] == hd.record()
    expected = write_library([made], hd, tmp_path / "made.lib")
    assert write_library([assembled], hd, tmp_path / "assembled.lib") == expected

    # tables only: no metastability deck runs and the attributes are left out
    cell.tables_only = True
    monkeypatch.setattr(runner, "metastability_result", lambda work: pytest.fail("metastability assembled"))
    tables = json.loads(json.dumps(runner.assemble(work), default=float))
    assert tables["tables_only"] is True and tables["metastability"] is None
    assert left_out([tables]) == [(made["cell"], "metastability not characterised, tables only")]
    text = write_library([tables], hd, tmp_path / "tables.lib")
    assert "sync_tau :" not in text and "left out: metastability not characterised, tables only" in text


def test_tables_only_result_with_a_metastability_result_is_judged_as_one(hd):
    made = result()
    made["tables_only"] = True
    assert left_out([made]) == []


# -----------------------------------------------------------------------------
# Latches
# -----------------------------------------------------------------------------
# The latch opens on GATE rising and captures on GATE falling. Its tables
# differ from the flip-flop's and from each other, so a table written under
# the wrong arc shows.

LATCH = "sky130_fd_sc_hd__dlxtp_1"


def latch_result():
    made = result(LATCH)
    made["pins"] = {
        "D":    {"direction": "input", "clock": False,
                 "rise_capacitance": 1.5e-15, "fall_capacitance": 1.4e-15},
        "GATE": {"direction": "input", "clock": True,
                 "rise_capacitance": 1.9e-15, "fall_capacitance": 1.8e-15},
        "Q":    {"direction": "output", "function": "IQ"},
    }
    made["roles"] = {"kind": "latch", "clock": "GATE", "output": "Q", "data": ["D"],
                     "edge": "falling"}
    made["state"] = {"group": "latch", "names": ["IQ", "IQ_N"], "enable": "GATE", "data_in": "D"}
    delay = {"index_1": DELAY_SLEWS, "index_2": DELAY_LOADS}
    made["arcs"] = [
        {"pin": "Q", "related_pin": "GATE", "timing_type": "rising_edge",
         "timing_sense": "non_unate", **delay,
         "tables": {"cell_rise": table(280e-12, 3, 2), "cell_fall": table(260e-12, 3, 2),
                    "rise_transition": table(45e-12, 3, 2),
                    "fall_transition": table(35e-12, 3, 2)}},
        {"pin": "Q", "related_pin": "D", "timing_type": "combinational",
         "timing_sense": "positive_unate", **delay,
         "tables": {"cell_rise": table(310e-12, 3, 2), "cell_fall": table(210e-12, 3, 2),
                    "rise_transition": table(25e-12, 3, 2),
                    "fall_transition": table(17e-12, 3, 2)}},
        dict(constraint("D", "setup_falling", 140e-12), related_pin="GATE"),
        dict(constraint("D", "hold_falling", -70e-12), related_pin="GATE"),
    ]
    return made


def test_latch_arcs_written(hd, tmp_path):
    _, library = written([latch_result()], hd, tmp_path)
    cell = cell_of(library, LATCH)

    # GATE to Q at the opening edge
    opening = timing(cell, "Q", "rising_edge")
    assert opening["related_pin"] == "GATE" and opening["timing_sense"] == "non_unate"
    assert opening.get_group("cell_fall").get_array("values")[2][1] == pytest.approx(0.281)

    # D to Q while the gate is high
    through = timing(cell, "Q", "combinational")
    assert through["related_pin"] == "D" and through["timing_sense"] == "positive_unate"
    assert through.get_group("cell_rise").get_array("values")[1][0] == pytest.approx(0.320)
    assert through.get_group("fall_transition").get_array("values")[2][1] == pytest.approx(0.038)

    # setup and hold at the closing edge
    for timing_type, base in (("setup_falling", 0.140), ("hold_falling", -0.070)):
        check = timing(cell, "D", timing_type)
        assert check["related_pin"] == "GATE"
        assert check.get_group("rise_constraint").get_array("values")[1][2] == pytest.approx(base + 0.012)

    # latch group and clock pin
    group = cell.get_group("latch", "IQ")
    assert group["enable"] == "GATE" and group["data_in"] == "D"
    assert not cell.get_groups("ff")
    assert cell.get_group("pin", "GATE")["clock"] == "true"


def cell_text(text, name):
    """The text of one cell group of a written library."""
    start = text.index(f'cell ("{name}")')
    following = text.find("    cell (", start + 1)
    return text[start:] if following < 0 else text[start:following]


def test_t0_reference_stands_beside_the_attributes_of_a_latch_and_a_flip_flop(hd, tmp_path):
    made = latch_result()
    made["metastability"]["nominal"] = {"rise": 3.9602e-10, "fall": 2.6873e-10}
    made["metastability"]["reference"]["level"] = {"rise": 0.9, "fall": 0.1}
    text, _ = written([made, result()], hd, tmp_path)
    latch, flop = cell_text(text, LATCH), cell_text(text, "sky130_fd_sc_hd__dfxtp_1")
    notes = {
        latch: ("/* resolution time counted from the D-to-Q delay with GATE high: rising and falling data "
                "0.39602 at 90% and 0.26873 at 10% of the supply, */"),
        flop: ("/* resolution time counted from the clock-to-Q delay from CLK: rising and falling data "
               "0.312 at 50% and 0.287 at 50% of the supply, */"),
    }
    for body, note in notes.items():
        assert note in body and body.index(note) < body.index("sync_t0 :")
        assert "/* input slew 0.0531329 and load 0.00342157 (1ns, 1pf) */" in body
    assert "D-to-Q" not in flop


@pytest.mark.parametrize("change", [
    lambda meta: meta.pop("reference"),
    lambda meta: meta.pop("nominal"),
    lambda meta: meta["reference"].update(slew=0.0),
    lambda meta: meta["reference"].update(load=-1e-15),
    lambda meta: meta["reference"]["level"].update(rise=1.0),
    lambda meta: meta["reference"]["level"].update(fall=0.0),
    lambda meta: meta["reference"]["level"].pop("fall"),
    lambda meta: meta["nominal"].update(rise=float("nan")),
], ids=["no_reference", "no_nominal", "zero_slew", "negative_load", "level_one", "level_zero",
        "no_fall_level", "garbled_delay"])
def test_result_without_sound_reference_conditions_is_left_out(hd, tmp_path, change):
    made = result()
    change(made["metastability"])
    text, _ = written([made], hd, tmp_path)
    assert "sync_t0 :" not in text
    assert "metastability attributes left out: metastability reference:" in text


@pytest.mark.parametrize("edge, message", [("rising_edge", "capture edge 'rising_edge' is neither"),
                                           (None, "roles has no edge"), ("nokit", "capture edge 'nokit'")])
def test_latch_with_a_garbled_capture_edge_fails(hd, tmp_path, edge, message):
    made = latch_result()
    made["roles"]["edge"] = edge
    with pytest.raises(ValueError, match=message):
        write_library([made], hd, tmp_path / "latch.lib")


def test_latch_with_flip_flop_beside_it(hd, tmp_path):
    _, library = written([latch_result(), result()], hd, tmp_path)
    assert cell_of(library, LATCH).get_group("latch", "IQ")["enable"] == "GATE"
    assert cell_of(library).get_group("ff", "IQ")["clocked_on"] == "CLK"


def test_flip_flop_kind_written_as_without_one(hd, tmp_path):
    typed = result()
    typed["roles"]["kind"] = "flip-flop"
    assert (write_library([typed], hd, tmp_path / "typed.lib")
            == write_library([result()], hd, tmp_path / "untyped.lib"))


def drop_arc(timing_type):
    def change(made):
        made["arcs"] = [arc for arc in made["arcs"] if arc["timing_type"] != timing_type]
    return change


def retype_arc(old, new):
    def change(made):
        for arc in made["arcs"]:
            if arc["timing_type"] == old:
                arc["timing_type"] = new
    return change


def set_role(name, value):
    def change(made):
        made["roles"][name] = value
    return change


def drop_kind(made):
    del made["roles"]["kind"]


def ff_state(made):
    made["state"] = {"group": "ff", "names": ["IQ", "IQ_N"], "clocked_on": "GATE", "next_state": "D"}


@pytest.mark.parametrize("change, message", [
    (drop_arc("combinational"),                   "dlxtp_1 has no combinational arc D->Q"),
    (drop_arc("rising_edge"),                     "dlxtp_1 has no rising_edge arc GATE->Q"),
    (drop_arc("setup_falling"),                   "dlxtp_1 has no setup_falling arc GATE->D"),
    (drop_arc("hold_falling"),                    "dlxtp_1 has no hold_falling arc GATE->D"),
    (retype_arc("setup_falling", "setup_rising"), "dlxtp_1 has no setup_falling arc GATE->D"),
    (retype_arc("hold_falling", "hold_rising"),   "dlxtp_1 has no hold_falling arc GATE->D"),
    (retype_arc("rising_edge", "falling_edge"),   "dlxtp_1 has no rising_edge arc GATE->Q"),
    (set_role("edge", "rising"),                  "dlxtp_1 has no falling_edge arc GATE->Q"),
    (set_role("kind", "flop"),                    "dlxtp_1 kind 'flop' is neither flip-flop nor latch"),
    (set_role("kind", None),                      "dlxtp_1 kind None is neither"),
    (set_role("kind", ["latch"]),                 r"dlxtp_1 kind \['latch'\] is neither"),
    (drop_kind,                                   "dlxtp_1 has no falling_edge arc GATE->Q"),
    (ff_state,                                    "dlxtp_1 is a latch, but its state group is 'ff'"),
], ids=["no_combinational", "no_opening_edge", "no_setup", "no_hold", "setup_rising",
        "hold_rising", "closing_edge_delay", "capture_on_rising", "unknown_kind", "kind_none",
        "kind_a_list", "no_kind_read_as_flip_flop", "ff_state"])
def test_latch_result_without_its_arcs_fails(hd, tmp_path, change, message):
    made = latch_result()
    change(made)
    with pytest.raises(ValueError, match=message):
        write_library([made], hd, tmp_path / "written.lib")
    assert not (tmp_path / "written.lib").exists()


# -----------------------------------------------------------------------------
# Constraint arcs that miss between grid points
# -----------------------------------------------------------------------------
# The hold arc's rise table lies near 15 ps, where the bound is its 2 ps
# floor, and its fall table near 405 ps, where the bound is 5%. The rise
# miss uses 2.15 of its bound, the fall miss 1.37 of its larger one: the
# worst is the share of the bound, not the error.

WORST = ("/* hold_rising arc CLK->D left out: rise_constraint at related_pin_transition 0.21 and "
         "constrained_pin_transition 0.55 (1ns) misses its direct value by +4.30 ps against 2.00 ps */")


def hold_arc(made):
    """The result's hold arc with a rise table on the 2 ps bound and a fall table on 5%."""
    arc = made["arcs"][2]
    arc["tables"] = {"rise_constraint": table(10e-12, 2, 3), "fall_constraint": table(400e-12, 2, 3)}
    return arc


def misses(arc):
    return off(arc, "rise", POINT, 4.3e-12) | off(arc, "fall", POINT, -30e-12)


def constraint_types(library):
    pin = cell_of(library).get_group("pin", "D")
    return [str(group["timing_type"]).strip('"') for group in pin.get_groups("timing")]


@pytest.mark.parametrize("reverse, first", [(False, "rise"), (True, "fall")], ids=["rise_first", "fall_first"])
def test_arc_missing_between_points_is_left_out_with_its_worst_miss(hd, tmp_path, reverse, first):
    made = result()
    arc = hold_arc(made)
    arc["between"] = checks(arc, off(arc, "rise", OTHER, 0.1e-12) | misses(arc))
    if reverse:
        arc["between"].reverse()
    missed = [check for check in arc["between"] if not check["passed"]]
    assert [check["edge"] for check in missed][0] == first and len(missed) == 2

    text, library = written([made], hd, tmp_path)
    assert text.count(WORST) == 1
    assert constraint_types(library) == ["setup_rising"]


def on_bound(looked_up, side):
    """The direct value furthest from a lookup on one side, -1 below or 1 above, whose bound holds it."""
    def holds(direct):
        return abs(looked_up - direct) <= constraints.bound(direct)

    away = side * math.inf
    direct = constraints.accepted(looked_up)[side > 0]
    while not holds(direct):
        direct = math.nextafter(direct, looked_up)
    while holds(math.nextafter(direct, away)):
        direct = math.nextafter(direct, away)
    return direct


# The rise direct value lies below its lookup and the fall one above, each
# on its bound or one binary step past it.

@pytest.mark.parametrize("rise_past, fall_past", [(False, False), (True, False), (False, True)],
                         ids=["on_the_bound", "rise_past", "fall_past"])
def test_arc_within_its_bound_between_points_is_written(hd, tmp_path, rise_past, fall_past):
    made = result()
    arc = hold_arc(made)
    directs = {}
    for edge, side, past in (("rise", -1, rise_past), ("fall", 1, fall_past)):
        direct = on_bound(lookup(arc, edge, POINT), side)
        directs[(edge, *POINT)] = math.nextafter(direct, side * math.inf) if past else direct
    arc["between"] = checks(arc, directs)
    assert [check["edge"] for check in arc["between"] if not check["passed"]] == \
           ["rise"] * rise_past + ["fall"] * fall_past

    text, library = written([made], hd, tmp_path)
    left = "/* hold_rising arc CLK->D left out" in text
    assert left == (rise_past or fall_past)
    assert constraint_types(library) == ["setup_rising"] + ["hold_rising"] * (not left)


# A check judged by its bracket passed and names no miss.

@pytest.mark.parametrize("directs", [
    lambda arc: {},
    lambda arc: off(arc, "rise", POINT, 0.5e-12),
], ids=["inside", "with_a_direct_value"])
def test_arc_judged_by_its_brackets_is_written(hd, tmp_path, directs):
    made = result()
    arc = made["arcs"][2]
    arc["between"] = checks(arc, directs(arc))
    text, library = written([made], hd, tmp_path)
    assert "left out" not in text.split("cell (")[1]
    timing(cell_of(library), "D", "hold_rising")


@pytest.mark.parametrize("miss_first", [False, True], ids=["judged_first", "miss_first"])
def test_judged_check_leaves_the_worst_miss_to_the_direct_values(hd, tmp_path, miss_first):
    made = result()
    arc = hold_arc(made)
    arc["between"] = checks(arc, off(arc, "rise", POINT, 4.3e-12))
    if miss_first:
        arc["between"].sort(key=lambda check: "direct" not in check)
    assert ("direct" in arc["between"][0]) == miss_first

    text, library = written([made], hd, tmp_path)
    assert text.count(WORST) == 1
    assert constraint_types(library) == ["setup_rising"]


def direct_check(arc, edge):
    return next(check for check in arc["between"] if check["edge"] == edge and "direct" in check)


def judged_check(arc):
    return next(check for check in arc["between"] if check["edge"] == "rise" and "direct" not in check)


@pytest.mark.parametrize("change, message", [
    (lambda arc: arc.pop("between"),                                "has no between"),
    (lambda arc: arc.update(between=[]),                            "has no checks between grid points"),
    (lambda arc: direct_check(arc, "rise").update(passed=False),    "verdict does not follow"),
    (lambda arc: direct_check(arc, "fall").update(passed=True, error=2 * direct_check(arc, "fall")["bound"]),
     "verdict does not follow"),
    (lambda arc: direct_check(arc, "rise").update(bound=0.0),       "is not positive"),
    (lambda arc: direct_check(arc, "rise").update(error=float("nan")), "is not finite"),
    (lambda arc: direct_check(arc, "rise").pop("direct"),           "between check has no low"),
    (lambda arc: direct_check(arc, "rise").update(direct=None),     "between check has no direct"),
    (lambda arc: direct_check(arc, "rise").update(edge="both"),     "has no edge or no verdict"),
    (lambda arc: direct_check(arc, "rise").update(passed="yes"),    "has no edge or no verdict"),
    (lambda arc: judged_check(arc).update(passed=False),            "judged by its bracket has no direct value"),
    (lambda arc: judged_check(arc).update(looked_up=judged_check(arc)["high"] + 1e-15),
     "judged by its bracket has no direct value"),
    (lambda arc: judged_check(arc).update(looked_up=judged_check(arc)["low"] - 1e-15),
     "judged by its bracket has no direct value"),
    (lambda arc: judged_check(arc).update(low=judged_check(arc)["high"] + 1e-12),
     "judged by its bracket has no direct value"),
    (lambda arc: judged_check(arc).pop("low"),                      "between check has no low"),
    (lambda arc: judged_check(arc).update(low=None),                "between check has no low"),
    (lambda arc: judged_check(arc).pop("high"),                     "between check has no high"),
    (lambda arc: judged_check(arc).update(low="95e-12"),            "between check low is not a number"),
    (lambda arc: judged_check(arc).update(low=float("nan")),        "between check low is not finite"),
    (lambda arc: judged_check(arc).update(passed="yes"),            "has no edge or no verdict"),
], ids=["no_checks", "empty", "false_fail", "false_pass", "zero_bound", "nan_error", "no_direct",
        "direct_none", "unknown_edge", "verdict_text", "judged_failed", "judged_above", "judged_below",
        "judged_reversed", "judged_no_low", "judged_low_none", "judged_no_high", "judged_low_text",
        "judged_low_nan", "judged_verdict_text"])
def test_garbled_between_checks_fail(hd, tmp_path, change, message):
    made = result()
    change(made["arcs"][1])
    with pytest.raises(ValueError, match=re.escape(message)):
        write_library([made], hd, tmp_path / "written.lib")
    assert not (tmp_path / "written.lib").exists()


# -----------------------------------------------------------------------------
# Between checks against the arc's own tables and index
# -----------------------------------------------------------------------------
# The setup arc's rise check at POINT has a direct value 5 ps under its
# lookup, large enough that 1e-9 of it passes the 1e-21 s floor. The fall
# check there has its lookup for direct value, an error of 0 that only the
# floor holds. A value scaled by 1 + 2e-9 or 1 - 2e-9 lies past the
# writer's tolerance of 1e-9, and one scaled by 1 + 0.5e-9 or 1 - 0.5e-9
# inside it. The error of 0 moves 1.5e-21 s past the floor or 0.5e-21 s
# inside it, and a point 2e-9 or 2e-10 along its index, which is rounded
# to 9 digits.

SETUP  = "sky130_fd_sc_hd__dfxtp_1 setup_rising arc CLK->D"
AT     = f"{SETUP} between check of rise at 0.21, 0.55"
NEXT   = f"{SETUP} between check of rise at 0.21, 0.115"
FALL   = f"{SETUP} between check of fall at 0.21, 0.55"
PAST   = 1 + 2e-9
INSIDE = 1 + 0.5e-9


def setup_arc(made):
    """The result's setup arc with the rise and fall checks at POINT described above."""
    arc = made["arcs"][1]
    arc["between"] = checks(arc, off(arc, "rise", POINT, 5e-12) | off(arc, "fall", POINT, 0.0))
    assert direct_check(arc, "fall")["error"] == 0.0
    return arc


def scaled(name, factor, edge="rise", direct=True):
    """A change that scales one value of a check, the rise check at POINT or the judged one after it."""
    def change(arc):
        check = direct_check(arc, edge) if direct else judged_check(arc)
        check[name] *= factor
    return change


def relooked(factor, direct=True):
    """A change that scales a check's lookup and keeps its error or bracket in step."""
    def change(arc):
        check = direct_check(arc, "rise") if direct else judged_check(arc)
        check["looked_up"] *= factor
        if direct:
            check["error"] = check["looked_up"] - check["direct"]
        else:
            check["low"], check["high"] = constraints.accepted(check["looked_up"])
    return change


def fall_error(error):
    def change(arc):
        direct_check(arc, "fall")["error"] = error
    return change


def moved(x, y, check=judged_check):
    """A change that moves a check to another point, its lookup and bracket those of the new point."""
    def change(arc):
        found = check(arc)
        found.update(index_1=x, index_2=y, looked_up=lookup(arc, found["edge"], (x, y)))
        found["low"], found["high"] = constraints.accepted(found["looked_up"])
    return change


def wide_bracket(arc):
    judged_check(arc).update(looked_up=20e-12, low=-1.0, high=1.0)


def lookup_on_an_end(end):
    def change(arc):
        check = judged_check(arc)
        check[end] = check["looked_up"]
    return change


def error_naught(arc):
    bound = constraints.bound(99e-12)
    direct_check(arc, "rise").update(looked_up=20e-12, direct=99e-12, error=0.0, bound=bound, passed=True)


def one_check(arc):
    arc["between"] = [judged_check(arc)]


def rise_only(arc):
    arc["between"] = [check for check in arc["between"] if check["edge"] == "rise"]


def last_dropped(arc):
    arc["between"].pop()


def twice(arc):
    arc["between"].append(dict(judged_check(arc)))


def edges_swapped(arc):
    for check in arc["between"]:
        check["edge"] = {"rise": "fall", "fall": "rise"}[check["edge"]]


def other_arc(arc):
    hold = result()["arcs"][2]
    arc["between"] = checks(hold)


@pytest.mark.parametrize("change, message", [
    (scaled("low", PAST, direct=False),           f"{NEXT} has the bracket"),
    (scaled("low", 2 - PAST, direct=False),       f"{NEXT} has the bracket"),
    (scaled("high", PAST, direct=False),          f"{NEXT} has the bracket"),
    (scaled("high", 2 - PAST, direct=False),      f"{NEXT} has the bracket"),
    (wide_bracket,                                f"{NEXT} has the bracket -1 to 1 s"),
    (lookup_on_an_end("low"),                     f"{NEXT} has the bracket"),
    (lookup_on_an_end("high"),                    f"{NEXT} has the bracket"),
    (scaled("error", PAST),                       f"{AT} has the error"),
    (scaled("error", 2 - PAST),                   f"{AT} has the error"),
    (fall_error(1.5e-21),                         f"{FALL} has the error 1.5e-21 s, not its lookup less its "
                                                  f"direct value, 0 s"),
    (fall_error(-1.5e-21),                        f"{FALL} has the error -1.5e-21 s"),
    (error_naught,                                f"{AT} has the error 0 s"),
    (scaled("bound", PAST),                       f"{AT} has the bound"),
    (scaled("bound", 2 - PAST),                   f"{AT} has the bound"),
    (scaled("bound", PAST, edge="fall"),          f"{FALL} has the bound"),
    (relooked(PAST),                              f"{AT} has the lookup"),
    (relooked(2 - PAST),                          f"{AT} has the lookup"),
    (relooked(PAST, direct=False),                f"{NEXT} has the lookup"),
    (relooked(2 - PAST, direct=False),            f"{NEXT} has the lookup"),
    (edges_swapped,                               "has the lookup"),
    (other_arc,                                   "has the lookup"),
    (moved(7, 9),                                 f"{SETUP} between check of rise at 7, 9 is not a point judged"),
    (moved(0.02, 0.03),                           f"{SETUP} between check of rise at 0.02, 0.03 is not a point"),
    (moved(OTHER[0] + 2e-9, OTHER[1]),                   "is not a point judged between grid points of its index"),
    (moved(OTHER[0], OTHER[1] - 2e-9),                   "is not a point judged between grid points of its index"),
    (moved(*POINT),                               f"{SETUP} between check of rise at 0.21, 0.55 appears twice"),
    (twice,                                       f"{NEXT} appears twice"),
    (one_check,                                   f"{SETUP} has no between check at 17 of its 18 points"),
    (rise_only,                                   f"{SETUP} has no between check at 9 of its 18 points judged "
                                                  f"on both edges, the first fall at 0.02, 0.115"),
    (last_dropped,                                f"{SETUP} has no between check at 1 of its 18 points"),
], ids=["low_above", "low_below", "high_above", "high_below", "wide_bracket", "lookup_on_low",
        "lookup_on_high", "error_above", "error_below", "error_floor_above", "error_floor_below",
        "error_naught", "bound_above", "bound_below", "bound_fall", "lookup_above", "lookup_below",
        "judged_lookup_above", "judged_lookup_below", "edges_swapped", "other_arc", "outside",
        "grid_point", "moved_along_index_1", "moved_along_index_2", "onto_a_direct_point", "twice",
        "one_check", "rise_only", "last_dropped"])
def test_between_checks_not_of_the_arc_fail(hd, tmp_path, change, message):
    made = result()
    change(setup_arc(made))
    with pytest.raises(ValueError, match=re.escape(message)):
        write_library([made], hd, tmp_path / "written.lib")
    assert not (tmp_path / "written.lib").exists()


@pytest.mark.parametrize("change", [
    lambda arc: None,
    scaled("low", INSIDE, direct=False),
    scaled("low", 2 - INSIDE, direct=False),
    scaled("high", INSIDE, direct=False),
    scaled("high", 2 - INSIDE, direct=False),
    scaled("error", INSIDE),
    scaled("error", 2 - INSIDE),
    fall_error(0.5e-21),
    fall_error(-0.5e-21),
    scaled("bound", INSIDE),
    scaled("bound", 2 - INSIDE),
    relooked(INSIDE),
    relooked(2 - INSIDE),
    relooked(INSIDE, direct=False),
    relooked(2 - INSIDE, direct=False),
    moved(OTHER[0] + 2e-10, OTHER[1]),
    moved(OTHER[0], OTHER[1] - 2e-10),
], ids=["as_built", "low_above", "low_below", "high_above", "high_below", "error_above", "error_below",
        "error_floor_above", "error_floor_below", "bound_above", "bound_below", "lookup_above",
        "lookup_below", "judged_lookup_above", "judged_lookup_below", "moved_along_index_1",
        "moved_along_index_2"])
def test_between_checks_within_their_tolerance_are_written(hd, tmp_path, change):
    made = result()
    change(setup_arc(made))
    text, library = written([made], hd, tmp_path)
    assert "left out" not in text.split("cell (")[1]
    timing(cell_of(library), "D", "setup_rising")


def test_flip_flop_with_latch_state_fails(hd, tmp_path):
    made = result()
    made["roles"]["kind"] = "flip-flop"
    made["state"] = {"group": "latch", "names": ["IQ", "IQ_N"], "enable": "CLK", "data_in": "D"}
    with pytest.raises(ValueError, match="dfxtp_1 is a flip-flop, but its state group is 'latch'"):
        write_library([made], hd, tmp_path / "written.lib")


# -----------------------------------------------------------------------------
# Left out cells
# -----------------------------------------------------------------------------

def test_failed_metastability_leaves_out_only_the_sync_attributes(hd, tmp_path):
    failed = result("sky130_fd_sc_hd__dfrtp_1", reset=True)
    failed["metastability"]["passed"] = False
    failed["metastability"]["checks"] = [{"name": "convergence_line", "passed": False},
                                         {"name": "kick", "passed": True}]
    untimed = result("sky130_fd_sc_hd__dfxtp_2")
    del untimed["metastability"]["t0"]
    results = [result(), failed, untimed]

    text = write_library(results, hd, tmp_path / "written.lib")
    cells = {name: body for name, body in re.findall(r'cell \("([^"]+)"\) \{(.*?)\n    \}\n', text, re.S)}
    assert sorted(cells) == ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfxtp_1",
                             "sky130_fd_sc_hd__dfxtp_2"]
    assert "sync_tau :" in cells["sky130_fd_sc_hd__dfxtp_1"]
    for name in ("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfxtp_2"):
        for attribute in ("sync_tau", "sync_t0", "sync_t_min", "sync_t_flip", "sync_t0_flip"):
            assert f"{attribute} :" not in cells[name]
        assert "cell_rise" in cells[name]
    assert left_out(results) == [
        ("sky130_fd_sc_hd__dfrtp_1", "metastability checks failed: convergence_line"),
        ("sky130_fd_sc_hd__dfxtp_2", "metastability result has no t0"),
    ]


MISSED = "baseline fit: rise side 0: the fit range cannot start at rank 3 of 12"


def missed(message=MISSED, cell="sky130_fd_sc_hd__dfrtp_1"):
    """A result whose metastability part failed: its tables and the failed record alone."""
    made = result(cell, reset=True)
    made["metastability"] = {"passed": False, "failed": message}
    return made


def test_failed_metastability_part_keeps_the_tables_and_names_its_stage(hd, tmp_path):
    from stasync.models import window_table

    results = [result(), missed()]
    text, library = written(results, hd, tmp_path)
    body = cell_text(text, "sky130_fd_sc_hd__dfrtp_1")
    assert f"/* metastability attributes left out: metastability failed: {MISSED} */" in body
    assert "sync_" not in body and "deck keys" not in body
    assert "cell_rise" in body and "rise_constraint" in body
    assert timing(cell_of(library, "sky130_fd_sc_hd__dfrtp_1"), "D", "hold_rising")
    assert left_out(results) == [("sky130_fd_sc_hd__dfrtp_1", f"metastability failed: {MISSED}")]

    # the window table follows the Liberty
    windows = window_table.write_window_table(results, hd, tmp_path / "window.toml")
    assert "[cell.sky130_fd_sc_hd__dfxtp_1]" in windows and "sky130_fd_sc_hd__dfrtp_1" not in windows


@pytest.mark.parametrize("message, shown", [
    ("meta rise convergence: ngspice reported at line 12: */ end\nof run",
     "meta rise convergence: ngspice reported at line 12: * / end of run"),
    ("analysis: first line\r\n\n   second line */", "analysis: first line second line * /"),
    ("searches fall: a step of 5 \u00b5s\u2028past the end", "searches fall: a step of 5 \\xb5s past the end"),
])
def test_failed_message_stays_inside_one_comment_line(hd, tmp_path, message, shown):
    text, library = written([result(), missed(message)], hd, tmp_path)
    line = f"        /* metastability attributes left out: metastability failed: {shown} */"
    assert line in text.splitlines()
    assert cell_text(text, "sky130_fd_sc_hd__dfrtp_1").count("*/") == 1
    assert cell_of(library, "sky130_fd_sc_hd__dfrtp_1")["area"] == pytest.approx(20.0192)


@pytest.mark.parametrize("message", ["", " \n ", 3, None])
def test_failed_record_without_a_message_is_still_left_out(hd, message):
    assert left_out([result(), missed(message)]) == [
        ("sky130_fd_sc_hd__dfrtp_1", "metastability failed without a message")]


def no_window(meta):
    del meta["window"]


def no_t_min(meta):
    del meta["window"]["t_min"]


def no_segments(meta):
    meta["window"]["segments"] = None


def window_not_a_mapping(meta):
    meta["window"] = [meta["window"]]


def t_min_as_text(meta):
    meta["window"]["t_min"] = "2.31e-10"


def t_deep_not_finite(meta):
    meta["window"]["t_deep"] = math.nan


def hold_negative(meta):
    meta["window"]["hold"] = -1e-8


def t_deep_before_t_min(meta):
    meta["window"]["t_deep"] = math.nextafter(2.31e-10, 0)


def hold_before_t_deep(meta):
    meta["window"]["hold"] = math.nextafter(1.43e-9, 0)
    meta["window"]["bands"]["1.43e-09"] = [1.0, 1.0]


def hold_at_t_deep(meta):
    meta["window"]["hold"] = 1.43e-9
    meta["window"]["segments"].pop()
    meta["window"]["flip_span"] = None
    meta["window"]["bands"]["1.43e-09"] = [1.0, 1.0]


def t_deep_at_t_min(meta):
    meta["window"]["t_deep"] = 2.31e-10


def segment_t0_above(share):
    def change(meta):
        meta["window"]["segments"][0][1] = 5.36e-12 * (1 + share)
    return change


def segment_t0_below(share):
    def change(meta):
        meta["window"]["segments"][0][1] = 5.36e-12 * (1 - share)
    return change


def first_segment_late(meta):
    meta["window"]["segments"][0][0] = 1e-12


def segments_as_text(meta):
    meta["window"]["segments"] = "0.0, 5.36e-12"


def flip_at(start, span=None):
    def change(meta):
        meta["window"]["segments"][1][0] = start
        if span is not None:
            meta["window"]["flip_span"] = span
    return change


def span_of(span):
    def change(meta):
        meta["window"]["flip_span"] = span
    return change


def no_flip_span(meta):
    del meta["window"]["flip_span"]


def span_without_flip(meta):
    meta["window"]["segments"].pop()


def band_at_hold(band):
    def change(meta):
        meta["window"]["bands"]["1e-08"] = band
    return change


def band_at_half_the_hold(band):
    def change(meta):
        meta["window"]["bands"]["5e-09"] = band
    return change


def no_bands(meta):
    del meta["window"]["bands"]


def bands_not_a_mapping(meta):
    meta["window"]["bands"] = [[1.83e-3, 546.4]]


def no_band_at_the_hold(meta):
    del meta["window"]["bands"]["1e-08"]


def table_short_of_t_min(meta):
    meta["window"]["table"][-1][0] = 2.30e-10


def table_past_t_min(meta):
    meta["window"]["table"].append([2.5e-10, 1.5e-13])


def table_rising(meta):
    meta["window"]["table"][3][1] = 2.7e-12


def table_row_of_three(meta):
    meta["window"]["table"][1].append(1e-12)


@pytest.mark.parametrize("change, reason", [
    (no_window,                  "metastability result has no window"),
    (no_t_min,                   "metastability window: no t_min"),
    (no_segments,                "metastability window: no segments"),
    (window_not_a_mapping,       "metastability window: not a mapping"),
    (t_min_as_text,              "metastability window: t_min is not a number"),
    (t_deep_not_finite,          "metastability window: t_deep is not finite"),
    (hold_negative,              "metastability window: hold is not positive"),
    (t_deep_before_t_min,        "t_deep 2.3099999999999998e-10 s lies before t_min 2.31e-10 s"),
    (hold_before_t_deep,         "hold 1.4299999999999998e-09 s lies before t_deep 1.43e-09 s"),
    (segment_t0_above(2e-9),     "segment 0 T0 5.36000001072e-12 s is not t0 5.36e-12 s"),
    (segment_t0_below(2e-9),     "segment 0 T0 5.35999998928e-12 s is not t0 5.36e-12 s"),
    (first_segment_late,         "the first window segment starts at 1.000 ps, not 0"),
    (segments_as_text,           "metastability window: segments is not a list"),
    (flip_at(1.43e-9),           "segment at 1430.000 ps lies outside t_deep to hold"),
    (flip_at(math.nextafter(1e-8, 1)), "segment at 10000.000 ps lies outside t_deep to hold"),
    (table_short_of_t_min,       "lies outside the table"),
    (table_past_t_min,           "table ends at 250.000 ps, not at t_min"),
    (table_rising,               "W does not fall at t 143.000 ps"),
    (table_row_of_three,         "is not a \\(t, value\\) pair"),
    (no_flip_span,               "metastability window: no flip_span$"),
    (span_of(None),              "flip at 3870.000 ps has no flip_span"),
    (span_without_flip,          "flip_span without a flip segment ends before the hold"),
    (span_of("3.7e-9, 4.19e-9"), "flip_span is not a pair"),
    (span_of([3.7e-9, 3.8e-9, 4.19e-9]), "flip_span is not a pair"),
    (span_of([3.7e-9, "4.19e-9"]), "flip_span is not a number"),
    (span_of([math.nan, 4.19e-9]), "flip_span is not finite"),
    (span_of([-3.7266e-9, 4.19e-9]),
     "flip_span -3726.600 ps to 4190.000 ps is not an interval after t_deep and within the hold"),
    (span_of([1.43e-9, 4.19e-9]),
     "flip_span 1430.000 ps to 4190.000 ps is not an interval"),
    (span_of([3.7266e-9, math.nextafter(1e-8, 1)]),
     "flip_span 3726.600 ps to 10000.000 ps is not an interval"),
    (span_of([3.87e-9, 3.87e-9]),
     "flip_span 3870.000 ps to 3870.000 ps is not an interval"),
    (span_of([4.19e-9, 3.7266e-9]),
     "flip_span 4190.000 ps to 3726.600 ps is not an interval"),
    (span_of([math.nextafter(3.87e-9, 1), 4.19e-9]),
     "flip at 3870.000 ps lies outside its flip_span"),
    (span_of([3.7266e-9, math.nextafter(3.87e-9, 0)]),
     "flip at 3870.000 ps lies outside its flip_span"),
    (no_bands,                   "metastability window: no bands$"),
    (bands_not_a_mapping,        "bands is not a mapping"),
    (no_band_at_the_hold,        "no band at the hold, 1e-08 s"),
    (band_at_hold("0.00183, 546.4"), "band_at_hold is not a pair"),
    (band_at_hold([1.83e-3]),    "band_at_hold is not a pair"),
    (band_at_hold([1.83e-3, math.inf]), "band_at_hold is not finite"),
    (band_at_hold([546.4, 1.83e-3]),
     "band_at_hold \\[546.4, 0.00183\\] is not positive around 1"),
    (band_at_hold([math.nextafter(1, 2), 546.4]),
     "band_at_hold \\[1.0000000000000002, 546.4\\] is not positive around 1"),
    (band_at_hold([1.83e-3, math.nextafter(1, 0)]),
     "band_at_hold \\[0.00183, 0.9999999999999999\\] is not positive around 1"),
    (band_at_hold([0.0, 546.4]), "band_at_hold \\[0.0, 546.4\\] is not positive around 1"),
    (band_at_hold([-1.83e-3, 546.4]), "band_at_hold \\[-0.00183, 546.4\\] is not positive"),
])
def test_garbled_window_leaves_out_the_metastability_attributes(hd, tmp_path, change, reason):
    made = result()
    change(made["metastability"])
    [(cell, found)] = left_out([made])
    assert cell == "sky130_fd_sc_hd__dfxtp_1"
    assert re.search(reason, found), found
    text = write_library([made], hd, tmp_path / "written.lib")
    assert "metastability attributes left out: metastability " in text
    assert "sync_" not in text.split("cell (")[1]
    assert "cell_rise" in text


@pytest.mark.parametrize("change", [
    t_deep_at_t_min, hold_at_t_deep, segment_t0_above(0.5e-9), segment_t0_below(0.5e-9),
    flip_at(math.nextafter(1.43e-9, 1), [math.nextafter(1.43e-9, 1), 1.9e-9]),
    flip_at(1e-8, [9.8566e-9, 1e-8]),
    span_of([math.nextafter(1.43e-9, 1), 4.19e-9]), span_of([3.7266e-9, 1e-8]),
    span_of([3.87e-9, math.nextafter(3.87e-9, 1)]), span_of([3.7266e-9, 3.87e-9]),
    band_at_hold([1.0, 546.4]), band_at_hold([1.83e-3, 1.0]), band_at_hold([5e-324, 546.4]),
    band_at_half_the_hold([546.4, 1.83e-3]),
])
def test_window_just_inside_is_written(hd, tmp_path, change):
    made = result()
    change(made["metastability"])
    assert left_out([made]) == []
    _, library = written([made], hd, tmp_path)
    assert float(cell_of(library)["sync_t_min"]) == pytest.approx(0.231, rel=1e-12)


def flip_on_both_edges(cell="sky130_fd_sc_hd__dfxtp_1"):
    """A result whose window has a flip of each data edge inside the hold."""
    made = result(cell)
    window = made["metastability"]["window"]
    window["segments"].append([5.2e-9, 1.13e-11])
    window["flips"]["fall"] = {"flip": 5.2e-9, "q_held": 0.11, "return": 2.9e-10}
    return made


def test_flip_on_both_edges_leaves_out_only_that_cell(hd, tmp_path):
    results = [flip_on_both_edges(), result("sky130_fd_sc_hd__dfrtp_1", reset=True)]
    reason = "metastability window: 3 segments, more than the 2 the Liberty attributes hold"
    assert left_out(results) == [("sky130_fd_sc_hd__dfxtp_1", reason)]

    _, library = written(results, hd, tmp_path)
    kept = cell_of(library, "sky130_fd_sc_hd__dfrtp_1")
    assert float(kept["sync_t0_flip"]) == pytest.approx(0.00894, rel=1e-12)
    dropped = cell_of(library)
    for attribute in ("sync_tau", "sync_t0", "sync_t_min", "sync_t_flip", "sync_t0_flip"):
        assert dropped.get(attribute) is None
    text = (tmp_path / "written.lib").read_text()
    assert f"/* metastability attributes left out: {reason} */" in text


# -----------------------------------------------------------------------------
# Run of each cell
# -----------------------------------------------------------------------------

def cell_bodies(text):
    return dict(re.findall(r'cell \("([^"]+)"\) \{(.*?)\n    \}\n', text, re.S))


def test_each_cell_names_its_run_by_sorted_deck_keys(hd, tmp_path):
    failed = result("sky130_fd_sc_hd__dfrtp_1", reset=True)
    failed["metastability"]["passed"] = False
    failed["metastability"]["checks"] = [{"name": "kick", "passed": False}]
    failed["metastability"]["keys"] = {"hold_rise": "ffffffffffff", "baseline_fall": "000000000000"}

    cells = cell_bodies(write_library([result(), failed], hd, tmp_path / "written.lib"))
    passed = cells["sky130_fd_sc_hd__dfxtp_1"].splitlines()
    assert passed[1:3] == ["        area : 20.01920000;", f"        {RUN}"]
    assert cells["sky130_fd_sc_hd__dfxtp_1"].count("deck keys") == 1

    # a cell left out keeps the run of its timing tables
    run = "/* deck keys: baseline_fall 000000000000, hold_rise ffffffffffff */"
    assert cells["sky130_fd_sc_hd__dfrtp_1"].splitlines()[2] == f"        {run}"
    assert "metastability attributes left out: metastability checks failed: kick" \
        in cells["sky130_fd_sc_hd__dfrtp_1"]


def keys_of(value):
    def change(meta):
        meta["keys"] = value
    return change


def key_of(name, value):
    def change(meta):
        meta["keys"][name] = value
    return change


def no_keys(meta):
    del meta["keys"]


@pytest.mark.parametrize("change, reason", [
    (no_keys,                                  "metastability result has no deck keys"),
    (keys_of(None),                            "metastability result has no deck keys"),
    (keys_of({}),                              "metastability result has no deck keys"),
    (keys_of([["baseline_rise", "0b0a450f20bc"]]), "metastability result has no deck keys"),
    (key_of("baseline_rise", "0b0a450f20b"),   "metastability deck key baseline_rise is not twelve hex digits"),
    (key_of("baseline_rise", "0b0a450f20bc0"), "metastability deck key baseline_rise is not twelve hex digits"),
    (key_of("baseline_rise", "0B0A450F20BC"),  "metastability deck key baseline_rise is not twelve hex digits"),
    (key_of("baseline_rise", "0b0a450f20bg"),  "metastability deck key baseline_rise is not twelve hex digits"),
    (key_of("baseline_rise", None),            "metastability deck key baseline_rise is not twelve hex digits"),
    (key_of("hold */ rise", "75d945f32747"),
     "metastability result has a deck key name that is not a Liberty name"),
])
def test_result_without_sound_deck_keys_is_left_out(hd, tmp_path, change, reason):
    made = result()
    change(made["metastability"])
    assert left_out([made]) == [("sky130_fd_sc_hd__dfxtp_1", reason)]
    text = write_library([made], hd, tmp_path / "written.lib")
    body = cell_bodies(text)["sky130_fd_sc_hd__dfxtp_1"]
    assert f"/* metastability attributes left out: {reason} */" in body
    assert "deck keys:" not in body and "sync_" not in body and "*/ rise" not in body
    assert "cell_rise" in body


def test_one_sound_deck_key_names_the_run(hd, tmp_path):
    made = result()
    made["metastability"]["keys"] = {"baseline_rise": "0123456789ab"}
    assert left_out([made]) == []
    text, library = written([made], hd, tmp_path)
    assert "/* deck keys: baseline_rise 0123456789ab */" in text
    assert float(cell_of(library)["sync_tau"]) == pytest.approx(0.0717, rel=1e-12)


# -----------------------------------------------------------------------------
# Command output folder
# -----------------------------------------------------------------------------
# The liberty command prints each written path relative to the project where
# it lies inside it, and as given otherwise.

@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project folder holding one result of hd dfxtp_1; chdir into it."""
    folder = tmp_path / "project"
    (folder / "stasync").mkdir(parents=True)
    (folder / "pyproject.toml").write_text("")
    made = result()
    for key in RESULT_KEYS["metastability"]:
        made["metastability"].setdefault(key, None)
    path = folder / "build" / "results" / "sky130_fd_sc_hd" / CORNER["name"] / "baseline" / \
        "sky130_fd_sc_hd__dfxtp_1.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(made))
    monkeypatch.chdir(folder)
    return folder


NAMES = ["sky130_fd_sc_hd__tt_025C_1v80_stasync.lib",
         "sky130_fd_sc_hd__tt_025C_1v80_stasync_window.toml"]


def liberty_command(output, capsys):
    status = cli.main(["liberty", "--cell", "sky130_fd_sc_hd__dfxtp_1", "--output", output])
    captured = capsys.readouterr()
    assert status == 0, captured.err
    return captured.out.splitlines()


def test_liberty_output_outside_the_project_printed_as_given(project, capsys):
    outside = project.parent / "elsewhere"
    assert liberty_command(str(outside), capsys) == [f"wrote {outside / name}" for name in NAMES]
    for name in NAMES:
        assert (outside / name).is_file()
    assert RUN in (outside / NAMES[0]).read_text()


@pytest.mark.parametrize("given", ["models", "absolute"])
def test_liberty_output_inside_the_project_printed_relative(project, capsys, given):
    output = str(project / "models") if given == "absolute" else "models"
    assert liberty_command(output, capsys) == [f"wrote models/{name}" for name in NAMES]
    for name in NAMES:
        assert (project / "models" / name).is_file()


def test_liberty_command_names_a_failed_metastability_part(project, capsys):
    made = result()
    made["metastability"] = {"passed": False, "failed": f"{MISSED} */\nnext"}
    path = project / "build" / "results" / "sky130_fd_sc_hd" / CORNER["name"] / "baseline" / \
        "sky130_fd_sc_hd__dfxtp_1.json"
    path.write_text(json.dumps(made))
    assert liberty_command("models", capsys) == [
        f"LEFT OUT metastability attributes of sky130_fd_sc_hd__dfxtp_1 {CORNER['name']}: "
        f"metastability failed: {MISSED} * / next",
        *(f"wrote models/{name}" for name in NAMES)]
    assert "cell_rise" in (project / "models" / NAMES[0]).read_text()
    assert "[cell." not in (project / "models" / NAMES[1]).read_text()


# -----------------------------------------------------------------------------
# Malformed input
# -----------------------------------------------------------------------------

def short_rows(results, header):
    results[0]["arcs"][0]["tables"]["cell_rise"].pop()
    return results, header


def short_columns(results, header):
    results[0]["arcs"][1]["tables"]["fall_constraint"][1].pop()
    return results, header


def infinite_table(results, header):
    results[0]["arcs"][0]["tables"]["cell_fall"][1][1] = math.nan
    return results, header


def infinite_tau(results, header):
    results[0]["metastability"]["tau"] = math.inf
    return results, header


def no_time_unit(results, header):
    return results, dataclasses.replace(header, time_unit="")


def no_capacitance_unit(results, header):
    return results, dataclasses.replace(header, capacitance_unit=None)


def unknown_timing_type(results, header):
    results[0]["arcs"][2]["timing_type"] = "hold_sideways"
    return results, header


def no_results(results, header):
    return [], header


def two_corners(results, header):
    other = result("sky130_fd_sc_hd__dfxtp_2")
    other["corner"]["name"] = "ss_n40C_1v44"
    return results + [other], header


def two_libraries(results, header):
    return results + [result("sky130_fd_sc_hdll__dfxtp_1", "sky130_fd_sc_hdll")], header


def none_in_table(results, header):
    results[0]["arcs"][1]["tables"]["rise_constraint"][0][2] = None
    return results, header


def only_cell_rise(results, header):
    tables = results[0]["arcs"][0]["tables"]
    results[0]["arcs"][0]["tables"] = {"cell_rise": tables["cell_rise"]}
    return results, header


def no_fall_constraint(results, header):
    del results[0]["arcs"][2]["tables"]["fall_constraint"]
    return results, header


def no_arcs(results, header):
    results[0]["arcs"] = []
    return results, header


def no_setup(results, header):
    del results[0]["arcs"][1]
    return results, header


def no_hold(results, header):
    del results[0]["arcs"][2]
    return results, header


def falling_capture(results, header):
    results[0]["roles"]["edge"] = "falling"
    return results, header


def data_pin_not_in_cell(results, header):
    results[0]["roles"]["data"] = ["D", "DE"]
    return results, header


def no_roles(results, header):
    del results[0]["roles"]
    return results, header


def no_recorded_header(results, header):
    del results[0]["header"]
    return results, header


def no_recorded_derate(results, header):
    del results[0]["header"]["slew_derate_from_library"]
    return results, header


def recorded_in_picoseconds(results, header):
    results[0]["header"]["time_unit"] = "1ps"
    return results, header


def written_in_picoseconds(results, header):
    return results, kit.read_header((CASES / "header_1ps.lib").read_text())


def recorded_derate_lower(results, header):
    results[0]["header"]["slew_derate_from_library"] = 0.5
    return results, header


def written_derate_lower(results, header):
    return results, dataclasses.replace(header, slew_derate=0.5)


def recorded_threshold_lower(results, header):
    results[0]["header"]["slew_lower_threshold_pct_fall"] = 10.0
    return results, header


def recorded_in_femtofarads(results, header):
    results[0]["header"]["capacitive_load_unit"] = [1.0, "ff"]
    return results, header


@pytest.mark.parametrize("change, message", [
    (short_rows,               "cell_rise is not 3 rows of 2"),
    (short_columns,            "fall_constraint is not 2 rows of 3"),
    (infinite_table,           "cell_fall is not finite"),
    (infinite_tau,             "tau is not finite"),
    (no_time_unit,             "no time_unit"),
    (no_capacitance_unit,      "no capacitive_load_unit"),
    (unknown_timing_type,      "unknown timing_type 'hold_sideways'"),
    (no_results,               "no results"),
    (two_corners,              "two or more corners"),
    (two_libraries,            "two or more libraries"),
    (none_in_table,            "rise_constraint is not a number: None"),
    (only_cell_rise,           "dfxtp_1 rising_edge arc CLK->Q has no cell_fall"),
    (no_fall_constraint,       "dfxtp_1 hold_rising arc CLK->D has no fall_constraint"),
    (no_arcs,                  "dfxtp_1 has no rising_edge arc CLK->Q"),
    (no_setup,                 "dfxtp_1 has no setup_rising arc CLK->D"),
    (no_hold,                  "dfxtp_1 has no hold_rising arc CLK->D"),
    (falling_capture,          "dfxtp_1 has no falling_edge arc CLK->Q"),
    (data_pin_not_in_cell,     "dfxtp_1 role pin DE is not an input pin"),
    (no_roles,                 "dfxtp_1 records no pin roles"),
    (no_recorded_header,       "dfxtp_1 records no kit header"),
    (no_recorded_derate,       "dfxtp_1 records no slew_derate_from_library"),
    (recorded_in_picoseconds,
     r"dfxtp_1 was characterised with time_unit '1ps', but the kit header \S+ has '1ns'"),
    (written_in_picoseconds,
     r"dfxtp_1 was characterised with time_unit '1ns', but the kit header \S+ has '1ps'"),
    (recorded_derate_lower,
     r"dfxtp_1 was characterised with slew_derate_from_library 0.5, but .* has 1.0$"),
    (written_derate_lower,
     r"dfxtp_1 was characterised with slew_derate_from_library 1.0, but .* has 0.5$"),
    (recorded_threshold_lower,
     r"dfxtp_1 was characterised with slew_lower_threshold_pct_fall 10.0, but .* has 20.0$"),
    (recorded_in_femtofarads,
     r"dfxtp_1 was characterised with capacitive_load_unit \[1.0, 'ff'\], but .* has \[1.0, 'pf'\]"),
])
def test_malformed_input_raises(hd, tmp_path, change, message):
    results, header = change([result()], hd)
    with pytest.raises(ValueError, match=message):
        write_library(results, header, tmp_path / "written.lib")
    assert not (tmp_path / "written.lib").exists()


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

@pytest.fixture
def both_cells(hd, tmp_path):
    path = tmp_path / "stasync.lib"
    write_library([result(), result("sky130_fd_sc_hd__dfrtp_1", reset=True)], hd, path)
    return path


def test_opensta_reads(both_cells, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {both_cells}\n"
                      "puts \"cells [llength [get_lib_cells */*]]\"\n")
    code, output = run(["sta", "-no_init", "-no_splash", "-exit", str(script)])
    assert code == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert "cells 2" in output, output


def test_yosys_reads(both_cells):
    code, output = run(["yosys", "-q", "-p", f"read_liberty -lib {both_cells}"])
    assert code == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output


def test_opensta_reads_the_latch(hd, tmp_path):
    path = tmp_path / "latch.lib"
    write_library([latch_result()], hd, path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      f"set arcs [lindex [get_timing_edges -of_objects [get_lib_cells */{LATCH}]] 0]\n"
                      "foreach arc $arcs { puts \"role [$arc role]\" }\n")
    code, output = run(["sta", "-no_init", "-no_splash", "-exit", str(script)])
    assert code == 0, output
    assert "Warning" not in output and "Error" not in output, output

    # OpenSTA takes the two delay arcs as a latch's, not as a flip-flop's
    roles = sorted(re.findall(r"^role (.+)$", output, re.M))
    assert roles == ["Latch D to Q", "Latch En to Q", "hold", "setup"], output
