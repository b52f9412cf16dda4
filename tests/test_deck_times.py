# =============================================================================
# test_deck_times.py
# Deck times set by the slower probe edge
# =============================================================================

import re

import pytest

from stasync import kit
from stasync.characterise import constraints, decks, metastability, nldm
from stasync.characterise.probe import Kick, Probe

SLOWER = 300e-12
FASTER = 100e-12
TAU    = 20e-12

PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")
ROLES = {"kind": "flip-flop", "clock": "CLK", "edge": "rising", "data": {"D": {}}, "output": "Q", "static": {}, "master": ["m", "mb"]}


def near(value):
    # drop pytest.approx's 1e-12 absolute floor, a whole picosecond here
    return pytest.approx(value, rel=1e-9, abs=0)


# -----------------------------------------------------------------------------
# Probes in both orders
# -----------------------------------------------------------------------------
# Each deck sizes its waits on the slower of the two nominal clock-to-Q
# edges, whichever edge that is.

def probe(rise, fall):
    kicks = (Kick(1, TAU, 1e-10, 1.0, 1e-11), Kick(-1, TAU, 1e-10, 0.0, 1e-11))
    return Probe(rise=rise, fall=fall, balance=(0.9, 0.9), balance_q=0.5, kicks=kicks)


ORDERS = pytest.mark.parametrize("rise, fall", [(SLOWER, FASTER), (FASTER, SLOWER)],
                                 ids=["rise_slower", "fall_slower"])


def synthetic_cell():
    index = {"index_1": [0.01, 0.02, 0.05], "index_2": [0.001, 0.002, 0.003]}
    timing = [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
               "tables": {"cell_rise": index}},
              {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
               "tables": {"rise_constraint": {"index_1": [0.01], "index_2": [0.02]}}}]
    kit_cell = kit.KitCell(name="stasync_test_step", pins={}, pg_pins={}, state={}, timing=timing)
    return decks.Cell(name="stasync_test_step", library="sky130_fd_sc_hd",
                      netlist="tests/cases/synthetic_step.spice", ports=PORTS, roles=ROLES,
                      kit=kit_cell)


# -----------------------------------------------------------------------------
# Metastability
# -----------------------------------------------------------------------------

@ORDERS
def test_metastability_clock_phases_follow_the_slower_edge(rise, fall):
    times = metastability.timing(probe(rise, fall), 100e-12)

    # 1.5 x (300 ps + 100 ps ramp) beats the 0.5 ns floor; the edge under
    # test crosses half the supply at 0.1 + 2 x 0.6 + 0.05 ns
    assert times["fall1"] - times["rise1"] == near(0.6e-9)
    assert times["clock"] == near(1.35e-9)
    assert times["stop"] - times["clock"] == near(
        SLOWER + metastability.RUN_TAUS * TAU)


# -----------------------------------------------------------------------------
# Constraints
# -----------------------------------------------------------------------------

@ORDERS
def test_constraint_bracket_follows_the_slower_edge(rise, fall):
    item = constraints.case("setup", "rise", 100e-12, 40e-12, probe(rise, fall))

    # 50 ps half clock ramp, 40 ps data ramp, two delays; the store pulse ends
    # at 1.04 ns and the clock-low phase holds the reference twice high ahead,
    # 2 x 690 + 1.5 x 40 + 200 = 1640 ps
    assert item["high"] == near(690e-12)
    assert item["low"] == near(-370e-12)
    assert item["clock"] == near(2.73e-9)


@ORDERS
def test_constraint_store_pulse_follows_the_slower_edge(rise, fall):
    header = kit.header("sky130_fd_sc_hd", "tt_025C_1v80")
    text, _ = constraints.deck(synthetic_cell(), "tt_025C_1v80", header, probe(rise, fall), "D", 1e-5)

    # the clock PWL holds the supply from the first ramp's end to the pulse's end
    clock = text[text.index("vclock"):text.index("bdata")]
    high = [float(value) for value in re.findall(r"([-+0-9.e]+) \{vdd\}", clock)]
    held = constraints.STORE_AT + constraints.STORE_RAMP + constraints.STORE_HIGH * SLOWER
    assert high[1] == near(held)


# -----------------------------------------------------------------------------
# Clock-to-Q tables
# -----------------------------------------------------------------------------

@ORDERS
def test_clock_to_q_phase_follows_the_slower_edge(rise, fall):
    header = kit.header("sky130_fd_sc_hd", "tt_025C_1v80")
    index = {"index_1": [0.06], "index_2": [0.001]}
    point, = nldm.grid_points(synthetic_cell(), header, probe(rise, fall), index)

    # 4 delays, 2 ramps of 100 ps and 20 ps for 1 fF
    assert point["width"] == near(1.42e-9)
