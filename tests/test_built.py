# =============================================================================
# test_built.py
# Checks on the sample that CI has just characterised
# =============================================================================

import json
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

ACCURACY_GATES = ("held_out", "clock_to_q")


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
