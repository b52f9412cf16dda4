# =============================================================================
# test_fit.py
# Fit, window and metastability checks on synthetic curves
# =============================================================================

import math

import pytest

from stasync.characterise import analysis, fit
from stasync.characterise.metastability import Sample
from stasync.characterise.probe import Kick, Probe

TAU = 70e-12


# -----------------------------------------------------------------------------
# Synthetic samples
# -----------------------------------------------------------------------------

def deltas(count=16):
    return [1e-11 * 10 ** (-k / 2) for k in range(count)]


def samples(intercept, tau=TAU, side=0, deep_tau=None, count=16, bend=0.0):
    """Decision delays on a straight line in ln(delta); the last two points may use deep_tau."""
    found = []
    values = deltas(count)
    for rank, delta in enumerate(values):
        decision = intercept - tau * math.log(delta) + bend * math.exp(-rank)
        if deep_tau is not None and rank >= count - 2:
            anchor = values[count - 3]
            start = intercept - tau * math.log(anchor)
            decision = start + deep_tau * math.log(anchor / delta)
        found.append(Sample(side=side, delta=delta, target=0.0, actual=0.0, data_time=0.0,
                            captured=side == 0, delay=decision + 100e-12, decision=decision,
                            excursion=1.0 if side == 0 else 0.001, inserted=False, extended=0))
    return found


def curve(side=0, **options):
    return fit.make_curve("rise", side, samples(-1.5e-9, side=side, **options))


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def test_fit_recovers_known_tau_and_intercepts():
    curves = [fit.make_curve("rise", 0, samples(-1.5e-9)), fit.make_curve("fall", 0, samples(-1.6e-9))]
    tau, intercepts = fit.fit_curves(curves)
    assert tau == pytest.approx(TAU, rel=1e-6)
    assert intercepts["rise_capture"] == pytest.approx(-1.5e-9, rel=1e-6)
    assert intercepts["fall_capture"] == pytest.approx(-1.6e-9, rel=1e-6)
    assert fit.check_deep_slopes(curves, tau).passed
    assert fit.check_held_out(curves, tau, intercepts).passed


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
    good = fit.make_curve("rise", 0, samples(-1.5e-9))
    bad = fit.make_curve("fall", 0, samples(-1.5e-9, deep_tau=TAU * 1.05))
    for curves in ([good, bad], [bad, good]):
        result = fit.check_deep_slopes(curves, TAU)
        assert not result.passed and "fall_capture" in result.note


def test_settled_start_comes_after_the_bend():
    values = samples(-1.5e-9, bend=60e-12)
    made = fit.make_curve("rise", 0, values)
    assert made.start > 0


def settled_curve(first_slope):
    """Decision delays whose first slope is first_slope and every later one 72 ps."""
    logs = [math.log(delta) for delta in deltas(8)]
    values = [0.0]
    for index in range(1, 8):
        slope = first_slope if index == 1 else 72e-12
        values.append(values[-1] + slope * (logs[index - 1] - logs[index]))
    return deltas(8), values


def test_settled_start_just_inside_and_past_two_percent():
    import numpy as np
    inside = settled_curve(72e-12 * 1.019)
    past = settled_curve(72e-12 * 1.021)
    assert fit.settled_start(np.array(inside[0]), np.array(inside[1])) == 0
    assert fit.settled_start(np.array(past[0]), np.array(past[1])) == 1


def test_floor_stops_at_first_non_rising_point():
    values = samples(-1.5e-9)
    values[10].decision = values[9].decision - 1e-12
    assert len(fit.valid_points(values, 0)) == 10


def test_floor_stops_where_the_capture_side_does_not_capture():
    values = samples(-1.5e-9)
    values[12].captured = False
    assert len(fit.valid_points(values, 0)) == 12


def test_too_few_points_fail():
    with pytest.raises(fit.FitError):
        fit.make_curve("rise", 0, samples(-1.5e-9, count=6))


def test_missing_decisions_fail():
    values = samples(-1.5e-9)
    values[1].decision = None
    with pytest.raises(fit.FitError):
        fit.make_curve("rise", 0, values)


# -----------------------------------------------------------------------------
# Held-out points: 5% or 2 ps
# -----------------------------------------------------------------------------

def shifted_held_out(share):
    """Move one held-out point later by share of its predicted delay."""
    made = curve()
    tau, intercepts = fit.fit_curves([made])
    rank = made.held_out[0]
    predicted = fit.predict(tau, intercepts[made.name], made.deltas[rank])
    made.decisions[rank] = predicted * (1 + share)
    return fit.check_held_out([made], tau, intercepts)


def test_held_out_just_inside_and_past_five_percent():
    # the allowance is 5% of the measured delay: a shift of s fails past s = 0.05 / 0.95
    assert shifted_held_out(0.0520).passed
    assert not shifted_held_out(0.0530).passed


def test_held_out_floor_of_two_picoseconds():
    made = curve()
    tau, intercepts = fit.fit_curves([made])
    rank = made.held_out[0]
    made.decisions[rank] = 30e-12
    made.deltas[rank] = math.exp((intercepts[made.name] - 30e-12 - 1.99e-12) / tau)
    assert fit.check_held_out([made], tau, intercepts).passed
    made.deltas[rank] = math.exp((intercepts[made.name] - 30e-12 - 2.01e-12) / tau)
    assert not fit.check_held_out([made], tau, intercepts).passed


# -----------------------------------------------------------------------------
# Kick, bounds and convergence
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


def test_tau_bound_for_an_unknown_process_fails():
    with pytest.raises(fit.FitError):
        fit.check_tau_bound(50e-12, "nokit", 1.8)


def fitted(tau, intercept):
    return {"tau": tau, "curves": {"rise_capture": {"intercept": intercept,
                                                    "delta_min": 1e-18, "delta_max": 1e-13}}}


def test_convergence_tau_just_inside_and_past_one_percent():
    base = fitted(TAU, -1.5e-9)
    inside = fit.check_convergence(base, fitted(TAU * 1.0099, -1.5e-9 + 0.0099 * TAU * math.log(1e-13)))
    past = fit.check_convergence(base, fitted(TAU * 1.0101, -1.5e-9))
    assert inside[0].passed
    assert not past[0].passed


def test_convergence_line_just_inside_and_past_half_a_picosecond():
    base = fitted(TAU, -1.5e-9)
    assert fit.check_convergence(base, fitted(TAU, -1.5e-9 + 0.49e-12))[1].passed
    assert not fit.check_convergence(base, fitted(TAU, -1.5e-9 + 0.51e-12))[1].passed


def test_convergence_without_a_shared_range_fails():
    base = fitted(TAU, -1.5e-9)
    other = fitted(TAU, -1.5e-9)
    other["curves"]["rise_capture"].update(delta_min=1e-25, delta_max=1e-20)
    with pytest.raises(fit.FitError):
        fit.check_convergence(base, other)


# -----------------------------------------------------------------------------
# Window T0
# -----------------------------------------------------------------------------

def test_t0_against_a_hand_calculation():
    # tau 70 ps; intercepts -1.9 ns and -1.8 ns:
    # exp(-1900/70) = exp(-27.142857) = 1.6339e-12, exp(-1800/70) = exp(-25.714286) = 6.8188e-12
    # T0 = (1.6339e-12 + 6.8188e-12) / 2 = 4.2264e-12 s
    assert fit.t0(70e-12, [-1.9e-9, -1.8e-9]) == pytest.approx(4.2264e-12, rel=1e-4)


def test_t0_needs_a_positive_tau():
    with pytest.raises(fit.FitError):
        fit.t0(0.0, [-1.9e-9])


def probe_with(balance_q):
    return Probe(rise=300e-12, fall=310e-12, balance=(0.79, 0.78), balance_q=balance_q,
                 kicks=(Kick(1, TAU, 500e-12, 0.0, None), Kick(-1, TAU, 500e-12, 1.0, 100e-12)))


def edge_runs(other_delay=None, other_excursion=0.001):
    """Both edges; Q crosses 120 ps after the decision on the capturing side."""
    from stasync.characterise.metastability import EdgeRun
    runs = {}
    for edge, offset in (("rise", 0.0), ("fall", -50e-12)):
        capture = samples(-1.5e-9 + offset)
        other = samples(-1.55e-9 + offset, side=1)
        for sample in other:
            sample.delay = None if other_delay is None else sample.decision + other_delay
            sample.excursion = other_excursion
        runs[edge] = EdgeRun(edge=edge, numerics="baseline", nominal=300e-12, balance=2.5e-9,
                             bracket=1e-20, steps=37, samples=capture + other)
    return runs


def test_window_counts_the_sides_where_q_crosses():
    result = analysis.analyse(probe_with(balance_q=0.0), edge_runs(), "tt", 1.8)
    counted = {name for name, line in result["curves"].items() if line["counted"]}
    assert counted == {"rise_capture", "fall_capture"}
    result = analysis.analyse(probe_with(balance_q=0.0), edge_runs(other_delay=150e-12), "tt", 1.8)
    counted = {name for name, line in result["curves"].items() if line["counted"]}
    assert counted == {"rise_capture", "rise_other", "fall_capture", "fall_other"}


def test_disturbed_side_without_a_crossing_fails():
    with pytest.raises(fit.FitError, match="cannot be timed"):
        analysis.analyse(probe_with(balance_q=0.0), edge_runs(other_excursion=0.11), "tt", 1.8)
    analysis.analyse(probe_with(balance_q=0.0), edge_runs(other_excursion=0.09), "tt", 1.8)


def test_window_hand_calculation_at_one_point():
    result = analysis.analyse(probe_with(balance_q=0.0), edge_runs(), "tt", 1.8)
    lines = result["curves"]
    # the samples put Q 100 ps after the decision, and tcq_nom is 300 ps
    for name in ("rise_capture", "fall_capture"):
        expected = lines[name]["intercept"] + 100e-12 - 300e-12
        assert lines[name]["window_intercept"] == pytest.approx(expected, rel=1e-9)
    # tau 70 ps; intercepts of decision -1.5 ns and -1.55 ns, so a_q = -1.7 ns and -1.75 ns:
    # exp(-1700/70) = 2.7471e-11, exp(-1750/70) = 1.3888e-11, T0 = (2.7471 + 1.3888)e-11 / 2
    assert result["t0"] == pytest.approx(2.06795e-11, rel=1e-4)
    assert result["checks"][1]["name"] == "clock_to_q" and result["checks"][1]["passed"]


def test_clock_to_q_check_just_inside_and_past_its_allowance():
    runs = edge_runs()
    result = analysis.analyse(probe_with(balance_q=0.0), runs, "tt", 1.8)
    curve = fit.make_curve("rise", 0, runs["rise"].samples)
    rank = curve.deep[-1]
    sample = sorted((s for s in runs["rise"].samples if s.side == 0), key=lambda s: -s.delta)[curve.start + rank]
    measured = sample.delay
    for share, passed in ((0.0520, True), (0.0530, False)):
        sample.delay = measured * (1 + share)
        again = analysis.analyse(probe_with(balance_q=0.0), runs, "tt", 1.8)
        assert again["checks"][1]["passed"] is passed
    assert result["t0"] > 0


def test_held_out_picks_the_worst_curve_in_either_order():
    good = fit.make_curve("rise", 0, samples(-1.5e-9))
    bad = fit.make_curve("fall", 0, samples(-1.5e-9))
    tau, intercepts = fit.fit_curves([good, bad])
    bad.decisions[bad.held_out[0]] *= 1.2
    for curves in ([good, bad], [bad, good]):
        result = fit.check_held_out(curves, tau, intercepts)
        assert not result.passed and "fall_capture" in result.note


def test_clock_to_q_picks_the_worst_side_in_either_order():
    runs = edge_runs()
    curves = [fit.make_curve(edge, 0, runs[edge].samples) for edge in ("rise", "fall")]
    tau, _ = fit.fit_curves(curves)
    windows = {curve.name: fit.window_intercept(curve, tau, 300e-12) for curve in curves}
    nominals = {"rise": 300e-12, "fall": 300e-12}
    curves[1].q_delays[curves[1].deep[-1]] *= 1.2
    for ordered in (curves, curves[::-1]):
        result = fit.check_clock_to_q(ordered, tau, windows, nominals)
        assert not result.passed and "fall_capture" in result.note
