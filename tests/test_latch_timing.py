# =============================================================================
# test_latch_timing.py
# Latch loop timing and its output lag
# =============================================================================

import dataclasses
import math

import pytest

from stasync import kit
from stasync.characterise import analysis, decks, fit, metastability, window
from stasync.characterise.fit import FitError
from test_fit import TAU, edge_runs, probe


def near(value):
    # drop pytest.approx's 1e-12 absolute floor, a whole picosecond here
    return pytest.approx(value, rel=1e-9, abs=0)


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


@pytest.mark.parametrize("first, second", [(float("nan"), 100e-12), (100e-12, float("nan"))])
def test_output_lag_with_a_garbled_time_fails_in_either_order(first, second):
    runs = lagged({"rise": 0.0, "fall": 0.0})
    runs["rise"].samples[0].delay = runs["rise"].samples[0].decision + first
    runs["fall"].samples[0].delay = runs["fall"].samples[0].decision + second
    with pytest.raises(FitError, match="no finite lag"):
        analysis.output_lag(runs)


# -----------------------------------------------------------------------------
# Convergence of the lag
# -----------------------------------------------------------------------------
# The rerun samples only the baseline's fit range, so a larger lag on a
# shallower baseline sample must not enter the comparison.

def rerun_of(runs, start, lags):
    """A rerun holding the baseline's samples from rank start on, its other sides lagging lags[edge]."""
    rerun = {}
    for edge, run in runs.items():
        deep = sorted({sample.distance for sample in run.samples}, reverse=True)[start:]
        samples = [dataclasses.replace(sample) for sample in run.samples if sample.distance in deep]
        for sample in samples:
            if sample.side == 1:
                sample.delay = sample.decision + lags[edge]
        rerun[edge] = dataclasses.replace(run, numerics="convergence", samples=samples)
    return rerun


def shallow_lag(runs, lag):
    for run in runs.values():
        for sample in run.samples:
            if sample.distance == max(s.distance for s in run.samples) and sample.side == 1:
                sample.delay = sample.decision + lag


@pytest.mark.parametrize("change, passed", [(0.49e-12, True), (0.51e-12, False), (-0.51e-12, False)])
def test_lag_convergence_just_inside_and_past_half_a_picosecond(change, passed):
    base = lagged({"rise": 120e-12, "fall": 110e-12})
    shallow_lag(base, 300e-12)
    rerun = rerun_of(base, 2, {"rise": 120e-12 + change, "fall": 110e-12})
    check = analysis.check_lag(base, rerun)
    assert check.passed is passed
    assert check.value == pytest.approx(abs(change), rel=1e-6, abs=0)


def test_rerun_at_the_baseline_lag_keeps_its_window_lines():
    base_runs = lagged({"rise": 120e-12, "fall": 110e-12})
    shallow_lag(base_runs, 300e-12)
    base = analysis.analyse(probe(), base_runs, "tt", 1.8, kind="latch")
    assert base["output_lag"] == near(300e-12)
    _, ranges = analysis.rerun_plan(base, base_runs)
    distances, _ = analysis.rerun_plan(base, base_runs)
    rerun_runs = {edge: dataclasses.replace(run, samples=[
                      s for s in run.samples
                      if any(abs(s.distance / d - 1) < 1e-12 for d in distances[edge])])
                  for edge, run in base_runs.items()}

    # at its own lag the rerun would lose the shallow sample's 300 ps
    own = analysis.analyse(probe(), rerun_runs, "tt", 1.8, ranges, kind="latch")
    assert own["output_lag"] == near(120e-12)
    rerun = analysis.analyse(probe(), rerun_runs, "tt", 1.8, ranges, kind="latch", lag=base["output_lag"])
    checks = {check.name: check for check in fit.check_convergence(base, rerun)}
    assert checks["convergence_t0"].value < 1e-15


def test_flip_flop_refuses_a_lag():
    with pytest.raises(ValueError, match="only a latch"):
        analysis.analyse(probe(), lagged({"rise": 0.0, "fall": 0.0}), "tt", 1.8, lag=10e-12)


# -----------------------------------------------------------------------------
# Settling of Q against the loop model
# -----------------------------------------------------------------------------
# With every side lagging the same 100 ps, Q settles exactly where the loop
# model puts it. One held-out sample of Q is then moved earlier.

def settling(runs):
    result = analysis.analyse(probe(), runs, "tt", 1.8, kind="latch")
    return next(check for check in result["checks"] if check["name"] == "settling")


def test_settling_of_q_where_the_model_puts_it_passes():
    check = settling(lagged({"rise": 100e-12, "fall": 100e-12}))
    assert check["passed"] and check["value"] < 1e-15


@pytest.mark.parametrize("share, passed", [(0.99, True), (1.01, False)])
def test_settling_of_one_held_out_sample_just_inside_and_past_its_allowance(share, passed):
    runs = lagged({"rise": 100e-12, "fall": 100e-12})
    result = analysis.analyse(probe(), runs, "tt", 1.8, kind="latch")
    curve = result["curves"]["fall_other"]
    other = sorted((s for s in runs["fall"].samples if s.side == 1), key=lambda s: -s.delta)
    sample = other[curve["start"] + 1]
    # Q earlier by x leaves 5% of d - x, so x = share 0.05 d / (1 + 0.05 share)
    assert fit.allowance(sample.delay) > 2e-12
    sample.delay -= share * 0.05 * sample.delay / (1 + 0.05 * share)
    check = settling(runs)
    assert check["passed"] is passed
    assert check["value"] / check["limit"] == pytest.approx(share, rel=1e-6, abs=0)


def test_q_that_never_left_its_band_is_judged_settled_at_the_edge_and_fails():
    runs = lagged({"rise": 100e-12, "fall": 100e-12})
    for sample in runs["rise"].samples:
        if sample.side == 1:
            sample.delay = None
    check = settling(runs)
    assert not check["passed"] and check["where"][0] == "rise_other"


def test_settling_point_without_a_measured_sample_fails():
    runs = lagged({"rise": 100e-12, "fall": 100e-12})
    timed = analysis.loop_timed(runs, 100e-12)
    curves = [fit.make_curve("rise", 0, timed["rise"].samples, runs["rise"].bracket)]
    deepest = min(sample.delta for sample in runs["rise"].samples if sample.side == 0)
    raw = {"rise": dataclasses.replace(runs["rise"], samples=[
        sample for sample in runs["rise"].samples if (sample.side, sample.delta) != (0, deepest)])}
    tau, intercepts = fit.fit_curves(curves)
    with pytest.raises(FitError, match="no measured sample"):
        analysis.check_settling(curves, raw, tau, intercepts, {"rise": 300e-12})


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


def window_text(cell, lag):
    header = kit.header(cell.library, "tt_025C_1v80")
    searches = [window.Search("rise", 1, 300e-12, 1e-13, 1e-12)]
    return window.window_deck(cell, "tt_025C_1v80", header, probe(), "rise", metastability.BASELINE,
                              2.5e-9, 300e-12, searches, lag)


def test_latch_window_trial_is_timed_at_decision_plus_lag_or_lag_alone():
    text = window_text(latch_cell(), 34.33e-12)
    assert ("  let delay = 3.433e-11\n  if decision > 0\n    let delay = decision + 3.433e-11\n  end\n"
            "  if side = 0") in text


def test_flip_flop_window_trial_keeps_q_crossing():
    text = window_text(flop_cell(), None)
    assert "decision + " not in text and "output lag" not in text


@pytest.mark.parametrize("make, lag", [(latch_cell, None), (flop_cell, 10e-12)], ids=["latch", "flip_flop"])
def test_run_window_refuses_a_latch_without_a_lag_and_a_flip_flop_with_one(make, lag):
    cell = make()
    with pytest.raises(ValueError, match="only a latch is timed"):
        window.run_window(cell, "tt_025C_1v80", None, probe(), "rise", None, 2.5e-9, 300e-12, [], "searches",
                          lag)


def test_lag_against_a_rerun_distance_that_no_baseline_sample_was_aimed_at_fails():
    base = lagged({"rise": 120e-12, "fall": 110e-12})
    rerun = rerun_of(base, 2, {"rise": 120e-12, "fall": 110e-12})
    for sample in rerun["fall"].samples:
        if sample.distance == min(s.distance for s in rerun["fall"].samples):
            sample.distance *= 1 + 1e-8
    with pytest.raises(FitError, match="data fall: no sample was aimed at"):
        analysis.check_lag(base, rerun)


def test_lag_against_a_rerun_distance_just_inside_the_match_passes():
    base = lagged({"rise": 120e-12, "fall": 110e-12})
    rerun = rerun_of(base, 2, {"rise": 120e-12, "fall": 110e-12})
    for sample in rerun["fall"].samples:
        sample.distance *= 1 + 0.5e-9
    assert analysis.check_lag(base, rerun).passed
