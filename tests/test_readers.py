# =============================================================================
# test_readers.py
# Record readers on good, missing and garbled output
# =============================================================================

import re

import pytest

from stasync import kit
from stasync.characterise import capacitance, constraints, decks, metastability, nldm, probe
from stasync.characterise.ngspice import Run, SimulationError
from stasync.characterise.probe import Kick, Probe
from stasync.project import ProjectError

CORNER = "tt_025C_1v80"
RELTOL = 1e-5
PORTS  = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")
ROLES  = {"kind": "flip-flop", "clock": "CLK", "edge": "rising", "data": {"D": {}}, "output": "Q", "static": {}, "master": ["m", "mb"]}
PROBE  = Probe(rise=120e-12, fall=100e-12, balance=(0.9, 0.9), balance_q=0.5,
               kicks=(Kick(1, 20e-12, 1e-10, 1.0, 1e-11), Kick(-1, 20e-12, 1e-10, 0.0, 1e-11)))


def near(value):
    # drop pytest.approx's 1e-12 absolute floor, a whole picosecond here
    return pytest.approx(value, rel=1e-9, abs=0)


# -----------------------------------------------------------------------------
# Synthetic cell and stubbed simulator
# -----------------------------------------------------------------------------
# The decks render for real from the committed step netlist; the stub stands
# in for ngspice and keeps each deck it is given, so a test can tell that the
# reader, and not the renderer, raised.

def synthetic_cell(index_1=(0.01, 0.05), index_2=(0.02, 0.1)):
    """The step netlist with a kit cell whose setup index is index_1 by index_2."""
    delay = {"index_1": [0.01, 0.02, 0.05], "index_2": [0.001, 0.002, 0.003]}
    setup = {"index_1": list(index_1), "index_2": list(index_2)}
    timing = [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
               "tables": {"cell_rise": delay}},
              {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
               "tables": {"rise_constraint": setup}}]
    kit_cell = kit.KitCell(name="stasync_test_step", pins={}, pg_pins={}, state={}, timing=timing)
    return decks.Cell(name="stasync_test_step", library="sky130_fd_sc_hd",
                      netlist="tests/cases/synthetic_step.spice", ports=PORTS, roles=ROLES,
                      kit=kit_cell)


class Simulator:
    def __init__(self, records):
        self.records = records
        self.decks = []

    def __call__(self, deck, label):
        self.decks.append(deck)
        return Run(list(self.records), False, "stub")


def stub(monkeypatch, module, records):
    simulator = Simulator(records)
    monkeypatch.setattr(module, "simulate", simulator)
    return simulator


@pytest.fixture
def hd():
    return kit.header("sky130_fd_sc_hd", "tt_025C_1v80")


def test_decks_render_strictly():
    with pytest.raises(ProjectError, match="undefined"):
        decks.render("capacitance.sp", cell="stasync_test_step")


# -----------------------------------------------------------------------------
# Clock-to-Q tables
# -----------------------------------------------------------------------------

def points():
    """One record a point of the 3 x 3 grid; 200/180 ps delays, 165/90 ps slews."""
    return [("point", {"row": float(row), "column": float(column),
                       "delay_rise": 200e-12, "slew_rise": 165e-12,
                       "delay_fall": 180e-12, "slew_fall": 90e-12,
                       "high": 1.0, "low": 0.0})
            for row in range(3) for column in range(3)]


def test_written_slew_is_the_measured_slew_over_the_derate(monkeypatch):
    header = kit.header("sky130_fd_sc_hdll", "tt_025C_1v80")
    assert header.slew_derate == 0.75
    stub(monkeypatch, nldm, points())

    tables = nldm.characterise(synthetic_cell(), CORNER, header, PROBE, RELTOL)["tables"]

    # 165 ps / 0.75 and 90 ps / 0.75; a multiply gives 123.75 ps and 67.5 ps
    for row in range(3):
        for column in range(3):
            assert tables["rise_transition"][row][column] == near(220e-12)
            assert tables["fall_transition"][row][column] == near(120e-12)
            assert tables["cell_rise"][row][column] == near(200e-12)
            assert tables["cell_fall"][row][column] == near(180e-12)


def short(records):
    del records[-1]


def repeated(records):
    records[-1][1]["row"] = 0.0


def setter(position, name, value):
    def change(records):
        records[position][1][name] = value
    return change


@pytest.mark.parametrize("change, message", [
    (short,                              "gave 8 of 9 points"),
    (repeated,                           "missing or negative"),
    (setter(4, "delay_fall", 0.0),       "missing or negative"),
    (setter(4, "slew_rise", -1e-12),     "missing or negative"),
    (setter(4, "high", 0.5),             "did not capture"),
    (setter(4, "low", 0.5),              "did not capture"),
], ids=["short", "repeated_point", "zero_delay", "negative_slew", "q_stays_low", "q_stays_high"])
def test_garbled_clock_to_q_records_fail(monkeypatch, hd, change, message):
    records = points()
    change(records)
    simulator = stub(monkeypatch, nldm, records)
    with pytest.raises(SimulationError, match=message):
        nldm.characterise(synthetic_cell(), CORNER, hd, PROBE, RELTOL)
    assert simulator.decks


# -----------------------------------------------------------------------------
# Setup and hold
# -----------------------------------------------------------------------------
# The 2 x 2 grid gives 16 cases, in the order kind, row, column, data edge.
# Its one interval gives 5 judged points of each kind, the centre and the
# midpoints of the four edges. They make a second deck of 20 cases, each
# bounded by the direct values whose bound holds the lookup there, at a
# resolution of 1 s so that only the bracket ends run.

def constraint_records(count=16):
    """hi is 0.01 ps more for each case, so every written entry names its case."""
    return [("constraint", {"case": float(case), "hi": (case + 1) * 1e-14, "lo": case * 1e-14,
                            "reference": 150e-12, "steps": 9.0})
            for case in range(count)]


def bracket_ends(deck):
    """(low, high, bounded) of each case of a constraint deck, as its text sets them."""
    return [(float(re.search(r"^let lo = (\S+)$", section, re.M)[1]),
             float(re.search(r"^let hi = (\S+)$", section, re.M)[1]),
             "let outside = -1" in section)
            for section in re.split(r"^\* case \d+: ", deck, flags=re.M)[1:]]


def side(boundary, low, high):
    """outside of a bounded case: -1 where its low end passes, 1 where its high end fails."""
    return -1 if boundary <= low else 1 if boundary > high else 0


def bisected(deck, boundary, first=0):
    """Records of every case of a constraint deck, case c passing from boundary(first + c) on.

    A bounded case whose boundary lies outside its bracket records the side
    and keeps the bracket ends as lo and hi, as the deck does.
    """
    records = []
    for case, (low, high, bounded) in enumerate(bracket_ends(deck)):
        value = boundary(first + case)
        outside = side(value, low, high) if bounded else 0
        records.append(("constraint", {"case": float(case), "hi": high if outside else value,
                                       "lo": low if outside else value - constraints.RESOLUTION,
                                       "reference": 150e-12, "steps": 0.0 if outside else 9.0,
                                       "outside": float(outside)}))
    return records


class Bisection:
    """ngspice stand-in for constraint decks, counting cases on over every deck.

    change garbles the records of the first deck.
    """

    def __init__(self, boundary, change=None):
        self.boundary = boundary
        self.change = change
        self.decks = []
        self.labels = []
        self.cases = 0

    def __call__(self, deck, label):
        records = bisected(deck, self.boundary, self.cases)
        if self.change and not self.decks:
            self.change(records)
        self.decks.append(deck)
        self.labels.append(label)
        self.cases += len(records)
        return Run(records, False, "stub")


# Case c of the run gives c + 1 hundredths of a ps. The lookup at every
# judged point then lies well inside its bracket, 2 ps or more either way,
# so every point passes and no second round runs.

def test_constraint_records_land_in_their_tables(monkeypatch, hd):
    simulator = Bisection(lambda case: (case + 1) * 1e-14)
    monkeypatch.setattr(constraints, "simulate", simulator)

    setup, hold = constraints.characterise(synthetic_cell(), CORNER, hd, PROBE, "D", RELTOL)

    assert simulator.labels == [f"constraint_setup_hold_stasync_test_step_D_{CORNER}",
                                f"constraint_setup_hold_judged_stasync_test_step_D_{CORNER}"]
    assert [[bounded for _, _, bounded in bracket_ends(deck)] for deck in simulator.decks] == \
           [[False] * 16, [True] * 20]
    grid, judged = simulator.decks
    assert "  while hi - lo > 1e-13\n" in grid
    assert "  while hi - lo > 1\n" in judged

    # case kind x 8 + (row x 2 + column) x 2 + edge, plus one
    assert setup["tables"]["rise_constraint"][0][0] == near(1e-14)
    assert setup["tables"]["fall_constraint"][0][1] == near(4e-14)
    assert hold["tables"]["rise_constraint"][1][0] == near(13e-14)
    assert hold["tables"]["fall_constraint"][1][1] == near(16e-14)

    # the centre and four edge midpoints on each data edge, judged by their brackets
    x, y = (0.01 + 0.05) / 2, (0.02 + 0.1) / 2
    points = [(x, y), (x, 0.02), (x, 0.1), (0.01, y), (0.05, y)]
    checks = setup["between"] + hold["between"]
    for arc in (setup, hold):
        assert sorted((check["edge"], check["index_1"], check["index_2"]) for check in arc["between"]) == \
               sorted((edge, *point) for edge in ("rise", "fall") for point in points)
    for check in checks:
        assert "direct" not in check and check["passed"] is True
        assert (check["low"], check["high"]) == constraints.accepted(check["looked_up"])
        assert check["low"] < check["looked_up"] < check["high"]

    # lookups by hand, setup rising: cases 0, 2, 4 and 6
    lookups = {(check["index_1"], check["index_2"]): check["looked_up"]
               for check in setup["between"] if check["edge"] == "rise"}
    assert lookups[(x, y)] == near(4e-14)
    assert lookups[(x, 0.02)] == near(3e-14)
    assert lookups[(0.05, y)] == near(6e-14)

    # the deck's bracket ends are those of the checks
    assert sorted(low for low, _, _ in bracket_ends(judged)) == \
           [near(check["low"]) for check in sorted(checks, key=lambda check: check["low"])]
    assert sorted(high for _, high, _ in bracket_ends(judged)) == \
           [near(check["high"]) for check in sorted(checks, key=lambda check: check["high"])]


def test_missing_constraint_record_fails(monkeypatch, hd):
    simulator = stub(monkeypatch, constraints, constraint_records(15))
    with pytest.raises(SimulationError, match="15 of 16 cases"):
        constraints.characterise(synthetic_cell(), CORNER, hd, PROBE, "D", RELTOL)
    assert simulator.decks


@pytest.mark.parametrize("case, message", [
    (3.0,  "stasync_test_step D: constraint case 3 came back twice"),
    (16.0, "stasync_test_step D: constraint case 16 is not in the deck"),
    (-1.0, "stasync_test_step D: constraint case -1 is not in the deck"),
    (2.5,  "stasync_test_step D: constraint case 2.5 is not in the deck"),
    (None, "stasync_test_step D: constraint record without its case"),
], ids=["repeated", "past_the_last", "negative", "fraction", "no_case"])
def test_garbled_constraint_case_fails(monkeypatch, hd, case, message):
    records = constraint_records()
    records[-1][1]["case"] = case
    if case is None:
        del records[-1][1]["case"]
    simulator = stub(monkeypatch, constraints, records)
    with pytest.raises(SimulationError, match=message):
        constraints.characterise(synthetic_cell(), CORNER, hd, PROBE, "D", RELTOL)
    assert simulator.decks


def test_missing_check_record_fails(monkeypatch, hd):
    simulator = stub(monkeypatch, constraints, constraint_records(1))
    values = [("setup", "rise", 0.01, 0.02, 50e-12), ("hold", "fall", 0.05, 0.1, -20e-12)]
    with pytest.raises(SimulationError, match="judged 1 of 2"):
        constraints.verify_point(synthetic_cell(), CORNER, hd, PROBE, "D", values, RELTOL)
    assert simulator.decks


def test_repeated_check_record_fails(monkeypatch, hd):
    records = constraint_records(2)
    records[1][1]["case"] = 0.0
    simulator = stub(monkeypatch, constraints, records)
    values = [("setup", "rise", 0.01, 0.02, 50e-12), ("hold", "fall", 0.05, 0.1, -20e-12)]
    with pytest.raises(SimulationError, match="stasync_test_step D: check case 0 came back twice"):
        constraints.verify_point(synthetic_cell(), CORNER, hd, PROBE, "D", values, RELTOL)
    assert simulator.decks


# -----------------------------------------------------------------------------
# Pin capacitance
# -----------------------------------------------------------------------------

def charges():
    """Charges for CLK 2.0/1.8 fF and D 1.5/1.6 fF over the 1.8 V swing."""
    return [("CLK", {"rise_charge": 3.6e-15, "fall_charge": 3.24e-15}),
            ("D",   {"rise_charge": 2.7e-15, "fall_charge": 2.88e-15})]


def test_capacitance_is_charge_over_swing(monkeypatch, hd):
    stub(monkeypatch, capacitance, charges())

    found = capacitance.characterise(synthetic_cell(), CORNER, hd, RELTOL)

    assert found["CLK"]["rise_capacitance"] == near(2.0e-15)
    assert found["CLK"]["fall_capacitance"] == near(1.8e-15)
    assert found["D"]["rise_capacitance"] == near(1.5e-15)
    assert found["D"]["fall_capacitance"] == near(1.6e-15)


def drop_data_pin(records):
    del records[1]


def repeat_clock_pin(records):
    records.append(records[0])


@pytest.mark.parametrize("change, message", [
    (drop_data_pin,                       "one D record, found 0"),
    (repeat_clock_pin,                    "one CLK record, found 2"),
    (setter(0, "rise_charge", 0.0),       "not positive"),
    (setter(1, "fall_charge", -1e-16),    "not positive"),
], ids=["missing_pin", "repeated_pin", "zero_rise", "negative_fall"])
def test_garbled_capacitance_records_fail(monkeypatch, hd, change, message):
    records = charges()
    change(records)
    simulator = stub(monkeypatch, capacitance, records)
    with pytest.raises(SimulationError, match=message):
        capacitance.characterise(synthetic_cell(), CORNER, hd, RELTOL)
    assert simulator.decks


# -----------------------------------------------------------------------------
# Probe
# -----------------------------------------------------------------------------

def probe_records():
    return [("nominal", {"rise": 120e-12, "fall": 100e-12, "high": 1.0, "low": 0.0}),
            ("balance", {"vm": 0.9, "vb": 0.9, "vq": 0.9}),
            ("kick", {"direction": 1.0, "tau": 20e-12, "decided": 0.5e-9,
                      "qend": 1.8, "propagation": 30e-12}),
            ("kick", {"direction": -1.0, "tau": 22e-12, "decided": 0.6e-9,
                      "qend": 0.9, "propagation": -1.0})]


def test_probe_records_read_back(monkeypatch, hd):
    stub(monkeypatch, probe, probe_records())

    found = probe.run_probe(synthetic_cell(), CORNER, hd, RELTOL)

    assert (found.rise, found.fall) == (120e-12, 100e-12)
    assert found.balance_q == near(0.5)
    assert found.tau_kick == near(21e-12)
    assert [kick.propagation for kick in found.kicks] == [30e-12, None]


def drop_balance(records):
    del records[1]


def drop_falling_kick(records):
    del records[3]


def same_direction(records):
    records[3][1]["direction"] = 1.0


@pytest.mark.parametrize("change, message", [
    (setter(0, "high", 0.5),         "did not capture"),
    (setter(0, "low", 0.5),          "did not capture"),
    (drop_balance,                   "one balance record, found 0"),
    (setter(2, "tau", 0.0),          "no positive tau"),
    (setter(3, "decided", -1e-12),   "no positive tau"),
    (drop_falling_kick,              "incomplete"),
    (same_direction,                 "incomplete"),
], ids=["q_stays_low", "q_stays_high", "missing_balance", "zero_tau", "negative_decision",
        "missing_kick", "one_direction_twice"])
def test_garbled_probe_records_fail(monkeypatch, hd, change, message):
    records = probe_records()
    change(records)
    simulator = stub(monkeypatch, probe, records)
    with pytest.raises(SimulationError, match=message):
        probe.run_probe(synthetic_cell(), CORNER, hd, RELTOL)
    assert simulator.decks


# -----------------------------------------------------------------------------
# Metastability
# -----------------------------------------------------------------------------

def edge_records():
    return [("nominal", {"delay": 150e-12}),
            ("balance", {"b": 2.5e-9, "bracket": 1e-20, "steps": 40.0})]


def test_run_with_no_samples_fails(monkeypatch, hd):
    simulator = stub(monkeypatch, metastability, edge_records())
    with pytest.raises(SimulationError, match="no samples"):
        metastability.run_edge(synthetic_cell(), CORNER, hd, PROBE, "rise")
    assert simulator.decks


def test_run_whose_q_never_crossed_fails(monkeypatch, hd):
    records = edge_records()
    records[0][1]["delay"] = -1.0
    simulator = stub(monkeypatch, metastability, records)
    with pytest.raises(SimulationError, match="did not cross"):
        metastability.run_edge(synthetic_cell(), CORNER, hd, PROBE, "fall")
    assert simulator.decks
