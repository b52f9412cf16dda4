# =============================================================================
# pairs.py
# Requested cells in hd and hdll and their metastability
# =============================================================================

import math
import numbers
import re

from stasync import kit
from stasync.models import liberty
from stasync.project import ProjectError, load_result, result_path, root

REQUESTED = ["dfxtp_1", "dfrtp_1", "sdfrtp_1", "dlxtp_1", "dfrtp_4"]
LIBRARIES = ["sky130_fd_sc_hd", "sky130_fd_sc_hdll"]
CORNER    = "tt_025C_1v80"
FIGURES   = (("tau (ps)", 2), ("T0 (ps)", 3))     # title and decimals of each compared figure

# -----------------------------------------------------------------------------
# Presence
# -----------------------------------------------------------------------------

def cells_in(text):
    return set(re.findall(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', text, re.M))


def pairs(requested, texts):
    """Rows of (cell, {library: present}) for each requested cell, from kit Liberty texts."""
    if not requested:
        raise ValueError("no cells requested")
    present = {library: cells_in(text) for library, text in texts.items()}
    for library, cells in present.items():
        if not cells:
            raise ValueError(f"the {library} Liberty names no cell")
    return [(name, {library: f"{library}__{name}" in cells for library, cells in present.items()})
            for name in requested]


# -----------------------------------------------------------------------------
# Metastability
# -----------------------------------------------------------------------------

def short(library):
    """sky130_fd_sc_hdll -> hdll."""
    return library.rsplit("_", 1)[1]


def positive(cell, key, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ProjectError(f"{cell}: {key} {value!r} in the result is not a finite positive number")
    return float(value)


def figures_of(library, name):
    """(tau, T0) of a cell's passed result at CORNER, or the words that stand in their place."""
    cell = f"{library}__{name}"
    path = result_path(library, CORNER, cell)
    if not path.is_file():
        return "no result"
    result = load_result(path)
    if result["cell"] != cell:
        raise ProjectError(f"{cell}: its result file holds {result['cell']!r}")
    meta = result["metastability"]
    if liberty.tables_only(result):
        return "timing tables only"
    if "failed" in meta:
        return "metastability failed"
    if meta["passed"] is not True:
        try:
            failed = [check["name"] for check in meta["checks"] if check["passed"] is not True]
        except (KeyError, TypeError) as error:
            raise ProjectError(f"{cell}: the checks in the result are garbled ({error!r})") from None
        if not failed:
            raise ProjectError(f"{cell}: the result did not pass but names no failed check")
        return f"checks failed: {', '.join(failed)}"
    return positive(cell, "tau", meta["tau"]), positive(cell, "t0", meta["t0"])


def compare_rows(name):
    """Rows of tau and T0 of one pair and their ratio hdll/hd, or one row saying why there are none."""
    hd, hdll = (figures_of(library, name) for library in LIBRARIES)
    if isinstance(hd, str) or isinstance(hdll, str):
        return [[name, "tau and T0", *("passed" if isinstance(state, tuple) else state
                                       for state in (hd, hdll)), "not compared"]]

    rows = []
    for (title, digits), base, other in zip(FIGURES, hd, hdll):
        rows.append([name, title, f"{base * 1e12:.{digits}f}", f"{other * 1e12:.{digits}f}",
                     f"{other / base:.3f}"])
    return rows


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(line) + " |" for line in rows]
    return lines


def metastability_section(names):
    first, second = (short(library) for library in LIBRARIES)
    lines = ["## 2. Metastability", ""]
    if not names:
        return lines + ["No requested pair is present in both kits, so none is compared.", ""]
    return lines + [
        f"The table below gives tau and T0 at {CORNER} of the {first} and the {second} cell of each",
        f"pair present in both kits, and their ratio {second}/{first}. A pair is compared only where",
        "both cells have a result whose checks all passed. Otherwise its row gives the state of",
        "each cell's result and no figure.",
        "",
        *table(["Pair", "Figure", first, second, f"{second}/{first}"],
               [line for name in names for line in compare_rows(name)]),
        "",
        "The figures are read from the result files of the last `stasync characterise` run.",
        "Section 1 of the report Metastability of the characterised cells names the decks of",
        "that run by their cache keys.",
        "",
    ]


def write(output="reports/pairs.md"):
    texts = {library: kit.liberty_text(kit.liberty_path(library, CORNER)) for library in LIBRARIES}
    rows = pairs(REQUESTED, texts)
    presence = [[name, *("yes" if found[library] else "missing" for library in LIBRARIES),
                 "present" if all(found.values()) else "missing"] for name, found in rows]
    both     = [name for name, found in rows if all(found.values())]
    missing  = [name for name, found in rows if not all(found.values())]

    text = [
        f"<!-- generated by stasync pairs from the kits' Liberty and the result files at {CORNER}; do not edit -->",
        "",
        "# Requested cells in both kits",
        "",
        "## 1. Presence",
        "",
        "The table below gives, for each requested cell, whether each kit's Liberty at",
        f"{CORNER} holds it. A pair is characterised in both libraries only when both hold it.",
        "No nearer cell is substituted for a missing one.",
        "",
        *table(["Cell", *LIBRARIES, "Pair"], presence),
        "",
        f"Missing pairs: {', '.join(missing) if missing else 'none'}.",
        "",
        *metastability_section(both),
    ]
    path = root() / output
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))
    return output
