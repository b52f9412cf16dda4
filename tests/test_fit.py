# =============================================================================
# test_fit.py
# Fit, window and metastability checks on synthetic curves
# =============================================================================

import json
import math

import numpy as np
import pytest

from stasync.characterise import analysis, fit
from stasync.characterise.metastability import EdgeRun, Sample
from stasync.characterise.probe import Kick, Probe

TAU = 70e-12
BRACKET = 1e-21     # floor 1e-19 s, below the deepest synthetic sample


# -----------------------------------------------------------------------------
# Synthetic samples
# -----------------------------------------------------------------------------
# 16 points two a decade from 10 ps: the two deepest, ranks 14 and 15, are
# held out, and of the others even ranks are fitted and odd ranks held out.

def deltas(count=16):
    return [1e-11 * 10 ** (-k / 2) for k in range(count)]


def samples(intercept, tau=TAU, side=0, deep_tau=None, count=16, bend=0.0):
    """Decision delays on a straight line in ln(delta); the two deepest may follow deep_tau."""
    found = []
    values = deltas(count)
    for rank, delta in enumerate(values):
        decision = intercept - tau * math.log(delta) + bend * math.exp(-rank)
        if deep_tau is not None and rank >= count - 2:
            anchor = values[count - 3]
            start = intercept - tau * math.log(anchor)
            decision = start + deep_tau * math.log(anchor / delta)
        found.append(Sample(side=side, distance=delta, delta=delta, target=0.0, actual=0.0,
                            data_time=0.0, captured=side == 0, delay=decision + 100e-12,
                            decision=decision, excursion=1.0 if side == 0 else 0.001,
                            inserted=False, extended=0))
    return found


def curve(side=0, **options):
    return fit.make_curve("rise", side, samples(-1.5e-9, side=side, **options), BRACKET)


def probe():
    return Probe(rise=300e-12, fall=310e-12, balance=(0.79, 0.78), balance_q=0.0,
                 kicks=(Kick(1, TAU, 500e-12, 0.0, None), Kick(-1, TAU, 500e-12, 1.0, 100e-12)))


def edge_runs(other_delay=None, other_excursion=0.001, nominal=300e-12):
    """Both edges; Q crosses 100 ps after the decision on the capturing side."""
    runs = {}
    for edge, offset in (("rise", 0.0), ("fall", -50e-12)):
        capture = samples(-1.5e-9 + offset)
        other = samples(-1.55e-9 + offset, side=1)
        for sample in other:
            sample.delay = None if other_delay is None else sample.decision + other_delay
            sample.excursion = other_excursion
        runs[edge] = EdgeRun(edge=edge, numerics="baseline", nominal=nominal, balance=2.5e-9,
                             bracket=BRACKET, steps=37, samples=capture + other)
    return runs


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def test_fit_recovers_known_tau_and_intercepts():
    curves = [fit.make_curve("rise", 0, samples(-1.5e-9), BRACKET), fit.make_curve("fall", 0, samples(-1.6e-9), BRACKET)]
    tau, intercepts = fit.fit_curves(curves)
    assert tau == pytest.approx(TAU, rel=1e-6, abs=0)
    assert intercepts["rise_capture"] == pytest.approx(-1.5e-9, rel=1e-6, abs=0)
    assert intercepts["fall_capture"] == pytest.approx(-1.6e-9, rel=1e-6, abs=0)
    assert fit.check_deep_slopes(curves, tau).passed
    assert fit.check_held_out(curves, tau, intercepts).passed


def test_roles_follow_rank_parity():
    made = curve()
    assert made.start == 0 and len(made.deltas) == 16
    assert made.fitted == [0, 2, 4, 6, 8, 10, 12]
    assert made.held_out == [1, 3, 5, 7, 9, 11, 13]
    assert made.deep == [14, 15]


def test_deep_tau_three_percent_off_fails_slope_check():
    curves = [curve(deep_tau=TAU * 1.03)]
    tau, intercepts = fit.fit_curves(curves)
    result = fit.check_deep_slopes(curves, tau)
    assert not result.passed
    assert result.value == pytest.approx(3.0, abs=0.2)


def test_deep_slope_just_inside_and_past_two_percent():
    inside = [curve(deep_tau=TAU * 1.019)]
    past = [curve(deep_tau=TAU * 1.021)]
    assert fit.check_deep_slopes(inside, fit.fit_curves(inside)[0]).passed
    assert not fit.check_deep_slopes(past, fit.fit_curves(past)[0]).passed


def test_deep_slope_picks_the_worst_curve_in_either_order():
    good = fit.make_curve("rise", 0, samples(-1.5e-9), BRACKET)
    bad = fit.make_curve("fall", 0, samples(-1.5e-9, deep_tau=TAU * 1.05), BRACKET)
    for curves in ([good, bad], [bad, good]):
        result = fit.check_deep_slopes(curves, TAU)
        assert not result.passed and "fall_capture" in result.note


# -----------------------------------------------------------------------------
# Start and floor, from the even ranks alone
# -----------------------------------------------------------------------------

def test_settled_start_comes_after_the_bend():
    made = fit.make_curve("rise", 0, samples(-1.5e-9, bend=60e-12), BRACKET)
    assert made.start > 0 and made.start % 2 == 0


def settled_curve(first_slope, count=9):
    """Decision delays whose slope over the first even pair is first_slope and 72 ps elsewhere."""
    logs = [math.log(delta) for delta in deltas(count)]
    values = [0.0]
    for index in range(1, count):
        slope = first_slope if index <= 2 else 72e-12
        values.append(values[-1] + slope * (logs[index - 1] - logs[index]))
    return np.array(deltas(count)), np.array(values)


def test_settled_start_just_inside_and_past_two_percent():
    assert fit.settled_start(*settled_curve(72e-12 * 1.019)) == 0
    assert fit.settled_start(*settled_curve(72e-12 * 1.021)) == 2


def test_settled_start_ignores_held_out_ranks():
    clean = samples(-1.5e-9)
    bent = samples(-1.5e-9)
    for rank in (1, 3):
        bent[rank].decision += 20e-12
    assert fit.make_curve("rise", 0, bent, BRACKET).start == fit.make_curve("rise", 0, clean, BRACKET).start == 0


def test_fitted_point_that_does_not_rise_deep_in_the_range_fails():
    # the start rule finds no settled range after the bend
    values = samples(-1.5e-9)
    values[12].decision = values[10].decision - 1e-12
    with pytest.raises(fit.FitError, match="never settles"):
        fit.make_curve("rise", 0, values, BRACKET)


def test_fitted_point_that_does_not_rise_early_moves_the_start_past_it():
    values = samples(-1.5e-9)
    values[6].decision = values[4].decision - 1e-12
    assert fit.make_curve("rise", 0, values, BRACKET).start == 8


def test_held_out_point_that_does_not_rise_is_judged_not_trimmed():
    values = samples(-1.5e-9)
    values[9].decision = values[8].decision - 1e-12
    made = fit.make_curve("rise", 0, values, BRACKET)
    assert len(made.deltas) == 16
    tau, intercepts = fit.fit_curves([made])
    assert not fit.check_held_out([made], tau, intercepts).passed


@pytest.mark.parametrize("share", [0.06, 0.12])
def test_deepest_point_early_fails_however_far(share):
    # 12% early no longer rises above rank 13; it must fail all the same
    values = samples(-1.5e-9)
    values[15].decision *= 1 - share
    made = fit.make_curve("rise", 0, values, BRACKET)
    assert len(made.deltas) == 16
    tau, intercepts = fit.fit_curves([made])
    result = fit.check_held_out([made], tau, intercepts)
    assert not result.passed and result.where[1] == deltas()[15]


def test_deepest_sample_of_an_even_count_is_judged():
    values = samples(-1.5e-9)
    values[15].decision = 300e-12
    made = fit.make_curve("rise", 0, values, BRACKET)
    tau, intercepts = fit.fit_curves([made])
    assert not fit.check_held_out([made], tau, intercepts).passed


@pytest.mark.parametrize("rank", [5, 12, 14, 15])
def test_point_decided_the_wrong_way_fails(rank):
    values = samples(-1.5e-9)
    values[rank].captured = False
    with pytest.raises(fit.FitError, match="wrong way"):
        fit.make_curve("rise", 0, values, BRACKET)


@pytest.mark.parametrize("rank", [0, 7, 14, 15])
def test_point_without_a_decision_fails(rank):
    values = samples(-1.5e-9)
    values[rank].decision = None
    with pytest.raises(fit.FitError, match="no master decision"):
        fit.make_curve("rise", 0, values, BRACKET)


def test_split_just_inside_and_past_three_fitted_points():
    fitted, held_out, deep = fit.split(7)
    assert fitted == [0, 2, 4] and held_out == [1, 3] and deep == [5, 6]
    fitted, held_out, deep = fit.split(8)
    assert fitted == [0, 2, 4] and held_out == [1, 3, 5] and deep == [6, 7]
    with pytest.raises(fit.FitError, match="fewer than 3"):
        fit.split(6)


def test_too_few_points_fail():
    with pytest.raises(fit.FitError):
        fit.make_curve("rise", 0, samples(-1.5e-9, count=6), BRACKET)


def test_no_samples_fail():
    with pytest.raises(fit.FitError):
        fit.make_curve("rise", 0, [], BRACKET)


@pytest.mark.parametrize("start", [16, 3, -2])
def test_fixed_start_off_the_even_ranks_fails(start):
    with pytest.raises(fit.FitError, match="cannot start"):
        fit.make_curve("rise", 0, samples(-1.5e-9), BRACKET, start=start)


# -----------------------------------------------------------------------------
# Least resolution of the fit range
# -----------------------------------------------------------------------------
# samples puts Q 100 ps after the decision. From a nominal clock-to-Q of
# 300 ps, samples(-1.5e-9) resolves at -1500 + 70 ln(1e11) + 100 - 300 =
# 72.99 ps at rank 0 and 70 ln(10) / 2 = 80.59 ps later each rank. Each least
# is set from a sample's own resolution, so that it can sit on it to the bit.

NOMINAL = 300e-12


def resolution(values, rank):
    return values[rank].delay - NOMINAL


def test_start_resolving_at_the_least_stays_and_just_short_moves_on_two_ranks():
    values = samples(-1.5e-9)
    first = resolution(values, 0)
    assert first == pytest.approx(72.9905e-12, rel=1e-5, abs=0)
    for least, start in ((first, 0), (first / (1 + 1e-9), 0), (first / (1 - 1e-9), 2)):
        assert fit.make_curve("rise", 0, values, BRACKET, least=(NOMINAL, least)).start == start


def test_side_where_q_does_not_cross_at_the_start_is_not_moved():
    # side 1 resolves at 22.99 ps at rank 0 and 184.17 ps at rank 2
    values = samples(-1.55e-9, side=1)
    assert fit.make_curve("rise", 1, values, BRACKET, least=(NOMINAL, 100e-12)).start == 2
    values[0].delay = None
    assert fit.make_curve("rise", 1, values, BRACKET, least=(NOMINAL, 100e-12)).start == 0


@pytest.mark.parametrize("start", [0, 2])
def test_fixed_start_of_a_rerun_is_never_moved(start):
    # every rank resolves short of 10 ns
    made = fit.make_curve("rise", 0, samples(-1.5e-9), BRACKET, start=start, least=(NOMINAL, 10e-9))
    assert made.start == start


def test_start_moved_into_the_deepest_ranks_leaves_too_few_fitted_points():
    # rank 8 resolves at 72.99 + 8 x 80.59 = 717.71 ps and leaves 8 points, 3 of
    # them fitted; rank 10 leaves 6 points, 2 fitted
    values = samples(-1.5e-9)
    eighth = resolution(values, 8)
    assert eighth == pytest.approx(717.7146e-12, rel=1e-5, abs=0)
    made = fit.make_curve("rise", 0, values, BRACKET, least=(NOMINAL, eighth))
    assert made.start == 8 and made.fitted == [0, 2, 4]
    with pytest.raises(fit.FitError, match="6 points in the fit range, 2 to fit, fewer than 3"):
        fit.make_curve("rise", 0, values, BRACKET, least=(NOMINAL, eighth / (1 - 1e-9)))
    with pytest.raises(fit.FitError, match="cannot start at rank 16 of 16"):
        fit.make_curve("rise", 0, values, BRACKET, least=(NOMINAL, 10e-9))


def kicked(tau):
    """probe() with both kicks growing at tau."""
    return Probe(rise=300e-12, fall=310e-12, balance=(0.79, 0.78), balance_q=0.0,
                 kicks=(Kick(1, tau, 500e-12, 0.0, None), Kick(-1, tau, 500e-12, 1.0, 100e-12)))


@pytest.mark.parametrize("kick_tau, rise, fall", [(TAU, 4, 4), (50e-12, 2, 4)])
def test_analysis_least_is_four_kick_taus(kick_tau, rise, fall):
    # edge_runs resolves rise_capture at 72.99, 234.17 and 395.35 ps at ranks
    # 0, 2 and 4 and fall_capture 50 ps earlier; Q does not cross on the other
    # sides. 4 x 70 = 280 ps starts both at rank 4, 4 x 50 = 200 ps rise at 2
    result = analysis.analyse(kicked(kick_tau), edge_runs(), "tt", 1.8)
    assert result["tau_kick"] == kick_tau
    starts = {name: line["start"] for name, line in result["curves"].items()}
    assert starts == {"rise_capture": rise, "rise_other": 0, "fall_capture": fall, "fall_other": 0}


# -----------------------------------------------------------------------------
# Balance offset and floor
# -----------------------------------------------------------------------------
# The deepest synthetic sample lies on the floor when the bracket is its
# hundredth. A planted offset of 0.4 brackets bends the raw deep slope by
# about 0.2%, twenty times the 0.01% to which the corrected slope must agree.

FLOOR_BRACKET = deltas()[-1] / fit.FLOOR_BRACKETS


def offset_samples(offset):
    values = samples(-1.5e-9)
    for sample in values:
        sample.decision = -1.5e-9 - TAU * math.log(sample.delta + offset)
        sample.delay = sample.decision + 100e-12
    return values


def test_planted_offset_is_fitted_before_the_deep_slope_is_read():
    made = fit.make_curve("rise", 0, offset_samples(0.4 * FLOOR_BRACKET), FLOOR_BRACKET)
    tau, _ = fit.fit_curves([made])
    raw = ((made.decisions[15] - made.decisions[14]) / math.log(made.deltas[14] / made.deltas[15]))
    assert abs(raw / TAU - 1) > 1e-3
    assert made.offset == pytest.approx(0.4 * FLOOR_BRACKET, rel=0.02, abs=0)
    assert tau == pytest.approx(TAU, rel=1e-6, abs=0)
    assert fit.deep_slope(made) == pytest.approx(TAU, rel=1e-4, abs=0)


def test_offsets_of_opposite_sign_on_the_two_sides_are_recovered():
    # the true balance lies 0.4 brackets later: the capturing side's deltas
    # are that much larger and the other side's that much smaller
    shift = 0.4 * FLOOR_BRACKET
    capture = offset_samples(shift)
    other = offset_samples(-shift)
    for sample in other:
        sample.side, sample.captured = 1, False
    curves = [fit.make_curve("rise", side, capture + other, FLOOR_BRACKET) for side in (0, 1)]
    fit.fit_curves(curves)
    assert curves[0].offset == pytest.approx(shift, rel=0.02, abs=0)
    assert curves[1].offset == pytest.approx(-shift, rel=0.02, abs=0)
    assert all(fit.deep_slope(made) == pytest.approx(TAU, rel=1e-4, abs=0) for made in curves)


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_stays_within_half_the_bracket(sign):
    made = fit.make_curve("rise", 0, offset_samples(sign * 2 * FLOOR_BRACKET), FLOOR_BRACKET)
    fit.fit_curves([made])
    assert abs(made.offset) <= FLOOR_BRACKET / 2 * (1 + 1e-9)
    assert made.offset * sign > 0.49 * FLOOR_BRACKET


def test_sample_on_the_floor_passes_and_just_below_fails():
    assert fit.make_curve("rise", 0, samples(-1.5e-9), FLOOR_BRACKET).start == 0
    with pytest.raises(fit.FitError, match="below the floor"):
        fit.make_curve("rise", 0, samples(-1.5e-9), FLOOR_BRACKET * 1.0002)


def test_bracket_one_rounding_step_over_keeps_its_deepest_sample():
    # hd dfrtp_4's rerun ended on 1.00002e-20 s against its 1e-20 s target
    for share in (2e-5, 1e-4 * (1 - 1e-6)):
        assert fit.make_curve("rise", 0, samples(-1.5e-9), FLOOR_BRACKET * (1 + share)).start == 0
    for wider in (1 + 1e-4 * (1 + 1e-3), 10, 100):
        with pytest.raises(fit.FitError, match="below the floor"):
            fit.make_curve("rise", 0, samples(-1.5e-9), FLOOR_BRACKET * wider)


@pytest.mark.parametrize("bracket", [0.0, -1e-21, float("nan"), float("inf")])
def test_bracket_that_is_not_a_positive_number_fails(bracket):
    with pytest.raises(fit.FitError, match="bracket"):
        fit.make_curve("rise", 0, samples(-1.5e-9), bracket)


# -----------------------------------------------------------------------------
# Held-out points: 5% or 2 ps, every rank
# -----------------------------------------------------------------------------
# One held-out point at a time is moved late, just inside and just past its
# allowance. A late point can move neither the start nor the floor, so every
# rank is judged. The allowance is 5% of the measured delay: a point moved by
# s of its predicted delay misses past s = 0.05 / 0.95, 0.0526.

HELD_OUT_RANKS = [1, 3, 5, 7, 9, 11, 13, 14, 15]


def moved(rank, share):
    values = samples(-1.5e-9)
    made = fit.make_curve("rise", 0, values, BRACKET)
    tau, intercepts = fit.fit_curves([made])
    predicted = fit.predict(tau, intercepts[made.name], values[rank].delta)
    values[rank].decision = predicted * (1 + share)
    made = fit.make_curve("rise", 0, values, BRACKET)
    tau, intercepts = fit.fit_curves([made])
    return made, fit.check_held_out([made], tau, intercepts)


@pytest.mark.parametrize("rank", HELD_OUT_RANKS)
def test_each_held_out_rank_just_inside_and_past_its_allowance(rank):
    made, inside = moved(rank, 0.0520)
    assert inside.passed and len(made.deltas) == 16
    made, past = moved(rank, 0.0530)
    assert not past.passed and len(made.deltas) == 16
    assert past.where[1] == pytest.approx(deltas()[rank], rel=1e-9, abs=0)


def test_held_out_floor_of_two_picoseconds():
    made = curve()
    tau, intercepts = fit.fit_curves([made])
    rank = made.held_out[0]
    made.decisions[rank] = 30e-12
    made.deltas[rank] = math.exp((intercepts[made.name] - 30e-12 - 1.99e-12) / tau)
    assert fit.check_held_out([made], tau, intercepts).passed
    made.deltas[rank] = math.exp((intercepts[made.name] - 30e-12 - 2.01e-12) / tau)
    assert not fit.check_held_out([made], tau, intercepts).passed


def test_held_out_picks_the_worst_curve_in_either_order():
    good = fit.make_curve("rise", 0, samples(-1.5e-9), BRACKET)
    bad = fit.make_curve("fall", 0, samples(-1.5e-9), BRACKET)
    tau, intercepts = fit.fit_curves([good, bad])
    bad.decisions[bad.held_out[0]] *= 1.2
    for curves in ([good, bad], [bad, good]):
        result = fit.check_held_out(curves, tau, intercepts)
        assert not result.passed and "fall_capture" in result.note


# -----------------------------------------------------------------------------
# Worst point and limits
# -----------------------------------------------------------------------------

def test_worst_check_reports_the_limit_at_the_worst_point():
    # 1 ns measured: allowance 50 ps, error 30 ps (0.6); 100 ps measured: 5 ps, error 4 ps (0.8)
    points = [("a", 1e-15, 1.030e-9, 1.0e-9), ("b", 1e-16, 104e-12, 100e-12)]
    for ordered in (points, points[::-1]):
        result = fit.worst_check("held_out", ordered)
        assert result.where[0] == "b"
        assert result.value == pytest.approx(4e-12, rel=1e-9, abs=0)
        assert result.limit == pytest.approx(5e-12, rel=1e-9, abs=0)
        assert result.passed


def test_worst_check_of_nothing_fails():
    with pytest.raises(fit.FitError, match="no points"):
        fit.worst_check("held_out", [])


@pytest.mark.parametrize("predicted, measured", [(math.nan, 1e-9), (1e-9, math.inf)])
def test_worst_check_of_a_non_finite_delay_fails(predicted, measured):
    with pytest.raises(fit.FitError, match="finite"):
        fit.worst_check("held_out", [("a", 1e-15, 1e-9, 1e-9), ("b", 1e-16, predicted, measured)])


def test_check_verdict_is_a_plain_bool():
    result = fit.check_held_out([curve()], *fit.fit_curves([curve()]))
    assert json.loads(json.dumps(result.as_dict(), default=float))["passed"] is True


def test_check_with_a_non_finite_value_fails():
    with pytest.raises(fit.FitError, match="finite"):
        fit.Check("kick", math.nan, 15.0, True, "%")


# -----------------------------------------------------------------------------
# Kick and bounds
# -----------------------------------------------------------------------------

def test_kick_just_inside_and_past_fifteen_percent():
    assert fit.check_kick(100e-12, 114.9e-12).passed
    assert not fit.check_kick(100e-12, 115.1e-12).passed
    assert fit.check_kick(100e-12, 85.1e-12).passed
    assert not fit.check_kick(100e-12, 84.9e-12).passed


@pytest.mark.parametrize("process, vdd, low, high", [
    ("tt", 1.80, 10e-12, 200e-12),
    ("ff", 1.95, 10e-12, 200e-12),
    ("ss", 1.80, 20e-12, 2e-9),
    ("ss", 1.44, 50e-12, 50e-9),
])
def test_tau_bounds_just_inside_and_past(process, vdd, low, high):
    assert fit.check_tau_bound(low * 1.001, process, vdd).passed
    assert fit.check_tau_bound(high * 0.999, process, vdd).passed
    assert not fit.check_tau_bound(low * 0.999, process, vdd).passed
    assert not fit.check_tau_bound(high * 1.001, process, vdd).passed
    assert fit.check_tau_bound(low * 0.999, process, vdd).limit == low
    assert fit.check_tau_bound(high * 1.001, process, vdd).limit == high


def test_tau_bound_for_an_unknown_process_fails():
    with pytest.raises(fit.FitError):
        fit.check_tau_bound(50e-12, "nokit", 1.8)


# -----------------------------------------------------------------------------
# Convergence
# -----------------------------------------------------------------------------

def fitted(tau, intercepts, windows=None, t0=1e-12):
    """An analysis result of curves a and b over 1e-18 s to 1e-13 s."""
    windows = windows or {}
    return {"tau": tau, "t0": t0, "curves": {
        name: {"intercept": intercept, "delta_min": 1e-18, "delta_max": 1e-13,
               "distance_min": 1e-18, "distance_max": 1e-13,
               "offset": 0.0, "counted": name in windows, "window_intercept": windows.get(name)}
        for name, intercept in intercepts.items()}}


BASE = fitted(TAU, {"a": -1.5e-9, "b": -1.6e-9}, {"a": -1.7e-9})


def test_convergence_tau_just_inside_and_past_one_percent():
    # the intercept moves with tau so that the lines still meet at 1e-13 s
    def rerun(factor):
        shift = (factor - 1) * TAU * math.log(1e-13)
        return fitted(TAU * factor, {"a": -1.5e-9 + shift, "b": -1.6e-9 + shift}, {"a": -1.7e-9 + shift})
    assert fit.check_convergence(BASE, rerun(1.0099))[0].passed
    assert not fit.check_convergence(BASE, rerun(1.0101))[0].passed


def test_convergence_line_just_inside_and_past_half_a_picosecond():
    for change, passed in ((0.49e-12, True), (0.51e-12, False)):
        rerun = fitted(TAU, {"a": -1.5e-9, "b": -1.6e-9 + change}, {"a": -1.7e-9})
        assert fit.check_convergence(BASE, rerun)[1].passed is passed


def test_convergence_line_picks_the_worst_curve_and_end_in_either_order():
    # tau changes so that every line moves 0.8 ps later at the deep end and not
    # at the shallow end; a also moves 0.3 ps earlier throughout, so it moves
    # 0.5 ps at the deep end and 0.3 ps at the shallow end, and b is the worst
    tilt = 0.8e-12 / math.log(1e-13 / 1e-18)
    rerun = {"tau": TAU, "t0": 1e-12, "curves": {
        "a": dict(BASE["curves"]["a"], intercept=-1.5e-9 - 0.3e-12),
        "b": dict(BASE["curves"]["b"])}}
    rerun["curves"]["b"]["intercept"] = -1.6e-9
    base = {"tau": TAU, "t0": 1e-12, "curves": dict(BASE["curves"])}
    base["curves"]["b"] = dict(BASE["curves"]["b"], intercept=-1.6e-9)
    rerun_tau = dict(rerun, tau=TAU + tilt)
    rerun_tau["curves"] = {name: dict(line, intercept=line["intercept"] + tilt * math.log(1e-13))
                           for name, line in rerun["curves"].items()}
    for curves in (base["curves"], dict(reversed(list(base["curves"].items())))):
        result = fit.check_convergence(dict(base, curves=curves), rerun_tau)[1]
        assert result.where[0] == "b"
        assert result.where[1] == pytest.approx(1e-18, rel=1e-9, abs=0)
        assert result.value == pytest.approx(0.8e-12, rel=1e-6, abs=0)
        assert not result.passed


def test_convergence_window_just_inside_and_past_half_a_picosecond():
    for change, passed in ((0.49e-12, True), (0.51e-12, False)):
        rerun = fitted(TAU, {"a": -1.5e-9, "b": -1.6e-9}, {"a": -1.7e-9 + change})
        result = fit.check_convergence(BASE, rerun)[2]
        assert result.name == "convergence_t0" and result.passed is passed


def test_convergence_window_picks_the_worst_side_in_either_order():
    base = fitted(TAU, {"a": -1.5e-9, "b": -1.6e-9}, {"a": -1.7e-9, "b": -1.8e-9})
    rerun = fitted(TAU, {"a": -1.5e-9, "b": -1.6e-9}, {"a": -1.7e-9 + 0.2e-12, "b": -1.8e-9 - 0.7e-12})
    for ordered in (base, dict(base, curves=dict(reversed(list(base["curves"].items()))))):
        result = fit.check_convergence(ordered, rerun)[2]
        assert result.where[0] == "b" and not result.passed


def test_convergence_with_other_counted_sides_fails():
    rerun = fitted(TAU, {"a": -1.5e-9, "b": -1.6e-9}, {"b": -1.7e-9})
    with pytest.raises(fit.FitError, match="counts sides"):
        fit.check_convergence(BASE, rerun)


def test_convergence_distances_just_inside_and_past_their_match():
    rerun = fitted(TAU, {"a": -1.5e-9, "b": -1.6e-9}, {"a": -1.7e-9})
    rerun["curves"]["b"]["distance_min"] = 1e-18 * (1 + 0.9e-9)
    assert all(check.passed for check in fit.check_convergence(BASE, rerun))
    rerun["curves"]["b"]["distance_min"] = 1e-18 * (1 + 1.1e-9)
    with pytest.raises(fit.FitError, match="aimed at"):
        fit.check_convergence(BASE, rerun)


def test_convergence_accepts_deltas_rounded_apart_at_the_same_distances():
    # the applied deltas of the deepest point fall 0.5% either side of 1e-18 s
    base = fitted(TAU, {"a": -1.5e-9, "b": -1.6e-9}, {"a": -1.7e-9})
    rerun = fitted(TAU, {"a": -1.5e-9, "b": -1.6e-9}, {"a": -1.7e-9})
    for name in ("a", "b"):
        base["curves"][name]["delta_min"] = 1.005e-18
        rerun["curves"][name]["delta_min"] = 0.995e-18
    assert all(check.passed for check in fit.check_convergence(base, rerun))


def test_convergence_without_a_curve_fails():
    rerun = fitted(TAU, {"a": -1.5e-9}, {"a": -1.7e-9})
    with pytest.raises(fit.FitError, match="no curve b"):
        fit.check_convergence(BASE, rerun)


def test_rerun_plan_keeps_ranks_and_roles():
    runs = edge_runs()
    base = analysis.analyse(probe(), runs, "tt", 1.8)
    distances, ranges = analysis.rerun_plan(base, runs)
    # rise_capture resolves at 72.99, 234.17 and 395.35 ps at ranks 0, 2 and 4
    # and starts at rank 4, the first at least 4 kick taus, 280 ps, late.
    # rise_other, where Q does not cross, starts at rank 0 and keeps every sample
    assert distances["rise"] == pytest.approx(deltas(), rel=1e-9, abs=0)
    assert ranges["rise_capture"] == 4 and ranges["rise_other"] == 0
    # the rerun of the same samples fits the same points to the same figures
    rerun = {}
    for edge, run in runs.items():
        kept = [s for s in run.samples if s.distance >= min(distances[edge]) * 0.999]
        rerun[edge] = EdgeRun(edge=edge, numerics="convergence", nominal=run.nominal,
                              balance=run.balance, bracket=run.bracket, steps=run.steps, samples=kept)
    again = analysis.analyse(probe(), rerun, "tt", 1.8, ranges)
    assert again["tau"] == pytest.approx(base["tau"], rel=1e-9, abs=0)
    assert all(check.passed for check in fit.check_convergence(base, again))


def test_rerun_plan_fails_on_sides_of_unequal_counts():
    runs = edge_runs()
    base = analysis.analyse(probe(), runs, "tt", 1.8)
    runs["rise"].samples = [s for s in runs["rise"].samples if not (s.side == 1 and s.delta < 4e-19)]
    with pytest.raises(fit.FitError, match="hold 16 and 15 samples"):
        analysis.rerun_plan(base, runs)


def test_rerun_plan_fails_on_sides_sampled_apart():
    runs = edge_runs()
    base = analysis.analyse(probe(), runs, "tt", 1.8)
    runs["fall"].samples[-1].distance *= 1.5
    with pytest.raises(fit.FitError, match="different distances"):
        analysis.rerun_plan(base, runs)


# -----------------------------------------------------------------------------
# Window T0
# -----------------------------------------------------------------------------

def test_t0_against_a_hand_calculation():
    # tau 70 ps; intercepts -1.9 ns and -1.8 ns:
    # exp(-1900/70) = exp(-27.142857) = 1.6293e-12, exp(-1800/70) = exp(-25.714286) = 6.7987e-12
    # T0 = (1.6293e-12 + 6.7987e-12) / 2 = 4.2140e-12 s
    assert fit.t0(70e-12, [-1.9e-9, -1.8e-9]) == pytest.approx(4.2140e-12, rel=1e-4, abs=0)


def test_t0_needs_a_positive_tau():
    with pytest.raises(fit.FitError):
        fit.t0(0.0, [-1.9e-9])


def test_window_counts_the_sides_where_q_crosses():
    result = analysis.analyse(probe(), edge_runs(), "tt", 1.8)
    counted = {name for name, line in result["curves"].items() if line["counted"]}
    assert counted == {"rise_capture", "fall_capture"}
    result = analysis.analyse(probe(), edge_runs(other_delay=150e-12), "tt", 1.8)
    counted = {name for name, line in result["curves"].items() if line["counted"]}
    assert counted == {"rise_capture", "rise_other", "fall_capture", "fall_other"}


def test_disturbed_side_without_a_crossing_fails():
    with pytest.raises(fit.FitError, match="cannot be timed"):
        analysis.analyse(probe(), edge_runs(other_excursion=0.11), "tt", 1.8)
    analysis.analyse(probe(), edge_runs(other_excursion=0.09), "tt", 1.8)


def test_disturbed_side_picks_the_larger_deep_excursion_in_either_order():
    made = curve(side=1)
    made.q_delays = [None] * len(made.q_delays)
    for first, second in ((0.05, 0.15), (0.15, 0.05)):
        made.excursions[made.deep[0]], made.excursions[made.deep[1]] = first, second
        with pytest.raises(fit.FitError, match="cannot be timed"):
            fit.side_counts(made)


def test_window_intercept_needs_q_at_every_fitted_point():
    made = curve()
    made.q_delays[made.fitted[2]] = None
    with pytest.raises(fit.FitError, match="does not cross at fitted"):
        fit.window_intercept(made, TAU, 300e-12)


def tilted_curve(count=16, tilt=0.05):
    """Q's a_q falls by tilt per second of resolution time, as where the slave drifts."""
    made = fit.make_curve("rise", 0, samples(-1.5e-9, count=count), BRACKET)
    nominal = 300e-12
    for rank, delay in enumerate(made.q_delays):
        made.q_delays[rank] = delay - tilt * (delay - nominal)
    return made


def test_window_intercept_is_taken_at_the_anchor():
    # a_q(t) = -1.7 ns - 0.05 t / (1 - 0.05) along the curve, t = q - nominal, so at
    # the anchor of 9 tau = 630 ps it is -1700 - 31.5 / 0.95 = -1733.158 ps
    assert fit.ANCHOR_TAUS == 9
    made = tilted_curve()
    assert fit.window_intercept(made, TAU, 300e-12) == pytest.approx(-1733.158e-12, rel=1e-6, abs=0)


def test_window_intercept_does_not_move_with_the_sampled_range():
    deep, shallow = tilted_curve(16), tilted_curve(14)
    assert len(deep.deltas) != len(shallow.deltas)
    assert (fit.window_intercept(deep, TAU, 300e-12)
            == pytest.approx(fit.window_intercept(shallow, TAU, 300e-12), rel=1e-12, abs=0))


def test_anchor_just_inside_and_past_the_fitted_points():
    made = curve()
    last = made.q_delays[made.fitted[-1]] - 300e-12
    first = made.q_delays[made.fitted[0]] - 300e-12
    anchor = fit.ANCHOR_TAUS
    assert math.isfinite(fit.window_intercept(made, last / anchor * (1 - 1e-9), 300e-12))
    with pytest.raises(fit.FitError, match="not through the anchor"):
        fit.window_intercept(made, last / anchor * (1 + 1e-6), 300e-12)
    assert math.isfinite(fit.window_intercept(made, first / anchor * (1 + 1e-9), 300e-12))
    with pytest.raises(fit.FitError, match="not through the anchor"):
        fit.window_intercept(made, first / anchor * (1 - 1e-6), 300e-12)


def test_resolution_that_does_not_grow_fails():
    made = curve()
    made.q_delays[made.fitted[3]] = made.q_delays[made.fitted[2]]
    with pytest.raises(fit.FitError, match="does not grow"):
        fit.window_intercept(made, TAU, 300e-12)


def test_window_hand_calculation_at_one_point():
    result = analysis.analyse(probe(), edge_runs(), "tt", 1.8)
    lines = result["curves"]
    # the samples put Q 100 ps after the decision, and tcq_nom is 300 ps
    for name in ("rise_capture", "fall_capture"):
        expected = lines[name]["intercept"] + 100e-12 - 300e-12
        assert lines[name]["window_intercept"] == pytest.approx(expected, rel=1e-9, abs=0)
    # tau 70 ps; intercepts of decision -1.5 ns and -1.55 ns, so a_q = -1.7 ns and -1.75 ns:
    # exp(-1700/70) = 2.8369e-11, exp(-1750/70) = 1.3888e-11, T0 = (2.8369 + 1.3888)e-11 / 2
    assert result["t0"] == pytest.approx(2.11285e-11, rel=1e-4, abs=0)
    assert result["checks"][1]["name"] == "clock_to_q" and result["checks"][1]["passed"]


def test_window_follows_the_run_own_nominal():
    # 10 ps more nominal clock-to-Q: every a_q 10 ps less
    first = analysis.analyse(probe(), edge_runs(), "tt", 1.8)
    second = analysis.analyse(probe(), edge_runs(nominal=310e-12), "tt", 1.8)
    for name in ("rise_capture", "fall_capture"):
        assert (first["curves"][name]["window_intercept"] - second["curves"][name]["window_intercept"]
                == pytest.approx(10e-12, rel=1e-6, abs=0))


def test_clock_to_q_check_just_inside_and_past_its_allowance():
    runs = edge_runs()
    sample = fit.side_points(runs["rise"].samples, 0)[15]
    measured = sample.delay
    for share, passed in ((0.0520, True), (0.0530, False)):
        sample.delay = measured * (1 + share)
        again = analysis.analyse(probe(), runs, "tt", 1.8)
        assert again["checks"][1]["passed"] is passed


def test_clock_to_q_picks_the_worst_side_in_either_order():
    runs = edge_runs()
    curves = [fit.make_curve(edge, 0, runs[edge].samples, BRACKET) for edge in ("rise", "fall")]
    tau, _ = fit.fit_curves(curves)
    windows = {curve.name: fit.window_intercept(curve, tau, 300e-12) for curve in curves}
    nominals = {"rise": 300e-12, "fall": 300e-12}
    curves[1].q_delays[curves[1].deep[-1]] *= 1.2
    for ordered in (curves, curves[::-1]):
        result = fit.check_clock_to_q(ordered, tau, windows, nominals)
        assert not result.passed and "fall_capture" in result.note
