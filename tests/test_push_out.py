# =============================================================================
# test_push_out.py
# Constraint deck times and the push-out rule
# =============================================================================

import subprocess
from functools import cache

import pytest

from stasync import kit, project
from stasync.characterise import constraints, decks
from stasync.characterise.ngspice import SimulationError, resolve, simulate
from stasync.characterise.probe import Probe

PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")
ROLES = {"kind": "flip-flop", "clock": "CLK", "edge": "rising", "data": {"D": {}}, "output": "Q", "static": {}, "master": ["m", "mb"]}


# -----------------------------------------------------------------------------
# Synthetic cell
# -----------------------------------------------------------------------------
# The delay law of tests/cases/synthetic_push_out.spice, in seconds.

STORED = 0.44e-9     # end of the storing pulse; the clock edge follows by w + sr/2
BASE   = 100e-12     # clock-to-Q with the data well ahead
KNEE   = 200e-12     # setup below which clock-to-Q grows
SLOPE  = 0.25        # clock-to-Q gained for each second of setup lost

RAMP  = 100e-12      # clock and data ramps
PROBE = Probe(rise=100e-12, fall=100e-12, balance=(0.9, 0.9), balance_q=0.5, kicks=())


def delay(setup):
    return BASE + SLOPE * max(0.0, KNEE - setup)


def synthetic_cell(name="stasync_test_push_out"):
    index = {"index_1": [0.01, 0.02, 0.05], "index_2": [0.001, 0.002, 0.003]}
    timing = [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
               "tables": {"cell_rise": index}}]
    kit_cell = kit.KitCell(name=name, pins={}, pg_pins={}, state={}, timing=timing)
    return decks.Cell(name=name, library="sky130_fd_sc_hd",
                      netlist="tests/cases/synthetic_push_out.spice", ports=PORTS, roles=ROLES,
                      kit=kit_cell)


def bisect(label, name="stasync_test_push_out"):
    """hi, lo and reference of one setup case with the data rising."""
    item = constraints.case("setup", "rise", RAMP, RAMP, PROBE)
    assert item["clock"] == pytest.approx(STORED + item["width"] + RAMP / 2, rel=1e-12, abs=0)
    header = kit.header("sky130_fd_sc_hd", "tt_025C_1v80")
    text = constraints.render(synthetic_cell(name), "tt_025C_1v80", header, PROBE, "D", 1e-5,
                              [item], constraints.RESOLUTION)
    return simulate(text, f"push_out_{label}").one("constraint")


# -----------------------------------------------------------------------------
# Push-out rule
# -----------------------------------------------------------------------------
# The setup written is hi, the last data time that passed; lo, one bisection
# bracket tighter, failed. Judged by the cell's own delay law, hi must be
# at most 10% late and lo more than 10% late, to the 0.01 ps to which the
# deck times a delay: lo and hi lie 0.1 ps apart in setup, so their delays
# differ by only 0.025 ps, and the reference is timed 0.001 ps late.

TIMED = 0.01e-12


@pytest.mark.ngspice
def test_setup_stops_at_ten_percent_push_out():
    found = bisect("setting")
    assert found["reference"] == pytest.approx(BASE, abs=TIMED)
    assert found["hi"] - found["lo"] <= constraints.RESOLUTION
    assert found["hi"] == pytest.approx(160e-12, abs=constraints.RESOLUTION)

    # just inside passes, just past fails
    assert delay(found["hi"]) <= 1.10 * found["reference"] + TIMED
    assert delay(found["lo"]) > 1.10 * found["reference"] - TIMED


@pytest.mark.ngspice
def test_tighter_push_out_moves_the_setup(monkeypatch):
    monkeypatch.setattr(constraints, "PUSH_OUT", 1.05)
    found = bisect("five_percent")

    # 5% late at 180 ps instead of 10% at 160 ps
    assert delay(found["hi"]) <= 1.05 * found["reference"] + TIMED
    assert delay(found["lo"]) > 1.05 * found["reference"] - TIMED
    assert found["hi"] == pytest.approx(180e-12, abs=constraints.RESOLUTION)


# -----------------------------------------------------------------------------
# Setup reference
# -----------------------------------------------------------------------------
# The bracket end is 350 ps of setup. stasync_test_push_out_inside gives
# 107.5 ps there and stasync_test_push_out_past 112.5 ps, against 100 ps with
# the data far ahead. A reference taken at the bracket end itself would pass
# both.

def test_setup_reference_is_far_ahead_of_the_bracket_end():
    item = constraints.case("setup", "rise", RAMP, RAMP, PROBE)
    assert item["clock"] - item["td1"] >= 2 * item["high"]


# -----------------------------------------------------------------------------
# Sense of the data pin
# -----------------------------------------------------------------------------
# A pin whose level Q captures inverted keeps its own edge, its levels and
# every time. Only the level that Q must end at changes.

@pytest.mark.parametrize("kind, edge, levels, captured", [
    ("setup", "rise", (0, 1), 1),
    ("setup", "fall", (1, 0), 0),
    ("hold",  "rise", (1, 0), 0),
    ("hold",  "fall", (0, 1), 1),
])
def test_negative_sense_inverts_only_the_level_captured(kind, edge, levels, captured):
    positive = constraints.case(kind, edge, RAMP, 2 * RAMP, PROBE)
    negative = constraints.case(kind, edge, RAMP, 2 * RAMP, PROBE, -1)

    assert (positive["v0"], positive["v1"]) == (negative["v0"], negative["v1"]) == levels
    assert (positive["captured"], negative["captured"]) == (captured, 1 - captured)
    assert {key: value for key, value in negative.items() if key != "captured"} == \
           {key: value for key, value in positive.items() if key != "captured"}


@pytest.mark.ngspice
def test_bracket_end_just_inside_push_out_passes():
    found = bisect("inside", "stasync_test_push_out_inside")
    assert found["reference"] == pytest.approx(BASE, abs=0.01e-12)

    # 10% late at 340 ps
    assert found["hi"] == pytest.approx(340e-12, abs=constraints.RESOLUTION)


@pytest.mark.ngspice
def test_bracket_end_just_past_push_out_fails():
    with pytest.raises(SimulationError, match="push_out_past.*failed step.*'high_end'"):
        bisect("past", "stasync_test_push_out_past")


# -----------------------------------------------------------------------------
# Data PWL times
# -----------------------------------------------------------------------------
# ngspice only warns on a PWL whose times do not increase. Every case of the
# kits' constraint indices, at every corner and for probe delays from fast to
# slow, must give increasing times with its data edge under test at either
# bracket end and at the reference.

DELAYS = (20e-12, 100e-12, 400e-12, 1e-9)


def data_times(item, distance=None):
    """vdata's PWL times, the edge under test at distance from the clock edge."""
    td1, td2, ramp = item["td1"], item["td2"], item["data_ramp"]
    if distance is not None and item["kind"] == "setup":
        td1 = item["clock"] - distance
    elif distance is not None:
        td2 = item["clock"] + distance
    return [0.0, td1 - ramp / 2, td1 + ramp / 2, td2 - ramp / 2, td2 + ramp / 2]


@cache
def kit_cases():
    items = []
    for name, roles in project.table()["cell"].items():
        library = project.library_of(name)
        for corner in project.table()["corner"]:
            header = kit.header(library, corner)
            kit_cell = kit.kit_cell(library, corner, name)
            for pin in roles["data"]:
                index = kit_cell.indices(pin, roles["clock"], f"setup_{roles['edge']}")
                items += kit_pin_cases(index, header, constraints.CLOCK_EDGES[roles["edge"]])
    return items


def kit_pin_cases(index, header, clock_edge):
    items = []
    for clock_slew in index["index_1"]:
        for data_slew in index["index_2"]:
            for delay in DELAYS:
                probe = Probe(rise=delay, fall=delay, balance=(0.9, 0.9), balance_q=0.5, kicks=())
                for kind in ("setup", "hold"):
                    for edge in ("rise", "fall"):
                        items.append(constraints.case(kind, edge, header.ramp(clock_slew, clock_edge),
                                                      header.ramp(data_slew, edge), probe))
    return items


def test_data_times_increase_in_every_kit_case():
    bad = []
    for item in kit_cases():
        for distance in (None, item["low"], item["high"]):
            times = data_times(item, distance)
            if any(later <= earlier for earlier, later in zip(times, times[1:])):
                bad.append((item["kind"], item["data_ramp"], distance, times))
    assert not bad, f"{len(bad)} data PWLs do not increase, first {bad[0]}"


def test_return_edge_follows_every_run():
    for item in kit_cases():
        assert data_times(item)[3] > item["stop"]


# -----------------------------------------------------------------------------
# Time step
# -----------------------------------------------------------------------------
# The cap is a share of the run and at least 1 ps. A case carries the cap of
# the step it was made with, and the deck writes that step's method and
# tolerances. A deck refuses cases made at two steps or at none.

STEP = constraints.Step("gear", 2, 3e-16, 300)


@pytest.mark.parametrize("stop, cap", [
    (299e-12, 1e-12),           # a share of 0.997 ps, just under the floor
    (301e-12, 1.00333e-12),     # just over it
    (15e-9,   50e-12),
])
def test_step_cap_is_a_share_of_the_run_and_at_least_one_picosecond(stop, cap):
    assert STEP.tmax(stop) == pytest.approx(cap, rel=1e-5, abs=0)


def test_case_carries_the_cap_of_its_step():
    own = constraints.case("hold", "rise", RAMP, RAMP, PROBE)
    half = constraints.case("hold", "rise", RAMP, RAMP, PROBE, step=constraints.Step("trap", 1, 1e-17, 400))
    assert own["stop"] == half["stop"]
    assert own["tmax"] == constraints.STEP.tmax(own["stop"])
    assert half["tmax"] == pytest.approx(own["tmax"] / 2, rel=1e-12, abs=0)


def test_deck_writes_the_step_of_its_cases():
    item = constraints.case("setup", "rise", RAMP, RAMP, PROBE, step=STEP)
    header = kit.header("sky130_fd_sc_hd", "tt_025C_1v80")
    text = constraints.render(synthetic_cell(), "tt_025C_1v80", header, PROBE, "D", 1e-5,
                              [item], constraints.RESOLUTION)
    assert ".option reltol=1e-05 trtol=2 chgtol=3e-16 method=gear\n" in text
    assert f"  tran {decks.spice(item['tmax'])} {decks.spice(item['stop'])} 0 {decks.spice(item['tmax'])}\n" in text
    assert item["tmax"] == pytest.approx(item["stop"] / 300, rel=1e-12, abs=0)


@pytest.mark.parametrize("first, second", [(STEP, constraints.STEP), (constraints.STEP, STEP)],
                         ids=["test_step_first", "own_step_first"])
def test_deck_refuses_cases_made_at_two_steps(first, second):
    items = [constraints.case("setup", "rise", RAMP, RAMP, PROBE, step=first),
             constraints.case("setup", "fall", RAMP, RAMP, PROBE, step=second)]
    header = kit.header("sky130_fd_sc_hd", "tt_025C_1v80")
    with pytest.raises(ValueError, match="not 2 steps over 2 cases"):
        constraints.render(synthetic_cell(), "tt_025C_1v80", header, PROBE, "D", 1e-5,
                           items, constraints.RESOLUTION)


@pytest.mark.parametrize("items", [[], [{"kind": "setup"}]], ids=["no_case", "case_without_step"])
def test_deck_refuses_cases_without_a_step(items):
    header = kit.header("sky130_fd_sc_hd", "tt_025C_1v80")
    with pytest.raises(ValueError, match="a deck needs cases made at one step"):
        constraints.render(synthetic_cell(), "tt_025C_1v80", header, PROBE, "D", 1e-5,
                           items, constraints.RESOLUTION)


@pytest.mark.parametrize("fields", [
    ("euler", 7, 1e-17, 200),
    ("",      7, 1e-17, 200),
    ("trap",  0, 1e-17, 200),
    ("trap",  7, -1e-17, 200),
    ("trap",  7, 1e-17, 0),
], ids=["unknown_method", "no_method", "trtol_zero", "chgtol_negative", "share_zero"])
def test_garbled_step_is_refused(fields):
    with pytest.raises(ValueError):
        constraints.Step(*fields)


# the hd kit's largest data ramp at tt, beyond 2 x 100 ps + 1 ns
@pytest.mark.ngspice
def test_ngspice_reads_increasing_data_times(tmp_path):
    items = [constraints.case("setup", edge, RAMP, 2.5e-9, PROBE) for edge in ("rise", "fall")]
    header = kit.header("sky130_fd_sc_hd", "tt_025C_1v80")
    text = constraints.render(synthetic_cell(), "tt_025C_1v80", header, PROBE, "D", 1e-5,
                              items, constraints.RESOLUTION)
    (tmp_path / "deck.sp").write_text(resolve(text))

    result = subprocess.run(["ngspice", "-b", "-n", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, check=False)
    assert result.returncode == 0 and "STASYNC done" in result.stdout
    assert "non-increasing" not in result.stdout + result.stderr
