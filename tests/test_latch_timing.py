# =============================================================================
# test_latch_timing.py
# Latch loop timing and its output lag
# =============================================================================

import math

import pytest

from stasync.characterise import analysis, window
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
