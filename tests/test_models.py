# =============================================================================
# test_models.py
# Committed libraries against sample, window tables, pending, report
# =============================================================================

import json
import math
import re
import tomllib
from pathlib import Path

import pytest

from stasync import kit
from stasync.models import liberty
from stasync.models.liberty import unit_scale
from stasync.project import library_of, liberty_path, table, window_table_path
from test_built import ACCURACY_GATES, TAU_BOUNDS, pending_rows

ROOT    = Path(__file__).parents[1]
MODELS  = ROOT / "models"
SAMPLE  = MODELS / "sample"
SIGNOFF = ROOT / "signoff"
REPORT  = ROOT / "reports" / "metastability.md"

CORNER    = "tt_025C_1v80"            # the committed libraries are at tt
MATCH     = 1e-9                      # library against window table, relative
CELLS     = list(table()["cell"])
LIBRARIES = sorted({library_of(cell) for cell in CELLS})

GROUP    = re.compile(r'^    cell \("([^"]+)"\) \{\n.*?^    \}$', re.M | re.S)
OPENING  = re.compile(r"^\s*cell\s*\(", re.M)
SYNC     = re.compile(r"^\s*(sync_\w+)\s*:\s*([^;]*);", re.M)
LEFT_OUT = re.compile(r"/\* metastability attributes left out: (.*?) \*/")
FAILED   = re.compile(r"metastability checks failed(?:: (.+))?")
MISSED   = re.compile(r"metastability failed: (.+)")
LEFT_ARC = re.compile(r"/\* (\w+) arc (\w+)->(\w+) left out: .*? by ([-+0-9.]+) ps against ([0-9.]+) ps \*/")
RUN      = re.compile(r"/\* deck keys: (.*?) \*/")
KEY      = re.compile(r"[0-9a-f]{12}")
SECTION  = re.compile(r"^## 1\. .*?(?=^## |\Z)", re.M | re.S)


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def read(path):
    """Text of a committed file; a missing one fails the test."""
    if not path.is_file():
        written = "; make library writes it" if path.parent == MODELS else ""
        pytest.fail(f"{path.relative_to(ROOT)} is missing{written}")
    return path.read_text()


def library_file(library):
    return MODELS / liberty_path(library, CORNER).name


def window_file(library):
    return MODELS / window_table_path(library, CORNER).name


def config_file(library):
    """signoff/stasync_hd_cells.toml for sky130_fd_sc_hd."""
    return SIGNOFF / f"stasync_{library.rsplit('_', 1)[1]}_cells.toml"


def cells_of(library):
    return [cell for cell in CELLS if library_of(cell) == library]


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def cell_groups(text):
    """Cell name to the whole text of its group; a group that cannot be read fails."""
    matches = list(GROUP.finditer(text))
    names = [match.group(1) for match in matches]
    assert names, "no cell group"
    assert len(names) == len(OPENING.findall(text)), "a cell group is not in the writer's layout"
    assert len(set(names)) == len(names), "a cell appears twice"
    return {match.group(1): match.group(0) for match in matches}


def sync_attributes(group):
    """Metastability attribute to its value, in the library time unit."""
    values = {}
    for name, text in SYNC.findall(group):
        try:
            values[name] = float(text)
        except ValueError:
            values[name] = math.nan
    return values


def names_cell(row, cell):
    return row.split()[0] == f"stasync:cell:{cell}" or re.search(rf"\b{re.escape(cell)}\b", row) is not None


def row_reason(row):
    parts = row.split(None, 1)
    return parts[1] if len(parts) == 2 else ""


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
# Each returns the problems it finds, so the planted cases below run the very
# checks that the committed files go through.

def sample_problems(full, sample):
    """Each sample cell's group in the full library, whole and unchanged."""
    groups = cell_groups(full)
    problems = []
    for cell, group in cell_groups(sample).items():
        if cell not in groups:
            problems.append(f"{cell} of the sample is not in the full library")
        elif groups[cell] != group:
            # both end at their closing brace, so a longer group differs at a line
            lines = zip(groups[cell].splitlines(), group.splitlines())
            first = next(pair for pair in lines if pair[0] != pair[1])
            problems.append(f"{cell} differs from the sample: {first[0].strip()!r} "
                            f"against {first[1].strip()!r}")
    return problems


def window_problems(text, window_text):
    """sync_tau inside the tt bound, and tau, t0, t_min as in the window table."""
    scale = kit.read_header(text).time_scale
    windows = tomllib.loads(window_text)
    unit = windows.get("time_unit")
    if not isinstance(unit, str):
        return ["the window table has no time_unit"]
    window_scale = unit_scale(unit, "time_unit")
    entries = windows.get("cell", {})
    low, high = TAU_BOUNDS["tt"]

    problems, timed = [], []
    for cell, group in cell_groups(text).items():
        values = sync_attributes(group)
        if "sync_tau" not in values:
            continue
        timed.append(cell)
        tau = values["sync_tau"] * scale
        if not low <= tau <= high:
            problems.append(f"{cell}: sync_tau {tau * 1e12:.6g} ps is outside the tt bound "
                            f"{low * 1e12:g} to {high * 1e12:g} ps")
        if cell not in entries:
            problems.append(f"{cell} has sync_tau but no window table entry")
            continue
        for name, key in (("sync_tau", "tau"), ("sync_t0", "t0"), ("sync_t_min", "t_min")):
            if name not in values or key not in entries[cell]:
                problems.append(f"{cell}: no {name} or no window table {key}")
                continue
            written, tabled = values[name] * scale, entries[cell][key] * window_scale
            if not math.isclose(written, tabled, rel_tol=MATCH, abs_tol=0):
                problems.append(f"{cell}: {name} {written:.12g} s is not the window table's "
                                f"{key} {tabled:.12g} s")
    if not timed:
        problems.append("no cell has sync_tau")
    for cell in sorted(set(entries) - set(timed)):
        problems.append(f"the window table holds {cell}, which has no sync_tau")
    return problems


def pending_problems(text, rows):
    """Each left-out cell named by a pending row that quotes its failed checks.

    A cell whose metastability part failed names no check, so its row need
    only name the cell.
    """
    problems = []
    for cell, group in cell_groups(text).items():
        for reason in LEFT_OUT.findall(group):
            if MISSED.fullmatch(reason):
                if not any(names_cell(row, cell) for row in rows):
                    problems.append(f"{cell} is left out ({reason}) and no pending row names it")
                continue
            failed = FAILED.fullmatch(reason)
            names = failed.group(1).split(", ") if failed and failed.group(1) else []
            if failed and not names:
                problems.append(f"{cell}: left out for failed checks that it does not name")
                continue
            gates = [name for name in names if name in ACCURACY_GATES]
            if gates:
                problems.append(f"{cell} missed the accuracy gate {', '.join(gates)}, "
                                f"which is never pending")
                continue
            naming = [row for row in rows if names_cell(row, cell)]
            quoting = [row for row in naming
                       if all(re.search(rf"\b{re.escape(name)}\b", row_reason(row)) for name in names)]
            if not naming:
                problems.append(f"{cell} is left out ({reason}) and no pending row names it")
            elif not quoting:
                problems.append(f"no pending row of {cell} quotes {', '.join(names)}")
    return problems


def arc_problems(text, rows):
    """Each constraint arc left out for its lookup between grid points stands in a row with its error."""
    problems = []
    for cell, group in cell_groups(text).items():
        for timing_type, related, pin, error, limit in LEFT_ARC.findall(group):
            quoting = [row for row in rows if names_cell(row, cell) and timing_type in row
                       and f"{error} ps against {limit} ps" in row_reason(row)]
            if not quoting:
                problems.append(f"{cell} {timing_type} arc {related}->{pin} is left out and no pending row "
                                f"quotes it with {error} ps against {limit} ps")
    return problems


def missing_problems(cells, text, rows):
    """Each cell in the library or named by a pending row."""
    groups = cell_groups(text)
    return [f"{cell} is neither in the library nor in signoff/pending" for cell in cells
            if cell not in groups and not any(names_cell(row, cell) for row in rows)]


def config_problems(config_text, cells):
    """The [library] cells list of a signoff configuration against the cell table."""
    listed = tomllib.loads(config_text).get("library", {}).get("cells")
    if not isinstance(listed, list):
        return ["the configuration has no [library] cells list"]
    problems = [f"{cell} is listed twice" for cell in sorted(set(listed)) if listed.count(cell) > 1]
    problems += [f"{cell} of cells.toml is not listed" for cell in cells if cell not in listed]
    problems += [f"{cell} is listed but not in cells.toml" for cell in listed if cell not in cells]
    return problems


TABLES_ONLY = f"metastability attributes left out: {liberty.TABLES_ONLY}"


def run_problems(text, report, corner):
    """Each cell group names its run, and each key stands in its row of report section 1."""
    section = SECTION.search(report)
    if section is None:
        return ["the report has no section 1"]
    problems = []
    for cell, group in cell_groups(text).items():
        runs = RUN.findall(group)
        if TABLES_ONLY in group:
            # timing tables alone: no run, and the report says it leaves the cell out
            if runs:
                problems.append(f"{cell} has its tables only but names a run")
            elif not re.search(rf"The report leaves out [^.]*\b{cell}\b", report):
                problems.append(f"{cell} has its tables only and the report does not say it leaves it out")
            continue
        if any(MISSED.fullmatch(reason) for reason in LEFT_OUT.findall(group)):
            # failed metastability part: no run, and the report's one line on it names the cell
            if runs:
                problems.append(f"{cell} failed its metastability part but names a run")
            elif not re.search(rf"^The report leaves out .*\b{cell} at {corner} \(", report, re.M):
                problems.append(f"{cell} failed its metastability part and the report does not say "
                                "it leaves it out")
            continue
        if len(runs) != 1:
            problems.append(f"{cell} names {len(runs)} runs, not one")
            continue
        rows = [line for line in section.group(0).splitlines()
                if line.startswith(f"| {cell} | {corner} |")]
        if len(rows) != 1:
            problems.append(f"{cell} {corner} has {len(rows)} rows in section 1 of the report, not one")
            continue
        for pair in runs[0].split(", "):
            name, _, key = pair.partition(" ")
            if not KEY.fullmatch(key):
                problems.append(f"{cell}: deck key {pair!r} is not a name and twelve hex digits")
            elif not re.search(rf"\b{key}\b", rows[0]):
                problems.append(f"{cell}: deck key {name} {key} is not in its row of the report")
    return problems


# -----------------------------------------------------------------------------
# Committed libraries
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("library", LIBRARIES)
def test_full_library_holds_each_sample_group_unchanged(library):
    name = library_file(library).name
    problems = sample_problems(read(library_file(library)), read(SAMPLE / name))
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("library", LIBRARIES)
def test_sync_tau_in_bound_and_equal_to_the_window_table(library):
    problems = window_problems(read(library_file(library)), read(window_file(library)))
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("library", LIBRARIES)
def test_left_out_cells_stand_in_pending(library):
    problems = pending_problems(read(library_file(library)), pending_rows())
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("library", LIBRARIES)
def test_left_out_arcs_stand_in_pending(library):
    problems = arc_problems(read(library_file(library)), pending_rows())
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("library", LIBRARIES)
def test_every_cell_in_the_library_or_pending(library):
    problems = missing_problems(cells_of(library), read(library_file(library)), pending_rows())
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("library", LIBRARIES)
def test_signoff_configuration_lists_every_cell(library):
    problems = config_problems(read(config_file(library)), cells_of(library))
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("library", LIBRARIES)
def test_every_cell_names_its_run_in_the_report(library):
    problems = run_problems(read(library_file(library)), read(REPORT), CORNER)
    assert not problems, "\n".join(problems)


# -----------------------------------------------------------------------------
# Planted copies
# -----------------------------------------------------------------------------
# Each check runs on the committed sample, changed in memory, and must fail.

HD   = "sky130_fd_sc_hd"
CELL = "sky130_fd_sc_hd__dfxtp_1"


def sample_texts(library=HD):
    """The committed sample library and window table of one library, holding its first cell alone.

    The hd sample holds a flip-flop and the latch; the cases below change one
    cell, so the other is taken out of both texts first.
    """
    text = read(SAMPLE / library_file(library).name)
    window_text = read(SAMPLE / window_file(library).name)
    groups = cell_groups(text)
    first = sorted(groups)[0]
    for cell, group in groups.items():
        if cell != first:
            text = changed(text, group + "\n", "")
            window_text = re.sub(rf"\n\[cell\.{re.escape(cell)}\]\n.*?(?=\n\[cell\.|\Z)", "",
                                 window_text, flags=re.S)
    return text, window_text


def changed(text, old, new):
    assert text.count(old) == 1, f"{old!r} is not once in the text"
    return text.replace(old, new)


def sync_line(text, name, cell=CELL):
    return re.search(rf"^\s*{name} : [^;]*;", cell_groups(text)[cell], re.M).group(0)


def with_sync(text, name, value, cell=CELL):
    line = sync_line(text, name, cell)
    return changed(text, line, re.sub(r": [^;]*;", f": {value};", line))


def with_window(window_text, key, value):
    """The first cell's window table key set to value."""
    return re.sub(rf"^({key}\s*=\s*).*$", rf"\g<1>{value}", window_text, count=1, flags=re.M)


def test_sample_equals_itself_and_a_changed_group_fails():
    sample, _ = sample_texts()
    assert sample_problems(sample, sample) == []
    area = re.search(r"^        area : [^;]*;", sample, re.M).group(0)
    problems = sample_problems(changed(sample, area, "        area : 20.01920001;"), sample)
    assert problems == [f"{CELL} differs from the sample: 'area : 20.01920001;' "
                        f"against '{area.strip()}'"]
    group = cell_groups(sample)[CELL]
    longer = changed(sample, group, group.replace("\n    }", "\n        /* one more line */\n    }"))
    assert sample_problems(longer, sample) == [f"{CELL} differs from the sample: "
                                               f"'/* one more line */' against '}}'"]
    dropped = changed(sample, group, "")
    with pytest.raises(AssertionError, match="no cell group"):
        sample_problems(dropped, sample)


def test_sample_cell_missing_from_the_full_library_fails():
    hd, _ = sample_texts()
    hdll, _ = sample_texts("sky130_fd_sc_hdll")
    assert sample_problems(hdll, hd) == [f"{CELL} of the sample is not in the full library"]


def test_sample_window_table_agrees():
    for library in LIBRARIES:
        assert window_problems(*sample_texts(library)) == []


def test_sync_tau_in_picoseconds_fails():
    text, window_text = sample_texts()
    value = float(sync_line(text, "sync_tau").split(":")[1].rstrip(";"))
    problems = window_problems(with_sync(text, "sync_tau", f"{value * 1e3:.10g}"), window_text)
    assert len(problems) == 2
    assert "outside the tt bound 10 to 200 ps" in problems[0]
    assert "sync_tau" in problems[1] and "is not the window table's tau" in problems[1]


def test_time_unit_read_from_the_header():
    # the same taus in a library whose time unit is the picosecond
    text, window_text = sample_texts()
    in_ps = changed(text, 'time_unit : "1ns";', 'time_unit : "1ps";')
    for name in ("sync_tau", "sync_t0", "sync_t_min"):
        value = float(sync_line(in_ps, name).split(":")[1].rstrip(";"))
        in_ps = with_sync(in_ps, name, repr(value * 1e3))
    assert window_problems(in_ps, window_text) == []


@pytest.mark.parametrize("tau, inside", [
    ("0.1999999999", True), ("0.2000000001", False),
    ("0.01000000000", True), ("0.009999999999", False),
])
def test_tau_bound_just_inside_and_just_past(tau, inside):
    text, window_text = sample_texts()
    problems = window_problems(with_sync(text, "sync_tau", tau), with_window(window_text, "tau", tau))
    assert (problems == []) is inside, problems


@pytest.mark.parametrize("key", ["tau", "t0", "t_min"])
@pytest.mark.parametrize("share, agrees", [(2e-9, False), (-2e-9, False), (0.5e-9, True), (-0.5e-9, True)])
def test_window_table_match_just_inside_and_just_past(key, share, agrees):
    text, window_text = sample_texts()
    value = tomllib.loads(window_text)["cell"][CELL][key]
    problems = window_problems(text, with_window(window_text, key, repr(value * (1 + share))))
    assert (problems == []) is agrees, problems


def test_window_table_entry_missing_or_extra_fails():
    text, window_text = sample_texts()
    problems = window_problems(text, window_text.replace(f"[cell.{CELL}]", "[cell.sky130_fd_sc_hd__nokit_1]"))
    assert problems == [f"{CELL} has sync_tau but no window table entry",
                        "the window table holds sky130_fd_sc_hd__nokit_1, which has no sync_tau"]


def test_garbled_library_or_window_table_fails():
    text, window_text = sample_texts()
    problems = window_problems(with_sync(text, "sync_tau", "0.07x"), window_text)
    assert "sync_tau nan ps is outside the tt bound" in problems[0]
    untimed = re.sub(r"^time_unit *= .*\n", "", window_text, flags=re.M)
    assert window_problems(text, untimed) == ["the window table has no time_unit"]
    with pytest.raises(AssertionError, match="not in the writer's layout"):
        stray = '  cell ("sky130_fd_sc_hd__nokit_1") { }\n'
        window_problems(text[:text.rindex("}")] + stray + "}\n", window_text)


def test_library_without_sync_tau_fails():
    text, window_text = sample_texts()
    untimed = changed(text, sync_line(text, "sync_tau"), "")
    assert window_problems(untimed, window_text) == [
        "no cell has sync_tau", f"the window table holds {CELL}, which has no sync_tau"]


def left_out(reason, cell=CELL):
    """The sample with cell's metastability attributes replaced by a left-out comment."""
    text, _ = sample_texts()
    group = cell_groups(text)[cell]
    kept = [line for line in group.splitlines() if "sync_" not in line]
    kept.insert(2, f"        /* metastability attributes left out: {reason} */")
    return changed(text, group, "\n".join(kept))


QUOTING     = f"stasync:cell:{CELL}   convergence_line 0.612 ps against 0.500 ps and kick 1.9 % against 1.0 %"
MISSED_FIT  = "metastability failed: baseline fit: rise side 0: the fit range cannot start at rank 3 of 12"
MISSED_GATE = "metastability failed: analysis: held_out has no point past the fit"     # names no check


@pytest.mark.parametrize("reason, rows, problem", [
    ("metastability checks failed: convergence_line, kick", [QUOTING], None),
    ("metastability checks failed: convergence_line, kick",
     [f"stasync:model:convergence    {CELL} convergence_line 0.612 ps and kick 1.9 %"], None),
    ("metastability checks failed: convergence_line, kick", [],
     f"{CELL} is left out (metastability checks failed: convergence_line, kick) and no pending row names it"),
    ("metastability checks failed: convergence_line, kick",
     ["stasync:cell:sky130_fd_sc_hd__dfxtp_2   convergence_line and kick missed"],
     f"{CELL} is left out (metastability checks failed: convergence_line, kick) and no pending row names it"),
    ("metastability checks failed: convergence_line, kick",
     [f"stasync:cell:{CELL}   convergence_line 0.612 ps against 0.500 ps"],
     f"no pending row of {CELL} quotes convergence_line, kick"),
    ("metastability checks failed: convergence_line, kick",
     [f"stasync:cell:{CELL}   convergence_line missed", f"stasync:cell:{CELL}   kick missed"],
     f"no pending row of {CELL} quotes convergence_line, kick"),
    ("metastability checks failed: kick", [f"stasync:cell:{CELL}   kick_tau missed"],
     f"no pending row of {CELL} quotes kick"),
    ("metastability checks failed: kick", [f"stasync:kick:{CELL}"],
     f"no pending row of {CELL} quotes kick"),
    ("metastability checks failed", [QUOTING],
     f"{CELL}: left out for failed checks that it does not name"),
    ("metastability checks failed: convergence_line, clock_to_q", [QUOTING + " and clock_to_q"],
     f"{CELL} missed the accuracy gate clock_to_q, which is never pending"),
    ("metastability checks failed: held_out", [f"stasync:cell:{CELL}   held_out missed"],
     f"{CELL} missed the accuracy gate held_out, which is never pending"),
    ("metastability checks failed: window", [f"stasync:cell:{CELL}   window missed"],
     f"{CELL} missed the accuracy gate window, which is never pending"),
    ("metastability not characterised, tables only", [f"stasync:cell:{CELL}   tables only"], None),
    ("metastability not characterised, tables only", [],
     f"{CELL} is left out (metastability not characterised, tables only) and no pending row names it"),
    ("metastability result has no window", [f"stasync:cell:{CELL}   window model not written"], None),
    ("metastability result has no window", [],
     f"{CELL} is left out (metastability result has no window) and no pending row names it"),
    (MISSED_FIT, [f"stasync:cell:{CELL}   the baseline fit cannot start at ff_100C_1v95"], None),
    (MISSED_FIT, [f"stasync:corner:ff_100C_1v95   {CELL} baseline fit cannot start"], None),
    (MISSED_FIT, [], f"{CELL} is left out ({MISSED_FIT}) and no pending row names it"),
    (MISSED_FIT, ["stasync:cell:sky130_fd_sc_hd__dfxtp_2   the baseline fit cannot start"],
     f"{CELL} is left out ({MISSED_FIT}) and no pending row names it"),
    (MISSED_GATE, [f"stasync:cell:{CELL}   analysis failed"], None),
])
def test_left_out_cell_against_pending(reason, rows, problem):
    problems = pending_problems(left_out(reason), rows)
    assert problems == ([] if problem is None else [problem])


ARC_LEFT_OUT = ("        /* hold_rising arc CLK->D left out: fall_constraint at related_pin_transition 1 and "
                "constrained_pin_transition 1 (1ns) misses its direct value by +4.30 ps against 2.00 ps */")
ARC_ROW      = f"stasync:arc:{CELL}/hold_rising   the lookup misses by +4.30 ps against 2.00 ps"


@pytest.mark.parametrize("rows, problem", [
    ([ARC_ROW], None),
    ([], "no pending row"),
    ([ARC_ROW.replace("+4.30", "+4.31")], "no pending row"),
    ([ARC_ROW.replace("hold_rising", "setup_rising")], "no pending row"),
    ([ARC_ROW.replace(CELL, "sky130_fd_sc_hd__dfxtp_2")], "no pending row"),
], ids=["quoted", "no_row", "other_figure", "other_arc", "other_cell"])
def test_left_out_arc_against_pending(rows, problem):
    text, _ = sample_texts()
    group = cell_groups(text)[CELL]
    lines = group.splitlines()
    planted = changed(text, group, "\n".join([*lines[:2], ARC_LEFT_OUT, *lines[2:]]))
    problems = arc_problems(planted, rows)
    if problem is None:
        assert problems == []
    else:
        assert len(problems) == 1 and problem in problems[0]


def test_sample_has_nothing_left_out():
    text, _ = sample_texts()
    assert pending_problems(text, []) == []


def test_cell_missing_from_the_library_needs_a_pending_row():
    text, _ = sample_texts()
    cells = [CELL, "sky130_fd_sc_hd__dfrtp_1"]
    assert missing_problems(cells, text, ["stasync:cell:sky130_fd_sc_hd__dfrtp_1   not characterised yet"]) == []
    assert missing_problems(cells, text, ["stasync:arc:clear   sky130_fd_sc_hd__dfrtp_1 has no clear arc"]) == []
    assert missing_problems(cells, text, ["stasync:cell:sky130_fd_sc_hd__dfrtp_4   not characterised yet"]) == [
        "sky130_fd_sc_hd__dfrtp_1 is neither in the library nor in signoff/pending"]
    assert missing_problems(cells, text, []) == [
        "sky130_fd_sc_hd__dfrtp_1 is neither in the library nor in signoff/pending"]


def config(cells):
    return f'kind = "models"\n\n[library]\ncells      = {json.dumps(cells)}\nparasitics = "c"\n'


def test_configuration_missing_a_cell_fails():
    cells = cells_of(HD)
    assert len(cells) >= 2
    assert config_problems(config(cells), cells) == []
    assert config_problems(config(cells[::-1]), cells) == []
    assert config_problems(config(cells[:-1]), cells) == [f"{cells[-1]} of cells.toml is not listed"]
    assert config_problems(config(cells[1:]), cells) == [f"{cells[0]} of cells.toml is not listed"]
    assert config_problems(config(cells + ["sky130_fd_sc_hd__nokit_1"]), cells) == [
        "sky130_fd_sc_hd__nokit_1 is listed but not in cells.toml"]
    assert config_problems(config(cells + cells[:1]), cells) == [f"{cells[0]} is listed twice"]
    assert config_problems('kind = "models"\n', cells) == ["the configuration has no [library] cells list"]


DECKS = ("baseline_rise", "baseline_fall", "searches_rise", "searches_fall",
         "repeats_rise", "repeats_fall", "hold_rise", "hold_fall")


def report_row(report, cell=CELL):
    [row] = [line for line in SECTION.search(report).group(0).splitlines()
             if line.startswith(f"| {cell} | {CORNER} |")]
    return row


def named_run(text, report, cell=CELL):
    """The sample with cell's run named by the keys of its report row, in the writer's form."""
    keys = dict(zip(DECKS, KEY.findall(report_row(report, cell))))
    assert len(keys) == len(DECKS)
    comment = f"/* deck keys: {', '.join(f'{name} {keys[name]}' for name in sorted(keys))} */"
    text = re.sub(r"^ *" + RUN.pattern + r"\n", "", text, flags=re.M)
    area = re.search(r"^        area : [^;]*;", cell_groups(text)[cell], re.M).group(0)
    return changed(text, area, f"{area}\n        {comment}"), keys


def test_run_named_in_the_report_passes_and_a_foreign_key_fails():
    report = read(REPORT)
    sample, _ = sample_texts()
    text, keys = named_run(sample, report)
    assert run_problems(text, report, CORNER) == []

    # a key the report does not hold, in the library or by the report
    foreign = changed(text, keys["hold_fall"], "0123456789ab")
    assert run_problems(foreign, report, CORNER) == [
        f"{CELL}: deck key hold_fall 0123456789ab is not in its row of the report"]
    row = report_row(report)
    dropped = changed(report, row, row.replace(keys["baseline_rise"], "0123456789ab"))
    assert run_problems(text, dropped, CORNER) == [
        f"{CELL}: deck key baseline_rise {keys['baseline_rise']} is not in its row of the report"]


def test_key_of_another_cell_row_fails():
    report = read(REPORT)
    sample, _ = sample_texts()
    text, keys = named_run(sample, report)
    other = KEY.findall(report_row(report, "sky130_fd_sc_hdll__dfrtp_1"))[0]
    assert run_problems(changed(text, keys["repeats_rise"], other), report, CORNER) == [
        f"{CELL}: deck key repeats_rise {other} is not in its row of the report"]


def test_cell_without_its_run_or_row_fails():
    report = read(REPORT)
    sample, _ = sample_texts()
    text, keys = named_run(sample, report)
    unnamed = re.sub(r"^ *" + RUN.pattern + r"\n", "", text, flags=re.M)
    assert run_problems(unnamed, report, CORNER) == [f"{CELL} names 0 runs, not one"]
    row = report_row(report)
    assert run_problems(text, changed(report, row + "\n", ""), CORNER) == [
        f"{CELL} {CORNER} has 0 rows in section 1 of the report, not one"]
    assert run_problems(text, report, "ss_n40C_1v44") == [
        f"{CELL} ss_n40C_1v44 has 0 rows in section 1 of the report, not one"]
    assert run_problems(text, report.replace("## 1. Run", "## 1 Run"), CORNER) == [
        "the report has no section 1"]
    short = changed(text, keys["hold_rise"], keys["hold_rise"][:11])
    assert run_problems(short, report, CORNER) == [
        f"{CELL}: deck key 'hold_rise {keys['hold_rise'][:11]}' is not a name and twelve hex digits"]


def tables_only(text, cell=CELL):
    """The sample with cell's metastability replaced by the tables-only comment."""
    group = cell_groups(text)[cell]
    kept = [line for line in group.splitlines() if "sync_" not in line and "deck keys" not in line]
    kept.insert(2, f"        /* {TABLES_ONLY} */")
    return changed(text, group, "\n".join(kept))


def test_tables_only_cell_needs_no_run_but_the_report_must_leave_it_out():
    report = read(REPORT)
    sample, _ = sample_texts()
    text = tables_only(sample)
    named = report.replace("## 2. Results", f"The report leaves out {CELL}, whose timing tables alone "
                                            "are characterised.\n\n## 2. Results", 1)
    assert run_problems(text, named, CORNER) == []
    assert run_problems(text, report, CORNER) == [
        f"{CELL} has its tables only and the report does not say it leaves it out"]

    # a tables-only group that still names a run
    with_run, _ = named_run(text, report)
    assert run_problems(with_run, named, CORNER) == [f"{CELL} has its tables only but names a run"]


def test_cell_whose_metastability_failed_needs_no_run_but_the_report_must_leave_it_out():
    report = read(REPORT)
    text = re.sub(r"^ *" + RUN.pattern + r"\n", "", left_out(MISSED_FIT), flags=re.M)
    named = report.replace("## 2. Results", f"The report leaves out {CELL} at {CORNER} (baseline fit: rise "
                                            "side 0: the fit range cannot start at rank 3 of 12), whose "
                                            "metastability characterisation failed and whose timing tables "
                                            "alone are kept.\n\n## 2. Results", 1)
    assert run_problems(text, named, CORNER) == []
    assert run_problems(text, report, CORNER) == [
        f"{CELL} failed its metastability part and the report does not say it leaves it out"]
    assert run_problems(text, named, "ss_n40C_1v44") == [
        f"{CELL} failed its metastability part and the report does not say it leaves it out"]

    # a failed group that still names a run
    with_run, _ = named_run(text, report)
    assert run_problems(with_run, named, CORNER) == [f"{CELL} failed its metastability part but names a run"]
