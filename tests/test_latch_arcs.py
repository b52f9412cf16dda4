# =============================================================================
# test_latch_arcs.py
# Latch gate-to-Q and data-to-Q arcs and their decks
# =============================================================================

import math
import re

import pytest
from liberty.parser import parse_liberty

from stasync import kit
from stasync.characterise import decks, nldm
from stasync.characterise.ngspice import Run, SimulationError, simulate
from stasync.characterise.probe import Kick, Probe

CORNER = "tt_025C_1v80"
RELTOL = 1e-5
LATCH  = "sky130_fd_sc_hd__dlxtp_1"
PORTS  = ("D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q")
ROLES  = {"kind": "latch", "clock": "GATE", "edge": "falling", "data": {"D": {}}, "output": "Q",
          "static": {}, "master": ["a_560_47", "a_713_21"]}
PROBE  = Probe(rise=120e-12, fall=100e-12, balance=(0.9, 0.9), balance_q=0.5,
               kicks=(Kick(1, 20e-12, 1e-10, 1.0, 1e-11), Kick(-1, 20e-12, 1e-10, 0.0, 1e-11)))


def near(value):
    # drop pytest.approx's 1e-12 absolute floor, a whole picosecond here
    return pytest.approx(value, rel=1e-9, abs=0)


# -----------------------------------------------------------------------------
# Latch and stubbed simulator
# -----------------------------------------------------------------------------

def latch():
    return decks.Cell(name=LATCH, library="sky130_fd_sc_hd",
                      netlist=f"tests/fixtures/{LATCH}.spice", ports=PORTS, roles=dict(ROLES),
                      kit=kit.kit_cell("sky130_fd_sc_hd", CORNER, LATCH))


class Simulator:
    def __init__(self, records):
        self.records = records
        self.decks = []

    def __call__(self, deck, label):
        self.decks.append(deck)
        return Run(list(self.records), False, "stub")


def stub(monkeypatch, records):
    simulator = Simulator(records)
    monkeypatch.setattr(nldm, "simulate", simulator)
    return simulator


@pytest.fixture
def hd():
    return kit.header("sky130_fd_sc_hd", CORNER)


def points(rows=7, columns=7):
    """One record a grid point; delays and slews name their point, in ps."""
    return [("point", {"row": float(row), "column": float(column),
                       "delay_rise": (300 + 10 * row + column) * 1e-12,
                       "delay_fall": (200 + 10 * row + column) * 1e-12,
                       "slew_rise": (60 + 10 * row + column) * 1e-12,
                       "slew_fall": (30 + 10 * row + column) * 1e-12,
                       "high": 1.0, "low": 0.0})
            for row in range(rows) for column in range(columns)]


# -----------------------------------------------------------------------------
# Data-to-Q deck
# -----------------------------------------------------------------------------

@pytest.fixture
def data_deck(hd):
    cell = latch()
    index = nldm.data_index(cell, "D")
    return nldm.data_deck(cell, CORNER, hd, "D", RELTOL, nldm.data_points(hd, PROBE, index))


def test_data_deck_holds_the_gate_high(data_deck):
    # ports D GATE VGND VNB VPB VPWR Q: GATE on the supply node, no clock source
    assert f"\nx1 d vpwr vgnd vgnd vpwr vpwr q {LATCH}\n" in data_deck
    assert "vclock" not in data_deck and "v(clk)" not in data_deck


def test_data_deck_moves_d_up_then_down(data_deck):
    source = data_deck[data_deck.index("vdata"):data_deck.index("\nx1 ")]
    assert source == ("vdata  d    0 pwl(0 0 {0.1n} 0 {0.1n+sr} {vdd} {0.1n+sr+w} {vdd} "
                      "{0.1n+2*sr+w} 0)")
    assert "meas tran data_rise when v(d)=vin rise=1\n" in data_deck
    assert "meas tran data_fall when v(d)=vin fall=1\n" in data_deck
    assert "let delay_rise = q_rise - data_rise\n" in data_deck
    assert "let delay_fall = q_fall - data_fall\n" in data_deck


def test_data_deck_first_point_by_hand(data_deck):
    # 0.01 ns between 20% and 80% is a 16.667 ps full ramp; the flat phase is
    # 4 x 120 ps, 2 ramps and 20 ps/fF x 0.5 fF, 523.333 ps; D falls at
    # 0.1 ns + ramp + phase and the run stops a ramp and a phase later
    first = data_deck[data_deck.index("* point 0,0"):data_deck.index("* point 0,1")]
    values = dict(re.findall(r"alterparam (\w+) = (\S+)", first))
    assert float(values["sr"]) == near(16.6666666667e-12)
    assert float(values["w"]) == near(523.333333333e-12)
    assert float(values["cl"]) == near(0.5e-15)
    assert "rise=LAST from=1e-10 to=6.4e-10\n" in first
    assert "fall=LAST from=6.4e-10\n" in first
    assert "tran 1e-12 1.18e-09 0 1e-12\n" in first


def test_data_deck_one_record_a_grid_point(data_deck):
    assert data_deck.count("echo STASYNC record point\n") == 49
    found = re.findall(r"^\* point (\d+),(\d+):", data_deck, re.M)
    assert found == [(str(row), str(column)) for row in range(7) for column in range(7)]
    assert data_deck.count("print row column delay_rise slew_rise delay_fall slew_fall high low\n") == 49
    assert data_deck.rstrip().endswith("echo STASYNC done\n.endc\n.end")


# -----------------------------------------------------------------------------
# Data-to-Q arc
# -----------------------------------------------------------------------------

def test_data_arc_on_the_kit_index(monkeypatch):
    # hdll thresholds and its 0.75 derate; a multiply would give 0.75 of the slew
    header = kit.header("sky130_fd_sc_hdll", CORNER)
    stub(monkeypatch, points())
    arc = nldm.characterise_data(latch(), CORNER, header, PROBE, "D", RELTOL)

    index = latch().kit.indices("Q", "D", "combinational")
    assert {key: arc[key] for key in ("pin", "related_pin", "timing_type", "timing_sense")} == {
        "pin": "Q", "related_pin": "D", "timing_type": "combinational",
        "timing_sense": "positive_unate"}
    assert arc["index_1"] == index["index_1"] and arc["index_2"] == index["index_2"]
    tables = arc["tables"]
    assert tables["cell_rise"][6][2] == near(362e-12)
    assert tables["cell_fall"][2][6] == near(226e-12)
    assert tables["rise_transition"][6][5] == near(125e-12 / 0.75)
    assert tables["fall_transition"][5][6] == near(86e-12 / 0.75)


def short(records):
    del records[-1]


def repeated(records):
    records[-1][1]["row"] = 0.0


def setter(position, name, value):
    def change(records):
        records[position][1][name] = value
    return change


@pytest.mark.parametrize("change, message", [
    (short,                              "data-to-Q deck gave 48 of 49 points"),
    (repeated,                           "missing or negative"),
    (setter(24, "delay_rise", 0.0),      "cell_rise has missing or negative"),
    (setter(24, "delay_fall", -1e-15),   "cell_fall has missing or negative"),
    (setter(24, "slew_rise", -1e-12),    "rise_transition has missing or negative"),
    (setter(24, "slew_fall", 0.0),       "fall_transition has missing or negative"),
    (setter(24, "high", math.nextafter(nldm.CAPTURED, 0)), "point 3,3: Q did not follow D to 1 then 0"),
    (setter(24, "low", math.nextafter(1 - nldm.CAPTURED, 1)), "point 3,3: Q did not follow D to 1 then 0"),
    (setter(48, "row", 7.0),             "point 7,6 lies outside the 7x7 grid"),
    (setter(48, "column", -1.0),         "point 6,-1 lies outside the 7x7 grid"),
], ids=["short", "repeated_point", "zero_delay_rise", "negative_delay_fall", "negative_slew_rise",
        "zero_slew_fall", "q_stays_low", "q_stays_high", "row_past_the_grid", "column_before_the_grid"])
def test_garbled_data_to_q_records_fail(monkeypatch, hd, change, message):
    records = points()
    change(records)
    simulator = stub(monkeypatch, records)
    with pytest.raises(SimulationError, match=message):
        nldm.characterise_data(latch(), CORNER, hd, PROBE, "D", RELTOL)
    assert simulator.decks


def test_data_to_q_just_inside_its_limits(monkeypatch, hd):
    records = points()
    records[24][1].update({"high": nldm.CAPTURED, "low": 1 - nldm.CAPTURED, "delay_rise": 1e-15})
    stub(monkeypatch, records)
    tables = nldm.characterise_data(latch(), CORNER, hd, PROBE, "D", RELTOL)["tables"]
    assert tables["cell_rise"][3][3] == near(1e-15)


# -----------------------------------------------------------------------------
# Gate-to-Q arc
# -----------------------------------------------------------------------------

def test_gate_to_q_from_the_clock_deck_with_the_kit_sense(monkeypatch, hd):
    simulator = stub(monkeypatch, points())
    arc = nldm.characterise(latch(), CORNER, hd, PROBE, RELTOL)

    # the kit's rising_edge arc GATE->Q is non_unate
    assert {key: arc[key] for key in ("pin", "related_pin", "timing_type", "timing_sense")} == {
        "pin": "Q", "related_pin": "GATE", "timing_type": "rising_edge", "timing_sense": "non_unate"}
    assert arc["tables"]["cell_fall"][4][1] == near(241e-12)
    deck, = simulator.decks
    assert f"\nx1 d clk vgnd vgnd vpwr vpwr q {LATCH}\n" in deck
    assert "meas tran clock2 when v(clk)=vin rise=2\n" in deck


def test_gate_to_q_sense_read_from_the_kit(monkeypatch, hd):
    monkeypatch.setattr(nldm, "kit_sense", lambda *arguments: "negative_unate")
    stub(monkeypatch, points())
    assert nldm.characterise(latch(), CORNER, hd, PROBE, RELTOL)["timing_sense"] == "negative_unate"


# -----------------------------------------------------------------------------
# Kit timing sense
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("senses, combined", [
    (["non_unate"],                          "non_unate"),
    (["positive_unate"],                     "positive_unate"),
    (["positive_unate", "positive_unate"],   "positive_unate"),
    (["negative_unate", "negative_unate"],   "negative_unate"),
    (["positive_unate", "negative_unate"],   "non_unate"),
    (["negative_unate", "positive_unate"],   "non_unate"),
    (["positive_unate", "non_unate"],        "non_unate"),
    (["non_unate", "positive_unate"],        "non_unate"),
])
def test_kit_senses_combined(senses, combined):
    assert nldm.combined_sense(senses, "arc") == combined


def test_kit_sense_of_the_latch():
    assert nldm.kit_sense(latch(), CORNER, "Q", "GATE", "rising_edge") == "non_unate"
    assert nldm.kit_sense(latch(), CORNER, "Q", "D", "combinational") == "positive_unate"


def test_kit_sense_of_arcs_split_by_state():
    # the hdll kit gives Q a positive and a negative unate rising_edge arc
    cell = decks.Cell(name="sky130_fd_sc_hdll__dfrtp_1", library="sky130_fd_sc_hdll",
                      netlist="unused", ports=(), roles={}, kit=None)
    assert nldm.kit_sense(cell, CORNER, "Q", "CLK", "rising_edge") == "non_unate"


def kit_text(arcs):
    """Made-up kit Liberty of cell nokit_latch with Q's timing groups."""
    body = "".join(f"timing () {{ {arc} }}\n" for arc in arcs)
    return ('library ("nokit") {\ncell ("nokit_latch") {\npin ("Q") {\ndirection : "output";\n'
            + body + "}\n}\n}\n")


@pytest.mark.parametrize("arcs, message", [
    ([], "no arc in the kit"),
    (['related_pin : "GATE"; timing_type : "falling_edge"; timing_sense : "non_unate";'],
     "no arc in the kit"),
    (['related_pin : "D"; timing_type : "rising_edge"; timing_sense : "non_unate";'],
     "no arc in the kit"),
    (['related_pin : "GATE"; timing_type : "rising_edge";'], "a kit arc has no timing_sense"),
    (['related_pin : "GATE"; timing_type : "rising_edge"; timing_sense : "sideways_unate";'],
     "'sideways_unate' is not a Liberty sense"),
    (['related_pin "GATE"; timing_type : "rising_edge"; timing_sense : "non_unate";'],
     "cannot parse kit cell nokit_latch"),
])
def test_missing_or_garbled_kit_sense_fails(monkeypatch, arcs, message):
    monkeypatch.setattr(nldm.kit, "liberty_path", lambda library, corner: "nokit.lib")
    monkeypatch.setattr(nldm.kit, "liberty_text", lambda path: kit_text(arcs))
    cell = decks.Cell(name="nokit_latch", library="nokit", netlist="unused", ports=(), roles={},
                      kit=None)
    with pytest.raises(kit.KitError, match=message):
        nldm.kit_sense(cell, CORNER, "Q", "GATE", "rising_edge")


def test_flip_flop_clock_arc_stays_non_unate(monkeypatch, hd):
    # the made-up flip-flop is in no kit, so the sense is not read from one
    index = latch().kit.indices("Q", "GATE", "rising_edge")
    timing = [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
               "tables": {"cell_rise": index}}]
    cell = decks.Cell(name="nokit_flop", library="sky130_fd_sc_hd", netlist="unused",
                      ports=("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"),
                      roles=dict(ROLES, kind="flip-flop", clock="CLK", edge="rising"),
                      kit=kit.KitCell(name="nokit_flop", pins={}, pg_pins={}, state={}, timing=timing))
    stub(monkeypatch, points())
    assert nldm.characterise(cell, CORNER, hd, PROBE, RELTOL)["timing_sense"] == "non_unate"


# -----------------------------------------------------------------------------
# Real latch in ngspice
# -----------------------------------------------------------------------------

def kit_values(table):
    """The kit's own D->Q table of the latch, in library time units."""
    path = kit.liberty_path("sky130_fd_sc_hd", CORNER)
    text = kit.cell_text(kit.liberty_text(path), LATCH)
    cell = parse_liberty('library ("kit") {\n' + text + "\n}\n").get_groups("cell")[0]
    arcs = [arc for arc in cell.get_group("pin", "Q").get_groups("timing")
            if arc["related_pin"] == "D" and arc["timing_type"] == "combinational"]
    assert len(arcs) == 1
    return arcs[0].get_group(table).get_array("values")


@pytest.mark.ngspice
def test_data_to_q_of_the_real_latch_at_the_grid_corners(hd):
    cell = latch()
    index = nldm.data_index(cell, "D")
    assert len(index["index_1"]) == 7 and len(index["index_2"]) == 7

    # The flat phases only have to let Q settle, which the high and low
    # checks confirm; 300 ps delays make them 1.2 ns before ramps and load.
    settle = Probe(rise=300e-12, fall=300e-12, balance=(0.9, 0.9), balance_q=0.5, kicks=())
    corners = {(0, 0), (0, 6), (6, 0), (6, 6)}
    chosen = [point for point in nldm.data_points(hd, settle, index)
              if (point["row"], point["column"]) in corners]
    text = nldm.data_deck(cell, CORNER, hd, "D", RELTOL, chosen)
    records = simulate(text, f"data_to_q_corners_{LATCH}").all("point")
    found = dict(nldm.point_values(cell, hd, record, "data-to-Q") for record in records)
    assert set(found) == corners

    for values in found.values():
        assert all(value > 0 for value in values.values()), values
    for row in (0, 6):
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert found[(row, 6)][name] > found[(row, 0)][name], (row, name)

    # second source: the kit's own table value at the fastest ramp and
    # lightest load, read from the kit Liberty and not copied into any result
    for name in ("cell_rise", "cell_fall"):
        theirs = kit_values(name)[0][0] * hd.time_scale
        ours = found[(0, 0)][name]
        print(f"{name} at 0,0: {ours * 1e12:.2f} ps, kit {theirs * 1e12:.2f} ps")
        assert abs(ours - theirs) <= 0.25 * theirs, name
