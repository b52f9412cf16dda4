# =============================================================================
# test_kit.py
# Kit headers, slew derate and unknown kits
# =============================================================================

import re
from pathlib import Path

import pytest

from stasync import kit

PICOSECONDS = Path(__file__).parent / "cases" / "liberty" / "header_1ps.lib"


# -----------------------------------------------------------------------------
# Slew sense
# -----------------------------------------------------------------------------
# The time between the slew thresholds is the index times the derate, and a
# measured threshold time is written divided by it. Only hdll (0.75) shows
# the sense: dividing instead of multiplying gives 0.376 ns at 0.282 ns.

def test_hdll_ramp_multiplies_the_index_by_the_derate():
    header = kit.header("sky130_fd_sc_hdll", "tt_025C_1v80")
    assert header.slew_derate == 0.75
    # 0.282 ns x 0.75 between 20% and 80%, so 0.3525 ns from 0% to 100%
    assert header.ramp(0.282, "rise") == pytest.approx(0.3525e-9, rel=1e-9, abs=0)


def test_hd_ramp_with_unit_derate():
    header = kit.header("sky130_fd_sc_hd", "tt_025C_1v80")
    assert header.slew_derate == 1.0
    assert header.ramp(0.282, "fall") == pytest.approx(0.47e-9, rel=1e-9, abs=0)
    assert header.time_scale == 1e-9
    assert header.capacitance_scale == 1e-12


def test_header_units_and_conditions():
    header = kit.header("sky130_fd_sc_hd", "tt_025C_1v80")
    assert header.library == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header.operating_conditions["voltage"] == 1.8
    assert header.thresholds["slew_upper_threshold_pct_rise"] == 80.0


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_unknown_kit_fails_with_its_name():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.header("nokit", "tt_025C_1v80")


def test_corner_the_kit_does_not_ship_fails():
    with pytest.raises(kit.KitError, match="ships no Liberty"):
        kit.header("sky130_fd_sc_hdll", "tt_100C_1v80")


def test_missing_cell_fails():
    with pytest.raises(kit.KitError, match="no cell"):
        kit.kit_cell("sky130_fd_sc_hd", "tt_025C_1v80", "sky130_fd_sc_hd__nocell_1")


def test_header_ending_in_a_group_before_the_first_cell():
    text = kit.liberty_text(kit.liberty_path("sky130_fd_sc_hd", "tt_025C_1v80"))
    head = text[:text.index("    cell (")]
    text = (head + '    lu_table_template ("extra") {\n        variable_1 : "input_net_transition";\n'
            '        index_1 ("1, 2");\n    }\n    cell ("x") {\n        area : 1;\n    }\n}\n')
    assert kit.read_header(text).time_scale == 1e-9


def test_header_without_time_unit_fails():
    text = 'library ("x") {\n  voltage_unit : "1V";\n}\n'
    with pytest.raises(kit.KitError, match="time_unit"):
        kit.read_header(text)


def test_garbled_header_fails():
    with pytest.raises(kit.KitError):
        kit.read_header('library ("x") {\n  time_unit : "1ns"\n  ((( }\n')


def test_unreadable_unit_fails():
    with pytest.raises(kit.KitError, match="kit.lib: cannot read time_unit 'fast'"):
        kit._unit("fast", "time_unit", "kit.lib")


# -----------------------------------------------------------------------------
# Garbled values
# -----------------------------------------------------------------------------
# Each names the attribute and the file; O for 0 and l for 1 are the usual
# garbles of a hand edit.

@pytest.mark.parametrize("good, bad, message", [
    ("slew_derate_from_library : 0.8;", "slew_derate_from_library : O.8;",
     "slew_derate_from_library 'O.8' is not a number"),
    ("slew_derate_from_library : 0.8;", "slew_derate_from_library : 0.0;",
     "slew_derate_from_library 0.0 is not positive"),
    ("input_threshold_pct_fall : 50.0;", "input_threshold_pct_fall : 5O.0;",
     "input_threshold_pct_fall '5O.0' is not a number"),
    ("slew_upper_threshold_pct_rise : 90.0;", "slew_upper_threshold_pct_rise : 90.0%;",
     "slew_upper_threshold_pct_rise '90.0%' is not a number"),
    ('time_unit : "1ps";', 'time_unit : "1..ps";',
     "cannot read time_unit '1..ps'"),
    ('capacitive_load_unit(1, "ff");', 'capacitive_load_unit(l, "ff");',
     "capacitive_load_unit 'l' is not a number"),
    ('capacitive_load_unit(1, "ff");', 'capacitive_load_unit(1, "zf");',
     "unknown capacitance unit 'zf'"),
    ("nom_voltage : 1.8;", "nom_voltage : nan;",
     "nom_voltage 'nan' is not finite"),
    ("        process : 1.0;", "        process : l.0;",
     "operating_conditions tt_025C_1v80 process 'l.0' is not a number"),
    ('voltage_map("VPB", 1.8);', 'voltage_map("VPB", 1.8V);',
     "voltage_map VPB '1.8V' is not a number"),
    ('voltage_map("VPWR", 1.8);', 'voltage_map("VPWR", 1,8);',
     "voltage_map (VPWR, 1, 8) is not one supply name and one voltage"),
    ('voltage_map("VPWR", 1.8);', 'voltage_map("VPWR");',
     "voltage_map (VPWR) is not one supply name and one voltage"),
    ('voltage_map("VPWR", 1.8);', 'voltage_map();',
     "voltage_map () is not one supply name and one voltage"),
    ('voltage_map("VPB", 1.8);', 'voltage_map("VPWR", 1.8);',
     "voltage_map VPWR is given twice"),
])
def test_garbled_value_names_attribute_and_file(good, bad, message):
    text = PICOSECONDS.read_text()
    assert text.count(good) == 1
    with pytest.raises(kit.KitError, match=re.escape(f"{PICOSECONDS}: {message}")):
        kit.read_header(text.replace(good, bad), PICOSECONDS)


def test_header_names_the_kit_file(monkeypatch):
    path = kit.liberty_path("sky130_fd_sc_hd", "tt_025C_1v80")
    text = kit.liberty_text(path).replace("slew_derate_from_library : 1.0000000000;",
                                          "slew_derate_from_library : l.0;", 1)
    monkeypatch.setattr(kit, "liberty_text", lambda _: text)
    with pytest.raises(kit.KitError, match=re.escape(f"{path}: slew_derate_from_library 'l.0'")):
        kit.header("sky130_fd_sc_hd", "tt_025C_1v80")


def test_garbled_voltage_map_names_the_kit_file(monkeypatch):
    path = kit.liberty_path("sky130_fd_sc_hd", "tt_025C_1v80")
    text = kit.liberty_text(path)
    assert text.count('voltage_map("VPWR", 1.8000000000);') == 1
    text = text.replace('voltage_map("VPWR", 1.8000000000);', 'voltage_map("VPWR", 1,8);')
    monkeypatch.setattr(kit, "liberty_text", lambda _: text)
    with pytest.raises(kit.KitError, match=re.escape(f"{path}: voltage_map (VPWR, 1, 8) is not one supply")):
        kit.header("sky130_fd_sc_hd", "tt_025C_1v80")


def test_record_of_the_header():
    record = kit.read_header(PICOSECONDS.read_text()).record()
    assert record["library"] == "sky130_fd_sc_hd__tt_025C_1v80"
    assert record["time_unit"] == "1ps"
    assert record["capacitive_load_unit"] == [1.0, "ff"]
    assert record["slew_derate_from_library"] == 0.8
    assert [name for name in record if "threshold" in name] == list(kit.THRESHOLDS)
    assert [record[name] for name in ("voltage_unit", "current_unit", "leakage_power_unit",
                                      "pulling_resistance_unit")] == ["1V", "1uA", "1pW", "1ohm"]
    assert [record[f"nom_{name}"] for name in kit.NOMINAL] == [1.0, 25.0, 1.8]
    assert record["operating_conditions"] == {"name": "tt_025C_1v80", "process": 1.0, "temperature": 25.0,
                                              "voltage": 1.8, "tree_type": "balanced_tree"}
    assert record["voltage_map"] == {"VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8}


def test_record_is_a_copy():
    header = kit.read_header(PICOSECONDS.read_text())
    record = header.record()
    record["voltage_map"]["VPWR"] = 1.6
    record["operating_conditions"]["voltage"] = 1.6
    assert header.voltage_map["VPWR"] == 1.8 and header.operating_conditions["voltage"] == 1.8


def test_kit_cell_indices_and_area():
    cell = kit.kit_cell("sky130_fd_sc_hd", "tt_025C_1v80", "sky130_fd_sc_hd__dfxtp_1")
    index = cell.indices("Q", "CLK", "rising_edge")
    assert len(index["index_1"]) == 7 and len(index["index_2"]) == 7
    assert cell.state["clocked_on"] == "CLK"
    assert kit.area("sky130_fd_sc_hd", "sky130_fd_sc_hd__dfxtp_1") == pytest.approx(20.0192)
    with pytest.raises(kit.KitError, match="no recovery_rising"):
        cell.indices("D", "CLK", "recovery_rising")


def test_clock_to_q_deck_needs_one_set_of_thresholds():
    import dataclasses

    from stasync.characterise import nldm
    from stasync.characterise.ngspice import SimulationError

    header = kit.header("sky130_fd_sc_hd", "tt_025C_1v80")
    nldm.check_thresholds(header)
    for name in ("output_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        thresholds = dict(header.thresholds, **{name: header.thresholds[name] + 1})
        with pytest.raises(SimulationError, match="differ"):
            nldm.check_thresholds(dataclasses.replace(header, thresholds=thresholds))
