# =============================================================================
# test_latch_timing.py
# Latch loop timing, deck start state and halts
# =============================================================================

import dataclasses
import math
import re

import pytest

from stasync import kit
from stasync.characterise import analysis, decks, metastability, window
from stasync.characterise.fit import FitError
from stasync.characterise.ngspice import SimulationError
from stasync.characterise.probe import Kick, Probe
from test_fit import TAU, edge_runs, probe

CORNER = "tt_025C_1v80"
LATCH  = "sky130_fd_sc_hd__dlxtp_1"
FLOP   = "sky130_fd_sc_hd__dfxtp_1"
PORTS  = ("D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q")
ROLES  = {"kind": "latch", "clock": "GATE", "edge": "falling", "data": {"D": {}}, "output": "Q",
          "static": {}, "master": ["a_560_47", "a_713_21"]}


def near(value):
    # drop pytest.approx's 1e-12 absolute floor, a whole picosecond here
    return pytest.approx(value, rel=1e-9, abs=0)


def latch():
    return decks.Cell(name=LATCH, library="sky130_fd_sc_hd",
                      netlist=f"tests/fixtures/{LATCH}.spice", ports=PORTS, roles=dict(ROLES),
                      kit=kit.kit_cell("sky130_fd_sc_hd", CORNER, LATCH))


def kicked(up, down):
    return Probe(rise=300e-12, fall=310e-12, balance=(0.79, 0.78), balance_q=0.0,
                 kicks=(Kick(1, TAU, 500e-12, up, None), Kick(-1, TAU, 500e-12, down, None)))


# -----------------------------------------------------------------------------
# Output lag
# -----------------------------------------------------------------------------
# edge_runs puts Q 100 ps behind the decision on every capturing sample.

def lagged(lags):
    """Latch runs whose other sides settle lags[edge] behind the decision."""
    runs = edge_runs(other_delay=0.0, other_excursion=0.2)
    for edge, lag in lags.items():
        for sample in runs[edge].samples:
            if sample.side == 1:
                sample.delay = sample.decision + lag
    return runs


@pytest.mark.parametrize("rise, fall", [(130e-12, 120e-12), (120e-12, 130e-12)])
def test_output_lag_is_the_latest_in_either_order(rise, fall):
    assert analysis.output_lag(lagged({"rise": rise, "fall": fall})) == near(130e-12)


def test_output_lag_below_the_capturing_sides_is_theirs():
    assert analysis.output_lag(lagged({"rise": -20e-12, "fall": 40e-12})) == near(100e-12)


def test_output_lag_skips_samples_where_q_never_left_its_band():
    runs = lagged({"rise": 300e-12, "fall": 0.0})
    for sample in runs["rise"].samples:
        if sample.side == 1:
            sample.delay = None
    assert analysis.output_lag(runs) == near(100e-12)


def test_output_lag_of_one_sample_just_later_is_taken():
    runs = lagged({"rise": 0.0, "fall": 0.0})
    runs["fall"].samples[5].delay += 1e-15
    assert analysis.output_lag(runs) == near(100e-12 + 1e-15)


def test_output_lag_without_any_timed_sample_fails():
    runs = lagged({"rise": 0.0, "fall": 0.0})
    for run in runs.values():
        for sample in run.samples:
            sample.delay = None
    with pytest.raises(FitError, match="no sample has both"):
        analysis.output_lag(runs)


def test_loop_timed_delay_is_decision_plus_lag_and_lag_without_a_decision():
    runs = lagged({"rise": 0.0, "fall": 0.0})
    runs["rise"].samples[3].decision = None
    timed = analysis.loop_timed(runs, 42e-12)
    first = timed["fall"].samples[0]
    assert first.delay == near(runs["fall"].samples[0].decision + 42e-12)

    # decided through the edge: timed as if at it, never as a missing time
    assert timed["rise"].samples[3].delay == near(42e-12)

    # the raw runs keep Q's own times
    assert runs["fall"].samples[0].delay == near(runs["fall"].samples[0].decision + 100e-12)


# -----------------------------------------------------------------------------
# Latch analysis against a hand calculation
# -----------------------------------------------------------------------------
# Decisions lie on a - tau ln(delta) with a = -1.5 ns and -1.55 ns (rise)
# and 50 ps earlier (fall). Timed at decision plus the 130 ps lag, every
# side counts, and each side's window intercept is a + lag - nominal.

def test_latch_counts_all_four_sides_and_t0_matches_the_hand_sum():
    runs = lagged({"rise": 130e-12, "fall": 120e-12})
    result = analysis.analyse(probe(), runs, "tt", 1.8, kind="latch")
    assert result["output_lag"] == near(130e-12)
    assert all(line["counted"] for line in result["curves"].values())

    intercepts = [-1.5e-9, -1.55e-9, -1.55e-9, -1.6e-9]
    hand = 0.5 * sum(math.exp((a + 130e-12 - 300e-12) / TAU) for a in intercepts)
    assert result["t0"] == pytest.approx(hand, rel=1e-4)


def test_flip_flop_on_the_same_runs_counts_its_own_crossings():
    runs = lagged({"rise": 130e-12, "fall": 120e-12})
    latch_t0 = analysis.analyse(probe(), runs, "tt", 1.8, kind="latch")["t0"]
    flop = analysis.analyse(probe(), runs, "tt", 1.8)
    assert flop["output_lag"] is None

    # the flip-flop reads Q's crossings, 100 ps behind on the capturing sides
    capture = 0.5 * sum(math.exp((a + 100e-12 - 300e-12) / TAU) for a in (-1.5e-9, -1.55e-9))
    other = 0.5 * (math.exp((-1.55e-9 + 130e-12 - 300e-12) / TAU)
                   + math.exp((-1.6e-9 + 120e-12 - 300e-12) / TAU))
    assert flop["t0"] == pytest.approx(capture + other, rel=1e-4)
    assert latch_t0 > flop["t0"]


def test_window_plan_of_a_latch_brackets_on_loop_times():
    runs = lagged({"rise": 130e-12, "fall": 120e-12})
    base = analysis.analyse(probe(), runs, "tt", 1.8, kind="latch")
    plan = analysis.window_plan(base, runs, "tt")
    assert plan["lag"] == near(130e-12)
    timed = analysis.loop_timed(runs, 130e-12)
    for search in plan["searches"]["rise"]:
        expected = window.bracket(timed["rise"].samples, search.side, 300e-12, search.goal)
        assert (search.near, search.far) == expected


# -----------------------------------------------------------------------------
# Polarity and start state
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("up, down, polarity", [(1.0, 0.0, 1), (0.0, 1.0, -1)])
def test_polarity_follows_the_kicks(up, down, polarity):
    assert kicked(up, down).polarity == polarity


@pytest.mark.parametrize("up, down", [(1.0, 1.0), (0.0, 0.0), (0.51, 0.6)])
def test_kicks_ending_on_one_rail_fail(up, down):
    with pytest.raises(SimulationError, match="opposite rails"):
        kicked(up, down).polarity


def test_polarity_just_past_half_the_supply():
    assert kicked(0.5 + 1e-9, 0.5).polarity == 1
    with pytest.raises(SimulationError, match="opposite rails"):
        kicked(0.5, 0.5 - 1e-9).polarity


def test_polarity_with_a_kick_missing_fails():
    one = Probe(rise=300e-12, fall=310e-12, balance=(0.79, 0.78), balance_q=0.0,
                kicks=(Kick(1, TAU, 500e-12, 1.0, None),))
    with pytest.raises(SimulationError, match="opposite rails"):
        one.polarity


@pytest.mark.parametrize("edge, up, down, levels", [
    ("fall", 1.0, 0.0, (1.8, 0.0)),      # Q old high, master node high with Q
    ("fall", 0.0, 1.0, (0.0, 1.8)),
    ("rise", 1.0, 0.0, (0.0, 1.8)),      # Q old low
    ("rise", 0.0, 1.0, (1.8, 0.0)),
])
def test_flip_flop_starts_with_its_master_on_the_old_level(edge, up, down, levels):
    cell = decks.load_cell(FLOP)
    values = metastability.start_values(cell, kicked(up, down), edge, 1.8)
    assert values["nodeset"] == dict(zip(cell.master, levels))


def test_latch_starts_open_with_no_nodeset():
    assert metastability.start_values(latch(), kicked(1.0, 0.0), "rise", 1.8)["nodeset"] == {}


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def render(cell, edge, kicks=(1.0, 0.0)):
    header = kit.header(cell.library, CORNER)
    return metastability.deck(cell, CORNER, header, kicked(*kicks), edge, metastability.BASELINE)


def stops(text):
    return re.findall(r"^\s*stop when (.*)$", text, re.M)


@pytest.mark.parametrize("kicks, high", [((1.0, 0.0), "a_466_413"), ((0.0, 1.0), "a_634_159")])
def test_halts_pair_q_with_the_master_node_of_its_polarity(kicks, high):
    text = render(decks.load_cell(FLOP), "rise", kicks)
    low = ({"a_466_413", "a_634_159"} - {high}).pop()
    lines = stops(text)
    assert lines and len(lines) % 2 == 0
    for line in lines:
        assert line.startswith("v(late) gt 1.62 when ")
        if "v(q) gt" in line:
            assert f"v(x1.{high}) gt 1.62" in line and f"v(x1.{low}) lt 0.18" in line
        else:
            assert f"v(x1.{low}) gt 1.62" in line and f"v(x1.{high}) lt 0.18" in line


def test_reference_trial_runs_without_halts_and_checks_the_start():
    text = render(decks.load_cell(FLOP), "fall")
    start = text.index("* Nominal clock-to-Q")
    reference = text[start:text.index("echo STASYNC record nominal", start)]
    assert "stop when" not in reference
    assert "let qstart = v(q)[0]" in reference and "if abs(qstart - 1.8) > vlow" in reference


def test_flip_flop_deck_opens_the_master_after_the_operating_point():
    text = render(decks.load_cell(FLOP), "fall")
    assert re.search(r"^vclock clk  0 pwl\(0 \{vdd\} 1e-10 \{vdd\} ", text, re.M)
    assert ".nodeset v(x1.a_466_413)=1.8 v(x1.a_634_159)=0" in text


def test_latch_deck_starts_open_and_has_one_gate_edge():
    text = render(latch(), "rise")
    clock = re.search(r"^vclock clk  0 pwl\((.*)\)$", text, re.M).group(1).split()
    assert clock[:2] == ["0", "{vdd}"] and len(clock) == 6 and clock[-1] == "0"
    assert ".nodeset" not in text


def test_window_trials_seek_the_decision_from_a_ramp_before_the_edge():
    cell = decks.load_cell(FLOP)
    header = kit.header(cell.library, CORNER)
    found = kicked(1.0, 0.0)
    searches = [window.Search("rise", 0, 300e-12, 1e-13, 1e-12)]
    text = window.window_deck(cell, CORNER, header, found, "rise", metastability.BASELINE,
                              2.5e-9, 300e-12, searches)
    times = metastability.timing(found, metastability.reference(cell, header).ramp)
    starts = re.findall(r"meas tran tsm when separation=\$&dlevel cross=LAST from=(\S+)", text)

    # the reference trial from the clock edge, every search trial a ramp earlier
    assert starts[0] == "$&tkv"
    assert starts[1:] and all(float(start) == near(times["clock"] - metastability.reference(cell, header).ramp)
                              for start in starts[1:])

    # the metastability deck keeps the clock edge
    meta = render(cell, "rise")
    assert set(re.findall(r"cross=LAST from=(\S+)\n", meta)) == {"$&tkv"}
