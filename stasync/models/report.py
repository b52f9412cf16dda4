# =============================================================================
# report.py
# Metastability report from the result files
# =============================================================================

import json
import math
import numbers
from contextlib import contextmanager
from pathlib import Path

from stasync.characterise.analysis import FLIP_BEFORE
from stasync.characterise.fit import CONVERGED_PS, FLOOR_BRACKETS
from stasync.characterise.metastability import RERUN_BRACKET
from stasync.characterise.model import EDGES, WINDOW_PCT, WINDOW_PS
from stasync.characterise.ngspice import version
from stasync.models import liberty
from stasync.project import (ProjectError, build, library_of, load_result, result_path, root,
                             table as table_of_cells)

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

UNITS = {"s": (1e12, "ps"), "%": (1.0, "%")}


def check(result, name):
    for item in result["metastability"]["checks"]:
        if item["name"] == name:
            return item
    raise ProjectError(f"{result['cell']}: no {name} check in the result")


def figure(value, unit):
    """A check's value or limit in the report's unit."""
    if unit not in UNITS:
        raise ProjectError(f"a check is in unit {unit!r}, which the report does not know")
    scale, shown = UNITS[unit]
    return f"{value * scale:.3f} {shown}"


def counted_sides(meta):
    return ", ".join(name for name, line in meta["curves"].items() if line["counted"])


def share(item):
    return f"{item['value'] / item['limit']:.2f}"


def row(result):
    meta = result["metastability"]
    held = check(result, "held_out")
    clock_to_q = check(result, "clock_to_q")
    convergence = meta["convergence"]
    return [
        result["cell"],
        result["corner"]["name"],
        f"{meta['tau'] * 1e12:.2f}",
        f"{meta['t0'] * 1e12:.3g}",
        f"{held['value'] * 1e12:.2f} ({share(held)})",
        f"{clock_to_q['value'] * 1e12:.2f} ({share(clock_to_q)})",
        f"{meta['deepest_delta']:.1e}",
        f"{meta['tau_kick'] * 1e12:.2f}",
        f"{convergence['tau_change_pct']:.3f} / {convergence['line_change'] * 1e12:.3f}"
        f" / {convergence['window_change'] * 1e12:.3f}",
        f"{meta['excursion']['rise']:.4f} / {meta['excursion']['fall']:.4f}",
        counted_sides(meta),
        "pass" if meta["passed"] else "FAIL",
    ]


def check_rows(result):
    rows = []
    for item in result["metastability"]["checks"]:
        rows.append([result["cell"], item["name"], figure(item["value"], item["unit"]),
                     figure(item["limit"], item["unit"]), "pass" if item["passed"] else "FAIL",
                     item.get("note", "")])
    return rows


SETTINGS = (("reltol", "reltol", "{:g}"), ("trtol", "trtol", "{:g}"),
            ("tmax", "step cap (ps)", "{:.3f}"), ("steps_per_tau", "steps a tau", "{:d}"))


def settings_rows(result):
    settings = result["metastability"]["settings"]
    rows = []
    for run in ("baseline", "convergence"):
        values = settings[run]
        rows.append([result["cell"], run] + [
            shown.format(values[key] * 1e12 if key == "tmax" else values[key])
            for key, _, shown in SETTINGS])
    return rows


# -----------------------------------------------------------------------------
# Window model
# -----------------------------------------------------------------------------
# Every window figure is read inside reading(), so a missing or garbled entry
# fails naming its cell instead of printing a blank.

BAND_TIMES = (5e-9, 10e-9)     # band times past the nominal clock-to-Q (s)
AT_BOUND   = 0.4999            # offset share of its bracket shown as at its bound


def window_of(result):
    window = result["metastability"].get("window")
    if not isinstance(window, dict):
        raise ProjectError(f"{result['cell']}: no window model in the result")
    return window


@contextmanager
def reading(result, part):
    window = window_of(result)
    try:
        yield window
    except (KeyError, IndexError, TypeError, ValueError, ZeroDivisionError) as error:
        raise ProjectError(f"{result['cell']}: the window {part} in the result is missing or "
                           f"garbled ({type(error).__name__}: {error})") from None


def finite(value, positive=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{value!r} is not a finite number")
    if positive and value <= 0:
        raise ValueError(f"{value!r} is not positive")
    return float(value)


def ps(value, digits, signed=False):
    return f"{finite(value) * 1e12:{'+' if signed else ''}.{digits}f}"


def seconds(value):
    return f"{finite(value, positive=True):.4e}"


def curve_of(result, name):
    if not isinstance(name, str) or name not in result["metastability"]["curves"]:
        raise ValueError(f"{name!r} is not a curve of the result")
    return name


def tau_of(result):
    return finite(result["metastability"]["tau"], positive=True)


def segment_at(window, start):
    """T0 of the window segment that starts at start, None where none does."""
    for begin, t0 in window["segments"]:
        if finite(begin) == start:
            return finite(t0, positive=True)
    return None


def segment_from(window, start):
    t0 = segment_at(window, start)
    if t0 is None:
        raise ValueError(f"no window segment starts at {start!r} s")
    return t0


def offset_share(name, line):
    """A curve's balance offset as a share of its bracket, marked where it sits at its bound.

    The fit stops a hair inside its bound of one half, so a share from
    AT_BOUND on counts as at the bound.
    """
    share = finite(line["offset"]) / finite(line["bracket"], positive=True)
    return f"{name} {share:+.3f}" + (" (at bound)" if abs(share) >= AT_BOUND else "")


def range_row(result):
    with reading(result, "ranges") as window:
        offsets = [offset_share(name, line) for name, line in result["metastability"]["curves"].items()]
        return [
            result["cell"],
            f"{tau_of(result) * 1e12:.2f}",
            ps(segment_from(window, 0.0), 3),
            ps(window["t_min"], 1),
            curve_of(result, window["t_min_curve"]),
            ps(window["t_deep"], 1),
            ps(window["t_reach"], 1),
            curve_of(result, window["t_reach_curve"]),
            *(f"{finite(window['floor'][edge], positive=True):.2e}" for edge in EDGES),
            ", ".join(offsets),
        ]


def point_rows(result):
    with reading(result, "check points") as window:
        tau = tau_of(result)
        t_min = finite(window["t_min"], positive=True)
        times = [t_min] + [finite(t, positive=True) for t in window["check_times"]]
        if [finite(point["t"], positive=True) for point in window["points"]] != times:
            raise ValueError("the points do not lie at t_min and the check times")
        last_t, last_window = window["table"][-1]
        if finite(last_t) != t_min or finite(window["points"][0]["measured"]) != finite(last_window):
            raise ValueError("the point at t_min is not the last row of the table")

        rows = []
        for index, point in enumerate(window["points"]):
            error, bound = finite(point["error"]), finite(point["bound"], positive=True)
            in_taus = f"{point['t'] / tau:.2f}"
            rows.append([result["cell"], ps(point["t"], 1), in_taus if index else f"t_min ({in_taus})",
                         seconds(point["measured"]), seconds(point["model"]),
                         ps(error, 3, signed=True), ps(bound, 3),
                         "pass" if abs(error) <= bound else "FAIL"])
        return rows


def flip_span(window, hold, flipped):
    """The cell's span about its first flip in which the two-part model does not hold."""
    span = window["flip_span"]
    if span is None:
        if flipped:
            raise ValueError("Q flips but the result gives no flip span")
        return "none"
    if not flipped:
        raise ValueError("the result gives a flip span but Q does not flip")
    start, end = span
    start, end = finite(start, positive=True), finite(end, positive=True)
    if not start < end <= hold:
        raise ValueError(f"the flip span {span!r} does not run forward and end by the hold")
    return f"{start * 1e9:.3f} to {end * 1e9:.3f}"


def flip_part(window, edge, entry, hold):
    """Flip, settling, return and T0 from the flip of one data edge.

    Where the settling plus the return reaches the hold, the window result
    writes no T0 from the flip, as where Q did not settle.
    """
    flip, settle, back = entry["flip"], entry["settle"], entry["return"]
    if (flip is None) != (back is None):
        raise ValueError(f"data {edge} has a flip without a return or a return without a flip")
    if flip is None:
        if settle is not None:
            raise ValueError(f"data {edge} settles without a flip")
        return f"none within {hold * 1e9:g} ns", "none", "none", "none"

    flip, back = finite(flip, positive=True), finite(back, positive=True)
    if settle is None:
        settled, done = "not by the release", False
    else:
        settle = finite(settle, positive=True)
        if not flip <= settle <= hold:
            raise ValueError(f"data {edge} settles at {settle!r} s, outside its flip and the hold")
        settled, done = f"{settle * 1e9:.3f}", settle + back < hold

    t0 = segment_at(window, flip)
    if t0 is not None and not done:
        raise ValueError(f"data {edge} has a window segment from its flip, but Q did not settle "
                         "and return before the release")
    if t0 is None and done:
        raise ValueError(f"data {edge} settled and returned before the release, but no window "
                         f"segment starts at its flip {flip!r} s")
    return (f"{flip * 1e9:.3f}", settled, ps(back, 2),
            "not written, Q not settled" if t0 is None else ps(t0, 3))


def flip_rows(result):
    latch = result.get("roles", {}).get("kind") == "latch"
    with reading(result, "flips") as window:
        hold = finite(window["hold"], positive=True)
        entries = {edge: window["flips"][edge] for edge in EDGES}
        span = flip_span(window, hold, any(entry["flip"] is not None for entry in entries.values()))
        rows = []
        for edge, entry in entries.items():
            if latch:
                # a latch has no slave to flip Q, so it has no hold runs
                if any(value is not None for value in entry.values()):
                    raise ValueError(f"data {edge} of a latch records a flip")
                rows.append([result["cell"], edge, "no hold run, no slave", "none", "none", "none", "none",
                             span])
                continue
            flipped, settled, returned, t0 = flip_part(window, edge, entry, hold)
            rows.append([result["cell"], edge, flipped, settled, f"{finite(entry['q_held']):.4f}",
                         returned, t0, span])
        return rows


def band_slope(tau, slopes):
    """The slope that departs most from tau in rate, which sets the band."""
    return max(slopes, key=lambda name: abs(1 / tau - 1 / finite(slopes[name], positive=True)))


def band_row(result):
    with reading(result, "bands") as window:
        slopes = window["slopes"]
        if not isinstance(slopes, dict) or not slopes:
            raise ValueError("no slopes")
        factors = []
        for t in BAND_TIMES:
            low, high = window["bands"][f"{t:.6g}"]
            factors += [f"{finite(low, positive=True):.3g}", f"{finite(high, positive=True):.3g}"]
        return [result["cell"], *factors,
                ", ".join(f"{name} {ps(slope, 2)}" for name, slope in slopes.items()),
                band_slope(tau_of(result), slopes)]


def table_rows(result):
    with reading(result, "table") as window:
        return [[result["cell"], ps(t, 1), seconds(value)] for t, value in window["table"]]


def repeat_row(result):
    with reading(result, "repeat") as window:
        repeat = window["repeat"]
        first, second = finite(repeat["first"], positive=True), finite(repeat["second"], positive=True)
        return [result["cell"], ps(repeat["t"], 1), seconds(first), seconds(second),
                ps(tau_of(result) * math.log(second / first), 3, signed=True)]


def window_section(results):
    return [
        "## 3. Window model",
        "",
        "The window in which Q is still unresolved t seconds after its nominal clock-to-Q is",
        "modelled as T0 exp(-t / tau). The model is claimed from t_min, where every counted curve",
        "is inside its fitted range, to t_deep, the deepest check time. Below t_min the measured",
        "table of section 3.5 is used, and past t_deep the model carries the band of section 3.4.",
        "",
        "### 3.1 Ranges",
        "",
        "The table below gives the model's tau and its T0 from 0 s, t_min with the curve whose",
        "first fitted point sets it, t_deep, and the reach with the curve whose deepest sample",
        "sets it. The floor of each data edge, below which it is not sampled, is",
        f"{FLOOR_BRACKETS} final brackets of its balance search.",
        "The offsets are the balance offsets fitted to each curve as a share of its final",
        f"bracket, which the fit keeps within one half. An offset of {AT_BOUND:g} or more either",
        "way is marked at bound. The data do not determine it there, and it says nothing of the",
        "balance point.",
        "",
        table(["Cell", "tau (ps)", "T0 (ps)", "t_min (ps)", "t_min set by", "t_deep (ps)",
               "Reach (ps)", "Reach set by", "Floor rise (s)", "Floor fall (s)",
               "Offsets (share of bracket)"],
              [range_row(result) for result in results]),
        "",
        "### 3.2 Direct check",
        "",
        "At t_min and at each check time the window is also measured directly, as half the sum",
        "over the counted sides of the offset-corrected distance at which Q resolves exactly that",
        "late. The search at t_min is the last row of the table of section 3.5. The table below",
        "compares each with the model, t_min first. The error is tau ln(measured / model), which",
        f"is positive where the measured window is the larger. The bound is {WINDOW_PCT:g}% of the",
        f"clock-to-Q at that time or {WINDOW_PS:g} ps, whichever is larger, and never more than",
        "tau ln(2) / 2. The window check of section 4 takes the point with the largest share of",
        "its bound.",
        "",
        table(["Cell", "t (ps)", "t (tau)", "Measured W (s)", "Model W (s)", "Error (ps)",
               "Bound (ps)", "Result"],
              [line for result in results for line in point_rows(result)]),
        "",
        "### 3.3 Flips",
        "",
        "For each data edge the master is held at its balance point for the hold time past the",
        "nominal clock-to-Q and then released. The slave may flip Q by itself while the master",
        "is held. The table below gives the time of the flip past the nominal clock-to-Q, the",
        "time Q settled within 10% of the supply of the level it flipped to, and Q at the release",
        "as a share of the supply. Where Q flipped, it returns after the master decides the other",
        "way, and the return is timed from that decision. Once Q has settled, that edge's term of",
        "T0 changes at the flip. T0 from the flip is written only where Q settled before the",
        "release, and its settling plus the return ends before the hold.",
        "",
        f"From {FLIP_BEFORE:g} tau before the first flip to its settling plus the return, or to the",
        "hold where Q did not settle, the two-part model does not hold. The last column gives",
        "that span for the cell on each of its rows.",
        "",
        table(["Cell", "Data", "Flip (ns)", "Settled (ns)", "Q at release (share)", "Return (ps)",
               "T0 from flip (ps)", "Model does not hold (ns)"],
              [line for result in results for line in flip_rows(result)]),
        "",
        "### 3.4 Band past t_deep",
        "",
        "Past t_deep the extrapolated window lies between the low and the high factor times the",
        "model, exp(-(t - t_deep) r) and exp((t - t_deep) r). The rate r is the largest",
        "|1/tau - 1/s| over the offset-corrected deepest Q slopes of the counted curves and the",
        "two kick taus. The table below gives both factors at "
        f"{' and at '.join(f'{t * 1e9:g} ns' for t in BAND_TIMES)}, the slopes, and",
        "the slope that sets r.",
        "",
        table(["Cell", *(f"{end} at {t * 1e9:g} ns" for t in BAND_TIMES for end in ("Low", "High")),
               "Slopes (ps)", "Band set by"],
              [band_row(result) for result in results]),
        "",
        "### 3.5 Table below t_min",
        "",
        "Below t_min the window is interpolated in ln W between the measured points below, the",
        "last of which lies at t_min.",
        "",
        table(["Cell", "t (ps)", "W (s)"],
              [line for result in results for line in table_rows(result)]),
        "",
        "One table point of each cell is measured again at the numerics of the convergence",
        "rerun. The table below gives both windows and their difference as a time,",
        "tau ln(second / first), which the table_repeat check of section 4 holds to",
        f"{CONVERGED_PS:g} ps, the limit of the convergence rerun's lines.",
        "",
        table(["Cell", "t (ps)", "First W (s)", "Second W (s)", "Difference (ps)"],
              [repeat_row(result) for result in results]),
        "",
    ]


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in rows]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

def failed_sentence(failed):
    """The sentence naming the results whose metastability part failed, each with its message."""
    named = [f"{result['cell']} at {result['corner']['name']} "
             f"({' '.join(liberty.metastability_failed(result).split())})" for result in failed]
    return (f"The report leaves out {listed(named)}, whose metastability characterisation failed "
            "and whose timing tables alone are kept.")


def write(cells, corners, output):
    results, missing = [], []
    for corner in corners:
        for cell in cells:
            path = result_path(library_of(cell), corner, cell)
            if path.is_file():
                results.append(load_result(path))
            else:
                missing.append((cell, corner))
    if not results:
        raise ProjectError("no result files: run stasync characterise first")
    tables = [result["cell"] for result in results if liberty.tables_only(result)]
    failed = [result for result in results if liberty.metastability_failed(result) is not None]
    results = [result for result in results
               if not liberty.tables_only(result) and liberty.metastability_failed(result) is None]
    if not results:
        raise ProjectError("no result file holds a metastability result")

    keys = sorted(deck_keys(result) for result in results)
    selection = " ".join(f"--cell {cell}" for cell in cells) + " " + " ".join(f"--corner {corner}" for corner in corners)
    text = [
        f"<!-- generated by stasync report {selection} --output {output} from build/results; do not edit -->",
        "",
        "# Metastability of the characterised cells",
        "",
        "## 1. Run",
        "",
        f"The figures below were made by `stasync characterise` and `stasync report` with {version()},",
        "on the C-only extracted netlists that `signoff extract` writes. The table below names",
        "the decks of each cell by the first twelve digits of their cache keys, rising data",
        "first, so a rerun of the same decks reproduces its figures.",
        "",
        table(["Cell", "Corner"] + [title for _, title in DECKS], keys),
        "",
        *([f"The report leaves out {', '.join(tables)}, whose timing tables alone are "
           "characterised.", ""] if tables else []),
        *([failed_sentence(failed), ""] if failed else []),
        "## 2. Results",
        "",
        "tau is fitted to the master latch's decision delay against ln(delta) and T0 to Q's",
        "own clock-to-Q on the counted sides, as the datasheet describes. The two held-out",
        "columns give the worst error of the decision delay and of the clock-to-Q over the",
        "held-out and two deepest points, with its share of the 5% or 2 ps allowance at that",
        "point in brackets. The convergence column gives the change of tau (%), of the fitted",
        "decision lines (ps) and of the window lines (ps) in the convergence rerun, which samples",
        "the baseline's own distances over its fit range and times Q from its own nominal",
        "clock-to-Q. The excursion column gives the largest move of Q on the non-capturing side",
        "for rising and falling data. A row marked FAIL keeps its timing tables in the written",
        "library but not sync_tau and sync_t0, and stands in signoff/pending with its measured",
        "figure.",
        "",
        table(["Cell", "Corner", "tau (ps)", "T0 (ps)", "Held-out decision (ps)",
               "Held-out clock-to-Q (ps)", "Deepest delta (s)",
               "Kick tau (ps)", "Convergence (% / ps / ps)", "Excursion (rise / fall)",
               "Sides in T0", "Checks"],
              [row(result) for result in results]),
        "",
        *window_section(results),
        "## 4. Checks",
        "",
        "Every check on every fit is listed below with its measured value and its limit. A check",
        "that picks a worst point gives the limit that applies at that point. Checks named",
        "rerun_ are those of the convergence rerun's own fit.",
        "",
        table(["Cell", "Check", "Value", "Limit", "Result", "Note"],
              [line for result in results for line in check_rows(result)]),
        "",
        "## 5. Solver settings",
        "",
        "The baseline and the convergence rerun use the solver settings below. Their decks differ",
        f"otherwise only in the rerun's starting bracket of {RERUN_BRACKET * 1e12:g} ps either side of the baseline's",
        "balance point and in its fixed list of distances.",
        "",
        table(["Cell", "Run"] + [title for _, title, _ in SETTINGS],
              [line for result in results for line in settings_rows(result)]),
        "",
    ]
    text += kit_section(sorted({result["library"] for result in results}), corners, cells)
    if missing:
        text += ["## 7. Missing results", "",
                 "No result file was found for the cells below, so they are not reported.", "",
                 table(["Cell", "Corner"], missing), ""]
    path = root() / output
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))
    return Path(output)


SIGNOFF_NAMES       = {"sky130_fd_sc_hd": "stasync_hd",       "sky130_fd_sc_hdll": "stasync_hdll"}
SIGNOFF_CELLS_NAMES = {"sky130_fd_sc_hd": "stasync_hd_cells", "sky130_fd_sc_hdll": "stasync_hdll_cells"}


def signoff_names(cells, corners):
    """The signoff configurations of a selection, None where signoff does not run on it."""
    from stasync.cli import SAMPLE_CELLS, SAMPLE_CORNERS

    if sorted(corners) != sorted(SAMPLE_CORNERS):
        return None
    if sorted(cells) == sorted(SAMPLE_CELLS):
        return SIGNOFF_NAMES
    if sorted(cells) == sorted(table_of_cells()["cell"]):
        return SIGNOFF_CELLS_NAMES
    return None


def listed(names):
    """Names as a sentence lists them: a, b and c."""
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def kit_section(libraries, corners, cells):
    """Median errors against the kit tables, as the last signoff run reported them.

    signoff runs on the sample and on every cell of the cell table at the sample
    corners, so other selections get no figure.
    """
    from stasync.cli import SAMPLE_CELLS, SAMPLE_CORNERS

    names = signoff_names(cells, corners)
    if names is None:
        return ["## 6. Kit comparison", "",
                f"signoff runs only at {' and '.join(SAMPLE_CORNERS)}, on the sample libraries, which hold "
                f"{listed(SAMPLE_CELLS)}, and on the libraries of every cell in the cell table. "
                "No kit comparison is given for this selection.", ""]
    rows, absent = [], []
    for library in libraries:
        path = build() / "signoff" / names[library] / "report.json"
        if not path.is_file():
            absent.append(library)
            continue
        figures = json.loads(path.read_text()).get("figures", {})
        for corner in corners:
            delays = figures.get(f"kit_median_error_{corner}_extracted_pct")
            constraints = figures.get(f"kit_median_error_{corner}_constraints_pct")
            rows.append([library, corner,
                         "not reported" if delays is None else f"{delays:.2f}",
                         "not reported" if constraints is None else f"{constraints:.2f}"])
    lines = ["## 6. Kit comparison", "",
             "The median errors of the written delays, slews and constraints against the kit's own",
             "tables at the same corner are those of the last `signoff run` on each library",
             "(its reference check). The bound on delays and slews is 10% for extracted netlists;",
             "constraints are reported by signoff and not judged there.", ""]
    if names is SIGNOFF_CELLS_NAMES:
        lines += ["For every cell in the cell table signoff runs the configurations "
                  f"{' and '.join(names.values())}, which read the committed libraries.", ""]
    if rows:
        lines += [table(["Library", "Corner", "Delays and slews (%)", "Constraints (%)"], rows), ""]
    for library in absent:
        where = library if names is SIGNOFF_NAMES else f"{library} with {names[library]}"
        lines += [f"signoff has not run on {where}, so its kit comparison is not reported.", ""]
    return lines


DECKS = (("baseline", "Baseline"), ("convergence", "Convergence rerun"), ("searches", "Window searches"),
         ("repeats", "Repeats"), ("hold", "Hold"))


def deck_keys(result):
    """Cell, corner and the rise and fall cache keys of each deck; a latch has no hold runs."""
    keys = result["metastability"]["keys"]
    row = [result["cell"], result["corner"]["name"]]
    latch = result.get("roles", {}).get("kind") == "latch"
    for deck, _ in DECKS:
        if deck == "hold" and latch:
            row.append("none, no slave")
            continue
        missing = [f"{deck}_{edge}" for edge in EDGES
                   if not isinstance(keys.get(f"{deck}_{edge}"), str) or not keys[f"{deck}_{edge}"]]
        if missing:
            raise ProjectError(f"{result['cell']}: no {', '.join(missing)} deck key in the result")
        row.append(" ".join(keys[f"{deck}_{edge}"] for edge in EDGES))
    return row
