# =============================================================================
# test_latch_constraints.py
# Latch setup and hold on the gate's closing edge
# =============================================================================

import dataclasses
import hashlib
import math
import re

import pytest

from stasync import kit
from stasync.characterise import constraints, decks, probe, runner
from stasync.characterise.probe import Probe
from test_readers import Bisection

CORNER = "tt_025C_1v80"
LATCH  = "sky130_fd_sc_hd__dlxtp_1"
PROBE  = Probe(rise=300e-12, fall=250e-12, balance=(0.9, 0.9), balance_q=0.5, kicks=())


def near(value):
    # drop pytest.approx's 1e-12 absolute floor, a whole picosecond here
    return pytest.approx(value, rel=1e-9, abs=0)


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------
# The latch is the kit's dlxtp_1 with its extracted netlist; rendering reads
# only the kit, and the netlist is needed by ngspice alone. The flip-flop is
# the synthetic step cell on a 2 x 1 setup index.

def latch_cell(kit_cell=None):
    return decks.Cell(name=LATCH, library="sky130_fd_sc_hd",
                      netlist=f"tests/fixtures/{LATCH}.spice",
                      ports=("D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"),
                      roles={"kind": "latch", "clock": "GATE", "edge": "falling", "data": {"D": {}},
                             "output": "Q", "static": {}, "master": ["a_560_47", "a_713_21"]},
                      kit=kit_cell or kit.kit_cell("sky130_fd_sc_hd", CORNER, LATCH))


def flip_flop_cell():
    delay = {"index_1": [0.01, 0.02, 0.05], "index_2": [0.001, 0.002, 0.003]}
    setup = {"index_1": [0.01, 0.05], "index_2": [0.02]}
    timing = [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
               "tables": {"cell_rise": delay}},
              {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
               "tables": {"rise_constraint": setup}}]
    kit_cell = kit.KitCell(name="stasync_test_step", pins={}, pg_pins={}, state={}, timing=timing)
    return decks.Cell(name="stasync_test_step", library="sky130_fd_sc_hd",
                      netlist="tests/cases/synthetic_step.spice",
                      ports=("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"),
                      roles={"kind": "flip-flop", "clock": "CLK", "edge": "rising", "data": {"D": {}},
                             "output": "Q", "static": {}, "master": ["m", "mb"]},
                      kit=kit_cell)


@pytest.fixture
def hd():
    return kit.header("sky130_fd_sc_hd", CORNER)


def deck(cell, header):
    return constraints.deck(cell, CORNER, header, PROBE, "D", 1e-5)


def clock_points(text):
    """(time, level) of vclock's PWL, a level as a share of the supply, a time as written."""
    source = text[text.index("vclock"):text.index("bdata")]
    body = source[source.index("pwl(") + 4:source.rindex(")")].replace("\n+", " ")
    tokens = re.findall(r"\{[^}]*\}|\S+", body)
    return [(time, 1 if level == "{vdd}" else float(level)) for time, level in zip(tokens[::2], tokens[1::2])]


def case_sections(text):
    """The deck text of each case, in case order."""
    return re.split(r"^\* case \d+: ", text, flags=re.M)[1:]


# -----------------------------------------------------------------------------
# Gate waveform
# -----------------------------------------------------------------------------
# The gate starts high, drops for the storing pulse of 3 x 300 ps, the
# slower probe delay, rises again and falls at the edge under test.

def test_latch_gate_starts_high_and_falls_at_the_edge_under_test(hd):
    text, items = deck(latch_cell(), hd)
    points = clock_points(text)

    assert [level for _, level in points] == [1, 1, 0, 0, 1, 1, 0]
    assert float(points[3][0]) - float(points[2][0]) == near(900e-12)
    assert points[5][0] == "{ 1.04e-09+w }" and points[6][0] == "{ 1.04e-09+w+sr }"

    # 50% of the fall at the case's clock time
    for item in items:
        assert item["clock"] == near(1.04e-9 + item["width"] + item["clock_ramp"] / 2)


def test_flip_flop_clock_keeps_its_rising_edge(hd):
    text, _ = deck(flip_flop_cell(), hd)
    assert [level for _, level in clock_points(text)] == [0, 0, 1, 1, 0, 0, 1]


def test_latch_edge_is_measured_on_the_gate_fall(hd):
    text, _ = deck(latch_cell(), hd)
    runs = text.count("  reset\n")
    assert runs == 36 * 4

    # the first fall is the storing pulse's
    assert text.count("meas tran tkm when v(clk)=vclk fall=2\n") == runs
    assert "rise=2" not in text


# -----------------------------------------------------------------------------
# Judging each run
# -----------------------------------------------------------------------------
# The cases run in the order kind, row, column, data edge: every setup grid
# point, each rising then falling, then every hold grid point. A setup run is
# timed from the data edge, whose 50% time the reference run takes from td1.
# A hold run with the data rising leaves a captured 0, so its largest move is
# Q's maximum.

def test_latch_setup_is_judged_by_d_to_q_push_out(hd):
    text, items = deck(latch_cell(), hd)
    assert len(case_sections(text)) == len(items) == 36
    for section, item in zip(case_sections(text), items):
        if item["kind"] != "setup":
            continue
        runs = section.count("  reset\n")

        # Q follows the data edge
        assert f"let reference = 1\nlet edge = {decks.spice(item['td1'])}\n\n  reset\n" in section
        assert section.count(f"meas tran tqm when v(q)=vhalf {item['edge']}=LAST from=$&edge\n") == runs
        assert section.count("let delay = tqm - edge\n") == runs
        assert section.count("if delay <= 1.1 * reference\n") == runs
        assert "let reference = delay\n" in section
        assert "moved" not in section


def test_latch_hold_is_judged_by_the_disturbance_of_q(hd):
    text, items = deck(latch_cell(), hd)
    assert len(case_sections(text)) == len(items) == 36
    for section, item in zip(case_sections(text), items):
        if item["kind"] != "hold":
            continue
        runs = section.count("  reset\n")
        if item["edge"] == "rise":
            measured = "meas tran qfar max v(q) from=$&tk\n    let moved = qfar / 1.8\n"
        else:
            measured = "meas tran qfar min v(q) from=$&tk\n    let moved = 1 - qfar / 1.8\n"

        assert section.count(measured) == runs
        assert section.count("if moved <= 0.1\n") == runs
        assert "let reference = moved\n" in section
        assert "print case low_end moved reference\n" in section
        assert "tqm" not in section


def test_flip_flop_deck_carries_no_latch_text(hd):
    text, _ = deck(flip_flop_cell(), hd)
    for latch_only in ("moved", "qfar", "fall=2", "from=$&edge", "D-to-Q", "gate", "disturbance"):
        assert latch_only not in text
    assert text.count("meas tran tkm when v(clk)=vclk rise=2\n") == text.count("  reset\n")


# The deck keys the ngspice cache, so a change to its text runs every case
# again. These digests are those of the decks as rendered with the grid
# points alone, the trapezoidal rule at trtol 7 and chgtol 1e-17 with the
# step capped at 1/200 of the run, the 0.1 ps resolution, the bounded mode
# and behavioural data ramps, with the latch's netlist read from
# tests/fixtures, since CI extracts only the cells of its configurations.
FLIP_FLOP_DECK = "2a5bc211576ad443259bb152a517f5b332fe52641c1186db6e5cb3ba931f0ec0"
LATCH_DECK     = "8ec7ad52c59b2add3e9371d2a8b1dace7dbcddb51b1fbe00d29ae6670e05442c"


def test_flip_flop_deck_renders_as_before(hd):
    text, _ = deck(flip_flop_cell(), hd)
    assert hashlib.sha256(text.encode()).hexdigest() == FLIP_FLOP_DECK


def test_latch_deck_renders_as_before(hd):
    text, _ = deck(latch_cell(), hd)
    assert hashlib.sha256(text.encode()).hexdigest() == LATCH_DECK


# -----------------------------------------------------------------------------
# Cases and arcs
# -----------------------------------------------------------------------------
# A header whose fall thresholds are 30% and 70% tells the gate's falling
# ramp, 0.5 ns / 0.4 = 1.25 ns, from a rising one, 0.5 ns / 0.6. The
# flip-flop's clock keeps the rising ramp, 0.05 ns / 0.6 in its second row,
# its third case.

def test_latch_cases_take_the_falling_index_and_ramp(hd):
    thresholds = dict(hd.thresholds, slew_lower_threshold_pct_fall=30.0, slew_upper_threshold_pct_fall=70.0)
    header = dataclasses.replace(hd, thresholds=thresholds)

    axes = constraints.kit_axes(latch_cell(), "D")
    index = latch_cell().kit.indices("D", "GATE", "setup_falling")
    assert axes == {kind: (index["index_1"], index["index_2"]) for kind in ("setup", "hold")}
    items = constraints.cases_for(latch_cell(), header, PROBE, constraints.grid_points(axes))
    assert len(items) == 36
    centre = [item for item in items if (item["index_1"], item["index_2"]) == (0.5, 0.5)]
    assert [item["clock_ramp"] for item in centre] == [near(1.25e-9)] * 4

    flip_flop = constraints.cases_for(flip_flop_cell(), header, PROBE,
                                      constraints.grid_points(constraints.kit_axes(flip_flop_cell(), "D")))
    assert (flip_flop[2]["kind"], flip_flop[2]["index_1"]) == ("setup", 0.05)
    assert flip_flop[2]["clock_ramp"] == near(0.05e-9 / 0.6)


def test_latch_without_a_falling_setup_arc_fails(hd):
    rising = [dict(arc, timing_type="setup_rising") if arc["timing_type"] == "setup_falling" else arc
              for arc in latch_cell().kit.timing]
    kit_cell = dataclasses.replace(latch_cell().kit, timing=rising)
    with pytest.raises(kit.KitError, match="no setup_falling arc GATE->D"):
        constraints.deck(latch_cell(kit_cell), CORNER, hd, PROBE, "D", 1e-5)


def stub(monkeypatch):
    """Case c of the run, counted on over its decks, gives c + 1 hundredths of a ps.

    The lookup at every judged point then lies well inside its bracket, 2 ps
    or more either way, so no second round runs.
    """
    simulator = Bisection(lambda case: (case + 1) * 1e-14)
    monkeypatch.setattr(constraints, "simulate", simulator)
    return simulator


def test_latch_arcs_carry_the_falling_names(monkeypatch, hd):
    simulator = stub(monkeypatch)
    setup, hold = constraints.characterise(latch_cell(), CORNER, hd, PROBE, "D", 1e-5)

    assert simulator.labels == [f"constraint_setup_hold_{LATCH}_D_{CORNER}",
                                f"constraint_setup_hold_judged_{LATCH}_D_{CORNER}"]
    assert [len(case_sections(deck)) for deck in simulator.decks] == [36, 64]
    assert (setup["timing_type"], setup["related_pin"], setup["pin"]) == ("setup_falling", "GATE", "D")
    assert (hold["timing_type"], hold["related_pin"], hold["pin"]) == ("hold_falling", "GATE", "D")
    assert setup["index_1"] == [0.01, 0.5, 1.5]

    # case kind x 18 + (row x 3 + column) x 2 + edge, plus one
    assert setup["tables"]["rise_constraint"][0][1] == near(3e-14)
    assert setup["tables"]["fall_constraint"][1][0] == near(8e-14)
    assert hold["tables"]["rise_constraint"][2][1] == near(33e-14)
    assert hold["tables"]["fall_constraint"][1][2] == near(30e-14)

    # 4 centres and 12 edge midpoints, each passed on both data edges
    for arc in (setup, hold):
        assert len(arc["between"]) == 32
        assert all("direct" not in check and check["passed"] is True for check in arc["between"])


def test_flip_flop_arcs_keep_the_rising_names(monkeypatch, hd):
    stub(monkeypatch)
    setup, hold = constraints.characterise(flip_flop_cell(), CORNER, hd, PROBE, "D", 1e-5)
    assert (setup["timing_type"], setup["related_pin"]) == ("setup_rising", "CLK")
    assert (hold["timing_type"], hold["related_pin"]) == ("hold_rising", "CLK")


def test_check_deck_brackets_the_value_by_the_shortfall(monkeypatch, hd):
    values = [("setup", "rise", 0.5, 0.5, 50e-12), ("hold", "fall", 0.5, 0.5, -20e-12)]
    kept = stub(monkeypatch).decks

    constraints.verify_point(latch_cell(), CORNER, hd, PROBE, "D", values, 1e-5)
    constraints.verify_point(latch_cell(), CORNER, hd, PROBE, "D", values, 1e-5, shortfall=15e-12)

    # twice the resolution, 0.2 ps, then 15 ps
    assert re.findall(r"^ *let mid = (\S+)$", kept[0], re.M) == ["4.98e-11", "5e-11", "-2.02e-11", "-2e-11"]
    assert re.findall(r"^ *let mid = (\S+)$", kept[1], re.M) == ["3.5e-11", "5e-11", "-3.5e-11", "-2e-11"]
    assert "meas tran tkm when v(clk)=vclk fall=2" in kept[0]


# -----------------------------------------------------------------------------
# Centre point in ngspice
# -----------------------------------------------------------------------------
# The probe and the constraint deck run on the extracted latch at the centre
# of the kit's 3 x 3 index only. Each written value must then pass a second
# run that the default shortfall, twice the resolution, fails, and one 30%
# tighter must fail: 30% earlier for a positive value, 30% further past the
# edge for a negative hold.

TIGHTER = 0.3


@pytest.mark.ngspice
def test_latch_setup_and_hold_at_the_centre_point(monkeypatch, hd):
    cell = latch_cell()
    found = probe.run_probe(cell, CORNER, hd, runner.RELTOL)
    index_1, index_2 = constraints.kit_axes(cell, "D")["setup"]
    centre = ([index_1[1]], [index_2[1]])

    # an index of the centre alone has no interval to check between
    monkeypatch.setattr(constraints, "kit_axes", lambda cell, pin, kinds: {kind: centre for kind in kinds})
    arcs = constraints.characterise(cell, CORNER, hd, found, "D", runner.RELTOL)
    monkeypatch.undo()

    # each centre entry found, and no other
    assert [arc["timing_type"] for arc in arcs] == ["setup_falling", "hold_falling"]
    values = []
    for arc in arcs:
        kind = arc["timing_type"].split("_")[0]
        assert (arc["index_1"], arc["index_2"], arc["between"]) == (*centre, [])
        for edge in ("rise", "fall"):
            (value,), = arc["tables"][f"{edge}_constraint"]
            assert math.isfinite(value)
            values.append((kind, edge, *(axis[0] for axis in centre), value))
    print("centre point (ps):", ", ".join(f"{kind} {edge} {value * 1e12:.1f}"
                                           for kind, edge, _, _, value in values))

    # signoff's judgement, then 30% tighter
    assert constraints.verify_point(cell, CORNER, hd, found, "D", values, runner.RELTOL) == 4
    for value in values:
        assert constraints.verify_point(cell, CORNER, hd, found, "D", [value], runner.RELTOL,
                                        shortfall=TIGHTER * abs(value[4])) == 1
