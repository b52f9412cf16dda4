# =============================================================================
# analysis.py
# tau, T0 and their checks for one cell at one corner
# =============================================================================

from stasync.characterise import fit

EDGES = ("rise", "fall")
SIDES = (0, 1)


def analyse(probe, runs, process, vdd, ranges=None):
    """Fit the runs of both data edges. runs maps edge to EdgeRun.

    ranges maps a curve name to its first rank, fixed for a convergence
    rerun; without it each curve chooses its own.
    """
    curves = []
    for edge in EDGES:
        for side in SIDES:
            start = None if ranges is None else ranges[f"{edge}_{'capture' if side == 0 else 'other'}"]
            curves.append(fit.make_curve(edge, side, runs[edge].samples, start))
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
            "points": len(curve.deltas),
            "fitted": len(curve.fitted),
            "deep_slope": fit.deep_slope(curve),
            "counted": counted,
            "reason": reason,
            "excursion": float(max(curve.excursions)),
        }
        if counted:
            windows[curve.name] = fit.window_intercept(curve, tau, nominals[curve.edge])
            lines[curve.name]["window_intercept"] = windows[curve.name]

    checks = [
        fit.check_held_out(curves, tau, intercepts),
        fit.check_clock_to_q(curves, tau, windows, nominals),
        fit.check_deep_slopes(curves, tau),
        fit.check_kick(tau, probe.tau_kick),
        fit.check_tau_bound(tau, process, vdd),
    ]
    return {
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
