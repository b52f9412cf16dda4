# =============================================================================
# test_constraint_direct.py
# Written setup and hold against direct bisections
# =============================================================================

import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from stasync import kit
from stasync.characterise import constraints, runner
from stasync.characterise.ngspice import SimulationError, simulate
from stasync.cli import SAMPLE_CELLS, SAMPLE_CORNERS
from stasync.project import build, liberty_path, library_of

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------
# Each written value of the sample's setup and hold tables is bisected again
# in ngspice, at every grid point and at the centre of the last interval of
# both axes, where the value is STA's bilinear lookup. The bracket is the
# written value give or take WIDEN times its bound, so a direct value inside
# it is found to RESOLUTION and one outside it misses the bound. The bound
# is the specification's, 5% of the direct value or 2 ps.

RESOLUTION = 0.1e-12
WIDEN      = 1.1


# -----------------------------------------------------------------------------
# Written tables
# -----------------------------------------------------------------------------

def written_tables(library, corner, cell):
    """{(kind, edge): (index_1, index_2, rows in seconds)} of every data pin's constraint arcs."""
    from liberty.parser import parse_liberty

    text = liberty_path(library, corner).read_text()
    scale = kit.read_header(text).time_scale
    groups = [group for group in parse_liberty(text).get_groups("cell")
              if str(group.args[0]).strip('"') == cell]
    assert groups, f"{cell} is not in the written library"
    found = {}
    for pin in groups[0].get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        for arc in pin.get_groups("timing"):
            timing_type = str(arc["timing_type"]).strip('"')
            kind = timing_type.split("_")[0]
            if kind not in constraints.KINDS:
                continue
            for table in arc.groups:
                edge = table.group_name.split("_")[0]
                index_1 = [float(value) for value in table.get_array("index_1")[0]]
                index_2 = [float(value) for value in table.get_array("index_2")[0]]
                rows = [[value * scale for value in row] for row in table.get_array("values")]
                found[(name, kind, edge)] = (index_1, index_2, rows)
    return found


def points_of_table(index_1, index_2, rows):
    """(x, y, written) at every grid point, then the centre of the last interval of both axes.

    The centre's value is the mean of its interval's four corners, which is
    what a bilinear lookup gives there.
    """
    points = [(x, y, rows[row][column]) for row, x in enumerate(index_1) for column, y in enumerate(index_2)]
    corners = [rows[row][column] for row in (-2, -1) for column in (-2, -1)]
    points.append(((index_1[-2] + index_1[-1]) / 2, (index_2[-2] + index_2[-1]) / 2, sum(corners) / 4))
    return points


# -----------------------------------------------------------------------------
# Direct runs
# -----------------------------------------------------------------------------

def bracketed(cell, header, probe, pin, held, kind, edge, x, y, written):
    """A bounded case about a written value."""
    item = constraints.case(kind, edge, header.ramp(x, constraints.CLOCK_EDGES[cell.edge]),
                            header.ramp(y, edge), probe, cell.sense(pin, held))
    reach = WIDEN * constraints.bound(written)
    item.update(index_1=x, index_2=y, low=written - reach, high=written + reach, bounded=True)
    return item


def direct_values(cell_name, corner):
    """Written and direct value of every point of one cell, keyed (pin, kind, edge, x, y).

    A direct value outside the bracket is None, with the side it lies on.
    Each table runs a deck under each of its pin's held sets, and a point
    takes the largest direct value over them, as the characterisation does.
    """
    work = runner.Work(cell_name, corner)
    work.run_probe()
    cell, header, probe = work.cell, work.header, work.probe
    tables = written_tables(library_of(cell_name), corner, cell_name)
    assert tables, f"{cell_name}: no constraint table written"

    # one deck a table, so that the cores share the latch's long runs
    jobs = []
    for (pin, kind, edge), table in sorted(tables.items()):
        for held in cell.held_sets(pin):
            items = [bracketed(cell, header, probe, pin, held, kind, edge, x, y, written)
                     for x, y, written in points_of_table(*table)]
            for item in items:
                item["pin"] = pin
            text = constraints.render(cell, corner, header, probe, pin, runner.RELTOL, items, RESOLUTION, held)
            jobs.append((items, text, constraints.run_label(cell, corner, pin, held, f"direct_{kind}_{edge}")))
    return cell, jobs


def run_job(job):
    items, text, label = job
    records = simulate(text, label).all("constraint")
    if len(records) != len(items):
        raise SimulationError(f"{label}: the direct deck gave {len(records)} of {len(items)} cases")
    constraints.check_cases(records, items, label)
    return [(items[int(values["case"])], values) for values in records]


def workers():
    return len(os.sched_getaffinity(0))


@pytest.fixture(scope="module")
def directs():
    """Every sample cell's points, with the decks of all cells shared among the cores."""
    jobs, cells = [], {}
    for cell_name in SAMPLE_CELLS:
        for corner in SAMPLE_CORNERS:
            cells[(cell_name, corner)], found = direct_values(cell_name, corner)
            jobs += [((cell_name, corner), job) for job in found]
    # longest simulated time first, so that no core waits on the latch's decks at the end
    jobs.sort(key=lambda entry: -sum(item["stop"] for item in entry[1][0]))
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        results = list(pool.map(lambda entry: (entry[0], run_job(entry[1])), jobs))

    points = {}
    for key, records in results:
        for item, values in records:
            point = points.setdefault(key, {}).setdefault(
                (item["pin"], item["kind"], item["edge"], item["index_1"], item["index_2"]),
                {"written": (item["low"] + item["high"]) / 2, "direct": [], "outside": []})
            point["outside"].append(int(values["outside"]))
            point["direct"].append(values["hi"])
    return points


def judged(point):
    """(error, bound, text) of one point; an error past the bracket is None."""
    written = point["written"]
    outside = [side for side in point["outside"] if side]
    reach = WIDEN * constraints.bound(written)
    if any(side > 0 for side in outside):
        return None, constraints.bound(written), f"direct above {(written + reach) * 1e12:.2f} ps"
    if len(outside) == len(point["outside"]):
        return None, constraints.bound(written), f"direct below {(written - reach) * 1e12:.2f} ps"
    direct = max(value for value, side in zip(point["direct"], point["outside"]) if not side)
    error = written - direct
    return error, constraints.bound(direct), f"direct {direct * 1e12:.2f} ps"


def within(point):
    """True where the direct value is found and the written one lies within its bound of it."""
    error, limit, _ = judged(point)
    return error is not None and abs(error) <= limit


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

@pytest.mark.built
@pytest.mark.parametrize("cell, corner", [(cell, corner) for cell in SAMPLE_CELLS for corner in SAMPLE_CORNERS])
def test_written_constraints_within_the_bound_of_direct_runs(directs, cell, corner):
    points = directs[(cell, corner)]
    lines, misses = [], []
    for (pin, kind, edge, x, y), point in sorted(points.items()):
        error, limit, text = judged(point)
        shown = "past its bracket" if error is None else f"{error * 1e12:+.2f} ps"
        line = (f"{pin} {kind} {edge}_constraint at {x:.6g}, {y:.6g}: written {point['written'] * 1e12:.2f} ps, "
                f"{text}, error {shown} against {limit * 1e12:.2f} ps")
        lines.append(line)
        if not within(point):
            misses.append(line)
    # every point, for the datasheet's figures
    report = build() / "reports" / f"constraint_direct_{cell}_{corner}.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(f"{cell} {corner}, {len(points)} points\n" + "\n".join(lines) + "\n")
    print(f"\n{cell} {corner}, {len(points)} points:\n" + "\n".join(lines))
    assert not misses, f"{cell} {corner}: {len(misses)} of {len(points)} points miss:\n" + "\n".join(misses)


# -----------------------------------------------------------------------------
# Time step
# -----------------------------------------------------------------------------
# The characterisation caps the step at a share of the run, 4.54 ps at the
# fastest slews of hd dfxtp_1. Halving the cap there must move the hold by
# no more than the bisection resolution. It moved 0.24 ps against the 0.1 ps
# resolution when the cap went from 4.54 ps to 2 ps, a miss that stands in
# signoff/pending as stasync:constraint:step_cap.

@pytest.mark.built
@pytest.mark.xfail(reason="listed miss stasync:constraint:step_cap", strict=True, raises=AssertionError)
def test_halving_the_step_moves_the_fastest_hold_by_less_than_the_resolution():
    cell_name, corner = "sky130_fd_sc_hd__dfxtp_1", SAMPLE_CORNERS[0]
    work = runner.Work(cell_name, corner)
    work.run_probe()
    cell, header, probe = work.cell, work.header, work.probe
    index = constraints.kit_index(cell, "D")
    x, y = index["index_1"][0], index["index_2"][0]

    found = {}
    for share in (1, 2):
        item = constraints.cases_for(cell, header, probe, [("hold", x, y)], cell.sense("D", cell.held("D")))[0]
        item["tmax"] /= share
        text = constraints.render(cell, corner, header, probe, "D", runner.RELTOL, [item],
                                  constraints.RESOLUTION, cell.held("D"))
        found[share] = simulate(text, f"step_{share}_{cell_name}_D_{corner}").one("constraint")["hi"]
    moved = abs(found[1] - found[2])
    print(f"\nhold rise at {x:g}, {y:g}: {found[1] * 1e12:.3f} ps at the cap, {found[2] * 1e12:.3f} ps at half of it")
    assert moved <= constraints.RESOLUTION, f"halving the step moved the hold by {moved * 1e12:.3f} ps"


# -----------------------------------------------------------------------------
# Judgement of one point
# -----------------------------------------------------------------------------
# A written 20 ps has a 2 ps bound either way; held sets each give a direct
# value or the side of the bracket it lies on.

PS = 1e-12


@pytest.mark.parametrize("direct, outside, inside", [
    ([18.05 * PS], [0], True),                       # 1.95 ps under
    ([17.95 * PS], [0], False),                      # 2.05 ps under
    ([21.95 * PS], [0], True),                       # 1.95 ps over
    ([22.05 * PS], [0], False),                      # 2.05 ps over
    ([0.0], [1], False),                             # above the bracket
    ([0.0], [-1], False),                            # below it
    ([19.0 * PS, 0.0], [0, -1], True),               # the set inside counts
    ([0.0, 19.0 * PS], [-1, 0], True),
    ([19.0 * PS, 0.0], [0, 1], False),               # one set above is a miss
    ([0.0, 19.0 * PS], [1, 0], False),
    ([18.5 * PS, 17.0 * PS], [0, 0], True),          # the larger of two, in both orders
    ([17.0 * PS, 18.5 * PS], [0, 0], True),
    ([], [], False),                                 # no record
], ids=["under_inside", "under_past", "over_inside", "over_past", "above", "below", "inside_below",
        "below_inside", "inside_above", "above_inside", "larger_first", "larger_second", "none"])
def test_point_judged_against_its_bound(direct, outside, inside):
    assert within({"written": 20 * PS, "direct": direct, "outside": outside}) is inside
