# =============================================================================
# model.py
# Window model, its ranges, direct check and table
# =============================================================================
# W(t) = T0 exp(-t / tau) is claimed from t_min, where every counted curve is
# inside its range, to t_deep, the deepest checked time. Below t_min the
# measured table is used, and past t_deep the model carries a band.

import math
import numbers
from bisect import bisect_right

from stasync.characterise.fit import CONVERGED_PS, Check, FitError

# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------
# The window bound is capped at tau ln(2) / 2, so that a T0 off by a factor
# of 2 fails at every check time where the model's own error is smaller
# than that cap. A factor of sqrt(2) alone only reaches the cap.

CHECK_TAUS  = (4, 6, 8, 10, 12, 14, 16, 18, 20, 24, 28, 32)     # committed check times, in the corner's tau
TABLE_TAUS  = (0.25, 0.5, 1, 2, 3, 4, 5, 6, 7, 8)     # table grid below t_min, in tau
TABLE_CLEAR = 0.5          # grid times this close to t_min, in tau, are left to t_min's own search
WINDOW_PCT  = 5.0          # window bound: 5% of the delay or 2 ps, never over tau ln(2) / 2
WINDOW_PS   = 2.0
HOLD_TIMES  = {            # longest resolution time of the lifetime stage, by process
    "tt":  10e-9,
}
EDGES       = ("rise", "fall")
EDGE_KEYS   = ("intercept", "flip", "after")


# -----------------------------------------------------------------------------
# Input
# -----------------------------------------------------------------------------

def _number(what, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise FitError(f"{what} {value!r} is not a finite number")
    return float(value)


def _positive(what, value):
    value = _number(what, value)
    if value <= 0:
        raise FitError(f"{what} {value!r} is not positive")
    return value


def _times(what, named):
    """A name -> positive time mapping with at least one entry."""
    if not isinstance(named, dict) or not named:
        raise FitError(f"{what}: none given")
    return {name: _positive(f"{what} of {name}", value) for name, value in named.items()}


def _pairs(what, pairs):
    """(t, value) pairs with positive values and t strictly increasing."""
    if not pairs:
        raise FitError(f"{what}: no points")
    found = []
    for entry in pairs:
        try:
            t, value = entry
        except (TypeError, ValueError):
            raise FitError(f"{what}: {entry!r} is not a (t, value) pair") from None
        t = _positive(f"{what} time", t)
        found.append((t, _positive(f"{what} value at t {t * 1e12:.3f} ps", value)))
    for (earlier, _), (later, _) in zip(found, found[1:]):
        if later <= earlier:
            raise FitError(f"{what}: t {later * 1e12:.3f} ps does not follow {earlier * 1e12:.3f} ps")
    return found


def _exp(what, power):
    try:
        return math.exp(power)
    except OverflowError:
        raise FitError(f"{what}: exp({power:.4g}) overflows") from None


# -----------------------------------------------------------------------------
# Ranges
# -----------------------------------------------------------------------------

def hold_time(process):
    if not isinstance(process, str) or process not in HOLD_TIMES:
        raise FitError(f"no hold time for process {process!r}")
    return HOLD_TIMES[process]


def least_resolution(first):
    """(t_min, curve): the latest first fitted point, so every counted curve is inside its range."""
    times = _times("first fitted resolution time", first)
    name = max(times, key=times.get)
    return times[name], name


def reach(deepest):
    """(time, curve): the earliest deepest sample over the curves."""
    times = _times("deepest resolution time", deepest)
    name = min(times, key=times.get)
    return times[name], name


def check_times(tau, t_min, t_reach):
    tau = _positive("tau", tau)
    t_min = _positive("t_min", t_min)
    t_reach = _positive("reach", t_reach)
    if t_min > t_reach:
        raise FitError(f"t_min {t_min * 1e12:.3f} ps lies past the reach {t_reach * 1e12:.3f} ps")
    times = [k * tau for k in CHECK_TAUS if t_min <= k * tau <= t_reach]
    if not times:
        raise FitError(f"no check time between {t_min * 1e12:.3f} ps and {t_reach * 1e12:.3f} ps "
                       f"at tau {tau * 1e12:.3f} ps")
    return times


def table_times(tau, t_min):
    tau = _positive("tau", tau)
    t_min = _positive("t_min", t_min)
    times = [k * tau for k in TABLE_TAUS if k < t_min / tau - TABLE_CLEAR] + [t_min]
    if len(times) < 2:
        raise FitError(f"t_min {t_min * 1e12:.3f} ps leaves no table time below it "
                       f"at tau {tau * 1e12:.3f} ps")
    return times


# -----------------------------------------------------------------------------
# Bound and error
# -----------------------------------------------------------------------------
# The delay is the clock-to-Q, nominal + t.

def window_bound(t, nominal, tau):
    t = _positive("t", t)
    nominal = _positive("nominal clock-to-Q", nominal)
    tau = _positive("tau", tau)
    return min(max(WINDOW_PCT / 100 * (nominal + t), WINDOW_PS * 1e-12), tau * math.log(2) / 2)


def window_error(tau, measured, model):
    """tau ln(measured / model); positive where the measured window is the larger."""
    tau = _positive("tau", tau)
    measured = _positive("measured window", measured)
    model = _positive("model window", model)
    return tau * math.log(measured / model)


# -----------------------------------------------------------------------------
# Segments
# -----------------------------------------------------------------------------
# Each data edge adds exp(a / tau) to 2 T0. Where the slave latch flips Q by
# itself for one edge, that edge's term becomes exp(b / tau) from the flip
# on, so T0 holds from one flip time to the next.

def _edge(name, edge):
    if name not in EDGES:
        raise FitError(f"unknown data edge {name!r}")
    if not isinstance(edge, dict) or sorted(edge) != sorted(EDGE_KEYS):
        raise FitError(f"edge {name}: needs exactly the keys {', '.join(EDGE_KEYS)}")
    intercept = _number(f"edge {name} intercept", edge["intercept"])
    if (edge["flip"] is None) != (edge["after"] is None):
        raise FitError(f"edge {name}: flip and after must be given together")
    if edge["flip"] is None:
        return intercept, None, None
    return intercept, _positive(f"edge {name} flip", edge["flip"]), _number(f"edge {name} after", edge["after"])


def _segment_t0(tau, edges, start):
    terms = [after if flip is not None and flip <= start else intercept
             for intercept, flip, after in edges.values()]
    t0 = 0.5 * sum(_exp("window term", term / tau) for term in terms)
    if not (math.isfinite(t0) and t0 > 0):
        raise FitError(f"T0 from {start * 1e12:.3f} ps is {t0!r}")
    return t0


def segments(tau, edges):
    """[(t_start, T0)] from 0 s and at each flip time."""
    tau = _positive("tau", tau)
    if not isinstance(edges, dict) or not edges:
        raise FitError("no data edges for the window")
    parsed = {name: _edge(name, edge) for name, edge in edges.items()}
    starts = [0.0] + sorted({flip for _, flip, _ in parsed.values() if flip is not None})
    return [(start, _segment_t0(tau, parsed, start)) for start in starts]


def _check_segments(found):
    if not found:
        raise FitError("no window segments")
    previous = None
    for entry in found:
        try:
            start, t0 = entry
        except (TypeError, ValueError):
            raise FitError(f"window segments: {entry!r} is not a (t_start, T0) pair") from None
        start = _number("window segment start", start)
        _positive(f"T0 from {start * 1e12:.3f} ps", t0)
        if previous is None and start != 0.0:
            raise FitError(f"the first window segment starts at {start * 1e12:.3f} ps, not 0")
        if previous is not None and start <= previous:
            raise FitError(f"window segment at {start * 1e12:.3f} ps does not follow {previous * 1e12:.3f} ps")
        previous = start


def window(found, tau, t):
    _check_segments(found)
    tau = _positive("tau", tau)
    t = _positive("t", t)
    t0 = [t0 for start, t0 in found if start <= t][-1]
    return t0 * math.exp(-t / tau)


# -----------------------------------------------------------------------------
# Direct check
# -----------------------------------------------------------------------------
# The worst point is the one with the largest share of its own bound.

def check_window(points, tau, found, nominal):
    """Measured windows (t, W) at the check times against the segments."""
    worst, passed = None, True
    for t, measured in _pairs("window", points):
        error = window_error(tau, measured, window(found, tau, t))
        bound = window_bound(t, nominal, tau)
        passed = passed and abs(error) <= bound
        if worst is None or abs(error) / bound > worst[0]:
            worst = (abs(error) / bound, error, bound, t)
    share, error, bound, t = worst
    return Check("window", abs(error), bound, passed, "s",
                 f"worst at t {t * 1e12:.1f} ps, error {error * 1e12:+.3f} ps, "
                 f"{share:.2f} of its bound", (t,))


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------
# Below t_min, ln W is interpolated linearly in t and never extrapolated.

def interpolate(table, t):
    points = _pairs("table", table)
    if len(points) < 2:
        raise FitError("table: fewer than 2 points")
    for (_, earlier), (time, later) in zip(points, points[1:]):
        if later >= earlier:
            raise FitError(f"table: W does not fall at t {time * 1e12:.3f} ps")
    t = _positive("t", t)
    first, last = points[0][0], points[-1][0]
    if not first <= t <= last:
        raise FitError(f"t {t * 1e12:.3f} ps lies outside the table, "
                       f"{first * 1e12:.3f} ps to {last * 1e12:.3f} ps")

    index = min(bisect_right([time for time, _ in points], t) - 1, len(points) - 2)
    (start, low), (end, high) = points[index], points[index + 1]
    fraction = (t - start) / (end - start)
    return math.exp(math.log(low) + fraction * (math.log(high) - math.log(low)))


def check_repeat(first, second, tau, t):
    """A table point measured by a second bisection, at the rerun's numerics, against the first.

    The bound is the convergence rerun's 0.5 ps on its lines, as a time-equivalent error.
    """
    error = window_error(tau, second, first)
    bound = CONVERGED_PS * 1e-12
    return Check("table_repeat", abs(error), bound, abs(error) <= bound, "s",
                 f"t {t * 1e12:.1f} ps, second bisection {error * 1e12:+.3f} ps from the first", (t,))


# -----------------------------------------------------------------------------
# Band past t_deep
# -----------------------------------------------------------------------------
# slopes holds the deepest Q slopes and the kick taus. The band widens with
# the largest rate by which any of them departs from tau.

def band(t, t_deep, tau, slopes):
    """(low, high) factors on the extrapolated window at t."""
    t = _positive("t", t)
    t_deep = _positive("t_deep", t_deep)
    tau = _positive("tau", tau)
    rates = _times("slope", slopes)
    if t < t_deep:
        raise FitError(f"t {t * 1e12:.3f} ps lies before t_deep {t_deep * 1e12:.3f} ps")
    spread = (t - t_deep) * max(abs(1 / tau - 1 / slope) for slope in rates.values())
    return math.exp(-spread), _exp("band", spread)
