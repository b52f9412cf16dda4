# =============================================================================
# test_built.py
# Checks on the sample that CI has just characterised
# =============================================================================

import copy
import json
import math
import re
import tomllib
from pathlib import Path

import pytest

from stasync import kit
from stasync.cli import SAMPLE_CELLS, SAMPLE_CORNERS
from stasync.project import liberty_path, library_of, result_path, table

# Absolute tau bounds per corner group, in seconds.
TAU_BOUNDS = {
    "tt": (10e-12, 200e-12),
    "ff": (10e-12, 200e-12),
    "ss": (20e-12, 2e-9),
    "ss_1v44": (50e-12, 50e-9),
}

SAMPLES = [(cell, corner) for cell in SAMPLE_CELLS for corner in SAMPLE_CORNERS]


def load(cell, corner):
    path = result_path(library_of(cell), corner, cell)
    assert path.is_file(), f"{path} is missing: run stasync characterise"
    return json.loads(path.read_text())


def group(corner):
    process = corner["process"]
    if process == "ss":
        return "ss_1v44" if abs(corner["vdd"] - 1.44) < 1e-6 else "ss"
    return process


# -----------------------------------------------------------------------------
# Fit checks of the sample
# -----------------------------------------------------------------------------

ACCURACY_GATES = ("held_out", "clock_to_q", "window")


def pending_rows():
    path = Path(__file__).parents[1] / "signoff" / "pending"
    return [line for line in path.read_text().splitlines() if line and not line.startswith("#")]


@pytest.mark.built
@pytest.mark.parametrize("cell, corner", SAMPLES)
def test_sample_meets_the_accuracy_gates(cell, corner):
    checks = {check["name"]: check for check in load(cell, corner)["metastability"]["checks"]}
    for name in ACCURACY_GATES:
        assert name in checks, f"{cell} {corner}: no {name} check"
        assert checks[name]["passed"], f"{cell} {corner}: {name} missed: {checks[name]}"


def named(name, text):
    """True where text holds name whole, as sky130_fd_sc_hdll__tt_025C_1v80_stasync.lib holds its corner."""
    return re.search(rf"(?<![A-Za-z0-9]){re.escape(name)}(?![A-Za-z0-9])", text) is not None


def rows_for(rows, cell, corner):
    """The pending rows of one cell at one corner, keyed as signoff/pending writes them.

    The cell's own row, stasync:cell:CELL, stands at each corner of
    cells.toml that its reason names, and at every corner where it names
    none. Signoff's keys name CELL/CORNER among their parts, as in
    stasync_hd_cells:liberty:CELL/CORNER/present.
    """
    found = []
    for row in rows:
        key, _, reason = row.partition(" ")
        if key == f"stasync:cell:{cell}":
            corners = [name for name in table()["corner"] if named(name, reason)]
            if corner in corners or not corners:
                found.append(row)
        elif re.search(rf"(?:^|[:/]){re.escape(cell)}/{re.escape(corner)}(?:/|$)", key):
            found.append(row)
    return found


def check_misses_stand_in_pending(checks, rows, label):
    """A missed check that is no accuracy gate stands in a row; a cell that misses none has no row."""
    failed = [check["name"] for check in checks
              if not check["passed"] and check["name"] not in ACCURACY_GATES]
    for name in failed:
        assert any(re.search(r"\b%s\b" % name, row) for row in rows), \
            f"{label}: {name} missed and is not in signoff/pending"
    if not failed:
        assert not rows, f"{label} passes, so its pending row must go: {rows}"


# A pending row quotes each missed figure as "CHECK VALUE UNIT against LIMIT UNIT".
QUOTE = re.compile(r"\b(\w+) ([-+0-9.]+) (ps|%) against ([-+0-9.]+) (ps|%)")
SCALE = {"ps": 1e12, "%": 1.0}


def check_pending_figures(checks, rows, label):
    """Each figure a row quotes is a missed check's value and limit, to the digits quoted."""
    by_name = {check["name"]: check for check in checks}
    for row in rows:
        quotes = QUOTE.findall(row)
        assert quotes, f"{label}: pending row quotes no figure: {row}"
        for name, value, unit, limit, limit_unit in quotes:
            assert name in by_name, f"{label}: pending row quotes {name}, which the result lacks"
            check = by_name[name]
            assert not check["passed"], f"{label}: pending row quotes {name}, which passed"
            for quoted, measured, shown in ((value, check["value"], unit), (limit, check["limit"], limit_unit)):
                digits = len(quoted.split(".")[1]) if "." in quoted else 0
                assert abs(float(quoted) - measured * SCALE[shown]) <= 0.5 * 10 ** -digits + 1e-12, \
                    (f"{label}: pending row quotes {name} {quoted} {shown}; "
                     f"the result has {measured * SCALE[shown]:.6g}")


@pytest.mark.built
@pytest.mark.parametrize("cell, corner", SAMPLES)
def test_other_misses_stand_in_pending(cell, corner):
    """A missed check that is no accuracy gate leaves sync_tau out and stands in signoff/pending."""
    checks = load(cell, corner)["metastability"]["checks"]
    check_misses_stand_in_pending(checks, rows_for(pending_rows(), cell, corner), f"{cell} {corner}")


@pytest.mark.built
@pytest.mark.parametrize("cell, corner", SAMPLES)
def test_pending_figures_are_those_of_the_result(cell, corner):
    checks = load(cell, corner)["metastability"]["checks"]
    check_pending_figures(checks, rows_for(pending_rows(), cell, corner), f"{cell} {corner}")


@pytest.mark.built
@pytest.mark.parametrize("cell, corner", SAMPLES)
def test_deepest_data_times_read_back_exactly(cell, corner):
    """Six-digit substitution loses nothing: the deepest decks are distinct and exact."""
    runs = load(cell, corner)["metastability"]["runs"]["baseline"]
    for edge, run in runs.items():
        for side in (0, 1):
            deepest = sorted((s for s in run["samples"] if s["side"] == side),
                             key=lambda s: s["delta"])[:4]
            times = [sample["data_time"] for sample in deepest]
            assert len(set(times)) == len(times), f"{edge} side {side}: repeated data times"
            for sample in deepest:
                assert abs(sample["data_time"] - sample["actual"]) <= 1e-21
                assert abs(sample["actual"] - sample["target"]) <= 1e-20


# -----------------------------------------------------------------------------
# Pending checks on planted rows
# -----------------------------------------------------------------------------
# No build needed: each assertion of the two pending checks must fail on a
# planted row or result. The planted cell misses convergence_t0 by 0.553 ps
# against 0.500 ps and convergence_tau by 1.2% against 1.0%.

PLANTED = "sky130_fd_sc_hd__dfxtp_1"
AT      = "tt_025C_1v80"
QUOTED  = (f"stasync:cell:{PLANTED}   its rerun moves the window lines by convergence_t0 0.553 ps "
           f"against 0.500 ps and tau by convergence_tau 1.2 % against 1.0 %")


def planted_checks(t0=0.553e-12, t0_limit=0.5e-12, tau_passed=False):
    return [
        {"name": "held_out",        "passed": True,       "value": 1.5e-12,  "limit": 29.2e-12},
        {"name": "convergence_t0",  "passed": False,      "value": t0,       "limit": t0_limit},
        {"name": "convergence_tau", "passed": tau_passed, "value": 1.2,      "limit": 1.0},
    ]


def passed_checks():
    return [dict(check, passed=True) for check in planted_checks()]


def test_rows_for_takes_the_keys_as_written():
    rows = [
        f"stasync:cell:{PLANTED}   misses at {AT}",
        f"stasync:cell:{PLANTED}   misses in models/sky130_fd_sc_hd__{AT}_stasync.lib",
        f"stasync:cell:{PLANTED}   misses at ss_n40C_1v44 only",
        f"stasync:cell:{PLANTED}   misses wherever it is run",
        f"stasync_hd_cells:liberty:{PLANTED}/{AT}/present   not written",
        f"stasync_hd_cells:liberty:{PLANTED}/ss_n40C_1v44/present   not written",
        f"stasync:cell:sky130_fd_sc_hd__dfxtp_2   misses at {AT}",
        f"stasync_hd_cells:liberty:sky130_fd_sc_hd__dfxtp_2/{AT}/present   not written",
        f"stasync:model:per_side   hd dfxtp_1's falling-data side, {PLANTED} at {AT}",
    ]
    assert rows_for(rows, PLANTED, AT) == [rows[0], rows[1], rows[3], rows[4]]
    assert rows_for(rows, PLANTED, "ss_n40C_1v44") == [rows[2], rows[3], rows[5]]


def test_quoted_misses_stand_in_pending_and_match():
    check_misses_stand_in_pending(planted_checks(), [QUOTED], PLANTED)
    check_pending_figures(planted_checks(), [QUOTED], PLANTED)
    check_misses_stand_in_pending(passed_checks(), [], PLANTED)


@pytest.mark.parametrize("rows", [[], [f"stasync:cell:{PLANTED}   convergence_tau 1.2 % against 1.0 %"]],
                         ids=["no_row", "row_of_another_check"])
def test_missed_check_without_a_row_fails(rows):
    message = f"{PLANTED}: convergence_t0 missed and is not in signoff/pending"
    with pytest.raises(AssertionError, match=message):
        check_misses_stand_in_pending(planted_checks(), rows, PLANTED)


def test_passed_cell_with_a_row_fails():
    with pytest.raises(AssertionError, match=f"{PLANTED} passes, so its pending row must go"):
        check_misses_stand_in_pending(passed_checks(), [QUOTED], PLANTED)


# Quoted to three decimals, so each figure may lie 0.0005 ps either side.
@pytest.mark.parametrize("t0, t0_limit", [
    (0.55349e-12, 0.5e-12),
    (0.55251e-12, 0.5e-12),
    (0.553e-12,   0.50049e-12),
    (0.553e-12,   0.49951e-12),
], ids=["value_above", "value_below", "limit_above", "limit_below"])
def test_row_quoting_figures_within_their_digits_passes(t0, t0_limit):
    check_pending_figures(planted_checks(t0=t0, t0_limit=t0_limit), [QUOTED], PLANTED)


@pytest.mark.parametrize("t0, t0_limit, message", [
    (0.55351e-12, 0.5e-12,     "convergence_t0 0.553 ps; the result has 0.55351"),
    (0.55249e-12, 0.5e-12,     "convergence_t0 0.553 ps; the result has 0.55249"),
    (0.553e-12,   0.50051e-12, "convergence_t0 0.500 ps; the result has 0.50051"),
    (0.553e-12,   0.49949e-12, "convergence_t0 0.500 ps; the result has 0.49949"),
], ids=["value_above", "value_below", "limit_above", "limit_below"])
def test_row_quoting_another_figure_fails(t0, t0_limit, message):
    with pytest.raises(AssertionError, match=f"pending row quotes {message}"):
        check_pending_figures(planted_checks(t0=t0, t0_limit=t0_limit), [QUOTED], PLANTED)


@pytest.mark.parametrize("checks, row, message", [
    (planted_checks(), f"stasync:cell:{PLANTED}   convergence_t0 missed", "pending row quotes no figure"),
    (planted_checks()[:2], QUOTED, "pending row quotes convergence_tau, which the result lacks"),
    (planted_checks(tau_passed=True), QUOTED, "pending row quotes convergence_tau, which passed"),
], ids=["no_figure", "check_the_result_lacks", "check_that_passed"])
def test_row_quoting_no_missed_figure_fails(checks, row, message):
    with pytest.raises(AssertionError, match=message):
        check_pending_figures(checks, [row], PLANTED)


# -----------------------------------------------------------------------------
# Written Liberty
# -----------------------------------------------------------------------------

def liberty_attributes(text, name):
    """Cell name to the value of a cell-level attribute."""
    found = {}
    for cell, body in re.findall(r'cell \("([^"]+)"\) \{(.*?)\n    \}\n', text, re.S):
        match = re.search(r"^\s*%s\s*:\s*([-+0-9.eE]+)\s*;" % name, body, re.M)
        if match:
            found[cell] = float(match.group(1))
    return found


def bound_of(tau, corner):
    low, high = TAU_BOUNDS[group(corner)]
    return low <= tau <= high, f"tau {tau:.3e} s is outside its bound {low:g} to {high:g} s"


@pytest.mark.built
@pytest.mark.parametrize("corner", SAMPLE_CORNERS)
@pytest.mark.parametrize("library", sorted({library_of(cell) for cell in SAMPLE_CELLS}))
def test_fitted_tau_within_its_bound_whatever_the_verdict(library, corner):
    """Every sample result's tau, passed or not, and the rerun's; at least one per library."""
    checked = 0
    for cell in SAMPLE_CELLS:
        if library_of(cell) != library:
            continue
        result = load(cell, corner)
        meta = result["metastability"]
        for tau in (meta["tau"], meta["convergence"]["tau"]):
            inside, message = bound_of(tau, result["corner"])
            assert inside, f"{cell}: {message}"
            checked += 1
    assert checked >= 2, f"{library}: no fitted tau was checked"


@pytest.mark.built
@pytest.mark.parametrize("corner", SAMPLE_CORNERS)
@pytest.mark.parametrize("library", sorted({library_of(cell) for cell in SAMPLE_CELLS}))
def test_tau_bound_in_written_liberty(library, corner):
    path = liberty_path(library, corner)
    assert path.is_file(), f"{path} is missing: run stasync liberty"
    text = path.read_text()
    scale = kit.read_header(text).time_scale
    taus = liberty_attributes(text, "sync_tau")
    expected = [cell for cell in SAMPLE_CELLS
                if library_of(cell) == library and load(cell, corner)["metastability"]["passed"]]
    assert sorted(taus) == sorted(expected)
    for cell, value in taus.items():
        inside, message = bound_of(value * scale, load(cell, corner)["corner"])
        assert inside, f"{cell}: {message}"


@pytest.mark.built
@pytest.mark.parametrize("corner", SAMPLE_CORNERS)
@pytest.mark.parametrize("library", sorted({library_of(cell) for cell in SAMPLE_CELLS}))
def test_written_tau_equals_the_fit(library, corner):
    text = liberty_path(library, corner).read_text()
    scale = kit.read_header(text).time_scale
    for cell, value in liberty_attributes(text, "sync_tau").items():
        assert value * scale == pytest.approx(load(cell, corner)["metastability"]["tau"], rel=1e-8, abs=0)
    for cell, value in liberty_attributes(text, "sync_t0").items():
        assert value * scale == pytest.approx(load(cell, corner)["metastability"]["t0"], rel=1e-8, abs=0)


# -----------------------------------------------------------------------------
# Setup and hold, second simulation at one grid point
# -----------------------------------------------------------------------------
# signoff compares constraints only roughly. Each written value at the second
# grid point of each axis must pass the 10% push-out rule, and fail twice the
# resolution short. Each table's own index gives its slews, since rounds
# between grid points may have refined it past the kit's 3 by 3.

def written_constraints(library, corner, cell, pin="D"):
    """[(kind, edge, clock slew, data slew, seconds)] of entry [1][1] of each table, slews in library units."""
    from liberty.parser import parse_liberty

    text = liberty_path(library, corner).read_text()
    scale = kit.read_header(text).time_scale
    group = parse_liberty(text)
    cells = [c for c in group.get_groups("cell") if str(c.args[0]).strip('"') == cell]
    assert cells, f"{cell} is not in the written library"
    found = []
    for pins in cells[0].get_groups("pin"):
        if str(pins.args[0]).strip('"') != pin:
            continue
        for arc in pins.get_groups("timing"):
            kind = str(arc["timing_type"]).strip('"').split("_")[0]
            for table in arc.groups:
                edge = table.group_name.split("_")[0]
                x, y = (float(table.get_array(name)[0][1]) for name in ("index_1", "index_2"))
                found.append((kind, edge, x, y, table.get_array("values")[1][1] * scale))
    assert len(found) == 4, f"{cell}: {len(found)} constraint tables on {pin}"
    return found


def verify(cell, corner, values):
    from stasync.characterise import constraints, runner

    work = runner.Work(cell, corner)
    work.run_probe()
    return constraints.verify_point(work.cell, corner, work.header, work.probe, "D", values,
                                    runner.RELTOL)


@pytest.mark.built
@pytest.mark.parametrize("cell, corner", SAMPLES)
def test_written_setup_and_hold_at_the_second_grid_point(cell, corner):
    assert verify(cell, corner, written_constraints(library_of(cell), corner, cell)) == 4


@pytest.mark.built
def test_constraint_check_fails_on_values_off_by_ten_picoseconds():
    from stasync.characterise.ngspice import SimulationError

    cell, corner = SAMPLES[0]
    values = written_constraints(library_of(cell), corner, cell)
    setup = [value for value in values if value[0] == "setup" and value[1] == "rise"]
    loose = [(*setup[0][:4], setup[0][4] + 10e-12)]
    tight = [(*setup[0][:4], setup[0][4] - 10e-12)]
    for wrong in (loose, tight):
        with pytest.raises(SimulationError, match="failed step"):
            verify(cell, corner, wrong)


# -----------------------------------------------------------------------------
# Window model of the sample
# -----------------------------------------------------------------------------
# Planted cases on a copy of each real result: T0 doubled, T0 halved and one
# counted side dropped must each fail the direct check at every committed
# check time on its own.

def window_of(cell, corner):
    meta = load(cell, corner)["metastability"]
    return meta, meta["window"]


def scaled(segments, factor):
    return [[start, t0 * factor] for start, t0 in segments]


def point_fails(meta, window, t, measured, segments):
    from stasync.characterise import model

    nominal = min(meta["nominal"].values())
    return not model.check_window([(t, measured)], meta["tau"], segments, nominal).passed


@pytest.mark.built
@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("cell, corner", SAMPLES)
def test_window_off_by_two_fails_at_every_check_time(cell, corner, factor):
    meta, window = window_of(cell, corner)
    assert window["points"], f"{cell}: no check time"
    for point in window["points"]:
        assert not point_fails(meta, window, point["t"], point["measured"], window["segments"])
        assert point_fails(meta, window, point["t"], point["measured"], scaled(window["segments"], factor)), \
            f"{cell}: T0 x {factor} passes at {point['t'] * 1e12:.1f} ps"


# The latch's falling-data capturing side carries 84% of its T0 at tt, so
# dropping any one of its three other sides moves the summed window by less
# than the bound: a listed miss that stands in signoff/pending as
# stasync:model:per_side.

DROPPED_SIDE_MISSES = {"sky130_fd_sc_hd__dlxtp_1"}


@pytest.mark.built
@pytest.mark.parametrize("cell, corner", [
    pytest.param(cell, corner, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: one side carries most of the latch's window"))
    if cell in DROPPED_SIDE_MISSES else (cell, corner) for cell, corner in SAMPLES])
def test_window_with_one_side_dropped_fails_at_every_check_time(cell, corner):
    meta, window = window_of(cell, corner)
    counted = [(edge, side) for edge in ("rise", "fall") for side in (0, 1)
               if meta["curves"][f"{edge}_{'capture' if side == 0 else 'other'}"]["counted"]]
    assert len(counted) >= 2, f"{cell}: fewer than two counted sides"
    for edge, side in counted:
        name = f"{edge}_{'capture' if side == 0 else 'other'}"
        for point in window["points"]:
            if point["t"] not in window["check_times"]:
                continue
            records = [record for record in window["searches"][edge]
                       if record["side"] == side and record["goal"] == point["t"]]
            assert len(records) == 1, f"{cell}: {name} has no search at {point['t'] * 1e12:.1f} ps"
            dropped = point["measured"] - 0.5 * (records[0]["delta"] + meta["curves"][name]["offset"])
            assert dropped > 0
            assert point_fails(meta, window, point["t"], dropped, window["segments"]), \
                f"{cell}: {name} dropped passes at {point['t'] * 1e12:.1f} ps"


@pytest.mark.built
@pytest.mark.parametrize("cell, corner", SAMPLES)
def test_window_error_at_one_point_by_hand(cell, corner):
    meta, window = window_of(cell, corner)
    point = window["points"][0]
    t0 = window["segments"][0][1]
    assert window["segments"][0][0] == 0.0 and point["t"] < (window["segments"] + [[1.0, 0.0]])[1][0]
    hand = meta["tau"] * math.log(point["measured"] / (t0 * math.exp(-point["t"] / meta["tau"])))
    assert point["error"] == pytest.approx(hand, rel=1e-9, abs=0)


@pytest.mark.built
@pytest.mark.parametrize("cell, corner", SAMPLES)
def test_band_at_the_longest_hold_by_hand(cell, corner):
    meta, window = window_of(cell, corner)
    tau, hold, t_deep = meta["tau"], window["hold"], window["t_deep"]
    rate = max(abs(1 / tau - 1 / slope) for slope in window["slopes"].values())
    low, high = window["bands"][f"{hold:.6g}"]
    assert high == pytest.approx(math.exp((hold - t_deep) * rate), rel=1e-9, abs=0)
    assert low == pytest.approx(math.exp(-(hold - t_deep) * rate), rel=1e-9, abs=0)
    assert set(window["slopes"]) >= {"kick_+1", "kick_-1"}


@pytest.mark.built
@pytest.mark.parametrize("cell, corner", SAMPLES)
def test_table_off_its_grid_by_hand(cell, corner):
    from stasync.characterise import model

    _, window = window_of(cell, corner)
    table = window["table"]
    for index in (0, len(table) - 2):
        (start, low), (end, high) = table[index], table[index + 1]
        t = start + 0.3 * (end - start)
        hand = low * (high / low) ** 0.3
        assert model.interpolate(table, t) == pytest.approx(hand, rel=1e-12, abs=0)
    assert table[-1][0] == window["t_min"]


@pytest.mark.built
@pytest.mark.parametrize("corner", SAMPLE_CORNERS)
@pytest.mark.parametrize("library", sorted({library_of(cell) for cell in SAMPLE_CELLS}))
def test_written_window_attributes_equal_the_result(library, corner):
    text = liberty_path(library, corner).read_text()
    scale = kit.read_header(text).time_scale
    written = liberty_attributes(text, "sync_t_min")
    assert written, f"{library}: no sync_t_min written"
    for cell, value in written.items():
        _, window = window_of(cell, corner)
        assert value * scale == pytest.approx(window["t_min"], rel=1e-8, abs=0)
        flips = liberty_attributes(text, "sync_t_flip")
        found = [entry["flip"] for entry in window["flips"].values() if entry["flip"] is not None]
        if len(window["segments"]) == 2:
            start, t0 = window["segments"][1]
            assert flips[cell] * scale == pytest.approx(start, rel=1e-8, abs=0)
            assert liberty_attributes(text, "sync_t0_flip")[cell] * scale == pytest.approx(t0, rel=1e-8, abs=0)
        elif found:
            assert flips[cell] * scale == pytest.approx(min(found), rel=1e-8, abs=0)
            assert cell not in liberty_attributes(text, "sync_t0_flip")
        else:
            assert cell not in flips


# -----------------------------------------------------------------------------
# Rebuilt sample against the committed one
# -----------------------------------------------------------------------------
# Keys, structure and strings must be the same, and numbers the same to a
# relative 1e-4. Hosts differ in the last digits of every fitted figure
# (about 2e-11 of tau and T0 between two hosts), and a venv on other releases
# of numpy and scipy moved the latch's T0 by 4.2e-7 and its band at the
# hold, which multiplies a slope difference by some 150 taus, by 7.3e-6.
# 1e-4 of a window is 1e-4 tau of time-equivalent error, 0.006 ps for the
# latch, and 1e-4 of tau is 0.01%, far below the 0.5 ps and 1% of the
# tightest metastability limits.

REBUILT_RTOL = 1e-4


def sample_differences(built, committed, where=""):
    """Where two parsed window tables differ: keys, types, lengths, strings, or numbers past REBUILT_RTOL."""
    if isinstance(built, dict) and isinstance(committed, dict):
        found = [f"{where}: key {key} only in the rebuilt table" for key in sorted(set(built) - set(committed))]
        found += [f"{where}: key {key} only in the committed table" for key in sorted(set(committed) - set(built))]
        for key in sorted(set(built) & set(committed)):
            found += sample_differences(built[key], committed[key], f"{where}.{key}" if where else key)
        return found
    if isinstance(built, list) and isinstance(committed, list):
        if len(built) != len(committed):
            return [f"{where}: {len(built)} entries rebuilt, {len(committed)} committed"]
        return [found for index, (one, other) in enumerate(zip(built, committed))
                for found in sample_differences(one, other, f"{where}[{index}]")]
    numbers = (int, float)
    if (isinstance(built, numbers) and isinstance(committed, numbers)
            and not isinstance(built, bool) and not isinstance(committed, bool)):
        if math.isclose(built, committed, rel_tol=REBUILT_RTOL, abs_tol=0):
            return []
        return [f"{where}: {built!r} rebuilt, {committed!r} committed"]
    if type(built) is not type(committed) or built != committed:
        return [f"{where}: {built!r} rebuilt, {committed!r} committed"]
    return []


@pytest.mark.built
@pytest.mark.parametrize("corner", SAMPLE_CORNERS)
@pytest.mark.parametrize("library", sorted({library_of(cell) for cell in SAMPLE_CELLS}))
def test_window_table_rebuilt_equals_the_committed_sample(library, corner):
    from stasync.project import window_table_path

    built = window_table_path(library, corner)
    committed = Path(__file__).parents[1] / "models" / "sample" / built.name
    assert built.is_file(), f"{built} is missing: run stasync liberty"
    assert committed.is_file(), f"{committed} is missing"
    found = sample_differences(tomllib.loads(built.read_text()), tomllib.loads(committed.read_text()))
    assert not found, "; ".join(found)


TABLE = {"cell": {"x": {"tau": 0.072, "segments": [[0.0, 0.0036]], "label": "tt", "flip": False}}}


def changed(path, value):
    """TABLE with the entry at path replaced by value."""
    made = copy.deepcopy(TABLE)
    entry = made
    for step in path[:-1]:
        entry = entry[step]
    entry[path[-1]] = value
    return made


@pytest.mark.parametrize("factor, same", [(1 + 0.99 * REBUILT_RTOL, True), (1 - 0.99 * REBUILT_RTOL, True),
                                          (1 + 1.01 * REBUILT_RTOL, False), (1 - 1.01 * REBUILT_RTOL, False)])
def test_rebuilt_number_just_inside_and_past_the_tolerance(factor, same):
    for rebuilt in (changed(("cell", "x", "tau"), 0.072 * factor),
                    changed(("cell", "x", "segments"), [[0.0, 0.0036 * factor]])):
        assert (not sample_differences(rebuilt, TABLE)) is same
        assert (not sample_differences(TABLE, rebuilt)) is same


@pytest.mark.parametrize("rebuilt, problem", [
    (changed(("cell", "x", "label"), "ss"), "cell.x.label: 'ss' rebuilt, 'tt' committed"),
    (changed(("cell", "x", "flip"), 0), "cell.x.flip: 0 rebuilt, False committed"),
    (changed(("cell", "x", "segments"), [[0.0, 0.0036], [1.0, 0.004]]), "cell.x.segments: 2 entries rebuilt"),
    (changed(("cell", "x", "tau"), "0.072"), "cell.x.tau: '0.072' rebuilt, 0.072 committed"),
    (changed(("cell", "x", "extra"), 1.0), "cell.x: key extra only in the rebuilt table"),
    ({"cell": {}}, "cell: key x only in the committed table"),
])
def test_rebuilt_table_with_another_structure_or_string_fails(rebuilt, problem):
    found = sample_differences(rebuilt, TABLE)
    assert any(entry.startswith(problem) for entry in found), found


# Each counted side alone against its own term exp((a_q - t) / tau), from
# t_min to t_deep. The written model is the sum over the sides, and hd
# dfxtp_1's falling-data side alone misses: a listed miss that stands in
# signoff/pending as stasync:model:per_side.

PER_SIDE_MISSES = {"sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtp_1"}


def side_errors(meta, window):
    from stasync.characterise import model

    nominal = min(meta["nominal"].values())
    found = []
    for edge, records in window["searches"].items():
        for record in records:
            name = f"{edge}_{'capture' if record['side'] == 0 else 'other'}"
            line = meta["curves"][name]
            if record["goal"] < window["t_min"] or record["goal"] > window["t_deep"]:
                continue
            width = record["delta"] + line["offset"]
            term = math.exp((line["window_intercept"] - record["goal"]) / meta["tau"])
            found.append((name, record["goal"], meta["tau"] * math.log(width / term),
                          model.window_bound(record["goal"], nominal, meta["tau"])))
    return found


@pytest.mark.built
@pytest.mark.parametrize("cell, corner", [
    pytest.param(cell, corner, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the falling-data side alone is not exponential in tau"))
    if cell in PER_SIDE_MISSES else (cell, corner) for cell, corner in SAMPLES])
@pytest.mark.built
def test_each_counted_side_alone_within_the_bound(cell, corner):
    meta, window = window_of(cell, corner)
    errors = side_errors(meta, window)
    assert len(errors) >= 2 * len(window["points"])
    missed = [f"{name} at {t * 1e12:.1f} ps: {error * 1e12:+.2f} ps against {bound * 1e12:.2f} ps"
              for name, t, error, bound in errors if abs(error) > bound]
    assert not missed, "; ".join(missed)


@pytest.mark.built
def test_after_flip_term_by_hand():
    terms = 0
    for cell, corner in SAMPLES:
        meta, window = window_of(cell, corner)
        for edge, entry in window["edges"].items():
            if entry["after"] is None:
                continue
            flip = window["flips"][edge]
            other = meta["curves"][f"{edge}_other"]
            hand = other["intercept"] + flip["return"] - meta["nominal"][edge]
            assert entry["after"] == pytest.approx(hand, rel=1e-12, abs=0)
            rest = [value["intercept"] for name, value in window["edges"].items() if name != edge]
            t0 = 0.5 * (math.exp(hand / meta["tau"]) + sum(math.exp(a / meta["tau"]) for a in rest))
            start, written = window["segments"][1]
            assert start == flip["flip"] and written == pytest.approx(t0, rel=1e-9, abs=0)
            terms += 1
    assert terms >= 1, "no sample cell has a term after a flip"


# -----------------------------------------------------------------------------
# Hold runs, second simulation
# -----------------------------------------------------------------------------
# The flip time of hd dfxtp_1 on falling data is measured again with a hold
# ten times as strong and the rerun's numerics. Its return after the master
# decides is compared with the probe's kick from the DC balance point, where
# Q already sits on the rail it flips to.

HELD_CELL = "sky130_fd_sc_hd__dfxtp_1"


@pytest.mark.built
@pytest.mark.ngspice
def test_flip_time_with_a_stronger_hold_and_finer_steps(monkeypatch):
    from stasync.characterise import metastability, runner, window

    corner = SAMPLE_CORNERS[0]
    meta, recorded = window_of(HELD_CELL, corner)
    run = meta["runs"]["baseline"]["fall"]
    work = runner.Work(HELD_CELL, corner)
    work.run_probe()
    monkeypatch.setattr(window, "HOLD_GAIN", window.HOLD_GAIN * 10)
    _, held, _ = window.run_hold(work.cell, corner, work.header, work.probe, "fall",
                                 metastability.CONVERGENCE, run["balance"], run["nominal"], recorded["hold"])
    flip = recorded["flips"]["fall"]["flip"]
    assert flip is not None
    assert held[0].flip == pytest.approx(flip, rel=0.02, abs=0)


@pytest.mark.built
def test_return_after_the_flip_against_the_probe_kick():
    meta, window = window_of(HELD_CELL, SAMPLE_CORNERS[0])
    fall = window["flips"]["fall"]
    assert fall["flip"] is not None and fall["q_held"] < 0.01
    kicks = [kick for kick in meta["kicks"] if kick["propagation"] is not None and kick["final_q"] > 0.5]
    assert len(kicks) == 1
    assert fall["return"] == pytest.approx(kicks[0]["propagation"], rel=0.02, abs=0)


# -----------------------------------------------------------------------------
# Netlist as read against the result
# -----------------------------------------------------------------------------
# The probe runs again on the netlist as the project reads it; from the cache
# where nothing changed. Its kick tau must lie within the kick check's 15% of
# the result's tau, so a master latch drawn otherwise than the one
# characterised shows here without characterising again.

@pytest.mark.built
@pytest.mark.parametrize("cell, corner", SAMPLES)
def test_kick_tau_of_the_netlist_agrees_with_the_result(cell, corner):
    from stasync.characterise import fit, runner

    meta = load(cell, corner)["metastability"]
    work = runner.Work(cell, corner)
    work.run_probe()
    change = abs(work.probe.tau_kick / meta["tau"] - 1) * 100
    assert change <= fit.KICK_PCT, (f"{cell}: kick tau {work.probe.tau_kick * 1e12:.2f} ps of the netlist "
                                    f"is {change:.1f}% from the result's tau {meta['tau'] * 1e12:.2f} ps")
