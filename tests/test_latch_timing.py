# =============================================================================
# test_latch_timing.py
# Latch Q timed at its band entry and d_leave
# =============================================================================

import math
import re

import pytest

from stasync import kit
from stasync.characterise import analysis, decks, fit, metastability, window
from stasync.characterise.fit import FitError
from stasync.characterise.ngspice import SimulationError
from test_fit import BRACKET, TAU, deltas, edge_runs, kicked, probe, samples
from test_window import fake_simulate

NOMINAL = 300e-12


def near(value):
    # drop pytest.approx's 1e-12 absolute floor, a whole picosecond here
    return pytest.approx(value, rel=1e-9, abs=0)


# -----------------------------------------------------------------------------
# Timed ranks
# -----------------------------------------------------------------------------
# samples() puts Q 100 ps behind the decision at all 16 ranks, two a decade
# from 10 ps. Fitted ranks are 0, 2 .. 12, held-out 1, 3 .. 13, deepest 14
# and 15. A latch side leaving at rank k has no Q time above it.

def other_curve(edge="rise", intercept=-1.5e-9, band=True):
    return fit.make_curve(edge, 1, samples(intercept, side=1), BRACKET, band=band)


def in_band(curve, ranks):
    for rank in ranks:
        curve.q_delays[rank] = None
    return curve


@pytest.mark.parametrize("what, rank, ranks, delta", [("fitted",   4, "fitted",   "1.000e-13"),
                                                     ("held-out", 5, "held_out", "3.162e-14")])
def test_flip_flop_without_q_at_a_rank_fails_naming_its_kind(what, rank, ranks, delta):
    curve = in_band(other_curve(band=False), [rank])
    with pytest.raises(FitError, match=f"rise_other: Q does not cross at {what} delta {delta} s"):
        fit.timed_ranks(curve, getattr(curve, ranks), what)


def test_latch_inside_its_band_at_shallow_ranks_keeps_only_its_timed_ranks():
    curve = in_band(other_curve(), range(5))
    assert fit.timed_ranks(curve, curve.fitted, "fitted") == [6, 8, 10, 12]
    assert fit.timed_ranks(curve, curve.held_out, "held-out") == [5, 7, 9, 11, 13]
    assert fit.timed_ranks(curve, curve.deep, "held-out") == [14, 15]


@pytest.mark.parametrize("ranks", [[9], [15], [0, 1, 2, 3, 4, 9], [0, 1, 14]],
                         ids=["held_out", "deepest", "below_d_leave", "deep_above_timed"])
def test_latch_inside_its_band_below_a_timed_rank_fails(ranks):
    # the fitted ranks asked for hold no gap; the curve's own does
    curve = in_band(other_curve(), ranks)
    with pytest.raises(FitError, match="rise_other: Q stays inside its band at a distance below one "
                                       "at which it leaves"):
        fit.timed_ranks(curve, curve.fitted, "fitted")


def test_latch_that_never_leaves_its_band_has_no_timed_rank():
    curve = in_band(other_curve(), range(16))
    assert fit.timed_ranks(curve, curve.fitted, "fitted") == []
    assert fit.leave_bracket(curve) == (None, None)


# -----------------------------------------------------------------------------
# Leave bracket
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("first", [1, 5, 15])
def test_leave_bracket_is_the_last_distance_inside_and_the_first_outside(first):
    curve = in_band(other_curve(), range(first))
    assert fit.leave_bracket(curve) == (near(deltas()[first - 1]), near(deltas()[first]))


def test_leave_bracket_of_a_range_that_leaves_at_its_first_rank():
    assert fit.leave_bracket(other_curve()) == (None, near(1e-11))
    started = fit.make_curve("rise", 1, samples(-1.5e-9, side=1), BRACKET, start=4, band=True)
    assert fit.leave_bracket(started) == (None, near(1e-13))


# -----------------------------------------------------------------------------
# Window intercept below d_leave
# -----------------------------------------------------------------------------
# Leaving at rank 6, with Q 10 ps later there: rank 6 resolves at
# -1500 + 70 ln(1e14) + 100 - 300 + 10 = 566.533 ps with a_q = -1690 ps, and
# rank 8 at 717.714 ps with a_q = -1700 ps. At the anchor of 9 tau, 630 ps,
# a_q = -1690 - 10 (630 - 566.533) / (717.714 - 566.533) = -1694.198 ps.

def test_window_intercept_of_a_side_timed_below_d_leave_by_hand():
    assert fit.ANCHOR_TAUS == 9
    curve = in_band(other_curve(), range(6))
    curve.q_delays[6] += 10e-12
    assert fit.window_intercept(curve, TAU, NOMINAL) == pytest.approx(-1694.19806e-12, rel=1e-8, abs=0)


# Leaving at rank 10 leaves fitted ranks 10 and 12, at 878.90 and 1040.08 ps;
# an anchor of 960 ps lies between them.

def test_window_intercept_on_two_timed_fitted_points_passes():
    curve = in_band(other_curve(), range(10))
    assert math.isfinite(fit.window_intercept(curve, 960e-12 / fit.ANCHOR_TAUS, NOMINAL))


def intercept_at(curve, rank, tau):
    """a_q of one point by hand: its resolution time plus tau ln(delta)."""
    resolution = curve.q_delays[rank] - NOMINAL
    return resolution + tau * math.log(curve.corrected[rank])


def test_window_intercept_of_a_side_leaving_past_the_anchor_is_its_first_timed_point():
    # leaving at rank 10, first resolved at 878.90 ps, past the 630 ps anchor;
    # the deeper point is moved 10 ps, so an interpolation or extrapolation
    # through it would show
    curve = in_band(other_curve(), range(10))
    curve.q_delays[12] += 10e-12
    assert fit.window_intercept(curve, TAU, NOMINAL) == near(intercept_at(curve, 10, TAU))


def test_window_intercept_on_one_timed_fitted_point_past_the_anchor_is_that_point():
    curve = in_band(other_curve(), range(11))
    tau = 960e-12 / fit.ANCHOR_TAUS
    assert fit.window_intercept(curve, tau, NOMINAL) == near(intercept_at(curve, 12, tau))


def test_window_intercept_on_no_timed_fitted_point_fails():
    curve = in_band(other_curve(), range(13))
    with pytest.raises(FitError, match="rise_other: Q leaves its band at 0 of its fitted points, fewer than 1"):
        fit.window_intercept(curve, 960e-12 / fit.ANCHOR_TAUS, NOMINAL)


def test_flip_flop_side_past_the_anchor_still_fails():
    curve = other_curve(band=False)
    first = curve.q_delays[0] - NOMINAL
    with pytest.raises(FitError, match="not through the anchor"):
        fit.window_intercept(curve, first / fit.ANCHOR_TAUS * (1 - 1e-6), NOMINAL)


# -----------------------------------------------------------------------------
# Clock-to-Q check
# -----------------------------------------------------------------------------
# Both latch curves leave at rank 5, so held-out ranks 1 and 3 have no time.

def clock_to_q_curves():
    curves = [in_band(other_curve(edge, intercept), range(5))
              for edge, intercept in (("rise", -1.5e-9), ("fall", -1.55e-9))]
    windows = {curve.name: fit.window_intercept(curve, TAU, NOMINAL) for curve in curves}
    return curves, windows


def test_clock_to_q_skips_a_latch_held_out_rank_without_a_time():
    curves, windows = clock_to_q_curves()
    check = fit.check_clock_to_q(curves, TAU, windows, {"rise": NOMINAL, "fall": NOMINAL})
    assert check.passed and check.value < 1e-15


def test_clock_to_q_of_a_flip_flop_without_a_held_out_time_fails():
    curves, windows = clock_to_q_curves()
    for curve in curves:
        curve.band = False
    with pytest.raises(FitError, match="rise_other: Q does not cross at held-out delta"):
        fit.check_clock_to_q(curves, TAU, windows, {"rise": NOMINAL, "fall": NOMINAL})


def test_clock_to_q_still_judges_timed_held_out_ranks_and_picks_the_worst_in_either_order():
    curves, windows = clock_to_q_curves()
    curves[1].q_delays[5] *= 1.2
    for ordered in (curves, curves[::-1]):
        check = fit.check_clock_to_q(ordered, TAU, windows, {"rise": NOMINAL, "fall": NOMINAL})
        assert not check.passed and check.where == ("fall_other", near(deltas()[5]))


# -----------------------------------------------------------------------------
# Latch analysis against a hand calculation
# -----------------------------------------------------------------------------
# edge_runs with Q 100 ps behind the decision on every side. Decisions lie on
# a - tau ln(delta), a = -1500 and -1550 ps (rise) and 50 ps earlier (fall),
# so every a_q is a - 200 ps. The capturing sides start at rank 4, at 395.35
# and 345.35 ps; an other side that leaves at rank 5 starts at rank 0 and
# resolves first at rank 6: 506.53 ps (rise) or 456.53 ps (fall). One that
# leaves at rank 3 resolves first at rank 4: 345.35 or 295.35 ps.

def leaving(ranks):
    """Runs whose other sides stay inside their band above rank ranks[edge]."""
    runs = edge_runs(other_delay=100e-12)
    for edge, first in ranks.items():
        for sample in fit.side_points(runs[edge].samples, 1)[:first]:
            sample.delay = None
    return runs


def first_resolution(intercept, rank):
    return intercept - TAU * math.log(deltas()[rank]) + 100e-12 - NOMINAL


def test_latch_side_leaving_below_d_leave_is_timed_from_its_first_timed_fitted_rank():
    runs = leaving({"rise": 5})
    result = analysis.analyse(probe(), runs, "tt", 1.8, kind="latch")
    lines = result["curves"]
    assert all(line["counted"] for line in lines.values())
    assert lines["rise_other"]["start"] == 0
    assert lines["rise_other"]["first_resolution"] == near(first_resolution(-1.55e-9, 6))
    assert lines["rise_other"]["first_resolution"] == pytest.approx(506.53e-12, rel=1e-5, abs=0)

    # leave brackets
    assert lines["rise_other"]["leave"] == (near(deltas()[4]), near(deltas()[5]))
    assert lines["rise_capture"]["leave"] == (None, near(deltas()[4]))
    assert lines["fall_other"]["leave"] == (None, near(deltas()[lines["fall_other"]["start"]]))

    # T0 = (exp(-1700 / 70) + 2 exp(-1750 / 70) + exp(-1800 / 70)) / 2
    hand = 0.5 * sum(math.exp((a - 200e-12) / TAU) for a in (-1.5e-9, -1.55e-9, -1.55e-9, -1.6e-9))
    assert result["t0"] == pytest.approx(hand, rel=1e-4, abs=0)
    assert all(check["passed"] for check in result["checks"])
    assert "output_lag" not in result


@pytest.mark.parametrize("ranks, name, intercept", [
    ({"rise": 5, "fall": 3}, "rise_other", -1.55e-9),
    ({"rise": 3, "fall": 5}, "fall_other", -1.6e-9),
], ids=["rise_later", "fall_later"])
def test_latch_t_min_is_the_latest_first_timed_resolution_in_either_order(ranks, name, intercept):
    runs = leaving(ranks)
    base = analysis.analyse(probe(), runs, "tt", 1.8, kind="latch")
    plan = analysis.window_plan(base, runs, "tt")
    assert plan["first"] == name
    assert plan["t_min"] == near(first_resolution(intercept, 6))


def test_latch_window_plan_starts_a_search_below_every_timed_sample_inside_the_band():
    # rank 5 resolves at 425.94 ps, later than every table time up to 2 tau
    runs = leaving({"rise": 5})
    base = analysis.analyse(probe(), runs, "tt", 1.8, kind="latch")
    plan = analysis.window_plan(base, runs, "tt")
    search = next(s for s in plan["searches"]["rise"] if s.side == 1)
    assert search.goal == near(0.25 * base["tau"])
    assert (search.near, search.far) == (near(deltas()[5]), near(deltas()[4]))


def test_flip_flop_on_the_same_runs_fails_where_q_does_not_cross():
    with pytest.raises(FitError, match="rise_other: Q does not cross at fitted delta 1.000e-11 s"):
        analysis.analyse(probe(), leaving({"rise": 5}), "tt", 1.8)


def test_flip_flop_records_no_leave():
    result = analysis.analyse(probe(), edge_runs(other_delay=100e-12), "tt", 1.8)
    assert all("leave" not in line for line in result["curves"].values())


@pytest.mark.parametrize("kind", ["register", "nokit", "", None])
def test_analysis_of_a_kind_that_is_neither_flip_flop_nor_latch_fails(kind):
    with pytest.raises(ValueError, match="cell kind"):
        analysis.analyse(probe(), leaving({"rise": 5}), "tt", 1.8, kind=kind)


def test_latch_side_timed_at_one_fitted_rank_is_anchored_there():
    # rank 12 resolves at 1040.08 ps, past the 630 ps anchor
    result = analysis.analyse(probe(), leaving({"rise": 12}), "tt", 1.8, kind="latch")
    line = result["curves"]["rise_other"]
    assert line["first_resolution"] == near(first_resolution(-1.55e-9, 12))
    assert line["window_intercept"] == pytest.approx(-1.55e-9 + 100e-12 - NOMINAL, rel=1e-4, abs=0)


def test_latch_side_timed_at_no_fitted_rank_fails_as_a_fit():
    with pytest.raises(FitError, match="rise_other: Q leaves its band at 0 of its fitted points, fewer than 1"):
        analysis.analyse(probe(), leaving({"rise": 13}), "tt", 1.8, kind="latch")


def test_latch_side_inside_its_band_below_a_timed_rank_fails():
    runs = leaving({"rise": 5})
    fit.side_points(runs["rise"].samples, 1)[9].delay = None
    with pytest.raises(FitError, match="rise_other: Q stays inside its band"):
        analysis.analyse(probe(), runs, "tt", 1.8, kind="latch")


# -----------------------------------------------------------------------------
# Goal distance beside an end inside the band
# -----------------------------------------------------------------------------
# Ends at 1e-15 s and 1e-14 s: their geometric mean is 10^-14.5 s.

LATE   = math.log(1e-15)
INSIDE = math.log(1e-14)
MEAN   = 3.1622776601683794e-15


@pytest.mark.parametrize("flipped", [False, True], ids=["late_first", "inside_first"])
def test_goal_distance_beside_an_end_inside_the_band_is_the_geometric_mean(flipped):
    ends = [(LATE, 3e-12), (INSIDE, None)]
    distance, leave = window.goal_distance(*(ends[::-1] if flipped else ends))
    assert distance == near(MEAN) and leave is True


@pytest.mark.parametrize("flipped", [False, True], ids=["late_first", "inside_first"])
@pytest.mark.parametrize("miss, expected", [
    (window.SEARCH_TOLERANCE, (1e-15, False)),
    (window.SEARCH_TOLERANCE * (1 + 1e-9), (MEAN, True)),
], ids=["at_tolerance", "just_past"])
def test_late_end_at_and_just_past_the_search_tolerance_beside_an_inside_end(flipped, miss, expected):
    assert window.SEARCH_TOLERANCE == 0.05e-12
    ends = [(LATE, miss), (INSIDE, None)]
    distance, leave = window.goal_distance(*(ends[::-1] if flipped else ends))
    assert (distance, leave) == (near(expected[0]), expected[1])


@pytest.mark.parametrize("flipped", [False, True], ids=["inside_first", "other_first"])
@pytest.mark.parametrize("miss", [-1e-12, None, math.nan], ids=["early", "inside", "garbled"])
def test_end_inside_the_band_beside_an_early_inside_or_garbled_end_fails(flipped, miss):
    ends = [(INSIDE, None), (LATE, miss)]
    with pytest.raises(FitError, match="a search end inside the band needs a late end beside it"):
        window.goal_distance(*(ends[::-1] if flipped else ends))


# -----------------------------------------------------------------------------
# Window decks of a latch
# -----------------------------------------------------------------------------

LATCH = "sky130_fd_sc_hd__dlxtp_1"
FLOP  = "sky130_fd_sc_hd__dfxtp_1"


def latch_cell():
    """The kit latch on the extraction copied to tests/fixtures, which CI has before it extracts."""
    roles = {"kind": "latch", "clock": "GATE", "edge": "falling", "data": {"D": {}}, "output": "Q",
             "static": {}, "master": ["a_560_47", "a_713_21"]}
    return decks.Cell(name=LATCH, library="sky130_fd_sc_hd", netlist=f"tests/fixtures/{LATCH}.spice",
                      ports=("D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"), roles=roles,
                      kit=kit.kit_cell("sky130_fd_sc_hd", "tt_025C_1v80", LATCH))


def flop_cell():
    """The kit flip-flop on a stand-in netlist: the window deck only names it."""
    roles = {"kind": "flip-flop", "clock": "CLK", "edge": "rising", "data": {"D": {}}, "output": "Q",
             "static": {}, "master": ["a_466_413", "a_634_159"]}
    return decks.Cell(name=FLOP, library="sky130_fd_sc_hd", netlist="tests/cases/synthetic_step.spice",
                      ports=("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"), roles=roles,
                      kit=kit.kit_cell("sky130_fd_sc_hd", "tt_025C_1v80", FLOP))


SEARCHES = [window.Search("rise", 1, 300e-12, 1e-15, 1e-14),
            window.Search("rise", 1, 400e-12, 1e-15, 1e-14)]


def window_text(cell, tau_kick=TAU):
    header = kit.header(cell.library, "tt_025C_1v80")
    return window.window_deck(cell, "tt_025C_1v80", header, kicked(tau_kick), "rise", metastability.BASELINE,
                              2.5e-9, NOMINAL, SEARCHES[:1])


def leave_tolerance(text):
    return float(re.search(r"^\s*if abs\(xa - xb\) <= (\S+)\n\s*let found = 3$", text, re.M).group(1))


def test_latch_window_trial_inside_its_band_is_early_without_a_miss():
    text = window_text(latch_cell())
    assert ("  let inband = 0\n  let miss = delay - nominal - goal\n  if delay <= 0\n"
            "    let inband = 1\n    let miss = -1\n  end\n") in text

    # a wrong capture still fails the deck
    assert "  if captured = side\n    echo STASYNC record failure\n" in text


def test_latch_window_search_halves_beside_an_end_inside_the_band():
    text = window_text(latch_cell())
    assert ("    if na = 1 or nb = 1\n      let x = (xa + xb) / 2\n    else\n"
            "      let x = xb - rb * (xb - xa) / (rb - ra * weight)\n    end\n") in text
    assert re.search(r"^\s*print side goal xa ra xb rb found tries widened na nb$", text, re.M)


@pytest.mark.parametrize("tau_kick, tolerance", [(TAU, 1 / 1400), (50e-12, 1e-3)])
def test_latch_window_search_stops_at_the_search_tolerance_over_the_kick_tau(tau_kick, tolerance):
    # 0.05 ps over 70 ps and over 50 ps, in ln(distance)
    found = leave_tolerance(window_text(latch_cell(), tau_kick))
    assert found == pytest.approx(tolerance, rel=1e-11, abs=0)


def test_latch_window_search_takes_the_further_halvings():
    assert window.SEARCH_TRIES + window.LEAVE_TRIES == 24
    assert "  while found = 0 and tries < 24\n" in window_text(latch_cell())


def test_flip_flop_window_deck_has_no_band_search():
    text = window_text(flop_cell())
    for phrase in ("inband", "na nb", "let na", "found = 3", "(xa + xb) / 2", "d_leave"):
        assert phrase not in text
    assert "  while found = 0 and tries < 12\n" in text
    assert "  if delay <= 0 or captured = side\n" in text
    assert re.search(r"^\s*print side goal xa ra xb rb found tries widened$", text, re.M)


# -----------------------------------------------------------------------------
# Window records of a latch
# -----------------------------------------------------------------------------
# ngspice is replaced by its records. An end inside the band carries the
# deck's miss of -1 s and a band mark of 1.

def search_record(goal, ends, found_code=3, marks=(0, 1)):
    (xa, ra), (xb, rb) = ends
    values = {"side": 1.0, "goal": goal, "xa": xa, "ra": ra, "xb": xb, "rb": rb,
              "found": float(found_code), "tries": 11.0, "widened": 0.0}
    for name, mark in zip(("na", "nb"), marks):
        if mark is not None:
            values[name] = float(mark)
    return ("window", values)


def run_window(cell, searches=SEARCHES):
    header = kit.header(cell.library, "tt_025C_1v80")
    return window.run_window(cell, "tt_025C_1v80", header, probe(), "rise", metastability.BASELINE,
                             2.5e-9, NOMINAL, searches, "searches")


def stub(monkeypatch, records):
    monkeypatch.setattr(window, "simulate", fake_simulate([("nominal", {"delay": 301e-12})] + records))


def test_latch_record_beside_an_end_inside_the_band_gives_d_leave_or_the_late_end(monkeypatch):
    # far end inside: d_leave; near end inside, far end 0.04 ps late: the far end
    stub(monkeypatch, [search_record(300e-12, ((LATE, 3e-12), (INSIDE, -1.0)), marks=(0, 1)),
                       search_record(400e-12, ((INSIDE, -1.0), (LATE, 0.04e-12)), 1, marks=(1, 0))])
    _, found, _ = run_window(latch_cell())
    assert [(record.delta, record.leave) for record in found] == [(near(MEAN), True), (near(1e-15), False)]
    assert found[0].ends == ((near(1e-15), 3e-12), (near(1e-14), None))
    assert found[1].ends == ((near(1e-14), None), (near(1e-15), 0.04e-12))
    assert [record.stepped for record in found] == [False, False]


def test_latch_record_with_both_ends_outside_the_band_interpolates(monkeypatch):
    # 3 ps late at 1e-15 s, 1 ps early at 1e-14 s: 1e-15 x 10^0.75
    stub(monkeypatch, [search_record(300e-12, ((LATE, 3e-12), (INSIDE, -1e-12)), 1, marks=(0, 0))])
    _, found, _ = run_window(latch_cell(), SEARCHES[:1])
    assert (found[0].delta, found[0].leave) == (near(5.623413251903491e-15), False)


def test_latch_record_with_both_ends_inside_the_band_fails(monkeypatch):
    stub(monkeypatch, [search_record(300e-12, ((LATE, -1.0), (INSIDE, -1.0)), 2, marks=(1, 1))])
    with pytest.raises(FitError, match="needs a late end beside it"):
        run_window(latch_cell(), SEARCHES[:1])


@pytest.mark.parametrize("marks", [(None, 1), (0, None), (None, None)], ids=["no_na", "no_nb", "neither"])
def test_latch_record_without_its_band_marks_fails(monkeypatch, marks):
    stub(monkeypatch, [search_record(300e-12, ((LATE, 3e-12), (INSIDE, -1.0)), marks=marks)])
    with pytest.raises(SimulationError, match="no band marks"):
        run_window(latch_cell(), SEARCHES[:1])


def test_latch_record_with_a_garbled_band_mark_fails(monkeypatch):
    stub(monkeypatch, [search_record(300e-12, ((LATE, 3e-12), (INSIDE, -1.0)), marks=(0, math.nan))])
    with pytest.raises((FitError, SimulationError)):
        run_window(latch_cell(), SEARCHES[:1])


def test_flip_flop_record_without_band_marks_parses(monkeypatch):
    stub(monkeypatch, [search_record(300e-12, ((LATE, 3e-12), (INSIDE, -1e-12)), 1, marks=(None, None))])
    _, found, _ = run_window(flop_cell(), SEARCHES[:1])
    assert (found[0].delta, found[0].leave) == (near(5.623413251903491e-15), False)


# -----------------------------------------------------------------------------
# Known search ends and reference levels
# -----------------------------------------------------------------------------
# A known end is (-ln applied distance, Q's time after the clock edge,
# inside); both figures go to compose, which reads a minus sign between
# values as a subtraction, so each must be positive.

KNOWN = ((math.log(1e15), 7.1e-10, False), (math.log(1e14), 6.4e-10, False))


def known_deck(cell, ends):
    header = kit.header(cell.library, "tt_025C_1v80")
    search = window.Search("rise", 1, 300e-12, 1e-15, 1e-14, ends)
    return window.window_deck(cell, "tt_025C_1v80", header, probe(), "rise", metastability.BASELINE,
                              2.5e-9, NOMINAL, [search])


def test_known_ends_go_to_the_deck_as_given():
    text = known_deck(flop_cell(), KNOWN)
    assert "compose knowns     values 2 0\n" in text
    assert f"compose neardepths values {math.log(1e15):.12g} 0\n" in text
    assert "compose fardelays  values 6.4e-10 0\n" in text


@pytest.mark.parametrize("ends", [
    ((-math.log(1e15), 7.1e-10, False), KNOWN[1]),
    (KNOWN[0], (math.log(1e14), -6.4e-10, False)),
    ((math.log(1e15), 0.0, False), KNOWN[1]),
], ids=["negative_depth", "negative_delay", "zero_delay"])
def test_known_end_that_is_not_positive_fails(ends):
    with pytest.raises(ValueError, match="not positive"):
        known_deck(flop_cell(), ends)


def test_far_end_inside_the_band_goes_to_a_latch_deck_without_a_time():
    text = known_deck(latch_cell(), (KNOWN[0], (math.log(1e14), None, True)))
    assert "compose farinside values 1 0\n" in text
    assert "compose fardelays  values 0 0\n" in text


def test_reference_levels_of_a_latch_and_of_a_flip_flop_by_hand():
    header = kit.header("sky130_fd_sc_hd", "tt_025C_1v80")
    assert metastability.reference_levels(latch_cell(), header) == {"rise": 0.9, "fall": pytest.approx(0.1)}
    assert metastability.reference_levels(flop_cell(), header) == {"rise": 0.5, "fall": 0.5}
