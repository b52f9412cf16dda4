# =============================================================================
# test_push_out.py
# Setup bisection against the clock-to-Q push-out rule
# =============================================================================

import pytest

from stasync import kit
from stasync.characterise import constraints, decks
from stasync.characterise.ngspice import simulate
from stasync.characterise.probe import Probe

pytestmark = pytest.mark.ngspice

PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")
ROLES = {"clock": "CLK", "data": ["D"], "output": "Q", "static": {}, "master": ["m", "mb"]}


# -----------------------------------------------------------------------------
# Synthetic cell
# -----------------------------------------------------------------------------
# The delay law of tests/cases/synthetic_push_out.spice, in seconds.

CLOCK = 1.19e-9      # clock edge under test
BASE  = 100e-12      # clock-to-Q with the data well ahead
KNEE  = 200e-12      # setup below which clock-to-Q grows
SLOPE = 0.25         # clock-to-Q gained for each second of setup lost

RAMP  = 100e-12      # clock and data ramps
PROBE = Probe(rise=100e-12, fall=100e-12, balance=(0.9, 0.9), balance_q=0.5, kicks=())


def delay(setup):
    return BASE + SLOPE * max(0.0, KNEE - setup)


def synthetic_cell():
    index = {"index_1": [0.01, 0.02, 0.05], "index_2": [0.001, 0.002, 0.003]}
    timing = [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
               "tables": {"cell_rise": index}}]
    kit_cell = kit.KitCell(name="stasync_test_push_out", pins={}, pg_pins={}, state={}, timing=timing)
    return decks.Cell(name="stasync_test_push_out", library="sky130_fd_sc_hd",
                      netlist="tests/cases/synthetic_push_out.spice", ports=PORTS, roles=ROLES,
                      kit=kit_cell)


def bisect(label):
    """hi, lo and reference of one setup case with the data rising."""
    item = constraints.case("setup", "rise", RAMP, RAMP, PROBE)
    assert item["clock"] == pytest.approx(CLOCK, rel=1e-12, abs=0)
    header = kit.header("sky130_fd_sc_hd", "tt_025C_1v80")
    text = constraints.render(synthetic_cell(), "tt_025C_1v80", header, PROBE, "D", 1e-5,
                              [item], constraints.RESOLUTION)
    return simulate(text, f"push_out_{label}").one("constraint")


# -----------------------------------------------------------------------------
# Push-out rule
# -----------------------------------------------------------------------------
# The setup written is hi, the last data time that passed; lo, one bisection
# bracket tighter, failed. Judged by the cell's own delay law, hi must be
# at most 10% late and lo more than 10% late.

def test_setup_stops_at_ten_percent_push_out():
    found = bisect("setting")
    assert found["reference"] == pytest.approx(BASE, abs=0.01e-12)
    assert found["hi"] - found["lo"] <= constraints.RESOLUTION

    # just inside passes, just past fails
    assert delay(found["hi"]) <= 1.10 * found["reference"] < delay(found["lo"])


def test_tighter_push_out_moves_the_setup(monkeypatch):
    monkeypatch.setattr(constraints, "PUSH_OUT", 1.05)
    found = bisect("five_percent")

    # 5% late at 180 ps instead of 10% at 160 ps
    assert delay(found["hi"]) <= 1.05 * found["reference"] < delay(found["lo"])
    assert found["hi"] == pytest.approx(180e-12, abs=constraints.RESOLUTION)
