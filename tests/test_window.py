# =============================================================================
# test_window.py
# Window searches, hold runs and the window result
# =============================================================================

import copy
import dataclasses
import math
import re

import pytest

from stasync import kit
from stasync.characterise import analysis, decks, metastability, window
from stasync.characterise.fit import FitError
from stasync.characterise.metastability import Sample
from stasync.characterise.ngspice import Run, SimulationError
from stasync.project import netlist_path
from test_fit import edge_runs, probe

NOMINAL = 300e-12
HOLD    = 10e-9
RELEASE = NOMINAL + HOLD
TAU     = 70e-12        # tau of the runs of edge_runs
CORNER  = "tt_025C_1v80"


def near(value):
    # drop pytest.approx's 1e-12 absolute floor, a whole picosecond here
    return pytest.approx(value, rel=1e-9, abs=0)


# -----------------------------------------------------------------------------
# Brackets
# -----------------------------------------------------------------------------
# Four distances a side; the other side resolves 40 ps later at each, so a
# bracket that mixed the sides would land elsewhere.

DISTANCES   = (1e-11, 1e-12, 1e-13, 1e-14)
RESOLUTIONS = {0: (50e-12, 120e-12, 190e-12, 260e-12),
               1: (90e-12, 160e-12, 230e-12, 300e-12)}


def sample(side, distance, resolution):
    return Sample(side=side, distance=distance, delta=distance, target=0.0, actual=0.0,
                  data_time=0.0, captured=side == 0,
                  delay=None if resolution is None else NOMINAL + resolution,
                  decision=100e-12, excursion=1.0, inserted=False, extended=0)


def bracket_samples():
    """Both sides, deepest first, so that the bracket must sort them."""
    made = [sample(side, distance, resolution)
            for side in (1, 0) for distance, resolution in zip(DISTANCES, RESOLUTIONS[side])]
    return made[::-1]


def test_bracket_near_is_the_first_later_sample_and_far_the_one_before():
    assert window.bracket(bracket_samples(), 0, NOMINAL, 150e-12) == (1e-13, 1e-12)
    assert window.bracket(bracket_samples(), 1, NOMINAL, 150e-12) == (1e-12, 1e-11)


def test_bracket_just_inside_and_at_a_sample_resolution():
    samples = bracket_samples()
    third = [s for s in samples if s.side == 0 and s.distance == 1e-13][0]
    resolution = third.delay - NOMINAL
    assert window.bracket(samples, 0, NOMINAL, resolution * (1 - 1e-9)) == (1e-13, 1e-12)
    assert window.bracket(samples, 0, NOMINAL, resolution) == (1e-14, 1e-13)


def test_bracket_before_the_first_sample_reaches_out_along_its_slope():
    # first two samples: 50 ps and 120 ps at 1e-11 s and 1e-12 s, a slope of
    # 70 ps / ln 10; a goal of 10 ps lies 40 ps short, so far is
    # 1e-11 exp(1.5 * 40 ln 10 / 70) = 1e-11 * 10 ** (6 / 7)
    near, far = window.bracket(bracket_samples(), 0, NOMINAL, 10e-12)
    assert near == 1e-11
    assert far == pytest.approx(1e-11 * 10 ** (6 / 7), rel=1e-12, abs=0)


def test_bracket_before_a_lone_first_sample_starts_far_at_near():
    samples = [s for s in bracket_samples() if s.side == 0 and s.distance == 1e-11]
    assert window.bracket(samples, 0, NOMINAL, 10e-12) == (1e-11, 1e-11)


def test_bracket_past_every_sample_fails():
    assert window.bracket(bracket_samples(), 1, NOMINAL, 280e-12) == (1e-14, 1e-13)
    with pytest.raises(FitError, match="no sample resolves later"):
        window.bracket(bracket_samples(), 0, NOMINAL, 280e-12)


def test_bracket_over_a_sample_without_a_crossing_fails():
    samples = bracket_samples()
    for s in samples:
        if s.side == 0 and s.distance == 1e-12:
            s.delay = None
    assert window.bracket(samples, 1, NOMINAL, 150e-12) == (1e-12, 1e-11)
    with pytest.raises(FitError, match="does not cross"):
        window.bracket(samples, 0, NOMINAL, 150e-12)


def without_crossing(samples, side, distances):
    for s in samples:
        if s.side == side and s.distance in distances:
            s.delay = None
    return samples


def test_bracket_counts_other_side_samples_without_a_crossing_as_early():
    # the two shallowest other-side samples do not cross, the third resolves at 230 ps
    samples = without_crossing(bracket_samples(), 1, (1e-11, 1e-12))
    assert window.bracket(samples, 1, NOMINAL, 10e-12) == (1e-13, 1e-12)
    assert window.bracket(samples, 1, NOMINAL, 150e-12) == (1e-13, 1e-12)
    assert window.bracket(samples, 1, NOMINAL, 250e-12) == (1e-14, 1e-13)
    assert window.bracket(samples, 0, NOMINAL, 150e-12) == (1e-13, 1e-12)


def test_bracket_over_shallow_capturing_samples_without_a_crossing_fails():
    samples = without_crossing(bracket_samples(), 0, (1e-11, 1e-12))
    for goal in (10e-12, 150e-12):
        with pytest.raises(FitError, match="side 0: Q does not cross at distance 1.000e-11 s"):
            window.bracket(samples, 0, NOMINAL, goal)


def test_bracket_over_an_other_side_that_never_crosses_fails():
    samples = without_crossing(bracket_samples(), 1, DISTANCES)
    with pytest.raises(FitError, match="side 1: no sample resolves later"):
        window.bracket(samples, 1, NOMINAL, 10e-12)


# -----------------------------------------------------------------------------
# Goal distance
# -----------------------------------------------------------------------------
# Ends at ln(1e-15) missing +3 ps and ln(1e-14) missing -1 ps: the miss is
# zero three quarters of the way, at 1e-15 x 10^0.75 = 5.623413e-15 s.

NEAR_END = (math.log(1e-15), 3e-12)
FAR_END  = (math.log(1e-14), -1e-12)


def test_goal_distance_by_hand_in_either_order():
    for ends in ((NEAR_END, FAR_END), (FAR_END, NEAR_END)):
        distance, leave = window.goal_distance(*ends)
        assert distance == pytest.approx(5.623413251903491e-15, rel=1e-12, abs=0)
        assert leave is False


@pytest.mark.parametrize("ends", [
    ((math.log(1e-15), 3e-12), (math.log(1e-14), 1e-12)),
    ((math.log(1e-15), -3e-12), (math.log(1e-14), -1e-12)),
    ((math.log(1e-15), 0.0), (math.log(1e-14), 0.0)),
    ((math.log(1e-15), math.nan), (math.log(1e-14), -1e-12)),
], ids=["both_late", "both_early", "equal", "garbled"])
def test_goal_distance_without_ends_about_the_goal_fails(ends):
    with pytest.raises(FitError, match="not on both sides"):
        window.goal_distance(*ends)


# -----------------------------------------------------------------------------
# Measured windows
# -----------------------------------------------------------------------------
# rise_capture and fall_capture count, with offsets of +0.2 fs and -0.1 fs.
# At 100 ps the distances 3 fs and 5 fs give W = (3.2 + 4.9) / 2 = 4.05 fs,
# at 200 ps 1 fs and 2 fs give W = (1.2 + 1.9) / 2 = 1.55 fs.

GOALS = [100e-12, 200e-12]


def counted_base():
    counted = {"rise_capture": 0.2e-15, "fall_capture": -0.1e-15}
    return {"curves": {name: {"counted": name in counted, "offset": counted.get(name, 0.7e-15)}
                       for name in ("rise_capture", "rise_other", "fall_capture", "fall_other")}}


def found(edge, side, goal, delta):
    search = window.Search(edge, side, goal, delta * 0.5, delta * 2)
    return window.Found(search=search, delta=delta, ends=((delta * 0.9, 1e-13), (delta * 1.1, -1e-13)),
                        stepped=False, tries=4, widened=0)


def records():
    return {"rise": [found("rise", 0, 100e-12, 3e-15), found("rise", 0, 200e-12, 1e-15)],
            "fall": [found("fall", 0, 100e-12, 5e-15), found("fall", 0, 200e-12, 2e-15)]}


def test_measured_window_is_half_the_corrected_sum_by_hand():
    points = analysis.measured_windows(counted_base(), GOALS, records())
    assert [goal for goal, _ in points] == GOALS
    assert points[0][1] == pytest.approx(4.05e-15, rel=1e-12, abs=0)
    assert points[1][1] == pytest.approx(1.55e-15, rel=1e-12, abs=0)


def test_measured_window_without_a_counted_side_at_one_goal_fails():
    given = records()
    del given["fall"][1]
    with pytest.raises(FitError, match="no window search of fall_capture at 200.000 ps"):
        analysis.measured_windows(counted_base(), GOALS, given)


@pytest.mark.parametrize("extra", [found("rise", 1, 100e-12, 4e-15), found("rise", 0, 150e-12, 2e-15),
                                   found("fall", 0, 200e-12, 2e-15)],
                         ids=["side_not_counted", "goal_not_planned", "side_twice"])
def test_measured_window_with_a_record_not_planned_once_fails(extra):
    given = records()
    given[extra.search.edge].append(extra)
    with pytest.raises(FitError, match="was not planned once"):
        analysis.measured_windows(counted_base(), GOALS, given)


# -----------------------------------------------------------------------------
# Flips
# -----------------------------------------------------------------------------
# The +1 release captures and the -1 release ends at the old level. With a
# flip, the -1 run decides 60 ps after the release and Q returns 120 ps later.
# Where Q is decided at the release, it settles 30 ps after its flip.

SETTLE_AFTER = 30e-12


def held(flip=None, settled=True):
    if flip is None:
        return [window.Held(1, None, None, 0.5, RELEASE + 40e-12, RELEASE + 140e-12, True),
                window.Held(-1, None, None, 0.5, RELEASE + 60e-12, None, False)]
    settle, q_held = (flip + SETTLE_AFTER, 0.95) if settled else (None, 0.7)
    return [window.Held(1, flip, settle, q_held, RELEASE + 40e-12, NOMINAL + flip, True),
            window.Held(-1, flip, settle, q_held, RELEASE + 60e-12, RELEASE + 180e-12, False)]


def changed(runs, index, **values):
    runs = list(runs)
    runs[index] = dataclasses.replace(runs[index], **values)
    return runs


def test_no_flip_gives_no_return():
    entry = analysis.flip_of("rise", NOMINAL, held(), HOLD)
    assert entry == {"flip": None, "settle": None, "q_held": 0.5, "return": None}


def test_flip_return_is_delay_less_decision_of_the_run_back_at_the_old_level():
    for runs in (held(2e-9), held(2e-9)[::-1]):
        entry = analysis.flip_of("rise", NOMINAL, runs, HOLD)
        assert entry["flip"] == 2e-9
        assert entry["settle"] == 2e-9 + SETTLE_AFTER
        assert entry["return"] == near(120e-12)


def test_flip_not_decided_at_the_release_has_no_settle_but_a_return():
    entry = analysis.flip_of("rise", NOMINAL, held(2e-9, settled=False), HOLD)
    assert entry == {"flip": 2e-9, "settle": None, "q_held": 0.7, "return": near(120e-12)}


def test_flips_just_inside_and_past_one_femtosecond_apart():
    analysis.flip_of("rise", NOMINAL, changed(held(2e-9), 1, flip=2e-9 + 0.9e-15), HOLD)
    with pytest.raises(FitError, match="differ before the release"):
        analysis.flip_of("rise", NOMINAL, changed(held(2e-9), 1, flip=2e-9 + 1.1e-15), HOLD)


@pytest.mark.parametrize("index", [0, 1])
def test_one_held_run_flipping_alone_fails(index):
    with pytest.raises(FitError, match="differ before the release"):
        analysis.flip_of("rise", NOMINAL, changed(held(2e-9), index, flip=None), HOLD)


def test_settles_just_inside_and_past_one_femtosecond_apart():
    settle = 2e-9 + SETTLE_AFTER
    analysis.flip_of("rise", NOMINAL, changed(held(2e-9), 1, settle=settle + 0.9e-15), HOLD)
    with pytest.raises(FitError, match="differ before the release"):
        analysis.flip_of("rise", NOMINAL, changed(held(2e-9), 1, settle=settle + 1.1e-15), HOLD)


@pytest.mark.parametrize("index", [0, 1])
@pytest.mark.parametrize("settled", [True, False])
def test_one_held_run_settling_alone_fails(index, settled):
    runs = held(2e-9, settled)
    with pytest.raises(FitError, match="differ before the release"):
        analysis.flip_of("rise", NOMINAL, changed(runs, index, settle=None if settled else 2.03e-9), HOLD)


@pytest.mark.parametrize("flip", [None, 2e-9])
def test_held_runs_with_q_apart_at_the_release_fail(flip):
    # the kick starts after the release, so both runs hold Q alike until then
    with pytest.raises(FitError, match="differ before the release"):
        analysis.flip_of("rise", NOMINAL, changed(held(flip), 1, q_held=0.2), HOLD)


@pytest.mark.parametrize("captured", [True, False])
def test_releases_deciding_the_same_way_fail(captured):
    for flip in (None, 2e-9):
        runs = [dataclasses.replace(run, captured=captured) for run in held(flip)]
        with pytest.raises(FitError, match="did not decide opposite ways"):
            analysis.flip_of("rise", NOMINAL, runs, HOLD)


@pytest.mark.parametrize("values", [dict(decision=None), dict(delay=None), dict(decision=RELEASE),
                                    dict(decision=RELEASE - 1e-12), dict(delay=RELEASE + 60e-12)],
                         ids=["no_decision", "no_delay", "decided_at_release", "decided_before",
                              "back_at_decision"])
def test_flip_without_a_return_after_the_release_fails(values):
    with pytest.raises(FitError, match="did not return after the release"):
        analysis.flip_of("rise", NOMINAL, changed(held(2e-9), 1, **values), HOLD)


def test_return_decided_just_after_the_release_passes():
    runs = changed(held(2e-9), 1, decision=RELEASE * (1 + 1e-9))
    assert analysis.flip_of("rise", NOMINAL, runs, HOLD)["return"] == near(RELEASE + 180e-12 - RELEASE * (1 + 1e-9))


def test_flipped_side_moving_just_past_the_release_fails():
    analysis.flip_of("rise", NOMINAL, changed(held(2e-9), 0, delay=RELEASE), HOLD)
    with pytest.raises(FitError, match="moved again after the release"):
        analysis.flip_of("rise", NOMINAL, changed(held(2e-9), 0, delay=RELEASE * (1 + 1e-9)), HOLD)


@pytest.mark.parametrize("flip", [0.0, -5e-12])
def test_flip_at_or_before_the_nominal_clock_to_q_fails(flip):
    with pytest.raises(FitError, match="before the nominal clock-to-Q"):
        analysis.flip_of("rise", NOMINAL, held(flip), HOLD)


def test_flip_just_after_the_nominal_clock_to_q_passes():
    assert analysis.flip_of("rise", NOMINAL, held(1e-15), HOLD)["flip"] == 1e-15


@pytest.mark.parametrize("runs", [held()[:1], held()[1:], [held()[0], held()[0]], []],
                         ids=["no_minus", "no_plus", "plus_twice", "none"])
def test_held_runs_missing_a_direction_fail(runs):
    with pytest.raises(FitError, match="held runs are incomplete"):
        analysis.flip_of("rise", NOMINAL, runs, HOLD)


# -----------------------------------------------------------------------------
# Window plan
# -----------------------------------------------------------------------------
# edge_runs resolves rise_capture at -1500 + 70 ln(1e11) + 100 - 300 =
# 72.99 ps at rank 0 and 70 ln(10) / 2 = 80.59 ps later each rank, and
# fall_capture 50 ps earlier. A chosen fit range starts at the first even rank
# that resolves at least 4 kick taus, 280 ps, late. Ranks 0 and 2 resolve at
# 72.99 and 234.17 ps on rise_capture and at 22.99 and 184.17 ps on
# fall_capture, so both start at rank 4, at 395.35 and 345.35 ps. t_min is
# 395.35 ps, 5.65 tau. fall_capture reaches 1231.85 ps, so the check times run
# from 6 to 16 tau and the table from 0.25 to 5 tau.

FIRST = -1.5e-9 + TAU * math.log(1e13) + 100e-12 - NOMINAL


def swapped_runs():
    """edge_runs with the samples of the two edges exchanged, fall now the later."""
    runs = edge_runs()
    runs["rise"].samples, runs["fall"].samples = runs["fall"].samples, runs["rise"].samples
    return runs


def plan_of(runs):
    base = analysis.analyse(probe(), runs, "tt", 1.8)
    return base, analysis.window_plan(base, runs, "tt")


def test_t_min_is_the_latest_first_resolution_of_the_counted_curves_in_either_order():
    assert plan_of(edge_runs())[1]["t_min"] == near(FIRST)
    assert plan_of(edge_runs())[1]["first"] == "rise_capture"
    assert plan_of(swapped_runs())[1]["t_min"] == near(FIRST)
    assert plan_of(swapped_runs())[1]["first"] == "fall_capture"

    # the other sides count, Q 350 ps after the decision: rise_other resolves
    # at -1550 + 350 - 300 + 70 ln(1e11) = 272.99 ps at rank 0, short of 280 ps,
    # and starts at rank 2, 434.17 ps, 38.82 ps later than rise_capture
    _, plan = plan_of(edge_runs(other_delay=350e-12))
    assert plan["first"] == "rise_other"
    assert plan["t_min"] == near(-1.55e-9 + TAU * math.log(1e12) + 350e-12 - NOMINAL)


def test_plan_times_are_tau_multiples_inside_the_range():
    base, plan = plan_of(edge_runs())
    tau = base["tau"]
    assert plan["t_reach"] == near(-1.55e-9 + TAU * math.log(10 ** 18.5) + 100e-12 - NOMINAL)
    assert plan["reach"] == "fall_capture"
    assert [round(t / tau, 9) for t in plan["check_times"]] == [6, 8, 10, 12, 14, 16]
    assert all(plan["t_min"] <= t <= plan["t_reach"] for t in plan["check_times"])
    assert [round(t / tau, 9) for t in plan["table_times"][:-1]] == [0.25, 0.5, 1, 2, 3, 4, 5]
    assert plan["table_times"][-1] == plan["t_min"]
    assert plan["repeat_time"] == plan["table_times"][4]
    assert plan["hold"] == HOLD


def test_plan_searches_every_counted_side_once_a_time_and_repeats_once():
    _, plan = plan_of(edge_runs())
    goals = plan["table_times"] + plan["check_times"]
    for edge in analysis.EDGES:
        assert [s.goal for s in plan["searches"][edge] if s.side == 0] == goals
        assert [s.side for s in plan["searches"][edge]] == [0] * len(goals)
        assert [(s.edge, s.side, s.goal) for s in plan["repeats"][edge]] == [(edge, 0, plan["repeat_time"])]

    # the repeat at 3 tau, 210 ps, lies between fall_capture's ranks 2 and 3,
    # at 184.17 and 264.76 ps
    assert plan["repeats"]["fall"][0].near == near(1e-12 / math.sqrt(10))
    assert plan["repeats"]["fall"][0].far == near(1e-12)


def test_plan_searches_both_sides_where_both_count():
    _, plan = plan_of(edge_runs(other_delay=200e-12))
    goals = plan["table_times"] + plan["check_times"]
    for edge in analysis.EDGES:
        for side in analysis.SIDES:
            assert [s.goal for s in plan["searches"][edge] if s.side == side] == goals
        assert sorted(s.side for s in plan["repeats"][edge]) == [0, 1]


# -----------------------------------------------------------------------------
# Window result
# -----------------------------------------------------------------------------
# Every record lies on W(t) = 1/2 sum exp((a - t) / tau) over the counted
# sides, the base's own model. rise_other's decision intercept is -1550 ps,
# so a flip returning 120 ps after the decision gives after = -1550 + 120 -
# 300 = -1730 ps.

def on_model(base, planned, factors=None):
    """Records on the model of base; factors maps a goal to a factor on its measured window."""
    tau, lines = base["tau"], base["curves"]
    factors = factors or {}
    made = {}
    for edge, searches in planned.items():
        made[edge] = []
        for search in searches:
            line = lines[analysis.curve_name(edge, search.side)]
            distance = factors.get(search.goal, 1.0) * math.exp((line["window_intercept"] - search.goal) / tau)
            record = found(edge, search.side, search.goal, distance - line["offset"])
            made[edge].append(dataclasses.replace(record, search=search))
    return made


def result_of(base, plan, runs=None, measured=None, factors=None, repeat_factor=1.0):
    """The result of base, with every record on the model of measured, base if not given.

    runs maps an edge to its held runs, held() where not given; factors
    plants errors in the searches and repeat_factor in the repeat.
    """
    runs = runs or {}
    measured = measured or base
    holds = {edge: (NOMINAL, runs.get(edge, held())) for edge in analysis.EDGES}
    repeated = on_model(measured, plan["repeats"], {plan["repeat_time"]: repeat_factor})
    return analysis.window_result(base, plan, on_model(measured, plan["searches"], factors), holds, repeated)


def test_records_on_the_model_pass_from_t_min_at_every_check_time():
    base, plan = plan_of(edge_runs())
    entry, checks = result_of(base, plan)
    assert [point["t"] for point in entry["points"]] == [plan["t_min"]] + plan["check_times"]
    assert entry["points"][0]["measured"] == entry["table"][-1][1]
    for point in entry["points"]:
        assert point["error"] == pytest.approx(0.0, abs=1e-18)
    assert [(check.name, check.passed) for check in checks] == [("window", True), ("table_repeat", True)]
    assert entry["repeat"]["second"] == pytest.approx(entry["repeat"]["first"], rel=1e-9, abs=0)
    assert entry["flip_span"] is None


def test_doubled_t0_fails_at_every_check_time():
    base, plan = plan_of(edge_runs())
    doubled = copy.deepcopy(base)
    for line in doubled["curves"].values():
        if line["counted"]:
            line["window_intercept"] += base["tau"] * math.log(2)
    entry, checks = result_of(doubled, plan, measured=base)
    for point in entry["points"]:
        assert point["error"] == pytest.approx(-base["tau"] * math.log(2), rel=1e-9, abs=0)
        assert abs(point["error"]) > point["bound"]
    assert not checks[0].passed


# The bound at t_min is tau ln(2) / 2 = 24.26 ps, below 5% of 300 + 395.35 ps
# = 34.77 ps.

def test_table_last_row_below_the_model_just_inside_and_past_its_bound():
    base, plan = plan_of(edge_runs())
    tau, t_min = base["tau"], plan["t_min"]
    bound = tau * math.log(2) / 2
    assert bound == pytest.approx(24.26015e-12, rel=1e-6, abs=0)
    entry, checks = result_of(base, plan, factors={t_min: math.exp(-(1 - 1e-6) * bound / tau)})
    assert entry["points"][0]["bound"] == pytest.approx(bound, rel=1e-6, abs=0)
    assert checks[0].passed
    entry, checks = result_of(base, plan, factors={t_min: math.exp(-(1 + 1e-6) * bound / tau)})
    assert entry["points"][0]["error"] == pytest.approx(-(1 + 1e-6) * bound, rel=1e-9, abs=0)
    assert not checks[0].passed and checks[0].where == (t_min,)


def test_table_last_row_above_the_row_before_fails():
    base, plan = plan_of(edge_runs())
    # W falls by exp(-gap / tau) from the row before to t_min; twice that back makes it rise
    gap = plan["t_min"] - plan["table_times"][-2]
    with pytest.raises(FitError, match="W does not fall"):
        result_of(base, plan, factors={plan["t_min"]: math.exp(2 * gap / base["tau"])})


@pytest.mark.parametrize("sign", [1, -1])
def test_repeat_just_inside_and_past_half_a_picosecond(sign):
    base, plan = plan_of(edge_runs())
    tau = base["tau"]
    _, checks = result_of(base, plan, repeat_factor=math.exp(sign * (1 - 1e-6) * 0.5e-12 / tau))
    assert checks[1].name == "table_repeat" and checks[1].passed
    assert checks[1].limit == pytest.approx(0.5e-12, rel=1e-12, abs=0)
    _, checks = result_of(base, plan, repeat_factor=math.exp(sign * (1 + 1e-6) * 0.5e-12 / tau))
    assert checks[0].passed and not checks[1].passed
    assert checks[1].value == pytest.approx((1 + 1e-6) * 0.5e-12, rel=1e-9, abs=0)


# A flip spans from FLIP_BEFORE = 2 taus before it to Q's settling plus its
# return, 2030 + 120 = 2150 ps for a flip at 2 ns, or to the hold where Q is
# not decided at the release.

def flip_at_span_start(start, tau):
    """A flip whose span, as window_result subtracts, starts at start to the last bit."""
    flip = start + analysis.FLIP_BEFORE * tau
    while flip - analysis.FLIP_BEFORE * tau > start:
        flip = math.nextafter(flip, 0)
    while flip - analysis.FLIP_BEFORE * tau < start:
        flip = math.nextafter(flip, math.inf)
    return flip


@pytest.mark.parametrize("settled", [True, False])
def test_span_starting_at_the_deepest_check_time_fails_and_just_after_passes(settled):
    base, plan = plan_of(edge_runs())
    tau, t_deep = base["tau"], plan["check_times"][-1]
    at = flip_at_span_start(t_deep, tau)
    assert at - analysis.FLIP_BEFORE * tau == t_deep
    with pytest.raises(FitError, match="inside the checked range"):
        result_of(base, plan, {"rise": held(at, settled)})
    after = flip_at_span_start(t_deep * (1 + 1e-9), tau)
    entry, checks = result_of(base, plan, {"rise": held(after, settled)})
    assert entry["flip_span"][0] == near(t_deep * (1 + 1e-9))
    assert checks[0].passed


def test_settled_flip_spans_to_settle_and_return_with_a_second_segment():
    base, plan = plan_of(edge_runs())
    entry, _ = result_of(base, plan, {"rise": held(2e-9)})
    assert entry["flip_span"] == [pytest.approx(1.86e-9, rel=1e-6, abs=0), near(2.15e-9)]
    assert entry["flips"]["rise"]["settle"] == near(2.03e-9)
    assert entry["edges"]["rise"]["after"] == near(-1.73e-9)
    assert entry["edges"]["fall"]["after"] is None

    # T0 from the flip = (exp(-1730 / 70) + exp(-1750 / 70)) / 2
    assert [start for start, _ in entry["segments"]] == [0.0, 2e-9]
    assert entry["segments"][1][1] == pytest.approx(1.618440008176786e-11, rel=1e-9, abs=0)


def test_unsettled_flip_spans_to_the_hold_without_a_second_segment():
    base, plan = plan_of(edge_runs())
    entry, _ = result_of(base, plan, {"rise": held(2e-9, settled=False)})
    plain, _ = result_of(base, plan)
    assert entry["flip_span"] == [pytest.approx(1.86e-9, rel=1e-6, abs=0), HOLD]
    assert entry["flips"]["rise"]["flip"] == 2e-9 and entry["flips"]["rise"]["settle"] is None
    assert entry["edges"]["rise"]["flip"] is None and entry["edges"]["rise"]["after"] is None
    assert entry["segments"] == plain["segments"] and len(entry["segments"]) == 1


def test_earliest_span_is_kept_in_either_order():
    base, plan = plan_of(edge_runs())
    entry, _ = result_of(base, plan, {"rise": held(2e-9), "fall": held(3e-9, settled=False)})
    assert entry["flip_span"] == [pytest.approx(1.86e-9, rel=1e-6, abs=0), near(2.15e-9)]
    entry, _ = result_of(base, plan, {"rise": held(3e-9), "fall": held(2e-9, settled=False)})
    assert entry["flip_span"] == [pytest.approx(1.86e-9, rel=1e-6, abs=0), HOLD]


def test_bands_at_half_the_hold_and_the_hold_by_hand():
    # rise_capture's deep Q slope of 80 ps departs from tau by 1/560 per ps:
    # exp((5000 - 1120) / 560) = 1021.034 and exp((10000 - 1120) / 560) = 7.703173e6
    base, plan = plan_of(edge_runs())
    base["curves"]["rise_capture"]["deep_q_slope"] = 80e-12
    entry, _ = result_of(base, plan)
    assert sorted(entry["slopes"]) == ["fall_capture", "kick_+1", "kick_-1", "rise_capture"]
    assert sorted(entry["bands"]) == ["1e-08", "5e-09"]
    for key, high in (("5e-09", 1021.0343168020029), ("1e-08", 7703172.824965862)):
        low, found_high = entry["bands"][key]
        assert found_high == pytest.approx(high, rel=1e-9, abs=0)
        assert low == pytest.approx(1 / high, rel=1e-9, abs=0)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
# The extracted dfxtp_1 where signoff extract has run, else the synthetic
# step cell; every figure checked is the deck's own timing.

REAL = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture
def cell():
    if netlist_path(REAL).is_file():
        return decks.load_cell(REAL)
    index = {"index_1": [0.01, 0.02, 0.05], "index_2": [0.001, 0.002, 0.003]}
    timing = [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
               "tables": {"cell_rise": index}}]
    kit_cell = kit.KitCell(name="stasync_test_step", pins={}, pg_pins={}, state={}, timing=timing)
    roles = {"kind": "flip-flop", "clock": "CLK", "edge": "rising", "data": {"D": {}}, "output": "Q", "static": {}, "master": ["m", "mb"]}
    return decks.Cell(name="stasync_test_step", library="sky130_fd_sc_hd",
                      netlist="tests/cases/synthetic_step.spice",
                      ports=("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"), roles=roles, kit=kit_cell)


@pytest.fixture
def header():
    return kit.header("sky130_fd_sc_hd", CORNER)


DECK_NOMINAL = 305e-12     # unlike either probe edge
SEARCHES     = [window.Search("rise", 0, 100e-12, 1e-12, 3e-12),
                window.Search("rise", 1, 200e-12, 2e-12, 4e-12),
                window.Search("rise", 0, 300e-12, 5e-13, 5e-13)]


def window_text(cell, header, searches):
    return window.window_deck(cell, CORNER, header, probe(), "rise", metastability.BASELINE,
                              2.5e-9, DECK_NOMINAL, searches)


def listed(text, name):
    return [float(value) for value in re.search(rf"^compose {name}\s+values (.*)$", text, re.M).group(1).split()]


def clock_edge(text):
    """Midpoint of the clock ramp under test, read from the clock source."""
    start, end = re.search(r"([-+0-9.e]+) 0 ([-+0-9.e]+) \{vdd\}\)", text).groups()
    return (float(start) + float(end)) / 2


def test_window_deck_lists_one_entry_a_search_and_the_spare_zero(cell, header):
    text = window_text(cell, header, SEARCHES)
    expected = {"sides": [s.side for s in SEARCHES], "goals": [s.goal for s in SEARCHES],
                "nears": [s.near for s in SEARCHES], "fars": [s.far for s in SEARCHES]}
    for name, values in expected.items():
        assert listed(text, name) == pytest.approx(values + [0], rel=1e-11, abs=0)

    # each run stops ten kick taus past its goal
    stops = [clock_edge(text) + DECK_NOMINAL + s.goal + 10 * TAU for s in SEARCHES]
    assert listed(text, "stops") == pytest.approx(stops + [0], rel=1e-9, abs=0)
    assert "while index < 3" in text


def test_single_search_deck_lists_two_values(cell, header):
    text = window_text(cell, header, SEARCHES[:1])
    for name in ("sides", "goals", "nears", "fars", "stops"):
        assert len(listed(text, name)) == 2
        assert listed(text, name)[-1] == 0


@pytest.mark.parametrize("searches", [[], [SEARCHES[0], dataclasses.replace(SEARCHES[1], edge="fall")]],
                         ids=["none", "other_edge"])
def test_window_deck_without_searches_of_its_edge_fails(cell, header, searches):
    with pytest.raises(ValueError, match="searches of data rise"):
        window_text(cell, header, searches)


def test_hold_deck_holds_from_the_nominal_clock_to_q_for_the_hold(cell, header):
    text = window.hold_deck(cell, CORNER, header, probe(), "rise", metastability.BASELINE,
                            2.5e-9, DECK_NOMINAL, HOLD)
    hold_on = float(re.search(r"\(time - ([-+0-9.e]+)\)", text).group(1))
    hold_off = float(re.search(r"\(([-+0-9.e]+) - time\)", text).group(1))
    assert hold_on == near(clock_edge(text) + DECK_NOMINAL)
    assert hold_off == near(hold_on + HOLD)
    assert float(re.search(r"^let offv\s+= (.*)$", text, re.M).group(1)) == near(hold_off)


@pytest.mark.parametrize("edge, level", [("rise", 1.62), ("fall", 0.18)])
def test_hold_deck_settles_at_the_decided_level_and_records_it(cell, header, edge, level):
    # 0.9 and 0.1 of the 1.8 V supply
    text = window.hold_deck(cell, CORNER, header, probe(), edge, metastability.BASELINE,
                            2.5e-9, DECK_NOMINAL, HOLD)
    supply, share = re.search(r"^let vsettle\s+= (\S+) \* (\S+)$", text, re.M).groups()
    assert float(supply) * float(share) == pytest.approx(level, rel=1e-9, abs=0)
    assert re.search(r"^\s*print direction flipped flip settled settle qheld decision delay captured ext$",
                     text, re.M)


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------
# ngspice is replaced by its records, so that only the reading is tested.

def fake_simulate(records):
    def simulate(text, label):
        return Run(records=records, cached=False, key="key")
    return simulate


def window_record(side, goal, found_code):
    return ("window", {"side": float(side), "goal": goal, "xa": NEAR_END[0], "ra": NEAR_END[1],
                       "xb": FAR_END[0], "rb": FAR_END[1], "found": float(found_code),
                       "tries": 5.0, "widened": 1.0})


def run_window(cell, header, searches):
    return window.run_window(cell, CORNER, header, probe(), "rise", metastability.BASELINE,
                             2.5e-9, DECK_NOMINAL, searches, "searches")


def test_window_records_give_the_goal_distance(cell, header, monkeypatch):
    # the second goal is just inside its match
    records = [("nominal", {"delay": 301e-12}),
               window_record(0, 100e-12, 1), window_record(1, 200e-12 * (1 + 0.9e-9), 2)]
    monkeypatch.setattr(window, "simulate", fake_simulate(records))
    nominal, found_records, key = run_window(cell, header, SEARCHES[:2])
    assert nominal == 301e-12 and key == "key"
    assert [record.search for record in found_records] == SEARCHES[:2]
    assert found_records[0].delta == pytest.approx(5.623413251903491e-15, rel=1e-12, abs=0)
    (x_near, miss_near), (x_far, miss_far) = found_records[0].ends
    assert (x_near, x_far) == pytest.approx((1e-15, 1e-14), rel=1e-12, abs=0)
    assert (miss_near, miss_far) == (3e-12, -1e-12)
    assert [record.stepped for record in found_records] == [False, True]
    assert [record.leave for record in found_records] == [False, False]
    assert (found_records[1].tries, found_records[1].widened) == (5, 1)


@pytest.mark.parametrize("records", [
    [window_record(0, 100e-12, 1)],
    [window_record(1, 100e-12, 1), window_record(1, 200e-12, 1)],
    [window_record(0, 100e-12, 1), window_record(1, 200e-12 * (1 + 1.1e-9), 1)],
], ids=["one_missing", "side_out_of_order", "goal_out_of_order"])
def test_window_records_missing_or_out_of_order_fail(cell, header, monkeypatch, records):
    monkeypatch.setattr(window, "simulate", fake_simulate([("nominal", {"delay": 301e-12})] + records))
    with pytest.raises(SimulationError):
        run_window(cell, header, SEARCHES[:2])


def test_window_record_with_ends_on_one_side_fails(cell, header, monkeypatch):
    record = window_record(0, 100e-12, 1)
    record[1]["rb"] = 1e-12
    monkeypatch.setattr(window, "simulate", fake_simulate([("nominal", {"delay": 301e-12}), record]))
    with pytest.raises(FitError, match="not on both sides"):
        run_window(cell, header, SEARCHES[:1])


def held_record(direction, flipped, decision, delay, captured, settled=0):
    # flip and settle carry a time even where their flags are 0
    return ("held", {"direction": float(direction), "flipped": float(flipped), "flip": 2e-9,
                     "settled": float(settled), "settle": 2.03e-9, "qheld": 0.95,
                     "decision": decision, "delay": delay, "captured": float(captured), "ext": 0.0})


def run_hold(cell, header):
    return window.run_hold(cell, CORNER, header, probe(), "rise", metastability.BASELINE,
                           2.5e-9, DECK_NOMINAL, HOLD)


def test_held_records_read_missing_times_as_none(cell, header, monkeypatch):
    records = [("nominal", {"delay": 301e-12}),
               held_record(1, 1, RELEASE + 40e-12, NOMINAL + 2e-9, 1, settled=1),
               held_record(-1, 0, -1.0, -1.0, 0)]
    monkeypatch.setattr(window, "simulate", fake_simulate(records))
    nominal, runs, _ = run_hold(cell, header)
    assert nominal == 301e-12
    assert runs[0] == window.Held(1, 2e-9, 2.03e-9, 0.95, RELEASE + 40e-12, NOMINAL + 2e-9, True)
    assert runs[1] == window.Held(-1, None, None, 0.95, None, None, False)


def test_held_record_flipped_but_not_settled_reads_no_settle(cell, header, monkeypatch):
    records = [("nominal", {"delay": 301e-12}),
               held_record(1, 1, RELEASE + 40e-12, NOMINAL + 2e-9, 1),
               held_record(-1, 1, RELEASE + 60e-12, RELEASE + 180e-12, 0)]
    monkeypatch.setattr(window, "simulate", fake_simulate(records))
    _, runs, _ = run_hold(cell, header)
    assert [(run.flip, run.settle) for run in runs] == [(2e-9, None), (2e-9, None)]


@pytest.mark.parametrize("directions", [[1], [1, 1], [-1, -1, 1]])
def test_held_records_without_one_run_each_way_fail(cell, header, monkeypatch, directions):
    records = [("nominal", {"delay": 301e-12})] + [held_record(d, 0, -1.0, -1.0, d > 0) for d in directions]
    monkeypatch.setattr(window, "simulate", fake_simulate(records))
    with pytest.raises(SimulationError, match="held runs are incomplete"):
        run_hold(cell, header)
