# =============================================================================
# test_built.py
# Checks on the sample that CI has just characterised
# =============================================================================

import json
import math
import re
from pathlib import Path

import pytest

from stasync import kit
from stasync.cli import SAMPLE_CELLS, SAMPLE_CORNERS
from stasync.project import liberty_path, library_of, result_path

pytestmark = pytest.mark.built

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


@pytest.mark.parametrize("cell, corner", SAMPLES)
def test_sample_meets_the_accuracy_gates(cell, corner):
    checks = {check["name"]: check for check in load(cell, corner)["metastability"]["checks"]}
    for name in ACCURACY_GATES:
        assert name in checks, f"{cell} {corner}: no {name} check"
        assert checks[name]["passed"], f"{cell} {corner}: {name} missed: {checks[name]}"


def rows_for(cell, corner):
    return [row for row in pending_rows() if f"{cell}/{corner}" in row.split()[0]]


@pytest.mark.parametrize("cell, corner", SAMPLES)
def test_other_misses_stand_in_pending(cell, corner):
    """A missed check that is no accuracy gate leaves sync_tau out and stands in signoff/pending."""
    failed = [check["name"] for check in load(cell, corner)["metastability"]["checks"]
              if not check["passed"] and check["name"] not in ACCURACY_GATES]
    rows = rows_for(cell, corner)
    for name in failed:
        assert any(re.search(r"\b%s\b" % name, row) for row in rows), \
            f"{cell} {corner}: {name} missed and is not in signoff/pending"
    if not failed:
        assert not rows, f"{cell} {corner} passes, so its pending row must go: {rows}"


# A pending row quotes each missed figure as "CHECK VALUE UNIT against LIMIT UNIT".
QUOTE = re.compile(r"\b(\w+) ([-+0-9.]+) (ps|%) against ([-+0-9.]+) (ps|%)")
SCALE = {"ps": 1e12, "%": 1.0}


@pytest.mark.parametrize("cell, corner", SAMPLES)
def test_pending_figures_are_those_of_the_result(cell, corner):
    checks = {check["name"]: check for check in load(cell, corner)["metastability"]["checks"]}
    for row in rows_for(cell, corner):
        quotes = QUOTE.findall(row)
        assert quotes, f"pending row quotes no figure: {row}"
        for name, value, unit, limit, limit_unit in quotes:
            assert name in checks, f"pending row quotes {name}, which the result lacks"
            check = checks[name]
            assert not check["passed"], f"pending row quotes {name}, which passed"
            for quoted, measured, shown in ((value, check["value"], unit), (limit, check["limit"], limit_unit)):
                digits = len(quoted.split(".")[1]) if "." in quoted else 0
                assert abs(float(quoted) - measured * SCALE[shown]) <= 0.5 * 10 ** -digits + 1e-12, \
                    f"pending row quotes {name} {quoted} {shown}; the result has {measured * SCALE[shown]:.6g}"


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
# signoff compares constraints only roughly. Each written value at the centre
# of the 3 by 3 index must pass the 10% push-out rule, and fail 4 ps short.

def written_constraints(library, corner, cell, pin="D"):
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
                found.append((kind, edge, 1, 1, table.get_array("values")[1][1] * scale))
    assert len(found) == 4, f"{cell}: {len(found)} constraint tables on {pin}"
    return found


def verify(cell, corner, values):
    from stasync.characterise import constraints, runner

    work = runner.Work(cell, corner)
    work.run_probe()
    return constraints.verify_point(work.cell, corner, work.header, work.probe, "D", values,
                                    runner.RELTOL)


@pytest.mark.parametrize("cell, corner", SAMPLES)
def test_written_setup_and_hold_at_the_centre_point(cell, corner):
    assert verify(cell, corner, written_constraints(library_of(cell), corner, cell)) == 4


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


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("cell, corner", SAMPLES)
def test_window_off_by_two_fails_at_every_check_time(cell, corner, factor):
    meta, window = window_of(cell, corner)
    assert window["points"], f"{cell}: no check time"
    for point in window["points"]:
        assert not point_fails(meta, window, point["t"], point["measured"], window["segments"])
        assert point_fails(meta, window, point["t"], point["measured"], scaled(window["segments"], factor)), \
            f"{cell}: T0 x {factor} passes at {point['t'] * 1e12:.1f} ps"


@pytest.mark.parametrize("cell, corner", SAMPLES)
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


@pytest.mark.parametrize("cell, corner", SAMPLES)
def test_window_error_at_one_point_by_hand(cell, corner):
    meta, window = window_of(cell, corner)
    point = window["points"][0]
    t0 = window["segments"][0][1]
    assert window["segments"][0][0] == 0.0 and point["t"] < (window["segments"] + [[1.0, 0.0]])[1][0]
    hand = meta["tau"] * math.log(point["measured"] / (t0 * math.exp(-point["t"] / meta["tau"])))
    assert point["error"] == pytest.approx(hand, rel=1e-9, abs=0)


@pytest.mark.parametrize("cell, corner", SAMPLES)
def test_band_at_the_longest_hold_by_hand(cell, corner):
    meta, window = window_of(cell, corner)
    tau, hold, t_deep = meta["tau"], window["hold"], window["t_deep"]
    rate = max(abs(1 / tau - 1 / slope) for slope in window["slopes"].values())
    low, high = window["bands"][f"{hold:.6g}"]
    assert high == pytest.approx(math.exp((hold - t_deep) * rate), rel=1e-9, abs=0)
    assert low == pytest.approx(math.exp(-(hold - t_deep) * rate), rel=1e-9, abs=0)
    assert set(window["slopes"]) >= {"kick_+1", "kick_-1"}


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


@pytest.mark.parametrize("corner", SAMPLE_CORNERS)
@pytest.mark.parametrize("library", sorted({library_of(cell) for cell in SAMPLE_CELLS}))
def test_window_table_rebuilt_equals_the_committed_sample(library, corner):
    from stasync.project import window_table_path

    built = window_table_path(library, corner)
    committed = Path(__file__).parents[1] / "models" / "sample" / built.name
    assert built.is_file(), f"{built} is missing: run stasync liberty"
    assert committed.is_file(), f"{committed} is missing"
    assert built.read_text() == committed.read_text()


# Each counted side alone against its own term exp((a_q - t) / tau), from
# t_min to t_deep. The written model is the sum over the sides, and hd
# dfxtp_1's falling-data side alone misses: a listed miss that stands in
# signoff/pending as stasync:model:per_side.

PER_SIDE_MISSES = {"sky130_fd_sc_hd__dfxtp_1"}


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


@pytest.mark.parametrize("cell, corner", [
    pytest.param(cell, corner, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the falling-data side alone is not exponential in tau"))
    if cell in PER_SIDE_MISSES else (cell, corner) for cell, corner in SAMPLES])
def test_each_counted_side_alone_within_the_bound(cell, corner):
    meta, window = window_of(cell, corner)
    errors = side_errors(meta, window)
    assert len(errors) >= 2 * len(window["points"])
    missed = [f"{name} at {t * 1e12:.1f} ps: {error * 1e12:+.2f} ps against {bound * 1e12:.2f} ps"
              for name, t, error, bound in errors if abs(error) > bound]
    assert not missed, "; ".join(missed)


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

@pytest.mark.parametrize("cell, corner", SAMPLES)
def test_kick_tau_of_the_netlist_agrees_with_the_result(cell, corner):
    from stasync.characterise import fit, runner

    meta = load(cell, corner)["metastability"]
    work = runner.Work(cell, corner)
    work.run_probe()
    change = abs(work.probe.tau_kick / meta["tau"] - 1) * 100
    assert change <= fit.KICK_PCT, (f"{cell}: kick tau {work.probe.tau_kick * 1e12:.2f} ps of the netlist "
                                    f"is {change:.1f}% from the result's tau {meta['tau'] * 1e12:.2f} ps")
