# =============================================================================
# test_select_pins.py
# Select pins: sense, held tables and combined constraints
# =============================================================================

import hashlib
import re

import pytest

from stasync import kit
from stasync.characterise import constraints, decks
from stasync.characterise.ngspice import Run, SimulationError
from stasync.characterise.probe import Probe
from stasync.project import ProjectError
from test_readers import Bisection, bracket_ends

CORNER     = "tt_025C_1v80"
SCAN       = "sky130_fd_sc_hd__sdfrtp_1"
PORTS      = ("CLK", "D", "RESET_B", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q")
NEXT_STATE = "(D&!SCE) | (SCD&SCE)"
PROBE      = Probe(rise=300e-12, fall=250e-12, balance=(0.9, 0.9), balance_q=0.5, kicks=())

SCD_HIGH = {"D": 0, "SCD": 1}     # SCE rising stores 1
D_HIGH   = {"D": 1, "SCD": 0}     # SCE rising stores 0

ROLES = {
    "kind":          "flip-flop",
    "clock":         "CLK",
    "edge":          "rising",
    "data":          {"D":   {"SCE": 0, "SCD": 0},
                      "SCD": {"SCE": 1, "D": 0},
                      "SCE": [SCD_HIGH, D_HIGH]},
    "metastability": "D",
    "output":        "Q",
    "static":        {"RESET_B": 1},
    "master":        ["a_1079_413", "a_1245_303"],
}


def near(value):
    # drop pytest.approx's 1e-12 absolute floor, a whole picosecond here
    return pytest.approx(value, rel=1e-9, abs=0)


def scan_cell():
    return decks.Cell(name=SCAN, library="sky130_fd_sc_hd", netlist=f"build/extracted/{SCAN}.spice",
                      ports=PORTS, roles=ROLES, kit=kit.kit_cell("sky130_fd_sc_hd", CORNER, SCAN))


@pytest.fixture(scope="module")
def hd():
    return kit.header("sky130_fd_sc_hd", CORNER)


# -----------------------------------------------------------------------------
# Kit functions
# -----------------------------------------------------------------------------
# ! binds before & and & before |. Where another grouping gives the other
# value, the comment names it.

@pytest.mark.parametrize("function, levels, value", [
    ("A|B&C",     {"A": 1, "B": 0, "C": 0},     1),     # (A|B)&C gives 0
    ("(A|B)&C",   {"A": 1, "B": 0, "C": 0},     0),
    ("!A&B",      {"A": 0, "B": 0},             0),     # !(A&B) gives 1
    ("!(A&B)",    {"A": 0, "B": 0},             1),
    ("!!A",       {"A": 1},                     1),
    (NEXT_STATE,  {"D": 1, "SCE": 1, "SCD": 0}, 0),
    (NEXT_STATE,  {"D": 1, "SCE": 0, "SCD": 0}, 1),
], ids=["and_first", "parentheses", "not_first", "not_of_group", "double_not", "scan", "data"])
def test_kit_function_value(function, levels, value):
    assert decks.evaluate(function, levels, "test") == value


@pytest.mark.parametrize("function, message", [
    ("D&",        "'D&' ends early"),
    ("(D|SCE",    "'(D|SCE' has an unclosed parenthesis"),
    ("(D|SCE))",  "cannot read '(D|SCE))' past ')'"),
    ("D+SCE",     "cannot read 'D+SCE' past '+'"),
    ("D SCE",     "cannot read 'D SCE' past 'SCE'"),
    ("D&1",       "cannot read '1' in 'D&1'"),
    ("D&SCD",     "'D&SCD' names SCD, which has no level here"),
    ("",          "'' ends early"),
], ids=["ends_early", "unclosed", "closed_twice", "plus", "two_names", "constant", "no_level", "empty"])
def test_garbled_kit_function_fails(function, message):
    with pytest.raises(ProjectError, match=re.escape(f"test: {message}")):
        decks.evaluate(function, {"D": 1, "SCE": 0}, "test")


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__sdfrtp_1", "sky130_fd_sc_hdll__sdfrtp_1"])
def test_both_kits_give_the_hand_written_next_state(name):
    assert decks.next_state(name) == NEXT_STATE


# -----------------------------------------------------------------------------
# Sense
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("pin, held, sense", [
    ("D",   {"SCE": 0, "SCD": 0},  1),
    ("D",   {"SCE": 0, "SCD": 1},  1),
    ("SCD", {"SCE": 1, "D": 0},    1),
    ("SCD", {"SCE": 1, "D": 1},    1),
    ("SCE", SCD_HIGH,              1),
    ("SCE", D_HIGH,               -1),
], ids=["D", "D_scd_high", "SCD", "SCD_d_high", "SCE_scd_high", "SCE_d_high"])
def test_sense_of_each_pin_and_table(pin, held, sense):
    assert decks.sense(SCAN, NEXT_STATE, pin, held, {"RESET_B": 1}) == sense


@pytest.mark.parametrize("pin, held, stored", [
    ("SCE", {"D": 0, "SCD": 0},   0),
    ("SCE", {"D": 1, "SCD": 1},   1),
    ("D",   {"SCE": 1, "SCD": 1}, 1),
    ("SCD", {"SCE": 0, "D": 0},   0),
], ids=["SCE_both_low", "SCE_both_high", "D_scan", "SCD_data"])
def test_table_under_which_the_pin_decides_nothing_is_refused(pin, held, stored):
    levels = ", ".join(f"{other} = {level}" for other, level in held.items())
    with pytest.raises(ProjectError, match=re.escape(
            f"{SCAN} data pin {pin}: with {levels} held, the kit's next_state {NEXT_STATE} "
            f"stores {stored} whatever {pin} is")):
        decks.sense(SCAN, NEXT_STATE, pin, held, {"RESET_B": 1})


def test_inverting_function_gives_a_negative_data_pin():
    assert decks.sense("nokit_flop", "!D", "D", {}, {}) == -1


def test_static_pins_take_part_in_the_function():
    assert decks.sense("nokit_flop", "D&RESET_B", "D", {}, {"RESET_B": 1}) == 1
    with pytest.raises(ProjectError, match="with no pin held, the kit's next_state D&RESET_B stores 0"):
        decks.sense("nokit_flop", "D&RESET_B", "D", {}, {"RESET_B": 0})


def test_latch_data_pin_is_positive():
    state = kit.kit_cell("sky130_fd_sc_hd", CORNER, "sky130_fd_sc_hd__dlxtp_1").state
    assert "next_state" not in state and state["data_in"] == "D"
    assert decks.sense("sky130_fd_sc_hd__dlxtp_1", state.get("next_state"), "D", {}, {}) == 1


def test_cell_reads_the_sense_from_its_kit_cell():
    cell = scan_cell()
    assert [cell.sense("SCE", held) for held in cell.held_sets("SCE")] == [1, -1]
    assert cell.held_sets("D") == [{"SCE": 0, "SCD": 0}]


# -----------------------------------------------------------------------------
# Constraint decks
# -----------------------------------------------------------------------------
# SCE is run once under each table. The data levels follow SCE's own edge in
# both; the level Q captures is opposite. Setup with SCE rising stores SCD,
# 1 under the first table and 0 under the second.

def case_sections(text):
    return re.split(r"^\* case \d+: ", text, flags=re.M)[1:]


def test_scan_enable_decks_capture_opposite_levels(hd):
    cell = scan_cell()
    first, first_items = constraints.deck(cell, CORNER, hd, PROBE, "SCE", 1e-5, held=SCD_HIGH)
    second, second_items = constraints.deck(cell, CORNER, hd, PROBE, "SCE", 1e-5, held=D_HIGH)

    assert f"x1 clk vgnd vpwr vpwr d vgnd vgnd vpwr vpwr q {SCAN}\n" in first
    assert f"x1 clk vpwr vpwr vgnd d vgnd vgnd vpwr vpwr q {SCAN}\n" in second
    assert len(first_items) == len(second_items) == 36

    # each case alike but for the level captured
    for one, other in zip(first_items, second_items):
        assert {key: value for key, value in one.items() if key != "captured"} == \
               {key: value for key, value in other.items() if key != "captured"}
        assert other["captured"] == 1 - one["captured"]
    setup_rise = [(one, other) for one, other in zip(first_items, second_items)
                  if (one["kind"], one["edge"]) == ("setup", "rise")]
    assert all((one["v0"], one["v1"], one["captured"], other["captured"]) == (0, 1, 1, 0)
               for one, other in setup_rise)

    # the deck judges each run on that level
    for text, items in ((first, first_items), (second, second_items)):
        for section, item in zip(case_sections(text), items):
            runs = section.count("  reset\n")
            edge = "rise" if item["captured"] else "fall"
            assert section.count(f"  if abs(qe - {item['captured']}) < 0.1\n") == runs
            assert section.count(f"    meas tran tqm when v(q)=vhalf {edge}=LAST from=$&tk\n") == runs
            assert f"alterparam v0 = {item['v0']}\nalterparam v1 = {item['v1']}\n" in section


def test_scan_enable_deck_needs_its_table_named(hd):
    with pytest.raises(ProjectError, match=re.escape(f"{SCAN} data pin SCE has 2 tables of held levels")):
        constraints.deck(scan_cell(), CORNER, hd, PROBE, "SCE", 1e-5)


# These digests are those of the scan cell's decks as rendered with the grid
# points alone, the trapezoidal rule at trtol 7 and chgtol 1e-17 with the
# step capped at 1/200 of the run, the 0.1 ps resolution, the bounded mode
# and behavioural data ramps. SCE's is that of its first table.
SINGLE_DECKS = {
    "D":   "5dab8b8f8bae3691a1ba4e328c9956203b1d4f4305b09aed7aed265b62c42acb",
    "SCD": "1545ebede62cd312f5410643c4c1f8b5904fe7d9b6d36aa0903910b10665075e",
    "SCE": "9867c15ea95074d35f4804d01c1e51561772abf79bd7c487b40b0102215768c4",
}


@pytest.mark.parametrize("pin", sorted(SINGLE_DECKS))
def test_single_table_decks_render_as_before(hd, pin):
    held = SCD_HIGH if pin == "SCE" else None
    text, _ = constraints.deck(scan_cell(), CORNER, hd, PROBE, pin, 1e-5, held=held)
    assert hashlib.sha256(text.encode()).hexdigest() == SINGLE_DECKS[pin]


# -----------------------------------------------------------------------------
# Combined tables
# -----------------------------------------------------------------------------
# The stub tells the two SCE decks by their instance lines. Case c, counted
# on from the grid deck's 36 cases into the judged deck's 64, gives c - 30
# hundredths of a ps under the first table and 5 - c under the second, so
# the second is larger up to case 17 and the first from case 18 on, with
# both negative from case 6 to case 29. The judged deck holds the 4 centres
# and 12 edge midpoints of each kind on both data edges. Steps of 0.01 ps
# keep each judged value well inside its bracket, 2 ps or more about the
# lookup, so every point passes and no second round runs.

FIRST_LINE  = f"x1 clk vgnd vpwr vpwr d vgnd vgnd vpwr vpwr q {SCAN}"
SECOND_LINE = f"x1 clk vpwr vpwr vgnd d vgnd vgnd vpwr vpwr q {SCAN}"
STEP        = 0.01e-12


def first_value(case):
    return (case - 30) * STEP


def second_value(case):
    return (5 - case) * STEP


class Simulator:
    """ngspice stand-in: one Bisection a table, told apart by its instance line."""

    def __init__(self, first, second):
        self.tables = {FIRST_LINE: first, SECOND_LINE: second}
        self.labels = []

    def __call__(self, deck, label):
        self.labels.append(label)
        line, = [line for line in self.tables if line + "\n" in deck]
        return self.tables[line](deck, label)


def test_each_grid_point_takes_the_larger_value(monkeypatch, hd):
    first, second = Bisection(first_value), Bisection(second_value)
    simulator = Simulator(first, second)
    monkeypatch.setattr(constraints, "simulate", simulator)

    setup, hold = constraints.characterise(scan_cell(), CORNER, hd, PROBE, "SCE", 1e-5)

    assert simulator.labels == [f"constraint_setup_hold_{SCAN}_SCE_D0_SCD1_{CORNER}",
                                f"constraint_setup_hold_{SCAN}_SCE_D1_SCD0_{CORNER}",
                                f"constraint_setup_hold_judged_{SCAN}_SCE_D0_SCD1_{CORNER}",
                                f"constraint_setup_hold_judged_{SCAN}_SCE_D1_SCD0_{CORNER}"]
    assert (setup["pin"], setup["timing_type"], hold["timing_type"]) == ("SCE", "setup_rising", "hold_rising")

    # case kind x 18 + (row x 3 + column) x 2 + edge, in hundredths of a ps
    assert setup["tables"]["rise_constraint"][0][0] == near(5 * STEP)      # case 0: -30 or 5
    assert setup["tables"]["fall_constraint"][1][0] == near(-2 * STEP)     # case 7: -23 or -2
    assert setup["tables"]["rise_constraint"][1][1] == near(-3 * STEP)     # case 8: -22 or -3
    assert hold["tables"]["rise_constraint"][1][1] == near(-4 * STEP)      # case 26: -4 or -21
    assert hold["tables"]["fall_constraint"][2][2] == near(5 * STEP)       # case 35: 5 or -30

    # every grid point
    for kind, arc in (("setup", setup), ("hold", hold)):
        for edge in ("rise", "fall"):
            for row in range(3):
                for column in range(3):
                    case = ("setup", "hold").index(kind) * 18 + (row * 3 + column) * 2 + ("rise", "fall").index(edge)
                    expected = max(first_value(case), second_value(case))
                    assert arc["tables"][f"{edge}_constraint"][row][column] == near(expected)

    # each table's judged deck runs its 64 bracket ends alone
    for table in (first, second):
        grid, judged = table.decks
        assert [bounded for _, _, bounded in bracket_ends(grid)] == [False] * 36
        assert [bounded for _, _, bounded in bracket_ends(judged)] == [True] * 64
        assert "  while hi - lo > 1\n" in judged

    # every point between grid points judged by its bracket, none with a direct value
    for arc in (setup, hold):
        assert len(arc["between"]) == 32
        assert len({(check["edge"], check["index_1"], check["index_2"]) for check in arc["between"]}) == 32
        for check in arc["between"]:
            assert "direct" not in check and check["passed"] is True
            assert (check["low"], check["high"]) == constraints.accepted(check["looked_up"])


def test_larger_value_is_taken_whichever_table_gives_it(monkeypatch, hd):
    monkeypatch.setattr(constraints, "simulate", Simulator(Bisection(second_value), Bisection(first_value)))
    setup, hold = constraints.characterise(scan_cell(), CORNER, hd, PROBE, "SCE", 1e-5)
    assert setup["tables"]["rise_constraint"][0][0] == near(5 * STEP)
    assert hold["tables"]["rise_constraint"][1][1] == near(-4 * STEP)
    assert hold["tables"]["fall_constraint"][2][2] == near(5 * STEP)


# A judged lookup of 100 ps holds for direct values from LOW to HIGH. Each
# point passes only where the larger value of the two tables lies inside,
# so a value below under one table is outvoted by one inside under the
# other, and one above fails whichever table gives it. Values 1 ppm past an
# end fall outside, 1 ppm short of it inside.

LOOKUP    = 100e-12
LOW, HIGH = constraints.accepted(LOOKUP)
INSIDE    = LOOKUP
BELOW     = LOW * (1 - 1e-6)
ABOVE     = HIGH * (1 + 1e-6)

JUDGED = [
    # kind    edge    x    y     first                second               passed
    ("setup", "rise", 0.5, 0.5,  BELOW,               INSIDE,              True),
    ("setup", "fall", 0.5, 0.5,  INSIDE,              BELOW,               True),
    ("setup", "rise", 0.5, 1.0,  INSIDE,              ABOVE,               False),
    ("setup", "fall", 0.5, 1.0,  ABOVE,               INSIDE,              False),
    ("hold",  "rise", 0.5, 0.5,  BELOW,               BELOW,               False),
    ("hold",  "fall", 0.5, 0.5,  LOW * (1 + 1e-6),    BELOW,               True),
    ("hold",  "rise", 1.0, 0.5,  HIGH * (1 - 1e-6),   INSIDE,              True),
    ("hold",  "fall", 1.0, 0.5,  BELOW,               HIGH * (1 - 1e-6),   True),
]


def test_judged_lookup_follows_the_larger_value(monkeypatch, hd):
    first = Bisection(lambda case: JUDGED[case][4])
    second = Bisection(lambda case: JUDGED[case][5])
    simulator = Simulator(first, second)
    monkeypatch.setattr(constraints, "simulate", simulator)
    points = list(dict.fromkeys((kind, x, y) for kind, _, x, y, *_ in JUDGED))
    around = {(kind, edge, x, y): LOOKUP for kind, edge, x, y, *_ in JUDGED}

    verdicts = constraints.judge(scan_cell(), CORNER, hd, PROBE, "SCE", 1e-5, points,
                                 "constraint_setup_hold_judged", around)

    assert simulator.labels == [f"constraint_setup_hold_judged_{SCAN}_SCE_D0_SCD1_{CORNER}",
                                f"constraint_setup_hold_judged_{SCAN}_SCE_D1_SCD0_{CORNER}"]
    for table in (first, second):
        assert bracket_ends(table.decks[0]) == [(near(LOW), near(HIGH), True)] * len(JUDGED)
    assert verdicts == {(kind, edge, x, y): (LOOKUP, passed) for kind, edge, x, y, _, _, passed in JUDGED}


def test_pin_with_one_table_runs_one_deck_a_step(monkeypatch, hd):
    simulator = Bisection(first_value)
    monkeypatch.setattr(constraints, "simulate", simulator)
    setup, _ = constraints.characterise(scan_cell(), CORNER, hd, PROBE, "D", 1e-5)
    assert simulator.labels == [f"constraint_setup_hold_{SCAN}_D_{CORNER}",
                                f"constraint_setup_hold_judged_{SCAN}_D_{CORNER}"]
    assert [len(bracket_ends(deck)) for deck in simulator.decks] == [36, 64]
    assert setup["tables"]["rise_constraint"][0][0] == near(-30 * STEP)


def short(records):
    del records[-1]


def repeated(records):
    records[-1] = records[3]


@pytest.mark.parametrize("first, second, message", [
    (None,   short,     "with D = 1, SCD = 0: constraint deck gave 35 of 36"),
    (short,  None,      "with D = 0, SCD = 1: constraint deck gave 35 of 36"),
    (None,   repeated,  "with D = 1, SCD = 0: constraint case 3 came back twice"),
], ids=["second_short", "first_short", "second_repeated"])
def test_record_missing_under_either_table_fails(monkeypatch, hd, first, second, message):
    monkeypatch.setattr(constraints, "simulate",
                        Simulator(Bisection(first_value, first), Bisection(second_value, second)))
    with pytest.raises(SimulationError, match=re.escape(f"{SCAN} SCE {message}")):
        constraints.characterise(scan_cell(), CORNER, hd, PROBE, "SCE", 1e-5)


# -----------------------------------------------------------------------------
# Check deck
# -----------------------------------------------------------------------------

def test_check_of_a_scan_enable_value_runs_under_the_table_named(monkeypatch, hd):
    kept = []

    def simulate(deck, label):
        kept.append((deck, label))
        return Run([("constraint", {"case": 0.0, "hi": 50e-12})], False, "stub")

    monkeypatch.setattr(constraints, "simulate", simulate)
    values = [("setup", "rise", 0.5, 0.5, 50e-12)]
    constraints.verify_point(scan_cell(), CORNER, hd, PROBE, "SCE", values, 1e-5, held=D_HIGH)

    deck, label = kept[0]
    assert label == f"verify_{SCAN}_SCE_D1_SCD0_{CORNER}"
    assert SECOND_LINE + "\n" in deck
    assert "  if abs(qe - 0) < 0.1\n" in deck and "abs(qe - 1)" not in deck

    with pytest.raises(ProjectError, match=re.escape(f"{SCAN} data pin SCE has 2 tables of held levels")):
        constraints.verify_point(scan_cell(), CORNER, hd, PROBE, "SCE", values, 1e-5)
