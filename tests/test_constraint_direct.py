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
# Each written value of the sample's setup and hold tables is judged again
# in ngspice at every grid point. Between grid points, where the value is
# STA's bilinear lookup, it is judged at the centre of the last interval of
# both axes and at the quarter points of the first and last intervals, a
# quarter and three quarters along each slew. The characterisation judges
# centres and edge midpoints alone, so the quarter points are new to the
# method. A judging case runs the two ends of the bracket of direct values
# whose bound holds the written value: the low end must fail and the high
# end pass. The bound is the specification's, 5% of the direct value or
# 2 ps.
#
# The direct runs take the gear rule at trtol 1 against the
# characterisation's trapezoidal rule at trtol 7, so that neither a bias of
# its step nor a ringing of its rule moves the written value and its judge
# alike.

JUDGED      = 1.0                  # resolution over any bracket, so that the deck runs its ends alone
QUARTERS    = (0.25, 0.75)         # along both slews at once
DIRECT_STEP = constraints.Step("gear", 1, 1e-17, 800)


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


def quarter_points(index_1, index_2):
    """(x, y) a quarter and three quarters along both slews of the first and last intervals."""
    rows = sorted({0, len(index_1) - 2})
    columns = sorted({0, len(index_2) - 2})
    return [(index_1[row] + share * (index_1[row + 1] - index_1[row]),
             index_2[column] + share * (index_2[column + 1] - index_2[column]))
            for row in rows for column in columns for share in QUARTERS]


def points_of_table(index_1, index_2, rows):
    """(x, y, written) at every grid point, then at the last centre and the quarter points.

    Between grid points the written value is the lookup.
    """
    points = [(x, y, rows[row][column]) for row, x in enumerate(index_1) for column, y in enumerate(index_2)]
    last_centre = constraints.centres(index_1, index_2)[-1][2:]
    points += [(x, y, constraints.bilinear(index_1, index_2, rows, x, y))
               for x, y in [last_centre] + quarter_points(index_1, index_2)]
    return points


# -----------------------------------------------------------------------------
# Direct runs
# -----------------------------------------------------------------------------

def bracketed(cell, header, probe, pin, held, kind, edge, x, y, written):
    """A judging case of a written value."""
    item = constraints.case(kind, edge, header.ramp(x, constraints.CLOCK_EDGES[cell.edge]),
                            header.ramp(y, edge), probe, cell.sense(pin, held), DIRECT_STEP)
    low, high = constraints.accepted(written)
    item.update(index_1=x, index_2=y, written=written, low=low, high=high, bounded=True)
    return item


def probed(cell_name, corner):
    """Cell, header and probe of a sample cell."""
    work = runner.Work(cell_name, corner)
    work.run_probe()
    return work.cell, work.header, work.probe


def direct_values(cell_name, corner):
    """Judging decks of every point of one cell, one a table and held set.

    A point takes the largest direct value over its pin's held sets, as the
    characterisation does, so it is judged on the sides of all of them.
    """
    cell, header, probe = probed(cell_name, corner)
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
            text = constraints.render(cell, corner, header, probe, pin, runner.RELTOL, items, JUDGED, held)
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
                {"written": item["written"], "low": item["low"], "high": item["high"], "outside": []})
            point["outside"].append(int(values["outside"]))
    return points


def within(point):
    """True where the largest direct value over the held sets lies inside the bracket.

    That is where no set lies above it and at least one inside.
    """
    sides = point["outside"]
    return bool(sides) and not any(side > 0 for side in sides) and any(side == 0 for side in sides)


def verdict_text(point):
    sides = point["outside"]
    if any(side > 0 for side in sides):
        return f"direct above {point['high'] * 1e12:.2f} ps"
    if not within(point):
        return f"direct below {point['low'] * 1e12:.2f} ps"
    return f"direct within {point['low'] * 1e12:.2f} ps to {point['high'] * 1e12:.2f} ps"


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

@pytest.mark.built
@pytest.mark.parametrize("cell, corner", [(cell, corner) for cell in SAMPLE_CELLS for corner in SAMPLE_CORNERS])
def test_written_constraints_within_the_bound_of_direct_runs(directs, cell, corner):
    points = directs[(cell, corner)]
    lines, misses = [], []
    for (pin, kind, edge, x, y), point in sorted(points.items()):
        line = (f"{pin} {kind} {edge}_constraint at {x:.6g}, {y:.6g}: written {point['written'] * 1e12:.2f} ps, "
                f"{verdict_text(point)}")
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
# Hold at slow clock slews
# -----------------------------------------------------------------------------
# Falling data's hold between clock slews of 1.0 and 1.5 ns, about a data
# slew of 0.255 ns, where the boundary moves most with the time step and
# the lookup bends along the clock slew. The points lie between the grid
# points of the kit's index, and the refined index may hold some of them.

SLOW_CLOCK_HOLD = {
    "sky130_fd_sc_hd__dfxtp_1":   [(1.1, 0.255), (1.25, 0.255), (1.4, 0.255), (1.2, 0.26725)],
    "sky130_fd_sc_hdll__dfrtp_1": [(1.2, 0.255), (1.25, 0.255), (1.3, 0.255), (1.2, 0.24275)],
}


@pytest.mark.built
@pytest.mark.parametrize("cell_name", sorted(SLOW_CLOCK_HOLD))
def test_slow_clock_hold_within_the_bound_of_direct_runs(cell_name):
    corner = SAMPLE_CORNERS[0]
    cell, header, probe = probed(cell_name, corner)
    held = cell.held("D")
    index_1, index_2, rows = written_tables(library_of(cell_name), corner, cell_name)[("D", "hold", "fall")]
    items = [bracketed(cell, header, probe, "D", held, "hold", "fall", x, y,
                       constraints.bilinear(index_1, index_2, rows, x, y))
             for x, y in SLOW_CLOCK_HOLD[cell_name]]
    text = constraints.render(cell, corner, header, probe, "D", runner.RELTOL, items, JUDGED, held)

    lines, misses = [], []
    for item, values in run_job((items, text, constraints.run_label(cell, corner, "D", held, "slow_clock_hold"))):
        point = {"written": item["written"], "low": item["low"], "high": item["high"],
                 "outside": [int(values["outside"])]}
        line = (f"hold_rising fall_constraint at {item['index_1']:g}, {item['index_2']:g}: "
                f"written {item['written'] * 1e12:.2f} ps, {verdict_text(point)}")
        lines.append(line)
        if not within(point):
            misses.append(line)
    print(f"\n{cell_name}:\n" + "\n".join(lines))
    assert not misses, f"{cell_name}: {len(misses)} of {len(lines)} points miss:\n" + "\n".join(misses)


# -----------------------------------------------------------------------------
# Time step
# -----------------------------------------------------------------------------
# The direct runs' finer step of the other rule must move a boundary by no
# more than the resolution. Both bisect the same bracket to a quarter of
# it, so that the move is read in steps of at most 0.025 ps. The points are
# hd dfxtp_1's fastest hold, falling data's hold at a slow clock slew in
# both kits and the latch's setup at the centre of its last kit interval,
# where the boundary moves most with the step.

STEP_POINTS = [
    ("sky130_fd_sc_hd__dfxtp_1",   "hold",  "rise", 0.01, 0.01),
    ("sky130_fd_sc_hd__dfxtp_1",   "hold",  "fall", 1.25, 0.255),
    ("sky130_fd_sc_hdll__dfrtp_1", "hold",  "fall", 1.25, 0.255),
    ("sky130_fd_sc_hd__dlxtp_1",   "setup", "rise", 1.0,  1.0),
    ("sky130_fd_sc_hd__dlxtp_1",   "setup", "fall", 1.0,  1.0),
]


@pytest.mark.built
@pytest.mark.parametrize("cell_name, kind, edge, x, y", STEP_POINTS)
def test_a_finer_step_moves_the_boundary_by_no_more_than_the_resolution(cell_name, kind, edge, x, y):
    corner = SAMPLE_CORNERS[0]
    cell, header, probe = probed(cell_name, corner)
    held = cell.held("D")

    found = {}
    for name, step in (("own", constraints.STEP), ("finer", DIRECT_STEP)):
        item = constraints.case(kind, edge, header.ramp(x, constraints.CLOCK_EDGES[cell.edge]),
                                header.ramp(y, edge), probe, cell.sense("D", held), step)
        item.update(index_1=x, index_2=y)
        text = constraints.render(cell, corner, header, probe, "D", runner.RELTOL, [item],
                                  constraints.RESOLUTION / 4, held)
        found[name] = simulate(text, f"step_{name}_{kind}_{edge}_{cell_name}_D_{corner}").one("constraint")["hi"]
    moved = abs(found["own"] - found["finer"])
    print(f"\n{kind} {edge} at {x:g}, {y:g}: {found['own'] * 1e12:.3f} ps at the characterisation's step, "
          f"{found['finer'] * 1e12:.3f} ps at the direct runs' step")
    assert moved <= constraints.RESOLUTION, f"the finer step moved the {kind} by {moved * 1e12:.3f} ps"


# -----------------------------------------------------------------------------
# Judgement of one point
# -----------------------------------------------------------------------------
# Each held set gives the side of the bracket its direct value lies on: 0
# inside, 1 above, -1 below. The bracket itself is accepted()'s, tested with
# the characterisation's.

@pytest.mark.parametrize("outside, inside", [
    ([0],      True),
    ([1],      False),
    ([-1],     False),
    ([0, -1],  True),               # the set inside counts
    ([-1, 0],  True),
    ([0, 1],   False),              # one set above is a miss
    ([1, 0],   False),
    ([-1, -1], False),
    ([],       False),              # no record
], ids=["inside", "above", "below", "inside_below", "below_inside", "inside_above", "above_inside",
        "both_below", "none"])
def test_point_judged_on_the_sides_of_its_held_sets(outside, inside):
    assert within({"written": 20e-12, "low": 18e-12, "high": 22e-12, "outside": outside}) is inside


# The last centre and the quarter points of a 3 x 3 table whose corners all
# differ, by hand. In the last interval, corners 19, 25, 28 and 37 take the
# weight 1/4 each at the centre, 9/16, 3/16, 3/16 and 1/16 a quarter along,
# and the reverse three quarters along.

def test_points_of_a_table_between_grid_points_by_hand():
    rows = [[10, 12, 17], [14, 19, 25], [22, 28, 37]]
    points = points_of_table([0.01, 0.5, 1.5], [0.02, 0.1, 0.3], rows)
    assert len(points) == 9 + 1 + 8
    assert [(round(x, 9), round(y, 9), pytest.approx(value)) for x, y, value in points[9:]] == [
        (1.0, 0.2, 27.25),
        (0.1325, 0.04, 11.6875), (0.3775, 0.08, 16.1875), (0.1325, 0.15, 15.0625), (0.3775, 0.25, 21.5625),
        (0.75, 0.04, 17.3125), (1.25, 0.08, 24.3125), (0.75, 0.15, 22.9375), (1.25, 0.25, 31.9375)]


def test_quarter_points_are_new_to_the_characterisation():
    index_1, index_2 = [0.01, 0.07125, 0.5, 1.5], [0.02, 0.1, 0.3]
    judged = {(round(x, 9), round(y, 9)) for _, _, x, y in constraints.judged_points(index_1, index_2)}
    grid = {(round(x, 9), round(y, 9)) for x, y in constraints.grid(index_1, index_2)}
    quarters = {(round(x, 9), round(y, 9)) for x, y in quarter_points(index_1, index_2)}
    assert len(quarters) == 8 and not quarters & (judged | grid)

    # one interval along an axis is both the first and the last
    assert len(quarter_points([0.01, 0.5], [0.02, 0.1, 0.3])) == 4
