# =============================================================================
# test_bisection.py
# Balance-point bisection of the deck on a synthetic step
# =============================================================================

import pytest

from stasync import kit
from stasync.characterise import decks, metastability
from stasync.characterise.probe import Kick, Probe

pytestmark = pytest.mark.ngspice

PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")
ROLES = {"kind": "flip-flop", "clock": "CLK", "edge": "rising", "data": {"D": {}}, "output": "Q", "static": {}, "master": ["m", "mb"]}


def synthetic_cell():
    index = {"index_1": [0.01, 0.02, 0.05], "index_2": [0.001, 0.002, 0.003]}
    timing = [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
               "tables": {"cell_rise": index}}]
    kit_cell = kit.KitCell(name="stasync_test_step", pins={}, pg_pins={}, state={}, timing=timing)
    return decks.Cell(name="stasync_test_step", library="sky130_fd_sc_hd",
                      netlist="tests/cases/synthetic_step.spice", ports=PORTS, roles=ROLES,
                      kit=kit_cell)


def run(edge):
    probe = Probe(rise=100e-12, fall=100e-12, balance=(0.9, 0.9), balance_q=0.5,
                  kicks=(Kick(1, 20e-12, 1e-10, 1.0, 1e-11), Kick(-1, 20e-12, 1e-10, 0.0, 1e-11)))
    header = kit.header("sky130_fd_sc_hd", "tt_025C_1v80")
    cell = synthetic_cell()
    settings = ("MAX_POINTS", "BISECTION_FLOOR", "FLOOR_FACTOR")
    original = [getattr(metastability, name) for name in settings]
    for name, value in zip(settings, (1, 1e-13, 1)):
        setattr(metastability, name, value)
    try:
        result = metastability.run_edge(cell, "tt_025C_1v80", header, probe, edge)
        ramp = header.ramp(0.05, "rise")
        clock = metastability.timing(probe, ramp)["clock"]
    finally:
        for name, value in zip(settings, original):
            setattr(metastability, name, value)
    return result, clock


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_bisection_finds_the_step(edge):
    result, clock = run(edge)
    assert result.bracket <= 1e-13
    # the sampler opens where the clock ramp crosses half the supply; the
    # midpoint of the final bracket lies within half of it, plus the 1 fs RC
    assert result.balance == pytest.approx(clock, abs=result.bracket / 2 + 2e-15)
    capture, other = sorted(result.samples, key=lambda sample: sample.side)
    assert capture.captured and not other.captured
