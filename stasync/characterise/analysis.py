# =============================================================================
# analysis.py
# tau, T0 and their checks for one cell at one corner
# =============================================================================

import math

from stasync.characterise import fit, model, window

EDGES = ("rise", "fall")
SIDES = (0, 1)
KINDS = ("flip-flop", "latch")


# -----------------------------------------------------------------------------
# Latch timing
# -----------------------------------------------------------------------------
# A latch's window is that of Q, because Q is what the next stage samples.
# A latch sample fails at t while Q lies outside the 10% band of its final
# rail, so the decks time it where Q last enters that band. While the loop
# hovers, Q drifts towards about 0.8 of the supply, so on a side that ends
# near the old rail Q leaves its band only below a distance d_leave. Such a
# side is timed on its samples below d_leave, and its window searches find
# d_leave itself at resolution times that no distance reaches. tau is the
# loop's own, from its decision.

# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def analyse(probe, runs, process, vdd, ranges=None, kind="flip-flop"):
    """Fit the runs of both data edges. runs maps edge to EdgeRun.

    ranges maps a curve name to its first rank, fixed for a convergence
    rerun; without it each curve chooses its own. A latch's Q is timed at its
    band entry.
    """
    if kind not in KINDS:
        raise ValueError(f"cell kind {kind!r}")
    curves = []
    for edge in EDGES:
        for side in SIDES:
            start = None if ranges is None else ranges[f"{edge}_{'capture' if side == 0 else 'other'}"]
            least = (runs[edge].nominal, fit.RANGE_TAUS * probe.tau_kick)
            curves.append(fit.make_curve(edge, side, runs[edge].samples, runs[edge].bracket, start, least,
                                         band=kind == "latch"))
    tau, intercepts = fit.fit_curves(curves)
    nominals = {edge: runs[edge].nominal for edge in EDGES}

    # window sides
    windows, lines = {}, {}
    for curve in curves:
        counted, reason = fit.side_counts(curve)
        lines[curve.name] = {
            "intercept": intercepts[curve.name],
            "delta_min": float(curve.deltas[-1]),
            "delta_max": float(curve.deltas[0]),
            "distance_min": float(curve.distances[-1]),
            "distance_max": float(curve.distances[0]),
            "start": curve.start,
            "offset": curve.offset,
            "bracket": curve.bracket,
            "points": len(curve.deltas),
            "fitted": len(curve.fitted),
            "deep_slope": fit.deep_slope(curve),
            "counted": counted,
            "reason": reason,
            "excursion": float(max(curve.excursions)),
        }
        if counted:
            windows[curve.name] = fit.window_intercept(curve, tau, nominals[curve.edge])
            first = fit.timed_ranks(curve, curve.fitted, "fitted")[0]
            lines[curve.name].update(
                window_intercept=windows[curve.name],
                first_resolution=curve.q_delays[first] - nominals[curve.edge],
                deepest_resolution=curve.q_delays[-1] - nominals[curve.edge],
                deep_q_slope=fit.deep_q_slope(curve))
            if curve.band:
                lines[curve.name]["leave"] = fit.leave_bracket(curve)

    checks = [
        fit.check_held_out(curves, tau, intercepts),
        fit.check_clock_to_q(curves, tau, windows, nominals),
        fit.check_deep_slopes(curves, tau),
        fit.check_kick(tau, probe.tau_kick),
        fit.check_tau_bound(tau, process, vdd),
    ]
    return {
        "kind": kind,
        "tau": tau,
        "t0": fit.t0(tau, list(windows.values())),
        "tau_kick": probe.tau_kick,
        "kicks": [kick.__dict__ for kick in probe.kicks],
        "nominal": nominals,
        "bracket": {edge: runs[edge].bracket for edge in EDGES},
        "deepest_delta": min(line["delta_min"] for line in lines.values()),
        "excursion": {edge: lines[f"{edge}_other"]["excursion"] for edge in EDGES},
        "curves": lines,
        "checks": [check.as_dict() for check in checks],
        "passed": all(check.passed for check in checks),
    }


# -----------------------------------------------------------------------------
# Convergence rerun
# -----------------------------------------------------------------------------
# Both sides of an edge are sampled at the same distances, so one list per
# edge serves both: it runs from the shallower start of the two sides to the
# last sample, and each side keeps its ranks shifted by that start.

def rerun_plan(base, runs):
    """Per edge, the distances to sample again; and the first rank of every curve in the rerun."""
    distances, ranges = {}, {}
    for edge in EDGES:
        lines = [base["curves"][f"{edge}_{name}"] for name in ("capture", "other")]
        first = min(line["start"] for line in lines)
        sides = [fit.side_points(runs[edge].samples, side) for side in SIDES]
        if len(sides[0]) != len(sides[1]):
            raise fit.FitError(f"data {edge}: the two sides hold {len(sides[0])} and {len(sides[1])} samples")
        for capture, other in zip(*sides):
            if capture.distance != other.distance:
                raise fit.FitError(f"data {edge}: the sides were sampled at different distances "
                                   f"({capture.distance:.6e} s and {other.distance:.6e} s)")
        distances[edge] = [sample.distance for sample in sides[0][first:]]
        for name, line in zip(("capture", "other"), lines):
            ranges[f"{edge}_{name}"] = line["start"] - first
    return distances, ranges


# -----------------------------------------------------------------------------
# Window model
# -----------------------------------------------------------------------------
# The searches of the table and of the direct check run on every counted
# side, at goals fixed from the baseline alone before any check: the table
# below t_min, the check times from t_min to the reach of the samples, and
# one table point again at the rerun's numerics. The hold runs give each
# edge's flip time. From FLIP_BEFORE taus before a flip to Q's settling and
# return after it, both sides of the edge count and the model does not hold;
# where Q has not settled at the release, it does not hold up to the hold.

FLIP_BEFORE = 2

def curve_name(edge, side):
    return f"{edge}_{'capture' if side == 0 else 'other'}"


def counted_sides(base):
    return [(edge, side) for edge in EDGES for side in SIDES
            if base["curves"][curve_name(edge, side)]["counted"]]


def window_plan(base, runs, process):
    """Goals and searches of the window decks, by edge."""
    lines = base["curves"]
    sides = counted_sides(base)
    names = [curve_name(edge, side) for edge, side in sides]
    t_min, first = model.least_resolution({name: lines[name]["first_resolution"] for name in names})
    t_reach, deepest = model.reach({name: lines[name]["deepest_resolution"] for name in names})
    checks = model.check_times(base["tau"], t_min, t_reach)
    table = model.table_times(base["tau"], t_min)
    repeat = table[len(table) // 2]

    # the searches start from the baseline's own trials at their ends; the
    # repeat runs both ends again at its own numerics and balance point
    searches = {edge: [] for edge in EDGES}
    repeats = {edge: [] for edge in EDGES}
    band = base["kind"] == "latch"
    for edge, side in sides:
        run = runs[edge]
        for goal in table + checks:
            near, far = window.bracket(run.samples, side, run.nominal, goal)
            ends = window.baseline_ends(run.samples, side, near, far, band)
            searches[edge].append(window.Search(edge, side, goal, near, far, ends))
        repeats[edge].append(window.Search(edge, side, repeat,
                                           *window.bracket(run.samples, side, run.nominal, repeat)))
    return {"t_min": t_min, "first": first, "t_reach": t_reach, "reach": deepest,
            "check_times": checks, "table_times": table, "repeat_time": repeat,
            "hold": model.hold_time(process), "searches": searches, "repeats": repeats}


def measured_windows(base, goals, found):
    """[(goal, W)]: half the sum over counted sides of the offset-corrected distance at each goal.

    found maps an edge to its Found records; every counted side must have
    exactly one record at every goal, and no other side any.
    """
    names = [curve_name(edge, side) for edge, side in counted_sides(base)]
    widths = {goal: {} for goal in goals}
    for edge, records in found.items():
        for record in records:
            name = curve_name(edge, record.search.side)
            goal = record.search.goal
            if name not in names or goal not in widths or name in widths[goal]:
                raise fit.FitError(f"window search of {name} at {goal * 1e12:.3f} ps was not planned once")
            widths[goal][name] = record.delta + base["curves"][name]["offset"]
    points = []
    for goal in goals:
        missing = sorted(set(names) - set(widths[goal]))
        if missing:
            raise fit.FitError(f"no window search of {', '.join(missing)} at {goal * 1e12:.3f} ps")
        points.append((goal, 0.5 * sum(widths[goal].values())))
    return points


def flip_of(edge, nominal, held, hold):
    """Flip time past the nominal clock-to-Q and Q's return after the master decides, of one edge.

    The two held runs are the same until the release; the kick then decides
    them opposite ways. Where Q flipped by itself, the run that ends at the
    old level must show Q returning after the release, and the other must
    not move again. settle is None where Q is not yet decided at the release.
    """
    if sorted(run.direction for run in held) != [-1, 1]:
        raise fit.FitError(f"data {edge}: the held runs are incomplete")
    for what in ("flip", "settle"):
        times = [getattr(run, what) for run in held]
        if (times[0] is None) != (times[1] is None) or (
                times[0] is not None and abs(times[0] - times[1]) > 1e-15):
            raise fit.FitError(f"data {edge}: the held runs differ before the release")
    if abs(held[0].q_held - held[1].q_held) > 1e-6:
        raise fit.FitError(f"data {edge}: the held runs differ before the release")
    stays = [run for run in held if run.captured]
    returns = [run for run in held if not run.captured]
    if len(stays) != 1 or len(returns) != 1:
        raise fit.FitError(f"data {edge}: the two releases did not decide opposite ways")
    flip = held[0].flip
    entry = {"flip": flip, "settle": held[0].settle, "q_held": held[0].q_held, "return": None}
    if flip is None:
        return entry
    if flip <= 0:
        raise fit.FitError(f"data {edge}: Q flipped {flip:.3e} s before the nominal clock-to-Q")
    release = nominal + hold
    back = returns[0]
    if back.decision is None or back.delay is None or not release < back.decision < back.delay:
        raise fit.FitError(f"data {edge}: Q flipped at {flip:.3e} s but did not return after the release")
    if stays[0].delay is not None and stays[0].delay > release:
        raise fit.FitError(f"data {edge}: Q moved again after the release on the side it flipped to")
    entry["return"] = back.delay - back.decision
    return entry


def window_result(base, plan, found, held, repeated):
    """The window model, its direct check, table, flips and bands.

    found and repeated map an edge to its Found records, held an edge to
    (nominal, Held records), or to None for a latch, which has no hold runs.
    Returns the result entry and the two checks.
    """
    tau = base["tau"]
    lines = base["curves"]
    nominal = min(base["nominal"].values())

    # flips, segments and the span about the first flip
    flips, edges, spans = {}, {}, []
    for edge in EDGES:
        if held[edge] is None:
            # a latch drives Q from its one loop, so there is no slave to flip it
            flips[edge] = {"flip": None, "settle": None, "q_held": None, "return": None}
        else:
            flips[edge] = flip_of(edge, held[edge][0], held[edge][1], plan["hold"])
        terms = [lines[curve_name(edge, side)]["window_intercept"]
                 for side in SIDES if lines[curve_name(edge, side)]["counted"]]
        if not terms:
            continue
        flip, settle = flips[edge]["flip"], flips[edge]["settle"]
        edges[edge] = {"intercept": tau * math.log(sum(math.exp(a / tau) for a in terms)),
                       "flip": None, "after": None}
        if flip is None:
            continue
        if settle is None or settle + flips[edge]["return"] >= plan["hold"]:
            spans.append([flip - FLIP_BEFORE * tau, plan["hold"]])
            continue
        other = lines[curve_name(edge, 1)]
        edges[edge].update(flip=flip, after=other["intercept"] + flips[edge]["return"] - base["nominal"][edge])
        spans.append([flip - FLIP_BEFORE * tau, settle + flips[edge]["return"]])
    found_segments = model.segments(tau, edges)
    t_deep = plan["check_times"][-1]
    span = min(spans) if spans else None
    if span is not None and span[0] <= t_deep:
        raise fit.FitError(f"Q flips by itself {span[0] * 1e12:.1f} ps past the nominal clock-to-Q, "
                           f"inside the checked range to {t_deep * 1e12:.1f} ps")

    # direct check from t_min, whose window the table holds, and the table
    windows = measured_windows(base, plan["table_times"] + plan["check_times"], found)
    table = windows[:len(plan["table_times"])]
    points = [table[-1]] + windows[len(plan["table_times"]):]
    window_check = model.check_window(points, tau, found_segments, nominal)
    again = measured_windows(base, [plan["repeat_time"]], repeated)[0][1]
    first = model.interpolate(table, plan["repeat_time"])
    repeat_check = model.check_repeat(first, again, tau, plan["repeat_time"])

    # bands past t_deep
    slopes = {name: lines[name]["deep_q_slope"] for name in lines if lines[name]["counted"]}
    slopes.update({f"kick_{kick['direction']:+d}": kick["tau"] for kick in base["kicks"]})
    bands = {f"{t:.6g}": model.band(t, t_deep, tau, slopes) for t in (plan["hold"] / 2, plan["hold"])}

    entry = {
        "t_min": plan["t_min"], "t_min_curve": plan["first"],
        "t_reach": plan["t_reach"], "t_reach_curve": plan["reach"], "t_deep": t_deep,
        "floor": {edge: fit.FLOOR_BRACKETS * base["bracket"][edge] for edge in EDGES},
        "check_times": plan["check_times"], "hold": plan["hold"],
        "table": table, "repeat": {"t": plan["repeat_time"], "first": first, "second": again},
        "points": [{"t": t, "measured": measured, "model": model.window(found_segments, tau, t),
                    "error": model.window_error(tau, measured, model.window(found_segments, tau, t)),
                    "bound": model.window_bound(t, nominal, tau)} for t, measured in points],
        "flips": flips, "edges": edges, "segments": found_segments, "flip_span": span,
        "slopes": slopes, "bands": bands,
        "searches": {edge: [{"side": record.search.side, "goal": record.search.goal,
                             "delta": record.delta, "stepped": record.stepped, "leave": record.leave, "tries": record.tries,
                             "widened": record.widened} for record in records]
                     for edge, records in found.items()},
    }
    return entry, [window_check, repeat_check]
