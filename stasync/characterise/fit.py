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
DISTURBED       = 0.10     # Q moved this share of the supply without crossing: the side cannot be timed
MIN_FIT_POINTS  = 3        # per curve, after holding points out
FLOOR_BRACKETS  = 100      # floor of the samples, in final balance brackets
BRACKET_MATCH   = 1e-4     # share by which a final bracket can miss its target, see below
ANCHOR_TAUS     = 9        # T0 is taken where Q resolves this many taus late, off the check times
RANGE_TAUS      = 4        # least resolution time of the fit range, in kick taus
DISTANCE_MATCH  = 1e-9     # rerun range ends against the baseline's aimed distances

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
# decision delay after the clock edge against delta. Every sample of a side
# has a fixed role by its rank in delta, largest first. The range runs from a
# start chosen on the even ranks alone to the deck's last sample, whose floor
# the bracket sets; its two deepest points are held out, and of the others
# even ranks are fitted and odd ranks held out. No judged point can move the
# range that judges it, and every point inside it must be usable.
#
# The balance point is known only to within its final bisection bracket, so
# each curve carries an offset, fitted within half the bracket, that is added
# to every delta before any slope or intercept is read. No sample lies below
# the floor of FLOOR_BRACKETS brackets, judged to BRACKET_MATCH: the deck's
# six-digit data time steps by 1e-20 s near the balance point, so a bisection
# can end one rounding step over its target, 1.00002e-20 s on hd dfrtp_4's
# rerun, and its floor with it. At that floor the offsets are not
# determined by the data and sit at their bounds; they move a line by less
# than 0.4 ps there.

@dataclass
class Curve:
    edge:       str
    side:       int
    deltas:     np.ndarray
    distances:  np.ndarray           # distances the deck aimed at
    decisions:  np.ndarray
    q_delays:   list                 # Q's last crossing, None where Q did not cross
    excursions: np.ndarray
    bracket:    float = 0.0          # final bisection bracket of the edge (s)
    band:       bool = False         # Q timed at its band entry, as a latch's is
    offset:     float = 0.0          # fitted balance offset, added to every delta (s)
    start:      int = 0              # rank of the first point of the fit range
    fitted:     list = field(default_factory=list)
    held_out:   list = field(default_factory=list)
    deep:       list = field(default_factory=list)

    @property
    def name(self):
        return f"{self.edge}_{'capture' if self.side == 0 else 'other'}"

    @property
    def corrected(self):
        """Deltas from the fitted balance point."""
        return self.deltas + self.offset


def side_points(samples, side):
    """Samples of one side, largest delta first."""
    return sorted((s for s in samples if s.side == side), key=lambda s: -s.delta)


def usable(sample, side):
    """Decided the right way, with a master decision."""
    return sample.captured == (side == 0) and sample.decision is not None


def settled_start(deltas, values):
    """First even rank of the settled range; deltas and values run from rank 0 to the floor.

    Slopes against ln(delta) are taken between successive even ranks above
    the two deepest points. The reference is the median slope over the deeper
    half of those pairs, and the settled range runs from the first even rank
    from which every slope lies within SETTLED of it.
    """
    ranks = np.arange(0, len(deltas) - 2, 2)
    logs = np.log(np.asarray(deltas, dtype=float)[ranks])
    slopes = -np.diff(np.asarray(values, dtype=float)[ranks]) / np.diff(logs)
    if len(slopes) < 2:
        raise FitError("too few points to find where the slope settles")
    reference = float(np.median(slopes[len(slopes) // 2:]))
    if not reference > 0:
        raise FitError("the slope is not positive")
    pair = len(slopes)
    while pair > 0 and abs(slopes[pair - 1] - reference) <= SETTLED * reference:
        pair -= 1
    if pair == len(slopes):
        raise FitError("the slope never settles")
    return 2 * pair


def split(count):
    """Fitted, held-out and deepest ranks of count points in a fit range that starts on an even rank."""
    fitted = [rank for rank in range(count - 2) if rank % 2 == 0]
    if len(fitted) < MIN_FIT_POINTS:
        raise FitError(f"{count} points in the fit range, {len(fitted)} to fit, "
                       f"fewer than {MIN_FIT_POINTS}")
    held_out = [rank for rank in range(count - 2) if rank % 2 == 1]
    return fitted, held_out, [count - 2, count - 1]


def make_curve(edge, side, samples, bracket, start=None, least=None, band=False):
    """The curve of one side; start fixes the first rank, as a convergence rerun does.

    Every sample must be usable, held-out and deepest points too: a bad one
    fails the curve and is never trimmed away. So does a sample below the
    floor of its own run's bracket. least is (nominal clock-to-Q, least
    resolution time): a chosen start moves on by even ranks until Q, where
    it crosses, resolves that late. band marks Q timed at its band entry.
    """
    if not (math.isfinite(bracket) and bracket > 0):
        raise FitError(f"{edge} side {side}: the balance bracket {bracket!r} is not a positive number")
    floor = FLOOR_BRACKETS * bracket
    points = side_points(samples, side)
    for rank, sample in enumerate(points):
        if not usable(sample, side):
            raise FitError(f"{edge} side {side}: rank {rank} at delta {sample.delta:.3e} s is decided "
                           f"the wrong way or has no master decision")
        if sample.distance < floor * (1 - BRACKET_MATCH):
            raise FitError(f"{edge} side {side}: rank {rank} at distance {sample.distance:.3e} s lies "
                           f"below the floor of {floor:.3e} s")
    if start is None:
        start = settled_start([p.delta for p in points], [p.decision for p in points])
        if least is not None:
            nominal, resolution = least
            while (start < len(points) and points[start].delay is not None
                   and points[start].delay - nominal < resolution):
                start += 2
    if start % 2 or not 0 <= start < len(points):
        moved = "" if least is None else f" (moved on to resolve at least {least[1] * 1e12:.1f} ps late)"
        raise FitError(f"{edge} side {side}: the fit range cannot start at rank {start} of {len(points)}{moved}")
    chosen = points[start:]
    curve = Curve(edge=edge, side=side,
                  deltas=np.array([p.delta for p in chosen]),
                  distances=np.array([p.distance for p in chosen]),
                  decisions=np.array([p.decision for p in chosen]),
                  q_delays=[p.delay for p in chosen],
                  excursions=np.array([p.excursion for p in chosen]), bracket=bracket, band=band,
                  start=start)
    curve.fitted, curve.held_out, curve.deep = split(len(chosen))
    return curve


# -----------------------------------------------------------------------------
# Joint fit
# -----------------------------------------------------------------------------
# decision = a - tau ln((delta + offset) / 1 s), one tau for every curve and
# one intercept a and offset for each. Times are fitted in picoseconds and
# offsets as a share of the bracket, within +-1/2. The fit leaves each
# curve's offset in the curve.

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
        params.add(f"u_{curve.name}", value=0.0, min=-0.5, max=0.5)

    def residual(values):
        parts = []
        for curve in curves:
            index = curve.fitted
            deltas = curve.deltas[index] + values[f"u_{curve.name}"] * curve.bracket
            model = values[f"a_{curve.name}"] - values["tau"] * np.log(deltas)
            parts.append(model - curve.decisions[index] * 1e12)
        return np.concatenate(parts)

    result = lmfit.minimize(residual, params, method="least_squares")
    if not result.success:
        raise FitError(f"lmfit did not converge: {result.message}")
    tau = result.params["tau"].value * 1e-12
    intercepts = {curve.name: result.params[f"a_{curve.name}"].value * 1e-12 for curve in curves}
    for curve in curves:
        curve.offset = result.params[f"u_{curve.name}"].value * curve.bracket
    return tau, intercepts


def predict(tau, intercept, delta):
    return intercept - tau * math.log(delta)


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
# value and limit are in unit. A check that picks a worst point keeps the
# limit that applies there, so value over limit is its share of the allowance.

@dataclass
class Check:
    name:   str
    value:  float
    limit:  float
    passed: bool
    unit:   str = ""
    note:   str = ""
    where:  tuple = None     # worst point (curve, delta), for checks that pick one

    def __post_init__(self):
        self.passed = bool(self.passed)
        for what in ("value", "limit"):
            number = getattr(self, what)
            if not isinstance(number, (int, float)) or not math.isfinite(number):
                raise FitError(f"check {self.name}: {what} {number!r} is not a finite number")

    def as_dict(self):
        return dict(self.__dict__)


def allowance(measured):
    """5% of the measured delay or 2 ps, whichever is larger."""
    return max(HELD_OUT_PCT / 100 * measured, HELD_OUT_PS * 1e-12)


def worst_check(name, points):
    """Worst of (curve, delta, predicted, measured) against its allowance.

    The worst point is the one with the largest share of its own allowance.
    """
    if not points:
        raise FitError(f"{name}: no points to judge")
    worst = None
    for curve, delta, predicted, measured in points:
        if not (math.isfinite(predicted) and math.isfinite(measured)):
            raise FitError(f"{name}: {curve} at delta {delta:.3e} s has no finite delay")
        error = abs(predicted - measured)
        allowed = allowance(measured)
        if worst is None or error / allowed > worst[0]:
            worst = (error / allowed, error, allowed, (curve, float(delta)))
    share, error, allowed, where = worst
    return Check(name, error, allowed, error <= allowed, "s",
                 f"worst at {where[0]} delta {where[1]:.3e} s, {share:.2f} of its allowance", where)


def check_held_out(curves, tau, intercepts):
    """Decision delays at the held-out and two deepest points against the fit."""
    return worst_check("held_out", [
        (curve.name, curve.deltas[rank], predict(tau, intercepts[curve.name], curve.corrected[rank]),
         curve.decisions[rank])
        for curve in curves for rank in curve.held_out + curve.deep])


def deep_slope(curve):
    first, second = curve.deep
    return ((curve.decisions[second] - curve.decisions[first])
            / math.log(curve.corrected[first] / curve.corrected[second]))


def deep_q_slope(curve):
    """Slope of Q's last crossing against ln(delta) between the two deepest points."""
    first, second = curve.deep
    if curve.q_delays[first] is None or curve.q_delays[second] is None:
        raise FitError(f"{curve.name}: Q does not cross at the deepest points")
    return ((curve.q_delays[second] - curve.q_delays[first])
            / math.log(curve.corrected[first] / curve.corrected[second]))


def check_deep_slopes(curves, tau):
    if not curves:
        raise FitError("deep_slope: no curves to judge")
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
    """tau inside its corner group's bounds; the limit reported is the bound that tau is nearer."""
    group = tau_group(process, vdd)
    low, high = TAU_BOUNDS[group]
    nearer = low if tau < math.sqrt(low * high) else high
    return Check("tau_bound", tau, nearer, low <= tau <= high, "s",
                 f"group {group}: {low * 1e12:g} ps to {high * 1e12:g} ps")


# -----------------------------------------------------------------------------
# Convergence
# -----------------------------------------------------------------------------
# The rerun samples the baseline's own deltas over its fit range, with the
# same ranks in each role, and times Q from its own nominal clock-to-Q. Lines
# are compared at both ends of each curve's range.

def _line_ends(name, base_line, rerun_line):
    """Both ends of a curve's range, where the two runs must have aimed at the same distances."""
    for end in ("distance_min", "distance_max"):
        if abs(rerun_line[end] / base_line[end] - 1) > DISTANCE_MATCH:
            raise FitError(f"curve {name}: the rerun aimed at {rerun_line[end]:.6e} s, "
                           f"the baseline at {base_line[end]:.6e} s")
    return base_line["delta_min"], base_line["delta_max"]


def worst_line_change(base, rerun, key, names):
    """Largest change of a fitted line over the two ends of each named curve, and where."""
    worst = None
    for name in names:
        line, other = base["curves"][name], rerun["curves"].get(name)
        if other is None:
            raise FitError(f"the convergence rerun has no curve {name}")
        for delta in _line_ends(name, line, other):
            change = abs(predict(base["tau"], line[key], delta + line["offset"])
                         - predict(rerun["tau"], other[key], delta + other["offset"]))
            if worst is None or change > worst[0]:
                worst = (change, (name, float(delta)))
    if worst is None:
        raise FitError(f"no curve to compare for {key}")
    return worst


def check_convergence(base, rerun):
    """Rerun at tighter tolerances: tau within 1%, decision and window lines within 0.5 ps."""
    tau_change = abs(rerun["tau"] - base["tau"]) / base["tau"] * 100
    checks = [Check("convergence_tau", tau_change, CONVERGED_PCT, tau_change <= CONVERGED_PCT, "%",
                    f"tau {base['tau'] * 1e12:.3f} ps, rerun {rerun['tau'] * 1e12:.3f} ps")]

    line, where = worst_line_change(base, rerun, "intercept", sorted(base["curves"]))
    checks.append(Check("convergence_line", line, CONVERGED_PS * 1e-12,
                        line <= CONVERGED_PS * 1e-12, "s",
                        f"worst at {where[0]} delta {where[1]:.3e} s", where))

    counted = sorted(name for name, curve in base["curves"].items() if curve["counted"])
    again = sorted(name for name, curve in rerun["curves"].items() if curve["counted"])
    if counted != again:
        raise FitError(f"the rerun counts sides {', '.join(again)} in T0, "
                       f"the baseline {', '.join(counted)}")
    window, where = worst_line_change(base, rerun, "window_intercept", counted)
    t0_change = abs(rerun["t0"] - base["t0"]) / base["t0"] * 100
    checks.append(Check("convergence_t0", window, CONVERGED_PS * 1e-12,
                        window <= CONVERGED_PS * 1e-12, "s",
                        f"worst at {where[0]} delta {where[1]:.3e} s; T0 moved {t0_change:.2f}%",
                        where))
    return checks


# -----------------------------------------------------------------------------
# Window T0
# -----------------------------------------------------------------------------
# The window is fitted to Q's own last crossing. A side counts when Q
# crosses half the supply at its two deepest samples, so that its final
# transition comes late. A side on which Q moved by more than DISTURBED of the
# supply at its deepest samples without crossing cannot be timed, and fails.
# The counted side's clock-to-Q beyond the nominal one follows
# a_q - tau ln(delta), with tau from the decision fit. Q's own slope is a few
# per cent below tau while the slave drifts, so a_q is not constant along the
# curve; it is taken at the fixed anchor of ANCHOR_TAUS tau, so that T0 does
# not move with the sampled range. Rising and falling data are equally likely.

def t0(tau, intercepts):
    """Window T0 from the clock-to-Q intercepts a_q (s) of every counted side."""
    if tau <= 0:
        raise FitError("tau must be positive")
    return 0.5 * sum(math.exp(a / tau) for a in intercepts)


def timed_ranks(curve, ranks, what):
    """The ranks among ranks at which Q has a time.

    A flip-flop's Q must cross at every one. A latch's Q stays inside its
    band at distances above the largest one at which it leaves the band,
    d_leave, and has no time there; below d_leave it must leave the band at
    every rank, so that the ranks with a time run on to the deepest.
    """
    if not curve.band:
        for rank in ranks:
            if curve.q_delays[rank] is None:
                raise FitError(f"{curve.name}: Q does not cross at {what} delta {curve.deltas[rank]:.3e} s")
        return list(ranks)
    timed = [rank for rank, delay in enumerate(curve.q_delays) if delay is not None]
    if timed != list(range(len(curve.q_delays) - len(timed), len(curve.q_delays))):
        raise FitError(f"{curve.name}: Q stays inside its band at a distance below one at which it leaves")
    return [rank for rank in ranks if curve.q_delays[rank] is not None]


def leave_bracket(curve):
    """(above, below): distances of the fit range about d_leave, None where the range holds no such end."""
    timed = timed_ranks(curve, range(len(curve.q_delays)), "any")
    if not timed:
        return None, None
    first = timed[0]
    return (float(curve.distances[first - 1]) if first > 0 else None), float(curve.distances[first])


def side_counts(curve):
    deepest = [curve.q_delays[rank] for rank in curve.deep]
    if all(delay is not None for delay in deepest):
        return True, "Q crosses at the deepest samples"
    if max(curve.excursions[rank] for rank in curve.deep) > DISTURBED:
        raise FitError(f"{curve.name}: Q moves by more than {DISTURBED:.0%} of the supply "
                       f"at the deepest samples without crossing, so it cannot be timed")
    return False, f"Q moves by {max(curve.excursions):.4f} of the supply at most"


def window_intercept(curve, tau, nominal):
    """Intercept a_q of Q's clock-to-Q beyond nominal, taken at the anchor.

    a_q = q - nominal + tau ln(delta) at the fitted points is interpolated
    linearly in the resolution time q - nominal to ANCHOR_TAUS tau. A side
    timed at its band entry that leaves its band only past the anchor is
    taken at its first timed fitted point, where its range starts, because
    below it the side's width is d_leave and the table serves.
    """
    points = []
    for rank in timed_ranks(curve, curve.fitted, "fitted"):
        delay = curve.q_delays[rank]
        points.append((delay - nominal, delay - nominal + tau * math.log(curve.corrected[rank])))
    least = 1 if curve.band else 2
    if len(points) < least:
        raise FitError(f"{curve.name}: Q leaves its band at {len(points)} of its fitted points, "
                       f"fewer than {least}")
    for (earlier, _), (later, _) in zip(points, points[1:]):
        if not later > earlier:
            raise FitError(f"{curve.name}: Q's resolution time does not grow along the fitted points")
    anchor = ANCHOR_TAUS * tau
    if curve.band and anchor < points[0][0]:
        return points[0][1]
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= anchor <= end:
            return low + (anchor - start) / (end - start) * (high - low)
    raise FitError(f"{curve.name}: the fitted points resolve from {points[0][0] * 1e12:.1f} ps "
                   f"to {points[-1][0] * 1e12:.1f} ps, not through the anchor at {anchor * 1e12:.1f} ps")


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
        for rank in timed_ranks(curve, curve.held_out + curve.deep, "held-out"):
            measured = curve.q_delays[rank]
            predicted = nominals[curve.edge] + predict(tau, intercepts[curve.name], curve.corrected[rank])
            points.append((curve.name, curve.deltas[rank], predicted, measured))
    return worst_check("clock_to_q", points)
