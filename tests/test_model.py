# =============================================================================
# test_model.py
# Window model ranges, segments, direct check, table and band
# =============================================================================

import math

import pytest

from stasync.characterise import model
from stasync.characterise.fit import FitError

TAU      = 72e-12
NOMINAL  = 300e-12
CAP      = TAU * math.log(2) / 2
A        = -1.77e-9          # edge intercept: T0 about 20 ps for one edge


def single(intercept=A):
    return model.segments(TAU, {"rise": {"intercept": intercept, "flip": None, "after": None}})


def both(rise=A, fall=A):
    return model.segments(TAU, {"rise": {"intercept": rise, "flip": None, "after": None},
                                "fall": {"intercept": fall, "flip": None, "after": None}})


def at_share(t, share, nominal=NOMINAL, tau=TAU, found=None):
    """A point at t whose signed window error is share of its bound."""
    found = found or model.segments(tau, {"rise": {"intercept": A, "flip": None, "after": None}})
    bound = model.window_bound(t, nominal, tau)
    return (t, model.window(found, tau, t) * math.exp(share * bound / tau))


# -----------------------------------------------------------------------------
# Ranges
# -----------------------------------------------------------------------------

def test_hold_time_of_tt_and_missing_process():
    assert model.hold_time("tt") == 10e-9
    with pytest.raises(FitError, match="ss"):
        model.hold_time("ss")


def test_least_resolution_is_the_largest_first_point_in_either_order():
    for first in ({"rise_capture": 3e-10, "fall_capture": 4e-10},
                  {"fall_capture": 4e-10, "rise_capture": 3e-10}):
        assert model.least_resolution(first) == (4e-10, "fall_capture")


def test_reach_is_the_least_deepest_sample_in_either_order():
    for deepest in ({"rise_capture": 2.1e-9, "fall_capture": 1.9e-9},
                    {"fall_capture": 1.9e-9, "rise_capture": 2.1e-9}):
        assert model.reach(deepest) == (1.9e-9, "fall_capture")


@pytest.mark.parametrize("given", [{}, None, {"rise_capture": float("nan")}, {"rise_capture": 0.0},
                                   {"rise_capture": -1e-10}, {"rise_capture": "3e-10"},
                                   {"rise_capture": 3e-10, "fall_capture": float("inf")}])
def test_garbled_curve_times_fail(given):
    with pytest.raises(FitError):
        model.least_resolution(given)
    with pytest.raises(FitError):
        model.reach(given)


@pytest.mark.parametrize("tau", [TAU, 100 * TAU])
def test_check_times_are_multiples_of_the_corner_tau(tau):
    times = model.check_times(tau, 5.5 * tau, 21 * tau)
    assert [round(t / tau, 9) for t in times] == [6, 8, 10, 12, 14, 16, 18, 20]
    ends = model.check_times(tau, 6 * tau, 20 * tau)
    assert [round(t / tau, 9) for t in ends] == [6, 8, 10, 12, 14, 16, 18, 20]


def test_check_times_fail_when_none_or_reversed():
    with pytest.raises(FitError, match="no check time"):
        model.check_times(TAU, 4.5 * TAU, 5.5 * TAU)
    with pytest.raises(FitError, match="past the reach"):
        model.check_times(TAU, 8 * TAU, 6 * TAU)
    for tau, t_min, t_reach in ((0.0, 1e-10, 1e-9), (TAU, float("nan"), 1e-9), (TAU, 1e-10, -1e-9)):
        with pytest.raises(FitError):
            model.check_times(tau, t_min, t_reach)


def test_table_times_run_below_t_min_and_end_on_it():
    times = model.table_times(TAU, 3.2 * TAU)
    assert [round(t / TAU, 9) for t in times[:-1]] == [0.25, 0.5, 1, 2]
    assert times[-1] == 3.2 * TAU
    assert [round(t / TAU, 9) for t in model.table_times(TAU, 1 * TAU)] == [0.25, 1]
    assert len(model.table_times(TAU, 9 * TAU)) == len(model.TABLE_TAUS) + 1


def test_grid_time_half_a_tau_below_t_min_is_left_to_t_min():
    assert [round(t / TAU, 9) for t in model.table_times(TAU, 3.5 * TAU * (1 + 1e-9))[:-1]] == [0.25, 0.5, 1, 2, 3]
    assert [round(t / TAU, 9) for t in model.table_times(TAU, 3.5 * TAU * (1 - 1e-9))[:-1]] == [0.25, 0.5, 1, 2]


def test_table_times_fail_with_one_point():
    assert len(model.table_times(TAU, 0.76 * TAU)) == 2
    with pytest.raises(FitError, match="no table time"):
        model.table_times(TAU, 0.75 * TAU)
    with pytest.raises(FitError):
        model.table_times(TAU, 0.0)


# -----------------------------------------------------------------------------
# Bound and error
# -----------------------------------------------------------------------------

def test_window_bound_in_each_regime():
    assert model.window_bound(10e-12, 20e-12, TAU) == 2e-12
    assert model.window_bound(100e-12, 300e-12, 1e-9) == pytest.approx(20e-12, rel=1e-12, abs=0)
    assert model.window_bound(288e-12, 300e-12, TAU) == pytest.approx(24.953298e-12, rel=1e-6, abs=0)


def test_window_bound_fails_on_garbled_input():
    for t, nominal, tau in ((0.0, NOMINAL, TAU), (1e-10, float("nan"), TAU), (1e-10, NOMINAL, -TAU)):
        with pytest.raises(FitError):
            model.window_bound(t, nominal, tau)


def test_window_error_is_signed():
    assert model.window_error(TAU, 2e-12, 1e-12) == pytest.approx(TAU * math.log(2), rel=1e-12, abs=0)
    assert model.window_error(TAU, 1e-12, 2e-12) == pytest.approx(-TAU * math.log(2), rel=1e-12, abs=0)
    for measured, found in ((0.0, 1e-12), (1e-12, -1e-12), (float("inf"), 1e-12)):
        with pytest.raises(FitError):
            model.window_error(TAU, measured, found)


# -----------------------------------------------------------------------------
# Segments
# -----------------------------------------------------------------------------
# tau 72 ps; rise a = -1700 ps; fall a = -1800 ps, flipping at 500 ps to
# b = -1600 ps. Before the flip T0 = (e^-23.611 + e^-25.000) / 2
# = 3.479202e-11 s, after it T0 = (e^-23.611 + e^-22.222) / 2 = 1.395296e-10 s.

FLIPPING = {"rise": {"intercept": -1700e-12, "flip": None, "after": None},
            "fall": {"intercept": -1800e-12, "flip": 500e-12, "after": -1600e-12}}


def test_segments_by_hand_around_the_flip():
    found = model.segments(TAU, FLIPPING)
    assert [start for start, _ in found] == [0.0, 500e-12]
    assert found[0][1] == pytest.approx(3.479202e-11, rel=1e-6, abs=0)
    assert found[1][1] == pytest.approx(1.395296e-10, rel=1e-6, abs=0)
    assert model.window(found, TAU, 499e-12) == pytest.approx(3.400773e-14, rel=1e-6, abs=0)
    assert model.window(found, TAU, 500e-12) == pytest.approx(1.395296e-10 * math.exp(-500 / 72),
                                                              rel=1e-6, abs=0)
    assert model.window(found, TAU, 501e-12) == pytest.approx(1.326480e-13, rel=1e-6, abs=0)


def test_segments_sorted_and_shared_flips_merged():
    later = {"rise": {"intercept": A, "flip": 900e-12, "after": A + 50e-12},
             "fall": {"intercept": A, "flip": 400e-12, "after": A - 50e-12}}
    assert [start for start, _ in model.segments(TAU, later)] == [0.0, 400e-12, 900e-12]
    shared = {"rise": {"intercept": A, "flip": 400e-12, "after": A + 50e-12},
              "fall": {"intercept": A, "flip": 400e-12, "after": A - 50e-12}}
    found = model.segments(TAU, shared)
    assert [start for start, _ in found] == [0.0, 400e-12]
    expected = 0.5 * (math.exp((A + 50e-12) / TAU) + math.exp((A - 50e-12) / TAU))
    assert found[1][1] == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("edges", [
    {},
    None,
    {"rise": {"intercept": A, "flip": 4e-10, "after": None}},
    {"rise": {"intercept": A, "flip": None, "after": A}},
    {"rise": {"intercept": A, "flip": None}},
    {"rise": {"intercept": A, "flip": None, "after": None, "extra": 1}},
    {"rsie": {"intercept": A, "flip": None, "after": None}},
    {"rise": {"intercept": float("nan"), "flip": None, "after": None}},
    {"rise": {"intercept": A, "flip": 0.0, "after": A}},
    {"rise": {"intercept": A, "flip": -1e-10, "after": A}},
    {"rise": {"intercept": A, "flip": 4e-10, "after": float("inf")}},
    {"rise": {"intercept": 1e-6, "flip": None, "after": None}},
    {"rise": {"intercept": -1e-6, "flip": None, "after": None}},
])
def test_garbled_edges_fail(edges):
    with pytest.raises(FitError):
        model.segments(TAU, edges)


@pytest.mark.parametrize("found", [
    [],
    [(1e-12, 1e-11)],
    [(0.0, 1e-11), (5e-10, 2e-11), (4e-10, 3e-11)],
    [(0.0, 1e-11), (5e-10, 2e-11), (5e-10, 3e-11)],
    [(0.0, 0.0)],
    [(0.0, float("nan"))],
    [(0.0,)],
    [None],
])
def test_garbled_segments_fail(found):
    with pytest.raises(FitError):
        model.window(found, TAU, 1e-10)


def test_window_fails_at_a_time_that_is_not_positive():
    for t in (0.0, -1e-10, float("nan")):
        with pytest.raises(FitError):
            model.window(single(), TAU, t)


# -----------------------------------------------------------------------------
# Direct check
# -----------------------------------------------------------------------------

REGIMES = [(10e-12, 20e-12, TAU, 2e-12),                    # 2 ps floor
           (100e-12, 300e-12, 1e-9, 20e-12),                # 5% of 400 ps
           (288e-12, 300e-12, TAU, CAP)]                    # tau ln(2) / 2 cap


@pytest.mark.parametrize("t, nominal, tau, bound", REGIMES)
@pytest.mark.parametrize("sign", [1, -1])
def test_window_just_inside_and_past_the_bound(t, nominal, tau, bound, sign):
    found = model.segments(tau, {"rise": {"intercept": A, "flip": None, "after": None}})
    inside = model.check_window([at_share(t, sign * (1 - 1e-6), nominal, tau)], tau, found, nominal)
    past = model.check_window([at_share(t, sign * (1 + 1e-6), nominal, tau)], tau, found, nominal)
    assert inside.limit == pytest.approx(bound, rel=1e-12, abs=0)
    assert inside.passed and not past.passed
    assert past.value == pytest.approx(bound * (1 + 1e-6), rel=1e-9, abs=0)
    assert inside.where == (t,) and inside.unit == "s"
    assert f"error {'+' if sign > 0 else '-'}" in inside.note


def test_window_worst_is_the_largest_share_in_either_order():
    # 2 ps bound at 10 ps, 16 ps bound at 300 ps (nominal 20 ps)
    for shares, worst_t in (((0.8, 0.6), 10e-12), ((0.6, 0.8), 300e-12)):
        points = [at_share(10e-12, shares[0], 20e-12), at_share(300e-12, shares[1], 20e-12)]
        result = model.check_window(points, TAU, single(), 20e-12)
        assert result.passed and result.where == (worst_t,)
        assert result.value / result.limit == pytest.approx(0.8, rel=1e-9, abs=0)


def test_window_fails_when_any_point_is_past():
    for shares in ((0.5, 1.01), (1.01, 0.5)):
        points = [at_share(6 * TAU, shares[0]), at_share(8 * TAU, shares[1])]
        assert not model.check_window(points, TAU, single(), NOMINAL).passed


@pytest.mark.parametrize("points", [
    [],
    None,
    [(4 * TAU, 0.0)],
    [(4 * TAU, -1e-12)],
    [(4 * TAU, float("nan"))],
    [(0.0, 1e-12)],
    [(6 * TAU, 1e-12), (4 * TAU, 2e-12)],
    [(4 * TAU, 2e-12), (4 * TAU, 1e-12)],
    [(4 * TAU,)],
])
def test_window_fails_on_missing_or_garbled_points(points):
    with pytest.raises(FitError):
        model.check_window(points, TAU, single(), NOMINAL)


# -----------------------------------------------------------------------------
# Planted faults
# -----------------------------------------------------------------------------
# Points on the model with two equal edge terms, tau 72 ps, at the check
# times from 4 to 14 tau. Each fault is judged at one point at a time.

PLANTED = {
    "T0 doubled":  {"rise": {"intercept": A + TAU * math.log(2), "flip": None, "after": None},
                    "fall": {"intercept": A + TAU * math.log(2), "flip": None, "after": None}},
    "T0 halved":   {"rise": {"intercept": A - TAU * math.log(2), "flip": None, "after": None},
                    "fall": {"intercept": A - TAU * math.log(2), "flip": None, "after": None}},
    "edge dropped": {"rise": {"intercept": A, "flip": None, "after": None}},
}


def planted_points():
    times = model.check_times(TAU, 4 * TAU, 14 * TAU)
    assert [round(t / TAU, 9) for t in times] == [4, 6, 8, 10, 12, 14]
    return [(t, model.window(both(), TAU, t)) for t in times]


def test_planted_model_itself_passes_at_every_check_time():
    for point in planted_points():
        assert model.check_window([point], TAU, both(), NOMINAL).passed


@pytest.mark.parametrize("fault", sorted(PLANTED))
def test_planted_fault_fails_at_every_check_time(fault):
    found = model.segments(TAU, PLANTED[fault])
    for point in planted_points():
        result = model.check_window([point], TAU, found, NOMINAL)
        assert not result.passed, f"{fault} passed at {point[0] * 1e12:.0f} ps"
        assert result.value == pytest.approx(TAU * math.log(2), rel=1e-9, abs=0)
        assert result.limit == pytest.approx(CAP, rel=1e-12, abs=0)


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------
# ln W falls by ln 2.5, ln 4 and ln 5 over the three intervals.

TABLE = [(1e-10, 1e-11), (2e-10, 4e-12), (4e-10, 1e-12), (5e-10, 2e-13)]


@pytest.mark.parametrize("t, expected", [
    (1.3e-10, 1e-11 * 0.4 ** 0.3),       # first interval
    (2.5e-10, 4e-12 * 0.25 ** 0.25),     # middle
    (4.6e-10, 1e-12 * 0.2 ** 0.6),       # last
])
def test_interpolate_off_the_grid(t, expected):
    assert model.interpolate(TABLE, t) == pytest.approx(expected, rel=1e-12, abs=0)


def test_interpolate_on_the_grid():
    for t, value in TABLE:
        assert model.interpolate(TABLE, t) == pytest.approx(value, rel=1e-12, abs=0)


def test_interpolate_never_extrapolates():
    for t in (1e-10 * (1 - 1e-9), 5e-10 * (1 + 1e-9)):
        with pytest.raises(FitError, match="outside the table"):
            model.interpolate(TABLE, t)


@pytest.mark.parametrize("table", [
    [],
    None,
    [(1e-10, 1e-11)],
    [(1e-10, 1e-11), (1e-10, 4e-12)],
    [(2e-10, 4e-12), (1e-10, 1e-11)],
    [(1e-10, 1e-11), (2e-10, 1e-11)],
    [(1e-10, 1e-11), (2e-10, 2e-11)],
    [(1e-10, 1e-11), (2e-10, 0.0)],
    [(1e-10, 1e-11), (2e-10, float("nan"))],
    [(1e-10, 1e-11), (2e-10,)],
])
def test_garbled_table_fails(table):
    with pytest.raises(FitError):
        model.interpolate(table, 1.5e-10)


@pytest.mark.parametrize("tau", [TAU, 100 * TAU])
@pytest.mark.parametrize("sign", [1, -1])
def test_repeat_just_inside_and_past_half_a_picosecond(tau, sign):
    first, t, bound = 3e-12, 2e-10, 0.5e-12
    inside = model.check_repeat(first, first * math.exp(sign * (1 - 1e-6) * bound / tau), tau, t)
    past = model.check_repeat(first, first * math.exp(sign * (1 + 1e-6) * bound / tau), tau, t)
    assert inside.name == "table_repeat" and inside.where == (t,)
    assert inside.limit == pytest.approx(bound, rel=1e-12, abs=0)
    assert inside.passed and not past.passed


def test_repeat_fails_on_garbled_input():
    for first, second in ((3e-12, 0.0), (0.0, 3e-12), (3e-12, float("nan"))):
        with pytest.raises(FitError):
            model.check_repeat(first, second, TAU, 1e-10)


# -----------------------------------------------------------------------------
# Band
# -----------------------------------------------------------------------------
# tau 72 ps, slopes 71 ps and 64 ps, t_deep 1 ns, t 5 ns: the 64 ps slope
# departs most, |1/72 - 1/64| = 1/576 per ps, so x = 4000 / 576 = 6.944444
# and the band is e^-x = 9.639757e-4 to e^x = 1037.371.

def test_band_by_hand_in_either_order():
    for slopes in ({"q_rise": 71e-12, "kick": 64e-12}, {"kick": 64e-12, "q_rise": 71e-12}):
        low, high = model.band(5e-9, 1e-9, TAU, slopes)
        assert low == pytest.approx(9.639757e-4, rel=1e-6, abs=0)
        assert high == pytest.approx(1037.371, rel=1e-6, abs=0)


def test_band_is_closed_at_t_deep_and_fails_before():
    assert model.band(1e-9, 1e-9, TAU, {"kick": 64e-12}) == (1.0, 1.0)
    with pytest.raises(FitError, match="before t_deep"):
        model.band(0.9e-9, 1e-9, TAU, {"kick": 64e-12})


@pytest.mark.parametrize("slopes", [{}, None, {"kick": 0.0}, {"kick": -64e-12},
                                    {"kick": float("nan")}, {"kick": 64e-12, "q_rise": float("inf")}])
def test_band_fails_on_garbled_slopes(slopes):
    with pytest.raises(FitError):
        model.band(5e-9, 1e-9, TAU, slopes)
