# =============================================================================
# fit.py
# Fit of tau and intercepts, T0 and the checks on both
# =============================================================================

import math
from dataclasses import dataclass, field

import lmfit
import numpy as np

# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

SETTLED         = 0.02     # slopes within this share of their deep median: the fit starts
HELD_OUT_PCT    = 5.0      # held-out and deepest points: 5% or 2 ps
HELD_OUT_PS     = 2.0
DEEP_SLOPE_PCT  = 2.0      # fitted tau against the slope of the two deepest points
KICK_PCT        = 15.0     # fitted tau against the kick growth tau
CONVERGED_PCT   = 1.0      # tau of the convergence rerun
CONVERGED_PS    = 0.5      # fitted lines of the convergence rerun
DISTURBED       = 0.10     # Q moved by this share of the supply: the side counts in T0
MIN_FIT_POINTS  = 3        # per curve, after holding points out

TAU_BOUNDS = {             # seconds, per corner group
    "tt":          (10e-12, 200e-12),
    "ff":          (10e-12, 200e-12),
    "ss":          (20e-12, 2e-9),
    "ss_liberty":  (50e-12, 50e-9),
}
SS_LIBERTY_VDD = 1.44


class FitError(ValueError):
    """Samples that cannot be fitted."""


# -----------------------------------------------------------------------------
# Curves
# -----------------------------------------------------------------------------
# One curve for each data edge and side of the balance point: the master's
# decision delay after the clock edge against delta.

@dataclass
class Curve:
    edge:       str
    side:       int
    deltas:     np.ndarray
    decisions:  np.ndarray
    q_delays:   list                 # Q's last crossing, None where Q did not cross
    excursions: np.ndarray
    start:      int = 0              # first point of the fit range
    fitted:     list = field(default_factory=list)
    held_out:   list = field(default_factory=list)
    deep:       list = field(default_factory=list)

    @property
    def name(self):
        return f"{self.edge}_{'capture' if self.side == 0 else 'other'}"

    @property
    def final_level(self):
        """Q at the end, 1 or 0."""
        new = 1 if self.edge == "rise" else 0
        return new if self.side == 0 else 1 - new


def valid_points(samples, side):
    """Samples of one side, largest delta first, down to the floor.

    The floor is the last point before the first one that is decided the wrong
    way, has no master decision, or does not rise above its neighbour.
    """
    points = sorted((s for s in samples if s.side == side), key=lambda s: -s.delta)
    kept = []
    for sample in points:
        wrong = sample.captured != (side == 0)
        if wrong or sample.decision is None:
            break
        if kept and sample.decision <= kept[-1].decision:
            break
        kept.append(sample)
    return kept


def settled_start(deltas, values):
    """First point of the settled range, where the slope against ln(delta) stays near its reference.

    The reference is the median slope over the deeper half of the pairs, and
    the settled range runs from the first point from which every slope lies
    within SETTLED of it. The two pairs that touch the deepest points do not
    take part, because those points are the deep-slope check.
    """
    slopes = -np.diff(values) / np.diff(np.log(deltas))
    body = slopes[:-2]
    if len(body) < 2:
        raise FitError("too few points to find where the slope settles")
    reference = float(np.median(body[len(body) // 2:]))
    if reference <= 0:
        raise FitError("the slope is not positive")
    start = len(body)
    while start > 0 and abs(body[start - 1] - reference) <= SETTLED * reference:
        start -= 1
    if start == len(body):
        raise FitError("the slope never settles")
    return start


def split(count):
    """Fitted, held-out and deepest ranks of count points in the fit range."""
    if count < 2 + 2 * MIN_FIT_POINTS - 1:
        raise FitError(f"{count} points in the fit range, too few to hold any out")
    deep = [count - 2, count - 1]
    fitted = [rank for rank in range(count - 2) if rank % 2 == 0]
    held_out = [rank for rank in range(count - 2) if rank % 2 == 1]
    return fitted, held_out, deep


def make_curve(edge, side, samples):
    points = valid_points(samples, side)
    if len(points) < 3:
        raise FitError(f"{edge} side {side}: {len(points)} usable points")
    deltas = np.array([p.delta for p in points])
    decisions = np.array([p.decision for p in points])
    start = settled_start(deltas, decisions)
    curve = Curve(edge=edge, side=side, deltas=deltas[start:], decisions=decisions[start:],
                  q_delays=[p.delay for p in points[start:]],
                  excursions=np.array([p.excursion for p in points[start:]]), start=start)
    curve.fitted, curve.held_out, curve.deep = split(len(curve.deltas))
    return curve


# -----------------------------------------------------------------------------
# Joint fit
# -----------------------------------------------------------------------------
# decision = a - tau ln(delta / 1 s), one tau for every curve and one
# intercept a for each. Times are fitted in picoseconds.

def fit_curves(curves):
    if not curves:
        raise FitError("no curves to fit")
    first = curves[0]
    guess = -np.polyfit(np.log(first.deltas), first.decisions * 1e12, 1)[0]
    params = lmfit.Parameters()
    params.add("tau", value=max(guess, 1e-3), min=0)
    for curve in curves:
        params.add(f"a_{curve.name}", value=float(np.mean(curve.decisions * 1e12
                                                            + guess * np.log(curve.deltas))))

    def residual(values):
        parts = []
        for curve in curves:
            index = curve.fitted
            model = values[f"a_{curve.name}"] - values["tau"] * np.log(curve.deltas[index])
            parts.append(model - curve.decisions[index] * 1e12)
        return np.concatenate(parts)

    result = lmfit.minimize(residual, params, method="leastsq")
    if not result.success:
        raise FitError(f"lmfit did not converge: {result.message}")
    tau = result.params["tau"].value * 1e-12
    intercepts = {curve.name: result.params[f"a_{curve.name}"].value * 1e-12 for curve in curves}
    return tau, intercepts


def predict(tau, intercept, delta):
    return intercept - tau * math.log(delta)


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

@dataclass
class Check:
    name:   str
    value:  float
    limit:  float
    passed: bool
    unit:   str = ""
    note:   str = ""
    where:  tuple = None     # worst point (curve, delta), for checks that pick one

    def as_dict(self):
        return dict(self.__dict__)


def worst_error(points):
    """Worst of (name, delta, predicted, measured) against 5% of measured or 2 ps.

    Returns (ratio of error to its allowance, error in s, (name, delta)) of the worst point.
    """
    worst = (0.0, 0.0, None)
    for name, delta, predicted, measured in points:
        error = abs(predicted - measured)
        allowed = max(HELD_OUT_PCT / 100 * measured, HELD_OUT_PS * 1e-12)
        if error / allowed > worst[0]:
            worst = (error / allowed, error, (name, float(delta)))
    return worst


def worst_check(name, points):
    ratio, error, where = worst_error(points)
    return Check(name, error, ratio, ratio <= 1.0, "s",
                 f"worst at {where[0]} delta {where[1]:.3e} s, {ratio:.2f} of its allowance"
                 if where else "", where)


def check_held_out(curves, tau, intercepts):
    """Decision delays at the held-out and two deepest points against the fit."""
    return worst_check("held_out", [
        (curve.name, curve.deltas[rank], predict(tau, intercepts[curve.name], curve.deltas[rank]),
         curve.decisions[rank])
        for curve in curves for rank in curve.held_out + curve.deep])


def deep_slope(curve):
    first, second = curve.deep
    return ((curve.decisions[second] - curve.decisions[first])
            / math.log(curve.deltas[first] / curve.deltas[second]))


def check_deep_slopes(curves, tau):
    worst = max(curves, key=lambda curve: abs(deep_slope(curve) - tau))
    error = abs(deep_slope(worst) - tau) / tau * 100
    return Check("deep_slope", error, DEEP_SLOPE_PCT, error <= DEEP_SLOPE_PCT, "%",
                 f"{worst.name} slope {deep_slope(worst) * 1e12:.2f} ps")


def check_kick(tau, tau_kick):
    error = abs(tau_kick - tau) / tau * 100
    return Check("kick", error, KICK_PCT, error <= KICK_PCT, "%",
                 f"kick tau {tau_kick * 1e12:.2f} ps")


def tau_group(process, vdd):
    if process == "ss" and abs(vdd - SS_LIBERTY_VDD) < 1e-6:
        return "ss_liberty"
    if process not in TAU_BOUNDS:
        raise FitError(f"no tau bound for process {process!r}")
    return process


def check_tau_bound(tau, process, vdd):
    group = tau_group(process, vdd)
    low, high = TAU_BOUNDS[group]
    return Check("tau_bound", tau, high, low <= tau <= high, "s",
                 f"group {group}: {low * 1e12:g} ps to {high * 1e12:g} ps")


def check_convergence(base, rerun):
    """Rerun at tighter tolerances: tau within 1%, every line within 0.5 ps."""
    tau_change = abs(rerun["tau"] - base["tau"]) / base["tau"] * 100
    worst_line = 0.0
    for name, line in base["curves"].items():
        other = rerun["curves"].get(name)
        if other is None:
            raise FitError(f"the convergence rerun has no curve {name}")
        low = max(line["delta_min"], other["delta_min"])
        high = min(line["delta_max"], other["delta_max"])
        if low >= high:
            raise FitError(f"curve {name}: the two runs share no range of delta")
        for delta in (low, high):
            difference = abs(predict(base["tau"], line["intercept"], delta)
                             - predict(rerun["tau"], other["intercept"], delta))
            worst_line = max(worst_line, difference)
    return [
        Check("convergence_tau", tau_change, CONVERGED_PCT, tau_change <= CONVERGED_PCT, "%"),
        Check("convergence_line", worst_line, CONVERGED_PS * 1e-12,
              worst_line <= CONVERGED_PS * 1e-12, "s"),
    ]


# -----------------------------------------------------------------------------
# Window T0
# -----------------------------------------------------------------------------
# The window is fitted to Q's own last crossing. A side counts when Q
# crosses half the supply at its two deepest samples, so that its final
# transition comes late. A side on which Q moved by more than DISTURBED of the
# supply at its deepest samples without crossing cannot be timed, and fails.
# The counted side's clock-to-Q beyond the nominal one follows
# a_q - tau ln(delta), with tau from the decision fit and a_q the mean over
# the fitted points. Rising and falling data are equally likely.

def t0(tau, intercepts):
    """Window T0 from the clock-to-Q intercepts a_q (s) of every counted side."""
    if tau <= 0:
        raise FitError("tau must be positive")
    return 0.5 * sum(math.exp(a / tau) for a in intercepts)


def side_counts(curve):
    deepest = [curve.q_delays[rank] for rank in curve.deep]
    if all(delay is not None for delay in deepest):
        return True, "Q crosses at the deepest samples"
    if max(curve.excursions[rank] for rank in curve.deep) > DISTURBED:
        raise FitError(f"{curve.name}: Q moves by more than {DISTURBED:.0%} of the supply "
                       f"at the deepest samples without crossing, so it cannot be timed")
    return False, f"Q moves by {max(curve.excursions):.4f} of the supply at most"


def window_intercept(curve, tau, nominal):
    """Intercept a_q of Q's clock-to-Q beyond nominal, over the fitted points."""
    values = [curve.q_delays[rank] - nominal + tau * math.log(curve.deltas[rank])
              for rank in curve.fitted if curve.q_delays[rank] is not None]
    if len(values) < MIN_FIT_POINTS:
        raise FitError(f"{curve.name}: Q crosses at {len(values)} fitted points, too few")
    return sum(values) / len(values)


def check_clock_to_q(curves, tau, intercepts, nominals):
    """Clock-to-Q at the held-out and two deepest points of counted sides against tau and T0.

    intercepts maps a counted curve to a_q; nominals maps an edge to tcq_nom.
    """
    if not intercepts:
        raise FitError("no side of either edge counts in the window")
    points = []
    for curve in curves:
        if curve.name not in intercepts:
            continue
        for rank in curve.held_out + curve.deep:
            measured = curve.q_delays[rank]
            if measured is None:
                raise FitError(f"{curve.name}: Q does not cross at held-out delta {curve.deltas[rank]:.3e}")
            predicted = nominals[curve.edge] + predict(tau, intercepts[curve.name], curve.deltas[rank])
            points.append((curve.name, curve.deltas[rank], predicted, measured))
    return worst_check("clock_to_q", points)
