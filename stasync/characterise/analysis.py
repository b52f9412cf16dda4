# =============================================================================
# analysis.py
# tau, T0 and their checks for one cell at one corner
# =============================================================================

from stasync.characterise import fit

EDGES = ("rise", "fall")


def analyse(probe, runs, process, vdd):
    """Fit the runs of both data edges. runs maps edge to EdgeRun."""
    curves = [fit.make_curve(edge, side, runs[edge].samples) for edge in EDGES for side in (0, 1)]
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
    held_out, clock_to_q = checks[0], checks[1]
    return {
        "tau": tau,
        "t0": fit.t0(tau, list(windows.values())),
        "tau_kick": probe.tau_kick,
        "kicks": [kick.__dict__ for kick in probe.kicks],
        "balance_q": probe.balance_q,
        "nominal": nominals,
        "bracket": {edge: runs[edge].bracket for edge in EDGES},
        "deepest_delta": min(line["delta_min"] for line in lines.values()),
        "held_out_worst": held_out.value,
        "held_out_where": held_out.where,
        "clock_to_q_worst": clock_to_q.value,
        "clock_to_q_where": clock_to_q.where,
        "excursion": {edge: lines[f"{edge}_other"]["excursion"] for edge in EDGES},
        "curves": lines,
        "checks": [check.as_dict() for check in checks],
        "passed": all(check.passed for check in checks),
    }
