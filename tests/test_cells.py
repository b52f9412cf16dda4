# =============================================================================
# test_cells.py
# Cell table checks and instance lines
# =============================================================================

import copy
import json
import re

import pytest

from stasync import kit, project
from stasync.characterise import decks, runner
from stasync.project import ProjectError

SCAN        = "sky130_fd_sc_hd__sdfrtp_1"
RESET       = "sky130_fd_sc_hd__dfrtp_1"
SCAN_PORTS  = ("CLK", "D", "RESET_B", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q")
RESET_PORTS = ("CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q")

SCAN_ROLES = {
    "kind":          "flip-flop",
    "clock":         "CLK",
    "edge":          "rising",
    "data":          {"D":   {"SCE": 0, "SCD": 0},
                      "SCD": {"SCE": 1, "D": 0},
                      "SCE": [{"D": 0, "SCD": 1}, {"D": 1, "SCD": 0}]},
    "metastability": "D",
    "output":        "Q",
    "static":        {"RESET_B": 1},
    "master":        ["m0", "m1"],
}
RESET_ROLES = {
    "kind":   "flip-flop",
    "clock":  "CLK",
    "edge":   "rising",
    "data":   {"D": {}},
    "output": "Q",
    "static": {"RESET_B": 1},
    "master": ["m0", "m1"],
}


def scan_roles(**changes):
    roles = copy.deepcopy(SCAN_ROLES)
    roles.update(changes)
    return roles


def cell(name, ports, roles):
    return decks.Cell(name=name, library=project.library_of(name), netlist=f"build/extracted/{name}.spice",
                      ports=ports, roles=roles, kit=None)


def refused(roles, message, ports=SCAN_PORTS):
    with pytest.raises(ProjectError, match=re.escape(message)):
        decks.check_roles(SCAN, roles, list(ports))


# -----------------------------------------------------------------------------
# Real cell table
# -----------------------------------------------------------------------------
# Each entry against its extracted netlist where signoff extract has run,
# else against the pins of the kit Liberty, whose order is not the port order.

def real_ports(name):
    path = project.netlist_path(name)
    if path.is_file():
        return decks.ports(path.read_text(), name)
    found = kit.kit_cell(project.library_of(name), "tt_025C_1v80", name)
    return list(found.pins) + list(found.pg_pins)


@pytest.mark.parametrize("name", sorted(project.table()["cell"]))
def test_every_table_entry_passes_against_its_ports(name):
    decks.check_roles(name, project.cell_roles(name), real_ports(name))


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__sdfrtp_1", "sky130_fd_sc_hdll__sdfrtp_1"])
def test_scan_entry_passes_against_the_kit_pins_in_port_order(name):
    found = kit.kit_cell(project.library_of(name), "tt_025C_1v80", name)
    assert sorted([*found.pins, *found.pg_pins]) == sorted(SCAN_PORTS)
    decks.check_roles(name, project.cell_roles(name), list(SCAN_PORTS))


def test_hand_roles_match_the_table():
    assert project.cell_roles(SCAN) == dict(SCAN_ROLES, master=["a_1079_413", "a_1245_303"])
    assert project.cell_roles(RESET) == dict(RESET_ROLES, master=["a_543_47", "a_761_289"])


# -----------------------------------------------------------------------------
# Refused entries
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, edge", [("flip-flop", "falling"), ("latch", "rising"), ("flip-flop", None),
                                        (None, "rising"), ("counter", "rising")],
                         ids=["flip_flop_falling", "latch_rising", "edge_missing", "kind_missing", "unknown_kind"])
def test_kind_and_edge_other_than_those_built_are_refused(kind, edge):
    roles = scan_roles(kind=kind, edge=edge)
    for key, value in (("kind", kind), ("edge", edge)):
        if value is None:
            del roles[key]
    refused(roles, f"{SCAN}: a {kind} capturing on edge {edge!r} is not built; "
                   "only a flip-flop on rising and a latch on falling are")


@pytest.mark.parametrize("data", [["D", "SCD", "SCE"], "D", {}], ids=["list", "name", "empty"])
def test_data_that_is_not_a_table_of_pins_is_refused(data):
    refused(scan_roles(data=data), f"{SCAN}: data must map each data pin to its static pins")


@pytest.mark.parametrize("metastability", [None, "Q"], ids=["missing", "not_data"])
def test_several_data_pins_need_a_metastability_data_pin(metastability):
    roles = scan_roles(metastability=metastability)
    if metastability is None:
        del roles["metastability"]
    refused(roles, f"{SCAN}: metastability must name one of the data pins D, SCD, SCE")


def test_one_data_pin_needs_no_metastability_pin():
    decks.check_roles(RESET, RESET_ROLES, list(RESET_PORTS))


def test_port_with_no_role_is_refused():
    refused(SCAN_ROLES, f"{SCAN} netlist has ports with no role: SCAN",
            ports=SCAN_PORTS[:5] + ("SCAN",) + SCAN_PORTS[5:])


def test_role_pins_missing_from_the_ports_are_refused():
    ports = [port for port in SCAN_PORTS if port not in ("SCE", "RESET_B")]
    refused(SCAN_ROLES, f"{SCAN} netlist lacks pins RESET_B, SCE", ports=ports)


def test_data_pin_holding_itself_static_is_refused():
    data = dict(SCAN_ROLES["data"], D={"D": 0, "SCE": 0, "SCD": 0})
    refused(scan_roles(data=data), f"{SCAN} data pin D: D cannot be held static with it")


@pytest.mark.parametrize("held", ["CLK", "RESET_B"], ids=["clock", "cell_static"])
def test_data_pin_holding_a_pin_that_is_not_a_data_pin_is_refused(held):
    data = dict(SCAN_ROLES["data"], SCD={"SCE": 1, "D": 0, held: 1})
    refused(scan_roles(data=data), f"{SCAN} data pin SCD: {held} cannot be held static with it")


def test_data_pin_also_static_for_the_whole_cell_is_refused_when_another_holds_it():
    refused(scan_roles(static={"RESET_B": 1, "SCE": 0}),
            f"{SCAN}: SCE is a data pin and static for the whole cell")


@pytest.mark.parametrize("pin, table, left", [
    ("D",   {"SCE": 0},                           "SCD"),
    ("SCE", {"SCD": 1},                           "D"),
    ("SCE", [{"D": 0, "SCD": 1}, {"SCD": 0}],     "D"),
], ids=["first_pin", "last_pin", "second_table"])
def test_data_pin_leaving_another_data_pin_without_a_level_is_refused(pin, table, left):
    data = dict(SCAN_ROLES["data"], **{pin: table})
    refused(scan_roles(data=data), f"{SCAN} data pin {pin}: {left} has no level while {pin} is driven")


# -----------------------------------------------------------------------------
# Several tables of held levels
# -----------------------------------------------------------------------------
# By the kit's next_state (D&!SCE) | (SCD&SCE), SCE decides the level stored
# only where D and SCD differ. With both at one level it stores that level
# whichever way SCE goes.

@pytest.mark.parametrize("held", [{"D": 0, "SCD": 1}, {"D": 1, "SCD": 0}], ids=["scd_high", "d_high"])
def test_each_scan_enable_table_alone_passes(held):
    data = dict(SCAN_ROLES["data"], SCE=[held])
    decks.check_roles(SCAN, scan_roles(data=data), list(SCAN_PORTS))


@pytest.mark.parametrize("level", [0, 1])
def test_scan_enable_table_that_decides_nothing_is_refused(level):
    data = dict(SCAN_ROLES["data"], SCE=[{"D": 0, "SCD": 1}, {"D": level, "SCD": level}])
    refused(scan_roles(data=data),
            f"{SCAN} data pin SCE: with D = {level}, SCD = {level} held, the kit's next_state "
            f"(D&!SCE) | (SCD&SCE) stores {level} whatever SCE is")


def test_data_pin_table_that_decides_nothing_is_refused():
    data = dict(SCAN_ROLES["data"], D={"SCE": 1, "SCD": 0})
    refused(scan_roles(data=data), f"{SCAN} data pin D: with SCE = 1, SCD = 0 held")


def test_empty_list_of_held_levels_is_refused():
    data = dict(SCAN_ROLES["data"], SCE=[])
    refused(scan_roles(data=data), f"{SCAN} data pin SCE: the list of held levels is empty")


def test_latch_data_pin_with_several_tables_is_refused():
    name = "sky130_fd_sc_hd__dlxtp_1"
    roles = {"kind": "latch", "clock": "GATE", "edge": "falling", "metastability": "D",
             "data": {"D": {"DE": 1}, "DE": [{"D": 0}, {"D": 1}]},
             "output": "Q", "static": {}, "master": ["a_560_47", "a_713_21"]}
    ports = ["D", "DE", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]
    with pytest.raises(ProjectError, match=re.escape(
            f"{name} data pin DE: its decks take one table of held levels, not 2")):
        decks.check_roles(name, roles, ports)


def test_metastability_pin_with_several_tables_is_refused():
    data = dict(SCAN_ROLES["data"], D=[{"SCE": 0, "SCD": 0}, {"SCE": 0, "SCD": 1}])
    refused(scan_roles(data=data), f"{SCAN} data pin D: its decks take one table of held levels, not 2")


@pytest.mark.parametrize("table, message", [
    ({"D": 1, "SCD": 2},             "data pin SCE: SCD must be held at 0 or 1"),
    ({"D": 1, "SCD": 0, "CLK": 1},   "data pin SCE: CLK cannot be held static with it"),
    ({"D": 1, "SCD": "0"},           "data pin SCE: SCD must be held at 0 or 1"),
    ("D",                            "data pin SCE: the pins held static must be a table of levels"),
], ids=["two", "not_data", "string", "not_a_table"])
def test_garbled_table_in_a_list_is_refused(table, message):
    data = dict(SCAN_ROLES["data"], SCE=[{"D": 0, "SCD": 1}, table])
    refused(scan_roles(data=data), f"{SCAN} {message}")


# -----------------------------------------------------------------------------
# Entries that could not be built
# -----------------------------------------------------------------------------

def test_one_data_pin_with_a_metastability_pin_that_is_not_data_is_refused():
    roles = dict(RESET_ROLES, metastability="Q")
    with pytest.raises(ProjectError, match="metastability must name one of the data pins D"):
        decks.check_roles(RESET, roles, list(RESET_PORTS))


def test_data_pin_also_static_for_the_whole_cell_is_refused():
    roles = dict(RESET_ROLES, static={"RESET_B": 1, "D": 1})
    with pytest.raises(ProjectError, match="D"):
        decks.check_roles(RESET, roles, list(RESET_PORTS))


@pytest.mark.parametrize("held", [["SCE", "SCD"], 0], ids=["list", "number"])
def test_held_pins_that_are_not_a_table_are_refused(held):
    data = dict(SCAN_ROLES["data"], D=held)
    with pytest.raises(ProjectError, match="data pin D"):
        decks.check_roles(SCAN, scan_roles(data=data), list(SCAN_PORTS))


@pytest.mark.parametrize("level", ["0", 2], ids=["string", "two"])
def test_held_level_other_than_0_or_1_is_refused(level):
    data = dict(SCAN_ROLES["data"], D={"SCE": level, "SCD": 0})
    with pytest.raises(ProjectError, match="SCE"):
        decks.check_roles(SCAN, scan_roles(data=data), list(SCAN_PORTS))


# -----------------------------------------------------------------------------
# Instance lines
# -----------------------------------------------------------------------------
# Port order CLK D RESET_B SCD SCE VGND VNB VPB VPWR Q. Each data pin holds
# the other two at its own levels, so the three lines all differ.

@pytest.mark.parametrize("pin, held, line", [
    ("D",   None,                  "x1 clk d    vpwr vgnd vgnd vgnd vgnd vpwr vpwr q"),
    ("SCD", None,                  "x1 clk vgnd vpwr d    vpwr vgnd vgnd vpwr vpwr q"),
    ("SCE", {"D": 0, "SCD": 1},    "x1 clk vgnd vpwr vpwr d    vgnd vgnd vpwr vpwr q"),
    ("SCE", {"D": 1, "SCD": 0},    "x1 clk vpwr vpwr vgnd d    vgnd vgnd vpwr vpwr q"),
], ids=["D", "SCD", "SCE_scd_high", "SCE_d_high"])
def test_scan_cell_driven_ties_every_port_in_order(pin, held, line):
    scan = cell(SCAN, SCAN_PORTS, SCAN_ROLES)
    assert scan.driven(pin, held) == " ".join(line.split()) + f" {SCAN}"


def test_pin_with_several_tables_needs_one_named():
    scan = cell(SCAN, SCAN_PORTS, SCAN_ROLES)
    with pytest.raises(ProjectError, match=re.escape(f"{SCAN} data pin SCE has 2 tables of held levels; "
                                                     "this deck takes one")):
        scan.driven("SCE")


def test_one_data_pin_cell_keeps_its_line():
    reset = cell(RESET, RESET_PORTS, RESET_ROLES)
    line = f"x1 clk d vpwr vgnd vgnd vpwr vpwr q {RESET}"
    assert reset.driven("D") == line
    assert reset.instance({"CLK": "clk", "D": "d", "Q": "q"}) == line


def test_nodes_win_over_held_pins_and_supplies_over_nodes():
    scan = cell(SCAN, SCAN_PORTS, SCAN_ROLES)
    nodes = {"CLK": "clk", "D": "d", "Q": "q", "SCE": "sce", "RESET_B": "reset", "VPWR": "x"}
    assert scan.instance(nodes, "D") == f"x1 clk d reset vgnd sce vgnd vgnd vpwr vpwr q {SCAN}"


# -----------------------------------------------------------------------------
# Metastability pin
# -----------------------------------------------------------------------------

def test_metastability_pin_is_the_single_data_pin():
    assert cell(RESET, RESET_PORTS, RESET_ROLES).metastability_pin == "D"


@pytest.mark.parametrize("pin", ["D", "SCE"])
def test_metastability_pin_is_the_named_pin(pin):
    assert cell(SCAN, SCAN_PORTS, scan_roles(metastability=pin)).metastability_pin == pin


# -----------------------------------------------------------------------------
# Instances without a driven pin
# -----------------------------------------------------------------------------

def test_instance_without_pin_ties_only_cell_static_pins():
    scan = cell(SCAN, SCAN_PORTS, SCAN_ROLES)
    nodes = {"CLK": "nclk", "D": "nd", "SCD": "nscd", "SCE": "nsce", "Q": "q"}
    assert scan.instance(nodes) == f"x1 nclk nd vpwr nscd nsce vgnd vgnd vpwr vpwr q {SCAN}"


@pytest.mark.parametrize("left", ["SCD", "SCE"])
def test_instance_without_pin_refuses_an_untied_data_pin(left):
    scan = cell(SCAN, SCAN_PORTS, SCAN_ROLES)
    nodes = {pin: pin.lower() for pin in ("CLK", "D", "SCD", "SCE", "Q") if pin != left}
    with pytest.raises(ProjectError, match=re.escape(f"{SCAN} port {left} has no role in this deck")):
        scan.instance(nodes)


# -----------------------------------------------------------------------------
# Loading a cell
# -----------------------------------------------------------------------------
# A netlist written in a scratch project with the real port order; the kit
# cell comes from the kit Liberty.

@pytest.fixture
def scratch(tmp_path, monkeypatch):
    (tmp_path / "stasync").mkdir()
    (tmp_path / "pyproject.toml").write_text("")
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    monkeypatch.chdir(tmp_path)
    return tmp_path / "build" / "extracted" / f"{SCAN}.spice"


def test_load_cell_ties_the_table_to_the_netlist(scratch):
    scratch.write_text(f"* scan\n.subckt {SCAN} {' '.join(SCAN_PORTS)}\n.ends\n")
    loaded = decks.load_cell(SCAN)
    assert loaded.ports == SCAN_PORTS
    assert loaded.netlist == f"build/extracted/{SCAN}.spice"
    assert loaded.kit.name == SCAN
    assert loaded.metastability_pin == "D"
    assert loaded.driven("D") == f"x1 clk d vpwr vgnd vgnd vgnd vgnd vpwr vpwr q {SCAN}"


def test_load_cell_refuses_a_netlist_without_a_data_pin(scratch):
    ports = [port for port in SCAN_PORTS if port != "SCD"]
    scratch.write_text(f"* scan\n.subckt {SCAN} {' '.join(ports)}\n.ends\n")
    with pytest.raises(ProjectError, match=re.escape(f"{SCAN} netlist lacks pins SCD")):
        decks.load_cell(SCAN)


@pytest.mark.parametrize("value", ["yes", 1, None])
def test_tables_only_that_is_not_true_or_false_is_refused(value):
    refused(scan_roles(tables_only=value), f"{SCAN}: tables_only must be true or false, not {value!r}")


@pytest.mark.parametrize("value", [True, False])
def test_tables_only_true_or_false_passes(value):
    decks.check_roles(SCAN, scan_roles(tables_only=value), list(SCAN_PORTS))


def test_tables_only_cell_queues_no_metastability_deck():
    # the latch on the extraction copied to tests/fixtures; jobs only queues decks
    name = "sky130_fd_sc_hd__dlxtp_1"
    work = runner.Work.__new__(runner.Work)
    work.cell = decks.Cell(name=name, library="sky130_fd_sc_hd", netlist=f"tests/fixtures/{name}.spice",
                           ports=("D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"),
                           roles=dict(project.cell_roles(name), tables_only=False),
                           kit=kit.kit_cell("sky130_fd_sc_hd", "tt_025C_1v80", name))
    work.corner, work.header, work.probe = {"corner": "tt_025C_1v80"}, None, None
    assert any(key[0] == "meta" for key in work.jobs())
    work.cell.roles["tables_only"] = True
    keys = list(work.jobs())
    assert keys and not any(key[0] == "meta" for key in keys)


def result_file(tmp_path, **changes):
    entry = {"cell": "c", "library": "l", "corner": {"name": "n", "process": "tt", "vdd": 1.8, "temp": 25},
             "area": 1.0, "pins": {}, "arcs": [], "metastability": None}
    entry.update(changes)
    path = tmp_path / "c.json"
    path.write_text(json.dumps(entry))
    return path


def test_tables_only_result_loads_without_a_metastability_group(tmp_path):
    assert project.load_result(result_file(tmp_path, tables_only=True))["metastability"] is None


@pytest.mark.parametrize("changes", [{}, {"tables_only": False}, {"tables_only": "yes"}])
def test_result_without_a_metastability_group_fails_unless_tables_only(tmp_path, changes):
    with pytest.raises(ProjectError, match="has no metastability group"):
        project.load_result(result_file(tmp_path, **changes))


FAILED = {"passed": False, "failed": "baseline fit: rise side 0: the fit range cannot start at rank 3 of 12"}


def test_result_whose_metastability_failed_loads_without_its_figures(tmp_path):
    loaded = project.load_result(result_file(tmp_path, metastability=dict(FAILED)))
    assert loaded["metastability"] == FAILED


@pytest.mark.parametrize("changes, message", [
    ({"failed": 3},                 "metastability failed 3, which is not a message"),
    ({"failed": ""},                "metastability failed '', which is not a message"),
    ({"failed": None},              "metastability failed None, which is not a message"),
    ({"failed": ["baseline fit"]},  "metastability failed ['baseline fit'], which is not a message"),
    ({"passed": True},              "metastability failed with passed True, not false"),
    ({"passed": 0},                 "metastability failed with passed 0, not false"),
    ({"passed": None},              "metastability failed with passed None, not false"),
    ({"tau": 7.2e-11},              "metastability failed with the other keys tau"),
    ({"window": {}, "keys": {}},    "metastability failed with the other keys keys, window"),
], ids=["number", "empty", "null", "list", "passed", "passed_zero", "passed_null", "tau", "two_keys"])
def test_garbled_failed_metastability_fails_naming_the_file(tmp_path, changes, message):
    garbled = dict(FAILED, **changes)
    with pytest.raises(ProjectError, match=re.escape(f"result {tmp_path / 'c.json'} has {message}")):
        project.load_result(result_file(tmp_path, metastability=garbled))


def test_failed_metastability_without_passed_fails(tmp_path):
    with pytest.raises(ProjectError, match=re.escape("metastability failed with passed None, not false")):
        project.load_result(result_file(tmp_path, metastability={"failed": FAILED["failed"]}))
